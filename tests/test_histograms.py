# ----------------------------------------------------------------------------
# test_histograms.py  sample readers of the histogram plot
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "plot_histograms.py"
spec = importlib.util.spec_from_file_location("plot_histograms", SCRIPT)
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)


def write_run(folder, duty_lines):
    (folder / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "quadrature,typ sample 1,0.5,deg,extracted\n"
        "quadrature,slow sample 1,1.5,deg,extracted\n"
        "duty_trimmed,typ sample 1,0.4,%,schematic\n")
    run = folder / "buffer" / "typ_sample_1"
    run.mkdir(parents=True)
    (run / "command.log").write_text(duty_lines)


def test_reads_samples(tmp_path):
    write_run(tmp_path, "duty_untrimmed_i_pct = 46.0\nduty_untrimmed_q_pct = 54.0\n")
    assert plot.quadrature(tmp_path) == {"typ": [0.5], "slow": [1.5], "fast": []}
    assert plot.duty(tmp_path)["typ"] == [46.0, 54.0]


def test_missing_side_raises(tmp_path):
    write_run(tmp_path, "duty_untrimmed_i_pct = 46.0\n")
    with pytest.raises(ValueError):
        plot.duty(tmp_path)


def test_empty_corner_raises(tmp_path):
    write_run(tmp_path, "duty_untrimmed_i_pct = 46.0\nduty_untrimmed_q_pct = 54.0\n")
    with pytest.raises(ValueError):
        plot.check(plot.quadrature(tmp_path), "quadrature")
