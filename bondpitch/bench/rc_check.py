# Termination with and without wire resistance

import re
import shutil
import subprocess
import sys
from pathlib import Path

from bondpitch.bench.run import Job, corner_of, run_many

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "bondpitch.toml"
FOLDER = ROOT / "build" / "rc"
DECK = Path(__file__).parent / "decks" / "term_total.sp"


class RcCheckError(RuntimeError):
    pass


def rc_config(text: str, cell: str) -> str:
    # ask for wire resistance on the one cell
    pattern = re.compile(rf'(\[\[cell\]\]\nname = "{cell}"\n)')
    if not pattern.search(text):
        raise RcCheckError(f"{CONFIG} has no [[cell]] named {cell}")
    if "parasitics" in text:
        raise RcCheckError(f"{CONFIG} already sets parasitics, so the comparison would not be with C only")
    return pattern.sub(r'\1parasitics = "rc"\n', text, count=1)


def head_resistances(netlist: Path) -> list[float]:
    # list the resistors that join an rppd terminal to its metal
    text = netlist.read_text()
    terminals = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "rppd" in words:
            terminals.update(words[1:3])
    values = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("R") and (words[1] in terminals or words[2] in terminals):
            values.append(float(words[3]))
    return values


def main() -> int:
    cell = "bp_term"
    extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not extracted.is_file():
        sys.exit(f"rc-check: {extracted} is missing; run make extract first")

    # extract with wire resistance, keeping the sign-off netlist
    FOLDER.mkdir(parents=True, exist_ok=True)
    plain = FOLDER / f"{cell}_c.spice"
    shutil.copy(extracted, plain)
    config = FOLDER / "bondpitch_rc.toml"
    config.write_text(rc_config(CONFIG.read_text(), cell))
    print(f"rc-check: extracting {cell} with wire resistance")
    result = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), cell], cwd=ROOT,
                            capture_output=True, text=True)
    resistive = FOLDER / f"{cell}_rc.spice"
    try:
        if result.returncode != 0:
            raise RcCheckError(f"signoff extract failed:\n{result.stdout}{result.stderr}")
        shutil.copy(extracted, resistive)
    finally:
        shutil.copy(plain, extracted)

    # compare the two netlists at the sign-off corners
    jobs = [Job(DECK, corner_of(name), netlist, expect={"r_ohm": 1}, root=FOLDER / kind)
            for kind, netlist in (("c", plain), ("rc", resistive)) for name in ("tt", "ss")]
    results = run_many(jobs)
    for job, figures in zip(jobs, results):
        value = figures["r_ohm"][0]
        if not 10 < value < 1000:
            raise RcCheckError(f"{job.folder}: {value} Ω between the pads is not plausible")
    print("| netlist | tt (Ω) | ss (Ω) |")
    print("|---|---|---|")
    for index, kind in enumerate(("c", "rc")):
        print(f"| {kind} | {results[2 * index]['r_ohm'][0]:.1f} | {results[2 * index + 1]['r_ohm'][0]:.1f} |")
    heads = head_resistances(resistive)
    if not heads:
        raise RcCheckError(f"{resistive} holds no resistor on an rppd terminal")
    print(f"rc-check: {len(heads)} resistors join rppd terminals to metal, least {min(heads):.1f} Ω")
    return 0


if __name__ == "__main__":
    sys.exit(main())
