# Process kit location

import os
from pathlib import Path


class KitError(Exception):
    pass


def kit_root(name: str = "ihp-sg13g2") -> Path:
    # find the kit under PDK_ROOT
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError(f"PDK_ROOT is not set, so the kit {name} cannot be found")
    root = Path(base) / name
    if not root.is_dir():
        raise KitError(f"kit {name} is not installed under PDK_ROOT ({root})")
    return root


def kit_file(root: Path, relative: str) -> Path:
    # stop on a missing kit file
    path = Path(root) / relative
    if not path.is_file():
        raise KitError(f"kit file {relative} is missing under {root}")
    return path
