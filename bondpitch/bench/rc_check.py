# Wiring share of the termination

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
CELL = "bp_term"
CORNERS = ("tt", "ss")

# term_r with wire resistance less term_r with capacitance only, at tt
WIRING_LIMIT_OHM = 6.0

# Wire resistance only adds, so a share below this is two netlists swapped or a broken extraction.
LEAST_SHARE_OHM = -0.05


class RcCheckError(RuntimeError):
    pass


def c_config(text: str, cell: str) -> str:
    # take the wire resistance out of the one cell's extraction
    pattern = re.compile(rf'(\[\[cell\]\]\nname = "{cell}"\n(?:[^\[\n][^\n]*\n)*?)parasitics = "rc"\n')
    if f'name = "{cell}"' not in text:
        raise RcCheckError(f"{CONFIG} has no [[cell]] named {cell}")
    if not pattern.search(text):
        raise RcCheckError(f"{CONFIG} does not sign off {cell} with parasitics = \"rc\"")
    return pattern.sub(r'\1parasitics = "c"\n', text, count=1)


def netlist(path: Path) -> Path:
    if not path.is_file() or path.stat().st_size == 0:
        raise RcCheckError(f"{path} is missing; run make extract first")
    if ".subckt" not in path.read_text().lower():
        raise RcCheckError(f"{path} holds no subcircuit")
    return path


def judge(c_ohm: dict[str, float], rc_ohm: dict[str, float], limit: float = WIRING_LIMIT_OHM) -> dict[str, float]:
    # the share at each corner, held to the limit at tt
    shares = {}
    for corner in CORNERS:
        for kind, values in (("capacitance-only", c_ohm), ("resistive", rc_ohm)):
            if corner not in values:
                raise RcCheckError(f"the {kind} netlist has no figure at {corner}")
            if not 10 < values[corner] < 1000:
                raise RcCheckError(f"{values[corner]} Ω between the pads of the {kind} netlist at {corner} "
                                   "is not plausible")
        shares[corner] = rc_ohm[corner] - c_ohm[corner]
        if shares[corner] < LEAST_SHARE_OHM:
            raise RcCheckError(f"the resistive netlist reads {-shares[corner]:.2f} Ω less than the "
                               f"capacitance-only one at {corner}")
    if shares["tt"] > limit:
        raise RcCheckError(f"the wiring share at tt is {shares['tt']:.2f} Ω, over its {limit} Ω")
    return shares


def extract_c(extracted: Path) -> Path:
    # extract without wire resistance, keeping the sign-off netlist in place
    FOLDER.mkdir(parents=True, exist_ok=True)
    resistive = FOLDER / f"{CELL}_rc.spice"
    shutil.copy(extracted, resistive)
    config = FOLDER / "bondpitch_c.toml"
    config.write_text(c_config(CONFIG.read_text(), CELL))
    print(f"rc-check: extracting {CELL} with capacitance only")
    result = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), CELL], cwd=ROOT,
                            capture_output=True, text=True)
    plain = FOLDER / f"{CELL}_c.spice"
    try:
        if result.returncode != 0:
            raise RcCheckError(f"signoff extract failed:\n{result.stdout}{result.stderr}")
        shutil.copy(extracted, plain)
    finally:
        shutil.copy(resistive, extracted)
    return plain


def main() -> int:
    extracted = netlist(ROOT / "build" / "extracted" / f"{CELL}.spice")
    plain = netlist(extract_c(extracted))
    resistive = FOLDER / f"{CELL}_rc.spice"

    # measure both netlists at the sign-off corners
    jobs = [Job(DECK, corner_of(name), path, expect={"r_ohm": 1}, root=FOLDER / kind)
            for kind, path in (("c", plain), ("rc", resistive)) for name in CORNERS]
    results = [figures["r_ohm"][0] for figures in run_many(jobs)]
    c_ohm = dict(zip(CORNERS, results[:len(CORNERS)]))
    rc_ohm = dict(zip(CORNERS, results[len(CORNERS):]))
    shares = judge(c_ohm, rc_ohm)

    print("| netlist | tt (Ω) | ss (Ω) |")
    print("|---|---|---|")
    print(f"| capacitance only | {c_ohm['tt']:.1f} | {c_ohm['ss']:.1f} |")
    print(f"| with wire resistance | {rc_ohm['tt']:.1f} | {rc_ohm['ss']:.1f} |")
    print(f"| wiring share | {shares['tt']:.1f} | {shares['ss']:.1f} |")
    print(f"rc-check: wiring share at tt {shares['tt']:.2f} Ω, within {WIRING_LIMIT_OHM} Ω")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RcCheckError as error:
        sys.exit(f"rc-check: {error}")
