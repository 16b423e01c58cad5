# Wire-resistance comparison

from pathlib import Path

import pytest

from bondpitch.bench.rc_check import RcCheckError, head_resistances, rc_config

CASES = Path(__file__).parent / "cases"
CONFIG = '[[cell]]\nname = "bp_term"\nports = "a b"\n\n[[cell]]\nname = "other"\n'


def test_asks_rc_for_the_named_cell_only():
    text = rc_config(CONFIG, "bp_term")
    print(text)
    assert text.count('parasitics = "rc"') == 1
    assert text.index('parasitics = "rc"') < text.index('name = "other"')


@pytest.mark.parametrize("config, cell, words", [
    (CONFIG, "nothere", "no \\[\\[cell\\]\\] named nothere"),
    (CONFIG.replace('ports = "a b"', 'parasitics = "c"'), "bp_term", "already sets parasitics"),
])
def test_bad_configuration_fails(config, cell, words):
    with pytest.raises(RcCheckError, match=words):
        rc_config(config, cell)


def test_head_resistances_lists_only_resistors_on_rppd_terminals():
    values = head_resistances(CASES / "rc_heads.spice")
    assert sorted(values) == [7.5, 12.0]
