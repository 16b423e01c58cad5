# Bias line decoupling study

import argparse
import re
import sys
from pathlib import Path

from bondpitch.bench.run import BenchError, Job, corner_of, run_many

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "bias_share.sp"
NETLIST = ROOT / "build" / "bp_bias" / "bp_bias.spice"
CORNERS = ["tt@25", "ss@-40", "ss@125", "ff@125", "sf@-40"]
FINGERS = [0, 5, 9, 10, 20]
FIGURES = {"live_ua": 1, "low_pct": 1, "high_pct": 1}
DECAP = re.compile(r"^(xdecouple \S+ \S+ \S+ \S+ sg13_hv_nmos) w=(\S+)u l=(\S+) ng=(\d+) m=1$", re.MULTILINE)


def variant(text: str, fingers: int) -> str:
    # rewrite the line decoupling with another finger count, or drop it
    found = DECAP.findall(text)
    if len(found) != 1:
        raise BenchError(f"the netlist holds {len(found)} decoupling lines, expected exactly one")
    _, width, _, count = found[0]
    finger = float(width) / int(count)
    if fingers == 0:
        return DECAP.sub("", text)
    return DECAP.sub(lambda match: f"{match.group(1)} w={finger * fingers:g}u l={match.group(3)} ng={fingers} m=1", text)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m bondpitch.bench.share")
    parser.add_argument("--fingers", type=int, action="append", help="decoupling fingers, default: 0 5 9 10 20")
    parser.add_argument("--corner", action="append", help="corner@temp, default: five corners")
    parser.add_argument("-j", "--jobs", type=int, default=None)
    options = parser.parse_args(argv)
    fingers = options.fingers or FINGERS
    corners = options.corner or CORNERS

    if not NETLIST.is_file():
        sys.exit(f"share: {NETLIST} is missing; run make library first")
    root = ROOT / "build" / "share"
    text = NETLIST.read_text()

    # write the netlist variants
    jobs = []
    try:
        for count in fingers:
            netlist = root / f"bp_bias_{count}.spice"
            netlist.parent.mkdir(parents=True, exist_ok=True)
            netlist.write_text(variant(text, count))
            for name in corners:
                jobs.append(Job(DECK, corner_of(name), netlist, expect=FIGURES, root=root / f"fingers_{count}"))
        print(f"share: {len(jobs)} runs of {DECK.name}", flush=True)
        results = run_many(jobs, options.jobs, progress=True)
    except BenchError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1

    # print one row a variant and corner
    print("| decoupling fingers | corner | live unit (µA) | lowest (%) | highest (%) |")
    print("|---|---|---|---|---|")
    for job, figures in zip(jobs, results):
        count = int(job.root.name.split("_")[1])
        print(f"| {count} | {job.corner.name} {job.corner.temp:g} °C | {figures['live_ua'][0]:.2f} | {figures['low_pct'][0]:+.2f} "
              f"| {figures['high_pct'][0]:+.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
