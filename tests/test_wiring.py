"""Drawn wiring against the estimated wire loads."""

from pathlib import Path

import pytest

from ticab import wiring

CASES = Path(__file__).resolve().parent / "cases" / "wiring"


def texts():
    leaves = {cell: (CASES / f"{cell}.spice").read_text() for cell in ("leaf_a", "leaf_b")}
    return (CASES / "top.spice").read_text(), leaves, [(CASES / "netlist.spice").read_text()]


def test_values():
    assert wiring.value("15f") == pytest.approx(15e-15)
    assert wiring.value("1.3e-15") == pytest.approx(1.3e-15)
    assert wiring.value("2p") == pytest.approx(2e-12)
    with pytest.raises(ValueError):
        wiring.value("15q")
    with pytest.raises(ValueError):
        wiring.value("abc")


def test_known_wiring():
    top, leaves, netlists = texts()
    result = wiring.wiring(top, leaves, netlists)
    assert set(result) == {"xpair_inner", "mid"}
    assert result["xpair_inner"][0] == pytest.approx(7e-15)
    assert result["xpair_inner"][1] == pytest.approx(10e-15)
    assert result["mid"][0] == pytest.approx(10.5e-15)
    assert result["mid"][1] == pytest.approx(20e-15)


def test_worst_in_both_orders():
    assert wiring.worst({"a": (7e-15, 10e-15), "b": (10.5e-15, 20e-15)}) == ("a", pytest.approx(0.7))
    assert wiring.worst({"b": (10.5e-15, 20e-15), "a": (7e-15, 10e-15)}) == ("a", pytest.approx(0.7))
    assert wiring.worst({"a": (7e-15, 10e-15), "b": (30e-15, 20e-15)}) == ("b", pytest.approx(1.5))
    with pytest.raises(ValueError):
        wiring.worst({})
    with pytest.raises(ValueError):
        wiring.worst({"a": (1e-15, 0.0)})


def test_missing_leaf_fails():
    top, leaves, netlists = texts()
    del leaves["leaf_b"]
    with pytest.raises(ValueError, match="leaf_b"):
        wiring.wiring(top, leaves, netlists)


def test_net_missing_from_top_fails():
    top, leaves, netlists = texts()
    with pytest.raises(ValueError, match="mid"):
        wiring.wiring(top.replace(" mid ", " other "), leaves, netlists)


def test_garbled_capacitor_fails():
    top, leaves, netlists = texts()
    with pytest.raises(ValueError):
        wiring.wiring(top.replace("9.5f", "9.5x"), leaves, netlists)
    with pytest.raises(ValueError):
        wiring.wiring(top.replace("Cw2 mid vss 15f", "Cw2 mid vss"), leaves, netlists)


def test_port_count_mismatch_fails():
    top, leaves, netlists = texts()
    leaves["leaf_b"] = leaves["leaf_b"].replace(".subckt leaf_b in out vss", ".subckt leaf_b in out")
    with pytest.raises(ValueError, match="ports of leaf_b"):
        wiring.wiring(top, leaves, netlists)


def test_no_top_fails():
    top, leaves, netlists = texts()
    with pytest.raises(ValueError, match="ticab_analog"):
        wiring.wiring(top.replace("ticab_analog", "other"), leaves, netlists)
