#!/bin/sh
set -eu

work="${SIGNOFF_DIR:-build/model}"
mkdir -p "$work"
rm -rf "$work/obj"

# BUILD
# Flags and variables of a make that started signoff are kept out of this one.
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f mk/model.mk model-build MODEL_BUILD="$work" \
    > "$work/build.log" 2>&1; then
  cat "$work/build.log"
  echo "logic_bench: the model did not build" >&2
  exit 1
fi

# SELF-CHECKS AND SINES
# The model takes the typical parameters, and every one must come back as read.
plusargs=tests/model/typical.plusargs
rm -f "$work/codes_narrow.txt" "$work/codes_wide.txt"
"$work/obj/Vtb_mosnib" +out="$work" $(cat "$plusargs") > "$work/tb.log" 2>&1 || true
grep '^FAIL' "$work/tb.log" || true
if ! python3 -m benches.command_decks check-echo "$plusargs" "$work/tb.log"; then
  echo "logic_bench: the model did not read its parameters as given" >&2
  exit 1
fi

if ! tail -n 20 "$work/tb.log" | grep -q '^checks = [0-9][0-9]*$'; then
  tail -n 20 "$work/tb.log"
  echo "logic_bench: the testbench did not run to its end" >&2
  exit 1
fi
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/tb.log" | tail -n 1)
grep '^checks = ' "$work/tb.log"

# SPECTRA
# A spectrum that cannot be computed, or an SNDR under 50 dB with the default
# parameters, counts as one failure each.
for name in narrow wide; do
  if python3 -m mosnib_meas.codes_spectrum "$work/codes_$name.txt" --cycles 983 --name "$name" \
      > "$work/spectrum_$name.log"; then
    cat "$work/spectrum_$name.log"
    sndr=$(sed -n "s/^sndr_${name}_db = //p" "$work/spectrum_$name.log")
    if awk -v sndr="$sndr" 'BEGIN { exit !(sndr < 50) }'; then
      echo "FAIL $name sine: SNDR $sndr dB under 50 dB"
      failures=$((failures + 1))
    fi
  else
    echo "FAIL $name sine: no spectrum"
    failures=$((failures + 1))
  fi
done

echo "failures = $failures"
