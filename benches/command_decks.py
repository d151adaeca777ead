"""Decks that a command bench writes and runs itself.

signoff fills in $ROOT, inlines includes and links the co-simulation image only
in decks that it runs, so a command bench does the same here: each deck is the
run's header and netlist, then the bench's own text with every relative
include inlined and every path made absolute.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COSIM_IMAGE = "build/logic/sar_cosim.vvp"
COSIM_LINK = "sar_cosim.vvp"
MODEL = ROOT / "build/model/obj/Vtb_mosnib"
COMPARATOR = ROOT / "build/model/comparator/Vtb_comparator"
TYPICAL_PLUSARGS = ROOT / "tests/model/typical.plusargs"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)


class DeckError(RuntimeError):
    pass


def environment():
    """The header, netlist and run folder that signoff passes to a command."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        run = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise DeckError(f"{missing.args[0]} is not set: run this bench through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise DeckError(f"{path}: no such file")
    run.mkdir(parents=True, exist_ok=True)
    return header, netlist, run


def netlist_cells(netlist):
    """Names of the subcircuits that the netlist defines."""
    names = set()
    for line in Path(netlist).read_text().splitlines():
        match = SUBCKT.match(line)
        if match:
            names.add(match.group(1).lower())
    return names


def require_extracted_comparator(netlist):
    """Fail unless the netlist's comparator is the flat extraction of the layout.

    signoff marks an extracted cell with a comment line before its .subckt, and
    the extraction is flat, so it instantiates no preamp or latch subcircuit.
    """
    lines = Path(netlist).read_text().splitlines()
    start = None
    for number, line in enumerate(lines):
        match = SUBCKT.match(line)
        if match and match.group(1).lower() == "comparator":
            start = number
            break
    if start is None:
        raise DeckError(f"{netlist}: no comparator subcircuit")
    if start == 0 or "extracted" not in lines[start - 1].lower():
        raise DeckError(f"{netlist}: the comparator is not marked as extracted")
    for line in lines[start + 1:]:
        if re.match(r"^\s*\.ends", line, re.IGNORECASE):
            return
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and any(
            name in (field.lower() for field in fields[1:]) for name in ("preamp", "latch")
        ):
            raise DeckError(f"{netlist}: the comparator instantiates {line.strip()!r}, not flat")
    raise DeckError(f"{netlist}: the comparator subcircuit has no .ends")


def inline(path, root, provided, seen=()):
    """The deck's text with relative includes inlined, recursively.

    A file that defines only subcircuits which the netlist already provides is
    dropped, as signoff drops a deck's own copies of the listed cells.
    """
    path = Path(path)
    if not path.is_absolute():
        path = root / path
    if not path.is_file():
        raise DeckError(f"{path}: no such file")
    if path in seen:
        raise DeckError(f"{path}: included from itself")
    text = path.read_text()
    defined = {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}
    if defined and defined <= provided:
        return f"* {path.relative_to(root)}: provided by the netlist\n"
    out = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match and not Path(match.group(1)).is_absolute():
            out.append(inline(match.group(1), root, provided, (*seen, path)).rstrip("\n"))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def write_deck(bench, run, header, netlist, root=ROOT, replace=None):
    """Write run/NAME.sp from the bench deck and return its path.

    replace maps exact text of the bench deck to new text, for the lines that a
    command sets per run (a parameter or a file name); each must be found.
    """
    bench = Path(bench)
    body = inline(bench, root, netlist_cells(netlist))
    title, _, rest = body.partition("\n")
    for old, new in (replace or {}).items():
        if old not in rest:
            raise DeckError(f"{bench}: {old!r} not found to replace")
        rest = rest.replace(old, new)
    if "$ROOT/" + COSIM_IMAGE in rest:
        image = root / COSIM_IMAGE
        if not image.is_file():
            raise DeckError(f"{image}: no such file, run make build")
        link = run / COSIM_LINK
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(image)
        rest = rest.replace("$ROOT/" + COSIM_IMAGE, "./" + COSIM_LINK)
    rest = rest.replace("$ROOT", str(root))
    deck = run / (bench.stem + ".sp")
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{rest}")
    return deck


