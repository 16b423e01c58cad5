# Kit DRC tile of the unit tests

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from drc_cases import BUILD, CLEAN, PLANTED, TILE, build_cases, sources_digest
from drc_tile import TileRun, run_tile, write_cases, write_run

FOLDER = BUILD / "drctile"


def main() -> int:
    # drop the last results, so that a run that stops leaves none behind
    FOLDER.mkdir(parents=True, exist_ok=True)
    for name in (TILE, "cases"):
        (FOLDER / f"{name}.json").unlink(missing_ok=True)
    sources = sources_digest()

    # refuse a name in both groups, which the merged table would hide
    shared = sorted(set(CLEAN) & set(PLANTED))
    if shared:
        raise SystemExit(f"cases {', '.join(shared)} are both clean and planted")
    cases = CLEAN | PLANTED

    print(f"building {len(cases)} cases", flush=True)
    built = build_cases(cases)
    write_cases(built, FOLDER / "cases.json", sources)

    # run the deck once on a tile of every case
    # The deck's time is mostly the start-up of its tables, so one tile of every case costs one run.
    try:
        run = run_tile(TILE, list(cases), built, FOLDER)
    except Exception as error:
        run = TileRun(TILE, error=f"{type(error).__name__}: {error}")

    # record the tile, failed or not, for the tests to read
    write_run(run, FOLDER / f"{TILE}.json", sources)
    print(f"tile {TILE}: {run.error or 'report read'}, written to {FOLDER / (TILE + '.json')}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
