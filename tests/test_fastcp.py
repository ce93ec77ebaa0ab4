# ----------------------------------------------------------------------------
# test_fastcp.py  fast acquisition bench decks
# ----------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

from azote.pump import currents_deck

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("fastcp", ROOT / "bench" / "fastcp.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class FakeCorner:
    vdd = 1.2
    vcc = 2.5

    def preamble(self):
        return ".include header.spice\n.include cells.spice\n"


def instances(text):
    return [row.split()[0] for row in text.splitlines() if row.startswith("X")]


def instance(text, name):
    return next(row.split() for row in text.splitlines() if row.startswith(name + " "))


# ---- currents --------------------------------------------------------------
def test_currents_deck_ties_the_setting_low_unless_asked():
    low = currents_deck(FakeCorner(), 0.6, [0, 6, 15])
    high = currents_deck(FakeCorner(), 0.6, [0, 6, 15], fast=True)
    assert instance(low, "XCP")[10] == "0"
    assert instance(low, "XLPF")[2] == "0"
    assert instance(high, "XCP")[10] == "logic1"
    assert instance(high, "XLPF")[2] == "logic1"
    assert re.search(r"^VFAST\s+logic1\s+0\s+1\.2$", high, re.M)
    assert "VFAST" not in low


# ---- filter ----------------------------------------------------------------
def test_filter_deck_holds_the_zero_node_below_vctrl_at_each_level():
    bench = load_bench()
    text = bench.filter_deck(FakeCorner())
    assert "VZ     xlpf.nz 0" in text
    for level in bench.LEVELS:
        assert "alter VL dc = %g" % level in text
        assert "alter VZ dc = %g" % (level - bench.R1_DROP) in text
        for state in ("normal", "fast"):
            assert "print r1_%s_%03d" % (state, round(level * 1000)) in text
        assert "print leak_normal_%03d" % round(level * 1000) in text
        assert "leak_fast_%03d" % round(level * 1000) not in text
    assert text.index("alter VFAST dc = 0") < text.index("alter VFAST dc = 1.2")


# ---- held decks ------------------------------------------------------------
def test_held_decks_place_the_instances_as_pfdcp_does():
    bench = load_bench()
    order = ["XBIAS", "XPFD", "XCP", "XLPF", "XVT", "XOSC", "XLD", "XFBDIV", "XREFDIV", "XWREF",
             "XREFDRV"]
    assert instances(bench.idle_deck(FakeCorner())) == order
    assert instances(bench.step_deck(FakeCorner(), "up")) == order
    assert instances(currents_deck(FakeCorner(), 0.6)) == order


def test_idle_deck_averages_the_end_of_every_dwell():
    bench = load_bench()
    text = bench.idle_deck(FakeCorner())
    for index, level in enumerate(bench.LEVELS):
        end = (index + 1) * bench.IDLE_DWELL_NS
        assert ("meas tran idle_%03d avg i(VM) from=%gn to=%gn"
                % (round(level * 1000), end - bench.IDLE_AVERAGE_NS, end)) in text
    assert re.search(r"^VUP\s+up\s+0\s+0$", text, re.M)
    assert re.search(r"^VUPB\s+upb\s+0\s+1\.2$", text, re.M)
    assert re.search(r"^VFAST\s+fast\s+0\s+0$", text, re.M)


def test_step_deck_raises_and_drops_the_setting_with_one_side_on():
    bench = load_bench()
    up = bench.step_deck(FakeCorner(), "up")
    down = bench.step_deck(FakeCorner(), "dn")
    fast = "pwl(0 0 %gn 0 %gn 1.2 %gn 1.2 %gn 0)" % (
        bench.STEP_ON_NS, bench.STEP_ON_NS + 0.1, bench.STEP_OFF_NS, bench.STEP_OFF_NS + 0.1)
    assert "VFAST  fast   0      %s" % fast in up
    assert re.search(r"^VUP\s+up\s+0\s+1\.2$", up, re.M)
    assert re.search(r"^VDN\s+dn\s+0\s+1\.2$", down, re.M)
    assert "let dn_during_ua = -1e6 * dn_during" in down
    assert "let up_during_ua = 1e6 * up_during" in up
    assert "meas tran up_on20 find i(VM) at=%gn" % (bench.STEP_ON_NS + 20) in up


def test_peak_step_holds_up_at_the_top_code_and_level():
    bench = load_bench()
    text = bench.step_deck(FakeCorner(), "up", bench.PEAK_CODE, bench.PEAK_LEVEL)
    assert re.search(r"^VHOLD\s+vctrl\s+0\s+0\.9$", text, re.M)
    for bit in range(4):
        assert re.search(r"^VI%d\s+icp%d\s+0\s+1\.2$" % (bit, bit), text, re.M)
    assert "meas tran up_spf_max max v(xcp.spf)" in text
