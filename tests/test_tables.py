# ----------------------------------------------------------------------------
# test_tables.py  tuning, duty and preset tables on known data
# ----------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import duty_table  # noqa: E402
import tables  # noqa: E402
from azote.plant import DutyTable  # noqa: E402

VOLTS = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]


def table(corner="typ", base=11.5e9, step=80e6, kvco=400e6):
    """32 straight bands, 80 MHz apart at 400 MHz/V."""
    return {
        "generated": "test table",
        "run": {"command": "test run %s" % corner},
        "source": "schematic",
        "corner": corner,
        "vctrl_v": list(VOLTS),
        "freq_hz": [[base + band * step + kvco * (vctrl - 0.3) for vctrl in VOLTS]
                    for band in range(32)],
        "band_step_hz": step,
    }


# ----------------------------------------------------------------------------
# Presets
# ----------------------------------------------------------------------------

def test_preset_of_straight_bands():
    # 12.8 GHz: band 16 crosses at 0.35 V, band 15 at 0.55 V, band 14 at 0.75 V
    found = tables.preset(table())

    assert found["band"] == 15
    assert found["vctrl_v"] == pytest.approx(0.55)
    assert found["kvco_hz_per_v"] == pytest.approx(400e6)
    assert found["target_hz"] == pytest.approx(12.8e9)
    assert found["run"] == "test run typ"


@pytest.mark.parametrize("corner, target", [("slow", 12.4992e9), ("fast", 13.1008e9)])
def test_preset_follows_the_corner_reference(corner, target):
    found = tables.preset(table(corner))
    curve = table(corner)["freq_hz"][found["band"]]
    assert found["target_hz"] == pytest.approx(target)
    assert abs(found["vctrl_v"] - 0.6) <= 0.1 + 1e-9
    assert curve[0] + 400e6 * (found["vctrl_v"] - 0.3) == pytest.approx(target)


@pytest.mark.parametrize("near, far", [(10, 11), (11, 10)])
def test_band_nearest_the_middle_is_kept(near, far):
    data = table()
    data["freq_hz"] = [[1e9 * band + 1e8 * index for index in range(7)] for band in range(32)]
    data["freq_hz"][near] = [12.8e9 + 400e6 * (vctrl - 0.62) for vctrl in VOLTS]
    data["freq_hz"][far] = [12.8e9 + 400e6 * (vctrl - 0.45) for vctrl in VOLTS]
    found = tables.preset(data)

    assert found["band"] == near
    assert found["vctrl_v"] == pytest.approx(0.62)


def test_local_kvco_is_the_slope_at_the_lock_point():
    data = table()
    bent = [12.60e9, 12.66e9, 12.74e9, 12.84e9, 12.96e9, 13.10e9, 13.26e9]
    data["freq_hz"] = [[hz + (band - 20) * 2e9 for hz in bent] for band in range(32)]
    found = tables.preset(data)

    # 12.8 GHz lies between 0.5 V and 0.6 V on band 20, where the slope is 1 GHz/V
    assert found["band"] == 20
    assert found["vctrl_v"] == pytest.approx(0.56)
    assert found["kvco_hz_per_v"] == pytest.approx(1e9)


def test_lock_point_outside_the_window_fails():
    data = table(step=800e6, kvco=100e6)
    with pytest.raises(ValueError, match="outside the control window"):
        tables.preset(data)


def test_band_step_is_the_mean_at_mid_window():
    rows = [{"band": band, "vctrl": VOLTS, "ghz": [11.5 + 0.07 * band + 0.001 * band ** 2] * 7}
            for band in range(32)]
    assert tables.band_step(rows) == pytest.approx(1e9 * (0.07 * 31 + 0.001 * 961) / 31)


# ----------------------------------------------------------------------------
# Table files
# ----------------------------------------------------------------------------

def test_written_table_reads_back(tmp_path):
    path = tmp_path / "osc_typ.json"
    tables.write_json(path, table())
    text = path.read_text()

    assert text.splitlines()[0].startswith('{"generated": "test table"')
    assert json.loads(text) == table()
    assert tables.read_table(path)["corner"] == "typ"