def run_ngspice(deck, run, timeout_minutes=50):
    """Run ngspice on one deck in the run folder; its log is NAME.log."""
    deck = Path(deck)
    log = run / (deck.stem + ".log")
    with open(log, "w") as handle:
        try:
            result = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=run, stdout=handle, stderr=subprocess.STDOUT,
                timeout=timeout_minutes * 60,
            )
        except subprocess.TimeoutExpired:
            raise DeckError(f"{deck.name}: ngspice ran past {timeout_minutes} minutes") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise DeckError(f"{deck.name}: ngspice exited {result.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered:
            raise DeckError(f"{deck.name}: {line.strip()} (see {log})")
    return text


# signoff runs a command bench as one job beside as many others as it has cores,
# so a bench that started a deck on every core would crowd them several times
# over, and each deck would then cost more CPU time.
MOST_DECKS = 2


def cores():
    """Decks that a bench runs at once: its cores, at most MOST_DECKS."""
    return max(1, min(MOST_DECKS, len(os.sched_getaffinity(0))))


def run_side_by_side(benches, run, header, netlist, main=None):
    """Write each bench deck in its own folder (main's in the run folder) and run them together.

    No more decks run at once than the cores allow, and they start in the order
    given, so the longest deck should come first. Returns the logs and the
    folders, both by name.
    """
    folders = {}
    for name, bench in benches.items():
        folder = run if name == main else run / name
        folder.mkdir(exist_ok=True)
        folders[name] = (write_deck(bench, folder, header, netlist), folder)
    with ThreadPoolExecutor(max_workers=min(len(folders), cores())) as pool:
        jobs = {name: pool.submit(run_ngspice, deck, folder) for name, (deck, folder) in folders.items()}
        logs = {name: job.result() for name, job in jobs.items()}
    return logs, {name: folder for name, (_, folder) in folders.items()}


def printed(text, name):
    """The value printed as 'name = number' in a log; exactly one is expected."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise DeckError(f"{name}: printed {len(values)} times, expected once")
    try:
        return float(values[0])
    except ValueError:
        raise DeckError(f"{name}: {values[0]!r} is not a number") from None


def header_parameter(header, name):
    """A .param of the run's header; exactly one is expected."""
    values = re.findall(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", Path(header).read_text(),
                        re.IGNORECASE | re.MULTILINE)
    if len(values) != 1:
        raise DeckError(f"{header}: {len(values)} values of {name}, expected one")
    try:
        return float(values[0])
    except ValueError:
        raise DeckError(f"{header}: {name} = {values[0]!r} is not a number") from None


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


# MODEL PARAMETERS
# The model prints each parameter that it read as 'name = value' with nine
# significant digits, so a value passed with more digits differs by 5e-9 at most.
ECHO_TOLERANCE = 1e-8


def plusargs(parameters):
    """Plusargs of the model, integers as integers and reals with nine digits."""
    return [f"+{name}={value}" if isinstance(value, int) else f"+{name}={value:.9g}"
            for name, value in parameters.items()]


def read_plusargs(path):
    """Parameters of a file of '+name=value' plusargs, one or more a line."""
    parameters = {}
    for token in Path(path).read_text().split():
        name, equals, value = token.partition("=")
        if not token.startswith("+") or not equals:
            raise DeckError(f"{path}: {token!r} is not a +name=value plusarg")
        try:
            parameters[name[1:]] = int(value) if re.fullmatch(r"[+-]?\d+", value) else float(value)
        except ValueError:
            raise DeckError(f"{path}: {token!r} holds no number") from None
    return parameters


def check_echo(log, parameters):
    """Fail unless the model printed every parameter that it was given, at the value given."""
    for name, value in parameters.items():
        values = re.findall(rf"^{re.escape(name)} = (\S+)$", log, re.MULTILINE)
        if len(values) != 1:
            raise DeckError(f"the model printed {name} {len(values)} times, expected once")
        try:
            echoed = float(values[0])
        except ValueError:
            raise DeckError(f"the model printed {name} = {values[0]!r}") from None
        if abs(echoed - value) > ECHO_TOLERANCE * abs(value):
            raise DeckError(f"the model read {name} = {echoed:.9g}, given {value:.9g}")


def run_model(arguments, parameters, folder, log, binary=MODEL, timeout=600):
    """Run a model binary with its options and every parameter, and check what it read."""
    binary = Path(binary)
    if not binary.is_file():
        raise DeckError(f"{binary}: no such file, run make build")
    command = [str(binary), *arguments, *plusargs(parameters)]
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise DeckError(f"{binary.name} ran past {timeout} s, see {log}") from None
    if result.returncode != 0:
        raise DeckError(f"{binary.name} exited {result.returncode}, see {log}")
    text = Path(log).read_text(errors="replace")
    check_echo(text, parameters)
    return text


def main():
    if len(sys.argv) != 4 or sys.argv[1] != "check-echo":
        fail("usage: python3 -m benches.command_decks check-echo PLUSARGS LOG")
    try:
        check_echo(Path(sys.argv[3]).read_text(errors="replace"), read_plusargs(sys.argv[2]))
    except (DeckError, OSError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
