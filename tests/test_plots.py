import importlib.util
import re
import shutil
import struct
import subprocess
import sys

import pytest

from tcl import ROOT

SCRIPT = ROOT / "scripts/plots.py"
CASES = ROOT / "tests/cases/plots_results"
PLOTS = ["plot_delay.png", "plot_offset.png", "plot_trim.png", "plot_spectrum.png", "plot_current.png"]
SPEC = "mayarc/spec"


def load():
    spec = importlib.util.spec_from_file_location("plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# The ignore file leaves out every folder named spec, so the cases hold the benches alone.
@pytest.fixture
def results(tmp_path):
    folder = tmp_path / "results"
    shutil.copytree(CASES, folder / SPEC)
    return folder


def draw(results, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(results), str(output)], capture_output=True, text=True, timeout=120, cwd=ROOT)


def png_size(path):
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_every_plot_is_written(results, tmp_path):
    done = draw(results, tmp_path / "doc")
    assert done.returncode == 0, done.stderr
    for name in PLOTS:
        assert png_size(tmp_path / "doc" / name) == (600, 400)


@pytest.mark.parametrize(
    "path, change, message",
    [
        ("model_sndr/ss_hot_sample_1/delay.txt", None, "ss_hot_sample_1/delay.txt: cannot read"),
        ("model_sndr/ff_hot_sample_1/delay.txt", ("0.37", "0.3.7"), "ff_hot_sample_1/delay.txt line 4"),
        ("model_sndr/tt_sample_1/delay.txt", ("-10 0.42\n", ""), "10 mV is given with one sign only"),
        ("comparator_offset/ss_cold_vdd_1.62_sample_2/run.log", ("3.40625", "nan"), "sample_2/run.log: offset_mv is 'nan'"),
        ("comparator_offset/ff_hot_vdd_1.62_sample_2", None, r"samples at ff_hot are \[1, 3\]"),
        ("comparator_offset/tt_vdd_1.62_sample_3/run.log", None, "tt_vdd_1.62_sample_3/run.log: cannot read"),
        ("trim_range/ss_cold/run.log", ("offset_p15_mv = 30.5\n", ""), "ss_cold/run.log: no offset_p15_mv"),
        ("trim_range/tt/run.log", ("offset_0_mv = 0.4\n", "offset_0_mv = 0.4\noffset_0_mv = 0.5\n"), "more than once"),
        ("model_sndr/tt_sample_1/spectrum.txt", ("9 3.515625e+06 -50.781\n", ""), "bins do not run"),
        ("model_sndr/tt_sample_1/spectrum.txt", ("-52.310", ""), "spectrum.txt line 3"),
        ("model_sndr/tt_sample_1/command.log", ("sndr_db = 47.62\n", ""), "command.log: no sndr_db"),
        ("adc_current/tt/run.log", ("vcm_ua              =  2.200000e+00\n", ""), "adc_current/tt/run.log: no vcm_ua"),
        ("adc_current/tt", None, "no run tt of bench adc_current"),
    ],
)
def test_bad_input_fails_naming_it(results, tmp_path, path, change, message):
    target = results / SPEC / path
    if change is None:
        shutil.rmtree(target) if target.is_dir() else target.unlink()
    else:
        old, new = change
        text = target.read_text()
        assert old in text
        target.write_text(text.replace(old, new, 1))
    done = draw(results, tmp_path / "doc")
    assert done.returncode != 0
    assert "Traceback" not in done.stderr
    assert re.search(message, done.stderr), done.stderr


@pytest.mark.parametrize("rows", [[(-2.0, 1.0), (2.0, 1.2)], [(-2.0, 1.2), (2.0, 1.0)], [(2.0, 1.0), (-2.0, 1.2)]])
def test_delay_takes_worse_sign(rows):
    assert load().worst_delays(rows, "delay.txt") == {2.0: 1.2}


def test_delay_rejects_repeated_input():
    plots = load()
    with pytest.raises(plots.InputError, match="given twice"):
        plots.worst_delays([(1.0, 0.5), (-1.0, 0.5), (1.0, 0.6)], "delay.txt")


def test_delay_rejects_zero_input():
    plots = load()
    with pytest.raises(plots.InputError, match="0 mV"):
        plots.worst_delays([(0.0, 1.0), (1.0, 0.5), (-1.0, 0.5)], "delay.txt")


def test_run_names():
    plots = load()
    known = ["tt", "ss_cold", "ss_hot", "ff_hot"]
    assert plots.split_run("tt_vdd_1.62_sample_7", known) == ("tt", "vdd_1.62", 7)
    assert plots.split_run("ss_cold", known) == ("ss_cold", "", None)
    assert plots.split_run("tt_sample_3", known) == ("tt", "", 3)
    assert plots.split_run("nokit_sample_3", known) is None
