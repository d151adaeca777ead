"""The converter's two transients at the routed logic's timing, CLK at 45 % duty."""

import re
from concurrent.futures import ThreadPoolExecutor

from benches import command_decks as decks
from benches import convert_bench, convert_post

BENCHES = {name: convert_bench.BENCHES[name] for name in ("convert_wide", "convert_narrow")}
LOGIC_IO = decks.ROOT / "cells" / "logic_io.sp"

# CLK high for 45 % of the period, which leaves the DAC the least time before the
# strobe, and every logic output delayed as the routed logic at the slow corner.
# track_h is timed from the CLK pin to show that the delays took effect.
REPLACE = {
    "vclk clk_src 0 pulse(0 {vdd} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})":
        "vclk clk_src 0 pulse(0 {vdd} {tclk/2} 0.5n 0.5n {0.45*tclk-0.5n} {tclk})",
    ".param logic_timing=0": ".param logic_timing=1",
    "save v(clk) v(rst_n)": "save v(xdut.track_h) v(clk) v(rst_n)",
    "let half = vecmax(v(vdd)) / 2\n": "let half = vecmax(v(vdd)) / 2\n"
        "let t_track = -1\n"
        "let t_clk = -1\n"
        "meas tran t_track when v(xdut.track_h)=$&half fall=2\n"
        "let t_from = t_track - 20n\n"
        "meas tran t_clk when v(clk)=$&half fall=1 from=$&t_from\n"
        "let track_h_delay_ns = (t_track - t_clk) * 1e9\n"
        "echo \"track_h_delay_ns = $&track_h_delay_ns\"\n",
}


def routed_track_h_fall_ns():
    """track_h's falling delay at the routed logic's port, from the block in logic_io.sp."""
    match = re.search(r"routed_track_h_fall=([0-9.]+)n", LOGIC_IO.read_text())
    if not match:
        raise decks.DeckError(f"{LOGIC_IO}: no routed delay for track_h")
    return float(match.group(1)) + 0.40


def main():
    try:
        header, netlist, run = decks.environment()
        decks.require_extracted_comparator(netlist)
        folders = {}
        for name, bench in BENCHES.items():
            folder = run / name
            folder.mkdir(exist_ok=True)
            folders[name] = (decks.write_deck(bench, folder, header, netlist, replace=REPLACE), folder)
        with ThreadPoolExecutor(max_workers=min(len(folders), decks.cores())) as pool:
            jobs = {name: pool.submit(decks.run_ngspice, deck, folder) for name, (deck, folder) in folders.items()}
            logs = {name: job.result() for name, job in jobs.items()}

        # The port sees the routed delay, and digbuf adds its own few hundred ps.
        expected = routed_track_h_fall_ns()
        for name, log in logs.items():
            delay = decks.printed(log, "track_h_delay_ns")
            if not expected <= delay <= expected + 0.5:
                raise decks.DeckError(f"{name}: track_h falls {delay:.3f} ns after CLK, "
                                      f"the routed logic gives {expected:.3f} ns at its port")
            print(f"track_h_delay_{name}_ns = {delay:.3f}")

        convert_bench.reference_currents(logs)
        convert_post.main(folders["convert_wide"][1], folders["convert_narrow"][1])
    except (decks.DeckError, ValueError) as error:
        decks.fail(str(error))


if __name__ == "__main__":
    main()
