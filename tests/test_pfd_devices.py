# ----------------------------------------------------------------------------
# test_pfd_devices.py  netlist and kit text handling of the device bench
# ----------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import pytest

from azote.spice import PDK, SimulationError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("pfd_devices", ROOT / "bench" / "pfd_devices.py")
devices = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(devices)

MODELS = PDK / "libs.tech" / "ngspice" / "models"

NETLIST = """\
* two cells and a helper
.subckt inv a y vdd vss
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends inv
.subckt pfd ref fb rst up upb dn dnb vdd vss
XI1 ref refb vdd vss inv
XI2 fb fbb vdd vss inv
XM1 up refb vdd vdd sg13_lv_pmos w=2u
+ l=0.13u ng=1 m=1  $ continued
XW up vss cparasitic c=4f
.ends pfd
.subckt cp up upb dn dnb vctrl vdd vss
XSD1 vctrl dn sn vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XT t pb vcc vcc sg13_hv_pmos w=40u l=1u ng=4 m=1
XR a b vss rppd w=1e-6 l=2e-6 b=0 m=1
.ends cp
"""

KIT = """\
.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1
.include sg13g2_moslv_parm.lib
.if (rfmode == 0)
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
      + w=w
      + l=l
      + nf='ng' mult='m'
      + delvto=0
      + factuo=1
.else
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp_rf
      + w=w 
      + l=l
      + delvto=0
      + factuo=1
.endif
.ends
"""

SIGMAS = """\
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
.param sg13g2_lv_pmos_dw_mm      = 4e-9
.param sg13g2_lv_pmos_dl_mm      = 2e-9
"""


def lines():
    return devices.logical_lines(NETLIST)


# ---- netlist ---------------------------------------------------------------
def test_numbers_take_their_scale():
    assert devices.number("0.13u") == pytest.approx(0.13e-6)
    assert devices.number("4f") == pytest.approx(4e-15)
    assert devices.number("2meg") == pytest.approx(2e6)
    assert devices.number("1e-6") == pytest.approx(1e-6)
    with pytest.raises(SimulationError):
        devices.number("{2*wu}")


def test_continuations_join_and_comments_go():
    joined = lines()
    assert "XM1 up refb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1" in joined
    assert not any(line.startswith("*") or "$" in line for line in joined)
    with pytest.raises(SimulationError):
        devices.logical_lines("+ w=1u\nXM1 a b c d sg13_lv_nmos w=1u l=1u\n")


def test_devices_are_found_through_the_hierarchy():
    found = devices.mos_devices(lines())
    assert [d.name for d in found] == ["pfd.XI1.XP", "pfd.XI1.XN", "pfd.XI2.XP", "pfd.XI2.XN",
                                       "pfd.XM1", "cp.XSD1", "cp.XT"]
    switch = found[5]
    assert switch.model == "sg13_lv_nmos"
    assert (switch.width, switch.length, switch.multiplier) == pytest.approx((3e-6, 0.13e-6, 1))
    assert found[6].family == ("hv", "pmos")


def test_every_mos_of_the_drawn_cells_is_found():
    text = "\n".join((ROOT / "circuit" / name).read_text() for name in ("pfd.spice", "cp.spice"))
    count = sum(1 for line in devices.logical_lines(text)
                if line[0] in "xX" and devices.kit_model(devices.split_instance(line)[2]))
    assert count > 0
    assert len(devices.mos_devices(devices.logical_lines(text))) == count


@pytest.mark.parametrize("garbled", [
    NETLIST.replace(".ends cp\n", ""),
    NETLIST.replace(".subckt cp", ".ends\n.subckt cp"),
    NETLIST.replace("w=3u l=0.13u", "w=3u"),
    NETLIST.replace("w=3u", "w=three"),
    NETLIST.replace("XI2 fb fbb vdd vss inv", "XI2 fb fbb vdd vss inv m=2"),
    NETLIST.replace(".subckt cp", ".subckt pump"),
    NETLIST.replace("XSD1 vctrl dn sn vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1\n", "")
           .replace("XT t pb vcc vcc sg13_hv_pmos w=40u l=1u ng=4 m=1\n", ""),
])
def test_a_garbled_netlist_raises(garbled):
    with pytest.raises(SimulationError):
        devices.mos_devices(devices.logical_lines(garbled))


def test_only_the_named_device_moves():
    before = lines()
    after = devices.switched(before, ["cp", "XSD1"], "sg13_lv_nmos", {"delvto": 0.00625})
    changed = [(a, b) for a, b in zip(before, after) if a != b]
    assert len(after) == len(before) and len(changed) == 1
    assert changed[0][1] == ("XSD1 vctrl dn sn vss sg13_lv_nmos_offset w=3u l=0.13u ng=1 m=1 "
                             "offset_vt=0.00625 offset_uo=0 offset_l=0 offset_w=0")


def test_a_nested_device_moves_in_a_copy_of_its_cell():
    before = lines()
    after = devices.switched(before, ["pfd", "XI2", "XN"], "sg13_lv_nmos", {"l": 2e-9})
    assert "XI1 ref refb vdd vss inv" in after
    assert "XI2 fb fbb vdd vss inv_offset1" in after
    copy = after[after.index(".subckt inv_offset1 a y vdd vss"):]
    assert copy[-1] == ".ends inv_offset1"
    assert "XN y a vss vss sg13_lv_nmos_offset w=0.5u l=0.13u ng=1 m=1 offset_vt=0 "\
           "offset_uo=0 offset_l=2e-09 offset_w=0" in copy
    original = after[:after.index(".ends inv") + 1]
    assert not any("_offset" in line for line in original)
    assert devices.subcircuits(after)


