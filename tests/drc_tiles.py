# Kit DRC tiles of the unit tests

import multiprocessing
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from drc_cases import BUILD, CLEAN, PLANTED, build_cases, sources_digest
from drc_tile import TileRun, run_tile, write_cases, write_run

FOLDER = BUILD / "drctile"
TILES = {"bp_drc_clean": CLEAN, "bp_drc_planted": PLANTED}


def main() -> int:
    # drop the last results, so that a run that stops leaves none behind
    FOLDER.mkdir(parents=True, exist_ok=True)
    for name in [*TILES, "cases"]:
        (FOLDER / f"{name}.json").unlink(missing_ok=True)
    sources = sources_digest()

    print(f"building {len(CLEAN) + len(PLANTED)} cases", flush=True)
    built = build_cases(CLEAN | PLANTED)
    write_cases(built, FOLDER / "cases.json", sources)

    # run both decks at once, each in its own folder
    # Spawned workers start without the klayout state of this process.
    runs = {}
    with ProcessPoolExecutor(len(TILES), mp_context=multiprocessing.get_context("spawn")) as pool:
        futures = {name: pool.submit(run_tile, name, list(cases), built, FOLDER) for name, cases in TILES.items()}
        for name, future in futures.items():
            try:
                runs[name] = future.result()
            except Exception as error:
                runs[name] = TileRun(name, error=f"{type(error).__name__}: {error}")

    # record every tile, failed or not, for the tests to read
    for name, run in runs.items():
        write_run(run, FOLDER / f"{name}.json", sources)
        print(f"tile {name}: {run.error or 'report read'}, written to {FOLDER / (name + '.json')}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
