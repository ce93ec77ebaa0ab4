# ----------------------------------------------------------------------------
# test_phase_noise_plot.py  reader of the lane-clock phase-noise plot
# ----------------------------------------------------------------------------
import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "plot_phase_noise.py"
spec = importlib.util.spec_from_file_location("plot_phase_noise", SCRIPT)
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)


def lane_run(**changes):
    data = dict(run="model bench, corner typ", source="model", lane="Q", lane_hz=6.4e9,
                lane_jitter_ps={"I": 0.50, "Q": 0.52}, jitter_ps=0.52,
                frequency_hz=[1e4, 1e6, 1e8], free_running_oscillator=[1e-8, 1e-12, 1e-16],
                parts={"oscillator": [1e-12, 1e-13, 1e-16], "cml_buf at the lane": [1e-15] * 3})
    data.update(changes)
    return data


def test_reads_a_lane_clock_run(tmp_path):
    path = tmp_path / "phase_noise.json"
    path.write_text(json.dumps(lane_run()))
    assert plot.read(path)["lane"] == "Q"


def test_rejects_an_oscillator_run_and_a_bad_density(tmp_path):
    path = tmp_path / "phase_noise.json"
    old = lane_run()
    del old["lane"]
    path.write_text(json.dumps(old))
    with pytest.raises(ValueError):
        plot.read(path)
    path.write_text(json.dumps(lane_run(parts={"pump": [1e-12, -1e-13, 1e-16]})))
    with pytest.raises(ValueError):
        plot.read(path)
    path.write_text(json.dumps(lane_run(parts={"pump": [1e-12, 1e-13]})))
    with pytest.raises(ValueError):
        plot.read(path)
