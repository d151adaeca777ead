import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("slow", "fast")
LABELS = ("derated", "nominal")
DUTIES = (0.45, 0.55)
CYCLES = 16  # DOUT holds for a whole conversion
RECEIVER_COLUMNS = ("routed setup", "routed hold", "bound setup", "bound hold", "mixed setup")

CLOCK_PIN = re.compile(r"\s+(-?[\d.]+)\s+(-?[\d.]+)\s+([\^v])\s+clk \(in\)$")
ARRIVAL = re.compile(r"\s+(-?[\d.]+)\s+data arrival time$")
MAX_DELAY = re.compile(r"\s+(-?[\d.]+)\s+(-?[\d.]+)\s+max_delay$")
BIT = re.compile(r"\[\d+\]")


class ReportError(RuntimeError):
    pass


@dataclass
class Arrival:
    delay: float
    launch: str
    bound: float | None


# REPORT
def read_section(key, lines):
    if any(line.strip() == "No paths found." for line in lines):
        return None
    edge = arrival = bound = None
    for line in lines:
        match = CLOCK_PIN.match(line)
        if match and edge is None:
            drive = float(match.group(1))
            edge = float(match.group(2)) - drive
            launch = "rise" if match.group(3) == "^" else "fall"
        match = ARRIVAL.match(line)
        if match and arrival is None:
            arrival = float(match.group(1))
        match = MAX_DELAY.match(line)
        if match:
            bound = float(match.group(1))
    name = " ".join(key)
    if edge is None:
        raise ReportError(f"{name}: no clk pin in the path")
    if arrival is None:
        raise ReportError(f"{name}: no data arrival time")

    # The time at the clk pin includes the delay of the driving cell that the
    # constraints put on it. Taking that off gives the ideal clock edge, so each
    # delay counts from the edge as the receiver's clock sees it. The report has
    # four decimals, and rounding to them keeps float residue out of the table.
    return Arrival(round(arrival - edge, 4), launch, bound)


def read_report(text):
    periods = set()
    sections = {}
    key = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["clock_period"] and len(words) == 2:
            periods.add(float(words[1]))
        elif words[:1] == ["measure"] and len(words) == 4:
            key = tuple(words[1:])
            if key in sections:
                raise ReportError(f"{' '.join(key)}: measured twice")
            sections[key] = []
        elif key is not None:
            sections[key].append(line)
    if len(periods) != 1:
        raise ReportError("no single clock period in the report")
    if not sections:
        raise ReportError("no measured output in the report")
    arrivals = {key: read_section(key, lines) for key, lines in sections.items()}
    return periods.pop(), arrivals


def check_complete(corners):
    ports = sorted({port for arrivals in corners.values() for _, port, _ in arrivals})
    for name, arrivals in corners.items():
        for label in LABELS:
            for port in ports:
                for kind in ("max", "min"):
                    if (label, port, kind) not in arrivals:
                        raise ReportError(f"{name} corner: no {kind} report of {port}, {label}")
    return ports


# TABLE
def row_name(port):
    return port if port.startswith("dout") else BIT.sub("[*]", port)


def extremes(arrivals, label, ports):
    """Smallest min and largest max delay of the ports at one corner, and their launching edges."""
    found = {kind: [arrivals[(label, port, kind)] for port in ports] for kind in ("min", "max")}
    timed = [arrival is not None for values in found.values() for arrival in values]
    if not any(timed):
        return None
    if not all(timed):
        raise ReportError(f"{label}: some of {', '.join(ports)} have no timing path")
    edges = {kind: {arrival.launch for arrival in found[kind]} for kind in found}
    return (min(arrival.delay for arrival in found["min"]),
            max(arrival.delay for arrival in found["max"]), edges)


def bit_order(port):
    match = re.search(r"\[(\d+)\]", port)
    return (BIT.sub("", port), int(match.group(1)) if match else -1)


