# Common-mode loop gain of bp_lvds_tx

import argparse
import re
import sys
from pathlib import Path

from bondpitch.bench import run as bench

ROOT = bench.ROOT
DECK = ROOT / "benches" / "tx_cmloop.sp"
CELL = "bp_lvds_tx"
OPEN_CELL = "bp_lvds_tx_open"
SENSE = "xpair_sense"
PADS = (2e-12, 0.5e-12)
MARGIN_DEG = 45.0


class LoopError(RuntimeError):
    pass


def open_loop(text: str) -> str:
    # rename the driver and give its sense net and the amplifier's gate a port each
    header = re.compile(rf"^\.subckt\s+{CELL}\s+(.*)$", re.IGNORECASE | re.MULTILINE)
    found = header.findall(text)
    if len(found) != 1:
        raise LoopError(f"the netlist holds {len(found)} subcircuits {CELL}, not one")
    if re.search(r"(^|\s)(cm|cm_loop)(\s|$)", found[0]):
        raise LoopError(f"{CELL} already has a port cm or cm_loop")
    text = header.sub(lambda match: f".subckt {OPEN_CELL} {match.group(1)} cm cm_loop", text)

    # the amplifier's sense gate, the second net of its instance, moves to cm_loop
    sense = re.compile(rf"^({SENSE}\s+\S+\s+)(\S+)(\s)", re.IGNORECASE | re.MULTILINE)
    gates = sense.findall(text)
    if len(gates) != 1:
        raise LoopError(f"the netlist holds {len(gates)} instances {SENSE}, not one")
    if gates[0][1] != "cm":
        raise LoopError(f"{SENSE} has its gate on {gates[0][1]}, not on cm")
    return sense.sub(r"\1cm_loop\3", text)


def fixture(cell_netlist: Path, bias_netlist: Path, cell: str = CELL) -> str:
    # the bias cell's netlist, then the cell's subcircuits that it does not hold
    bias_text = bias_netlist.read_text()
    blocks = re.findall(r"(^\.subckt\s+(\S+).*?^\.ends)", cell_netlist.read_text(), re.MULTILINE | re.DOTALL)
    if not any(name == cell for _, name in blocks):
        raise LoopError(f"{cell_netlist} holds no subcircuit {cell}")
    extra = [block for block, name in blocks if not re.search(rf"^\.subckt\s+{name}\s", bias_text, re.MULTILINE)]
    return bias_text + "\n" + "\n\n".join(extra) + "\n"


def margins(figures: dict) -> tuple[float, float]:
    # the one unity-gain frequency and phase margin that a run prints
    for name in ("ugf_mhz", "pm_deg"):
        if len(figures.get(name, [])) != 1:
            raise LoopError(f"the run printed {len(figures.get(name, []))} values of {name}, not one")
    return figures["ugf_mhz"][0], figures["pm_deg"][0]


def least_margin(values: list[float]) -> float:
    # the least phase margin of the runs, which must reach MARGIN_DEG
    if not values:
        raise LoopError("no run gave a phase margin")
    least = min(values)
    if least < MARGIN_DEG:
        raise LoopError(f"least phase margin {least:.1f} deg, under {MARGIN_DEG:g} deg")
    return least


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m bondpitch.bench.cmloop")
    parser.add_argument("--corner", action="append", default=[], help="tt, ss, ff, sf, fs, optionally @TEMP")
    parser.add_argument("-j", "--jobs", type=int, default=None)
    parser.add_argument("--root", type=Path, default=ROOT / "build" / "cmloop")
    args = parser.parse_args(argv)

    try:
        # write the opened netlist beside the runs
        print("cmloop: opening the loop in the schematic netlist", flush=True)
        text = open_loop(fixture(ROOT / "build" / CELL / f"{CELL}.spice", ROOT / "build" / "bp_bias" / "bp_bias.spice"))
        args.root.mkdir(parents=True, exist_ok=True)
        netlist = args.root / f"{OPEN_CELL}.spice"
        netlist.write_text(f"* {OPEN_CELL}, written by bondpitch.bench.cmloop from the schematic netlists\n" + text)

        # run each corner at each pad capacitance
        corners = [bench.corner_of(name) for name in (args.corner or ["tt", "ss"])]
        jobs = [bench.Job(DECK, corner, netlist, {"cpad": cpad}, {"ugf_mhz": 1, "pm_deg": 1}, args.root)
                for corner in corners for cpad in PADS]
        print(f"cmloop: {len(jobs)} runs at {bench.commit()}", flush=True)
        results = bench.run_many(jobs, args.jobs)
        found = []
        for job, figures in zip(jobs, results):
            ugf, margin = margins(figures)
            print(f"{job.corner.label} cpad {job.at['cpad'] * 1e12:g} pF: unity gain at {ugf:.3g} MHz, "
                  f"phase margin {margin:.1f} deg", flush=True)
            found.append(margin)
        least = least_margin(found)
    except (LoopError, bench.BenchError, OSError) as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1
    print(f"cmloop: least phase margin {least:.1f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
