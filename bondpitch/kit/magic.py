# Magic device recognition

import re
from dataclasses import dataclass
from pathlib import Path

from bondpitch.kit.kit import KitError, kit_file

CIFIN = "libs.tech/magic/ihp-sg13g2-cifin.tech"


@dataclass(frozen=True)
class PnpRecognition:
    # Magic grows each pnpMPA emitter by `reach` into its base, and takes an nBuLay as an
    # emitter marker only if shrinking it by `narrow` from every side leaves nothing.
    reach: int
    narrow: int
    source: str = CIFIN


def _steps(text: str, layer: str, path: Path) -> list[tuple[str, str]]:
    # read the operations of one templayer of the first cifinput style
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.split()[:2] == ["templayer", layer]), None)
    if start is None:
        raise KitError(f"Magic's cifinput in {path} has no templayer {layer}")
    steps = []
    for line in lines[start + 1:]:
        if not line.strip():
            break
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] in ("layer", "templayer"):
            break
        steps.append((words[0], " ".join(words[1:])))
    return steps


def _distance(steps: list[tuple[str, str]], operation: str, layer: str, path: Path) -> int:
    values = [value for name, value in steps if name == operation]
    if len(values) != 1 or not re.fullmatch(r"\d+", values[0]):
        raise KitError(f"templayer {layer} in {path} has no single '{operation} N' step")
    return int(values[0])


def load_pnp_recognition(root: Path) -> PnpRecognition:
    path = kit_file(root, CIFIN)
    text = path.read_text()

    # check the unit of every distance in the style
    scale = re.search(r"^\s*scalefactor\s+\d+\s+(\w+)", text, re.MULTILINE)
    if not scale or scale.group(1) != "nanometers":
        raise KitError(f"Magic's cifinput in {path} does not give its distances in nanometers")

    # an emitter's base area and the largest nBuLay that marks an emitter
    reach = _distance(_steps(text, "pnparea", path), "grow", "pnparea", path)
    narrow = _distance(_steps(text, "large_dnwell", path), "shrink", "large_dnwell", path)
    return PnpRecognition(reach, narrow, str(path))