@pytest.mark.parametrize("key", ["run", "freq_hz", "band_step_hz"])
def test_table_without_a_key_fails(tmp_path, key):
    data = table()
    del data[key]
    path = tmp_path / "osc_typ.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match=key):
        tables.read_table(path)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "osc_typ.json"
    path.write_text(json.dumps(table())[:-40])
    with pytest.raises(ValueError):
        tables.read_table(path)


@pytest.mark.parametrize("change", ["few points", "falling volts", "missing band"])
def test_table_of_the_wrong_shape_fails(change):
    data = table()
    if change == "few points":
        data["vctrl_v"] = [0.3, 0.6, 0.9]
    elif change == "falling volts":
        data["vctrl_v"] = list(reversed(VOLTS))
    else:
        data["freq_hz"] = data["freq_hz"][:31]
    with pytest.raises(ValueError):
        tables.preset(data)


# ----------------------------------------------------------------------------
# Duty tables
# ----------------------------------------------------------------------------
def duty_run():
    """A run whose chop-low flip is at code -1 and chop-high flip at code 2."""
    found = {"found0_i": 1, "flip0_i": -1, "found1_i": 1, "flip1_i": 2}
    duties = {-32: 43.2, -1: 49.8, 0: 50.0, 2: 50.4, 3: 50.6, 31: 56.8}
    return found, duties


def test_thresholds_lie_midway_across_each_flip():
    found, duties = duty_run()
    assert duty_table.thresholds(found, duties) == {"chop0": 49.9, "chop1": 50.5}


@pytest.mark.parametrize("change", [{"found1_i": 0}, {"flip0_i": 5}, {"flip1_i": 31}])
def test_threshold_without_both_neighbours_fails(change):
    found, duties = duty_run()
    found.update(change)
    with pytest.raises(duty_table.buffer.BenchError):
        duty_table.thresholds(found, duties)


def test_duty_table_is_marked_and_reads_back(tmp_path):
    found, duties = duty_run()
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* netlist\n")
    data = duty_table.corner_table("slow", duties, found, netlist)
    path = tmp_path / "duty_slow.json"
    tables.write_json(path, data)

    assert path.read_text().splitlines()[0].startswith(
        '{"generated": "Generated by make duty-tables (bench/duty_table.py)')
    assert data["run"]["command"] == duty_table.COMMAND
    assert data["source"] == "schematic"
    table = DutyTable.read(path)
    assert table.codes == [-32, -1, 0, 2, 3, 31]
    assert table.threshold == [49.9, 50.5]


def test_duty_falling_with_the_code_fails(tmp_path):
    found, duties = duty_run()
    duties[31] = 40.0
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* netlist\n")
    with pytest.raises(duty_table.buffer.BenchError):
        duty_table.corner_table("typ", duties, found, netlist)


def test_duty_deck_clocks_the_detector_just_before_each_read():
    corner = type("Corner", (), {"vdd": 1.2, "vcc": 2.5, "preamble": lambda self: ""})()
    deck = duty_table.table_deck(corner, (1e-4, 1e-4), ["0", "flip0_i + 1"])
    clock = next(line for line in deck.splitlines() if line.startswith("VCLK"))
    delay = float(clock.split("pulse(")[1].split()[2])
    first_read = duty_table.STEP / 2 + duty_table.START
    lead = (first_read - delay) % duty_table.CLOCK_PERIOD
    assert lead == pytest.approx(duty_table.CLOCK_LEAD)
    assert "meas tran decision find v(douti)" in deck


def test_source_names_the_extracted_divider(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench tables\n* div2_iq, extracted by the project\n"
                       "* div2_iq\n.subckt div2_iq clkp clkn ip in qp qn ibias vcc vss\n"
                       ".ends div2_iq\n* vco\n.subckt vco tankp tankn\n.ends vco\n")
    assert tables.source_of(netlist) == "schematic, div2_iq extracted"
    netlist.write_text("* vco\n.subckt vco tankp tankn\n.ends vco\n")
    assert tables.source_of(netlist) == "schematic"
