"""Converter operating-point bench"""

import importlib.util
from pathlib import Path

import pytest

from hibtherm import mismatch
from hibtherm.measure import SimulationError

ROOT = Path(__file__).resolve().parents[1]
_SPEC = importlib.util.spec_from_file_location("converter_op", ROOT / "benches" / "converter_op.py")
converter_op = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(converter_op)

MIRROR = """\
.subckt pmos_mirror vdda vssa pg iloop ielem
XMBM nb pg vdda vdda sg13_lv_pmos w=1.2u l=12u ng=1
XMBN1 nb nb vssa vssa sg13_lv_nmos w=1u l=4u ng=1
XMBN2 pc nb vssa vssa sg13_lv_nmos w=1u l=4u ng=1
XMBR r pc vdda vdda sg13_lv_pmos w=1.2u l=12u ng=1
XMBC pc pc r vdda sg13_lv_pmos w=0.3u l=6u ng=1
XMME ielem pg vdda vdda sg13_lv_pmos w=1.2u l=12u ng=1
XMML1 yl pg vdda vdda sg13_lv_pmos w=6u l=12u ng=1
XMML2 vdda pg yl vdda sg13_lv_pmos w=6u l=12u ng=1
XMCL iloop pc yl vdda sg13_lv_pmos w=8u l=1u ng=1
.ends pmos_mirror
"""


def devices(text=MIRROR):
    return converter_op.mirror_devices(mismatch.read_subcircuits(text))


def output(margins):
    return [f"margin {code} {name} {value}" for (code, name), value in margins.items()]


def test_every_leg_device_and_no_bias_device():
    names = [name for name, _ in devices()]
    assert names == ["xmml1", "xmml2", "xmcl", "xmme"]


def test_cascode_without_mirror_device_fails():
    broken = MIRROR.replace("XMML1 yl pg", "XMML1 yx pg").replace("XMML2 vdda pg yl", "XMML2 vdda pg yx")
    with pytest.raises(mismatch.NetlistError, match="iloop"):
        devices(broken)


def test_undriven_port_fails():
    with pytest.raises(mismatch.NetlistError, match="ielem"):
        devices(MIRROR.replace("XMME ielem pg", "XMME other pg"))


def test_worst_margin_in_either_order():
    listed = [("xa", "sg13_lv_pmos"), ("xb", "sg13_lv_pmos")]
    margins = {(0, "xa"): 40.0, (0, "xb"): 90.0, (63, "xa"): 55.0, (63, "xb"): 12.5}
    assert converter_op.worst_margin(output(margins), listed, (0, 63)) == (12.5, "xb", 63)
    margins = {(0, "xa"): 12.5, (0, "xb"): 90.0, (63, "xa"): 55.0, (63, "xb"): 40.0}
    assert converter_op.worst_margin(output(margins), list(reversed(listed)), (0, 63)) == (12.5, "xa", 0)


def test_negative_margin_is_kept():
    listed = [("xa", "sg13_lv_pmos")]
    assert converter_op.worst_margin(["margin 0 xa -21.5"], listed, (0,))[0] == -21.5


def test_missing_margin_fails():
    listed = [("xa", "sg13_lv_pmos"), ("xb", "sg13_lv_pmos")]
    with pytest.raises(SimulationError, match="xb at code 0"):
        converter_op.worst_margin(["margin 0 xa 40"], listed, (0,))


def test_garbled_margin_fails():
    with pytest.raises(SimulationError, match="unreadable"):
        converter_op.worst_margin(["margin 0 xa 4O.0"], [("xa", "sg13_lv_pmos")], (0,))


def test_unread_device_fails():
    with pytest.raises(SimulationError, match="could not read"):
        converter_op.worst_margin(["margin 0 xa -1e+09"], [("xa", "sg13_lv_pmos")], (0,))


def test_deck_takes_includes_after_title_and_lines_at_marker():
    template = f"title\n.control\n{converter_op.MARKER}\n.endc\n.end\n"
    deck = converter_op.build_deck(template, "head.spice", "cells.spice", [("xa", "sg13_lv_pmos")]).splitlines()
    assert deck[:3] == ["title", ".include head.spice", ".include cells.spice"]
    assert "@n.xmirror.xa.nsg13_lv_pmos[vdss]" in deck[6]


def test_deck_without_marker_fails():
    with pytest.raises(SimulationError, match="mirror device margins"):
        converter_op.build_deck("title\n.end\n", "head.spice", "cells.spice", [])
