#!/usr/bin/env bash
# Runs signoff benches on a copy of the tree with one design slip applied.
set -euo pipefail

if [[ $# -ne 5 ]]; then
  echo "usage: $0 PATCH CONFIG BENCHES CORNERS OUT" >&2
  exit 2
fi
patch_file=$(realpath "$1")
config=$2
benches=$3
corners=$4
out=$5

# COPY
# Tracked and untracked files, without build products, so the copy is the
# tree as it stands; the commit is printed with a mark when the tree differs.
copy=$out/tree
rm -rf "$copy"
mkdir -p "$copy"
git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t "$copy"
commit=$(git rev-parse --short HEAD)
if [[ -n $(git status --porcelain) ]]; then
  commit="$commit with uncommitted changes"
fi

# SLIP
(cd "$copy" && patch -p1 --quiet < "$patch_file")
make -C "$copy" build > "$out/build.log" 2>&1 || { tail -20 "$out/build.log" >&2; exit 1; }

# RUN
# Each bench's figures land in the run's table; a failing row is a result here.
(cd "$copy" && signoff sim "$config" $benches --corner "$corners" -j "${JOBS:-2}" --out ../run) \
  > "$out/sim.log" 2>&1 || true
echo "slip: $(sed -n 2p "$patch_file")"
echo "tree: $commit"
cat "$out/run/spec/table.md"
