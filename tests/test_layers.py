# Layer map reader tests

import shutil
from pathlib import Path

import pytest

from bondpitch.kit.kit import KitError, kit_root
from bondpitch.kit.layers import LAYER_PROPERTIES, MissingLayer, load_layers

CASES = Path(__file__).parent / "cases"
NEEDED = ["Activ", "GatPoly", "Cont", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "Via1", "Via2", "Via3",
          "Via4", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2", "pSD", "nSD", "NWell", "ThickGateOx", "SalBlock",
          "EXTBlock", "PolyRes", "RES", "Substrate"]
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


@pytest.fixture(scope="module")
def layers():
    return load_layers(kit_root())


def case_kit(tmp_path: Path, case: str) -> Path:
    target = tmp_path / LAYER_PROPERTIES
    target.parent.mkdir(parents=True)
    shutil.copy(CASES / case, target)
    return tmp_path


def test_metal1_purposes(layers):
    assert layers["Metal1"] == (8, 0)
    assert layers.pin("Metal1") == (8, 2)
    assert layers.text("Metal1") == (8, 25)


def test_needed_layers_present(layers):
    print(f"checking {len(NEEDED)} layer names")
    for name in NEEDED:
        assert name in layers, name
    for name in METALS:
        number = layers[name][0]
        assert layers.pin(name) == (number, 2)
        assert layers.text(name) == (number, 25)


def test_missing_layer_is_named(layers):
    with pytest.raises(MissingLayer, match="Metal9"):
        layers["Metal9"]
    with pytest.raises(MissingLayer, match="Cont.pin"):
        layers.pin("Cont")


def test_missing_file_is_named(tmp_path):
    with pytest.raises(KitError, match="sg13g2.lyp"):
        load_layers(tmp_path)


@pytest.mark.parametrize("case, message", [
    ("layers_not_xml.lyp", "not XML"),
    ("layers_bad_source.lyp", "Metal1.drawing"),
])
def test_garbled_layers_fail(tmp_path, case, message):
    with pytest.raises(KitError, match=message):
        load_layers(case_kit(tmp_path, case))


def test_layer_without_pin_purpose(tmp_path):
    layers = load_layers(case_kit(tmp_path, "layers_no_pin.lyp"))
    assert layers["Metal1"] == (8, 0)
    with pytest.raises(MissingLayer, match="Metal1.pin"):
        layers.pin("Metal1")
