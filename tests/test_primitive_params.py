"""Bad device parameters raise ValueError naming the parameter and the kit's range."""
from __future__ import annotations

import pytest

from iris_entropy import tech
from iris_entropy.devices import DEVICES, make_device, ports


def _kit(key: str, scale: float = 1.0) -> str:
    return f"{tech.pcell_param(key) * scale:g}"


@pytest.mark.parametrize("nx", [0, 11, -1])
def test_npn_nx_outside_kit_range(nx):
    with pytest.raises(ValueError) as err:
        make_device("npn13G2", nx=nx)
    msg = str(err.value)
    assert "nx" in msg and f"[{_kit('npn13G2_minNX')}, {_kit('npn13G2_maxNX')}]" in msg
    assert "npn13G2_minNX" in msg


def test_npn_non_integer_nx():
    with pytest.raises(ValueError, match=r"nx=2\.5 must be an integer"):
        make_device("npn13G2", nx=2.5)


def test_npn_emitter_size_is_fixed_by_the_kit():
    with pytest.raises(ValueError, match=r"le_um=1 .*\[0\.9, 0\.9\]"):
        make_device("npn13G2", le_um=1.0)


@pytest.mark.parametrize("device,param,value,lo_key,hi_key", [
    ("rppd", "w_um", 0.4, "rppd_minW", "rppd_maxW"),
    ("rppd", "l_um", 0.3, "rppd_minL", "rppd_maxL"),
    ("rppd", "ps_um", 0.1, "rppd_minPS", "rppd_maxPS"),
    ("sg13_lv_nmos", "w_um", 0.1, "nmos_minW", "nmos_maxW"),
    ("sg13_lv_nmos", "l_um", 0.12, "nmos_minL", "nmos_maxL"),
    ("sg13_lv_pmos", "w_um", 11.0, "pmos_minW", "pmos_maxW"),
    ("ptap1", "w_um", 0.5, "ptap1_minLW", "ptap1_maxLW"),
    ("ntap1", "l_um", 0.7, "ntap1_minLW", "ntap1_maxLW"),
])
def test_length_outside_kit_range(device, param, value, lo_key, hi_key):
    with pytest.raises(ValueError) as err:
        make_device(device, **{param: value})
    msg = str(err.value)
    assert device in msg and param in msg
    assert f"[{_kit(lo_key, 1e6)}, {_kit(hi_key, 1e6)}]" in msg


def test_rppd_bends_outside_kit_range():
    with pytest.raises(ValueError, match=r"b=101 .*\[0, 100\]"):
        make_device("rppd", b=int(tech.pcell_param("rppd_maxB")) + 1)


def test_rppd_where_the_kit_pcell_itself_fails():
    # b=2 with ps=0.5 um makes the kit's rppd_code.py raise; we refuse rather than guess
    with pytest.raises(ValueError, match=r"b=2 with ps_um=0.5"):
        make_device("rppd", w_um=1.0, l_um=5.0, b=2, ps_um=0.5)


@pytest.mark.parametrize("ng", [0, 101])
def test_mos_finger_count(ng):
    with pytest.raises(ValueError, match=rf"ng={ng} .*\[1, {_kit('nmos_maxNG')}\]"):
        make_device("sg13_lv_nmos", w_um=1.0, ng=ng)


def test_mos_finger_narrower_than_kit_minimum():
    with pytest.raises(ValueError, match=r"per finger .* minimum width 0\.15"):
        make_device("sg13_lv_pmos", w_um=0.3, ng=3)


@pytest.mark.parametrize("params,match", [
    ({"bottom_layer": "Metal7"}, "bottom_layer='Metal7'"),
    ({"top_layer": "TopMetal1"}, "top_layer='TopMetal1'"),
    ({"bottom_layer": "Metal3", "top_layer": "Metal2"}, "must lie above"),
    ({"columns": 0}, "columns=0"),
])
def test_via_stack_bad_parameters(params, match):
    with pytest.raises(ValueError, match=match):
        make_device("via_stack", **params)


def test_unknown_device_name():
    with pytest.raises(ValueError) as err:
        make_device("npn13G3", nx=1)
    msg = str(err.value)
    assert "npn13G3" in msg and "npn13G2" in msg


def test_unknown_parameter_name():
    with pytest.raises(ValueError, match=r"rppd: unknown parameter\(s\) \['width'\]"):
        make_device("rppd", width=1.0)


def test_ports_of_each_default_device():
    expected = {
        "npn13G2": {"C", "B", "E"},
        "rppd": {"PLUS", "MINUS"},
        "sg13_lv_nmos": {"S", "G", "D"},
        "sg13_lv_pmos": {"S", "G", "D", "B"},
        "ptap1": {"TIE", "SUB"},
        "ntap1": {"TIE", "WELL"},
        "via_stack": {"Metal1", "Metal2"},
    }
    assert set(expected) == set(DEVICES)
    for device, pins in expected.items():
        assert set(ports(make_device(device))) == pins, device