def table(corners, ports):
    rows = {}
    for port in sorted(ports, key=bit_order):
        rows.setdefault(row_name(port), []).append(port)
    rows["dout[*]"] = [port for port in ports if port.startswith("dout")]

    lines = []
    for label in LABELS:
        lines.append(f"CLOCK TO OUTPUT, {label} (ns)")
        lines.append(f"  {'output':12s} {'launch':10s}  slow min  slow max  fast min  fast max")
        for name, members in rows.items():
            shown = "done rising" if name == "done_rise" else name
            results = [extremes(corners[corner], label, members) for corner in CORNERS]
            if all(result is None for result in results):
                lines.append(f"  {shown:12s} no timing path")
                continue
            if any(result is None for result in results):
                raise ReportError(f"{label}: {shown} has a timing path at one corner only")
            launch = "/".join("+".join(sorted(set().union(*(edges[kind] for _, _, edges in results))))
                              for kind in ("min", "max"))
            figures = [value for minimum, maximum, _ in results for value in (minimum, maximum)]
            lines.append(f"  {shown:12s} {launch:10s}" + "".join(f" {value:9.3f}" for value in figures))
        lines.append("")
    return lines


# RECEIVER
def receiver(period, duty, dout, done):
    """Setup and hold of DOUT about the rising edge of DONE, from (min, max) delays."""
    high = duty * period
    setup = high + done[0] - dout[1]
    hold = CYCLES * period - high + dout[0] - done[1]
    return setup, hold


def code_bound(corners):
    bounds = {arrival.bound for arrivals in corners.values()
              for (_, port, kind), arrival in arrivals.items()
              if kind == "max" and port.startswith(("dout", "done")) and arrival is not None}
    if len(bounds) != 1 or None in bounds:
        raise ReportError(f"DOUT and DONE have no single max_delay bound: {sorted(bounds, key=str)}")
    return bounds.pop()


def timed(arrivals, label, ports):
    result = extremes(arrivals, label, ports)
    if result is None:
        raise ReportError(f"{label}: no timing path to {', '.join(ports)}")
    return result[:2]


def receiver_table(corners, period, ports):
    bound = code_bound(corners)
    douts = [port for port in ports if port.startswith("dout")]
    lines = []
    for label in LABELS:
        lines.append(f"RECEIVER ABOUT THE RISING EDGE OF DONE, {label} (ns)")
        lines.append("  duty  corner" + "".join(f" {title:>13s}" for title in RECEIVER_COLUMNS))
        for duty in DUTIES:
            for name in CORNERS:
                dout_min, dout_max = timed(corners[name], label, douts)
                done_min, done_max = timed(corners[name], label, ["done_rise"])
                routed = receiver(period, duty, (dout_min, dout_max), (done_min, done_max))
                bounded = receiver(period, duty, (0.0, bound), (0.0, bound))
                mixed, _ = receiver(period, duty, (0.0, bound), (done_min, bound))
                figures = [*routed, *bounded, mixed]
                lines.append(f"  {duty:.2f}  {name:6s}" + "".join(f" {value:13.3f}" for value in figures))
        lines.append("")
    lines.append(f"clock period {period:g} ns, DOUT and DONE bound {bound:g} ns, {CYCLES} cycles a conversion")
    lines.append("The bound columns put DOUT and DONE anywhere from 0 to the bound, and the mixed")
    lines.append("setup puts DOUT at the bound with the routed DONE.")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Clock-to-output delays and the receiver's DOUT timing")
    for name in CORNERS:
        parser.add_argument(f"--{name}", type=Path, required=True, help=f"output_delays.tcl log, {name} corner")
    arguments = parser.parse_args()
    try:
        corners = {}
        periods = set()
        for name in CORNERS:
            period, corners[name] = read_report(getattr(arguments, name).read_text())
            periods.add(period)
        if len(periods) != 1:
            raise ReportError("the corners disagree on the clock period")
        ports = check_complete(corners)
        if "done_rise" not in ports:
            raise ReportError("no path to the rising edge of done")
        lines = table(corners, ports) + receiver_table(corners, periods.pop(), ports)
    except (OSError, ReportError) as error:
        sys.exit(f"output_delays: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