def test_switching_a_wrong_path_or_model_raises():
    with pytest.raises(SimulationError):
        devices.switched(lines(), ["cp", "XSU1"], "sg13_lv_pmos", {})
    with pytest.raises(SimulationError):
        devices.switched(lines(), ["cp", "XSD1"], "sg13_lv_pmos", {})
    with pytest.raises(SimulationError):
        devices.switched(lines(), ["cp"], "sg13_lv_nmos", {})


# ---- kit -------------------------------------------------------------------
def test_the_kit_subcircuit_takes_the_offsets(tmp_path):
    text = devices.offset_subcircuit(KIT, "sg13_lv_nmos", tmp_path)
    assert text.startswith(".subckt sg13_lv_nmos_offset d g s b\n"
                           "+ offset_vt=0 offset_uo=0 offset_l=0 offset_w=0\n"
                           "+ w=0.35u")
    assert ".include %s\n" % (tmp_path / "sg13g2_moslv_parm.lib") in text
    assert text.count("+ w='w+offset_w'") == 2
    assert text.count("+ l='l+offset_l'") == 2
    assert text.count("+ delvto=offset_vt") == 2
    assert text.count("+ factuo='1+offset_uo'") == 2
    assert "delvto=0" not in text and "factuo=1\n" not in text


@pytest.mark.parametrize("garbled", [
    KIT.replace("      + factuo=1\n.endif", "      + factuo='agauss(1, 0.005, 1)'\n.endif"),
    KIT.replace(".include sg13g2_moslv_parm.lib\n", ""),
    KIT.replace("sg13_lv_nmos d g s b\n", "sg13_lv_pmos d g s b\n"),
    KIT.replace("Nsg13", "Msg13"),
])
def test_a_garbled_kit_subcircuit_raises(garbled, tmp_path):
    with pytest.raises(SimulationError):
        devices.offset_subcircuit(garbled, "sg13_lv_nmos", tmp_path)


def test_the_installed_kit_subcircuits_take_the_offsets():
    for family in ("lv", "hv"):
        text = (MODELS / ("sg13g2_mos%s_mod.lib" % family)).read_text()
        for polarity in ("nmos", "pmos"):
            name = "sg13_%s_%s" % (family, polarity)
            copy = devices.offset_subcircuit(text, name, MODELS)
            assert copy.count("delvto=offset_vt") == 6
            assert (MODELS / ("sg13g2_mos%s_parm.lib" % family)).is_file()
        sigmas = devices.kit_sigmas((MODELS / ("sg13g2_mos%s_mismatch.lib" % family)).read_text(),
                                    family)
        assert set(sigmas) == {"nmos", "pmos"}


def test_sigmas_follow_the_gate_area():
    sigmas = {"lv": devices.kit_sigmas(SIGMAS, "lv")}
    switch = devices.Device(["cp", "XSD1"], "sg13_lv_nmos", 3e-6, 0.13e-6, 1)
    found = devices.offsets(switch, sigmas)
    assert found["delvto"] == pytest.approx(0.0039 / math.sqrt(0.39))
    assert found["factuo"] == pytest.approx(0.005 / math.sqrt(0.39))
    assert (found["l"], found["w"]) == pytest.approx((2e-9, 4e-9))
    with pytest.raises(SimulationError):
        devices.kit_sigmas(SIGMAS.replace("lv_pmos_dl_mm", "lv_pmos_xl_mm"), "lv")


def test_only_plain_corner_models_are_offset():
    header = (".lib /kit/models/cornerMOSlv.lib mos_tt\n"
              ".lib /kit/models/cornerMOShv.lib mos_tt\n")
    assert devices.model_sections(header) == {"lv": Path("/kit/models"),
                                              "hv": Path("/kit/models")}
    with pytest.raises(SimulationError):
        devices.model_sections(header.replace("hv.lib mos_tt", "hv.lib mos_tt_mismatch"))
    with pytest.raises(SimulationError):
        devices.model_sections(header.splitlines()[0])


# ---- figures ---------------------------------------------------------------
def test_power_sum():
    assert devices.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)
    assert devices.root_sum_square([-1.0, 1.0, 1.0, -1.0]) == pytest.approx(2.0)
    with pytest.raises(SimulationError):
        devices.root_sum_square([])
    with pytest.raises(SimulationError):
        devices.root_sum_square([1.0, math.nan])


def test_the_table_puts_the_largest_device_first():
    errors = {("pfd.XM1", "sg13_lv_pmos"): {"delvto": 3.0, "factuo": 2.0, "l": 2.0, "w": 2.0},
              ("cp.XSD1", "sg13_lv_nmos"): {"delvto": 5.0, "factuo": 2.0, "l": 2.0, "w": 2.0}}
    rows = devices.device_table(2.0, errors)
    assert [row[0] for row in rows] == ["cp.XSD1", "pfd.XM1"]
    assert rows[0][2] == {"delvto": 3.0, "factuo": 0.0, "l": 0.0, "w": 0.0}
    assert rows[0][3] == pytest.approx(3.0)
    with pytest.raises(KeyError):
        devices.device_table(2.0, {("cp.XT", "sg13_hv_pmos"): {"delvto": 1.0}})
