import pytest

from kaoda import reduce

NETLIST = """* test netlist
.subckt cell a b g vdd vss
X1 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=3p pd=8u as=4p ps=10u w=5u l=0.5u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0
X4 a g vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X5 a b cap_cmim l=12.9u w=12.9u
Cw0 a b 1.5e-15
.ends
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if reduce.parse_mosfet(line)}


def params(line):
    return {k: reduce.number(v) for k, v in (w.split("=") for w in line.split()[6:]) if k not in ("l",)}


def test_parallel_fingers_merge_with_junctions_on_their_nets():
    text, before, after = reduce.reduce_netlist(NETLIST)
    assert (before, after) == (4, 3)
    merged = params(devices(text)["X1"])
    assert merged["w"] == pytest.approx(10e-6) and merged["ng"] == 2
    # X2 has its drain on b, so its ad joins X1's as on b
    assert merged["ad"] == pytest.approx(1e-12 + 4e-12) and merged["pd"] == pytest.approx(4e-6 + 10e-6)
    assert merged["as"] == pytest.approx(2e-12 + 3e-12) and merged["ps"] == pytest.approx(6e-6 + 8e-6)


def test_other_lengths_gates_and_lines_stay():
    text, _, _ = reduce.reduce_netlist(NETLIST)
    found = devices(text)
    assert "X3" in found and "X4" in found and "X2" not in found
    assert "X5 a b cap_cmim l=12.9u w=12.9u" in text and "Cw0 a b 1.5e-15" in text
    assert text.index("Cw0") < text.index(".ends") and text.index("X1") < text.index(".ends")


@pytest.mark.parametrize("line", ["X9 a g b vss sg13_lv_nmos w=5u l=0.5u m=2",
                                  "X9 a g b vss sg13_lv_nmos w=5u",
                                  "X9 a g b vss sg13_lv_nmos w=5u l=0.5u stray"])
def test_unreadable_devices_fail(line):
    with pytest.raises(reduce.ReduceError):
        reduce.reduce_netlist(NETLIST.replace("Cw0 a b 1.5e-15", line))


def test_suffixes():
    assert reduce.number("12.9u") == pytest.approx(12.9e-6)
    assert reduce.number("3meg") == pytest.approx(3e6)
    with pytest.raises(reduce.ReduceError):
        reduce.number("abc")
