# Bias line decoupling variants

import pytest

from bondpitch.bench.run import BenchError
from bondpitch.bench.share import variant

NETLIST = """.subckt bp_bias iovdd iovss vdd vss en bias
xline bias bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1
xdecouple iovss bias iovss iovss sg13_hv_nmos w=200u l=10u ng=20 m=1
.ends
"""


def test_variant_rewrites_the_finger_count():
    text = variant(NETLIST, 5)
    print(text)
    assert "xdecouple iovss bias iovss iovss sg13_hv_nmos w=50u l=10u ng=5 m=1" in text
    assert "xline bias bias iovss iovss sg13_hv_nmos w=10u l=2u ng=2 m=1" in text


def test_variant_zero_drops_the_decoupling():
    text = variant(NETLIST, 0)
    assert "xdecouple" not in text
    assert "xline" in text


def test_missing_decoupling_fails():
    with pytest.raises(BenchError, match="0 decoupling lines"):
        variant(NETLIST.replace("xdecouple", "xother"), 10)


def test_two_decoupling_lines_fail():
    doubled = NETLIST.replace(".ends", "xdecouple iovss bias iovss iovss sg13_hv_nmos w=10u l=10u ng=1 m=1\n.ends")
    with pytest.raises(BenchError, match="2 decoupling lines"):
        variant(doubled, 10)
