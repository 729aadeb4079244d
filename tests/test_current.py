import pathlib
import re
import subprocess

import pytest

from tcl import ROOT

CASE = ROOT / "tests/cases/current_known.sp"


def figures(deck_text, tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(deck_text.replace("../../bench/", f"{ROOT}/bench/"))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", done.stdout):
        found[name] = value
    return found


def test_magnitudes_add_up(tmp_path):
    found = figures(CASE.read_text(), tmp_path)
    # 0.5 mA from VDDA, 1 mA each from VREFP and VREFN, 0.2 mA from VCM: a signed sum would read 0.3 mA.
    assert float(found["vrefp_ua"]) == pytest.approx(1000, rel=1e-3)
    assert float(found["vrefn_ua"]) == pytest.approx(1000, rel=1e-3)
    assert float(found["current_ua"]) == pytest.approx(2700, rel=1e-3)


def test_missing_source_gives_no_figure(tmp_path):
    text = re.sub(r"(?m)^Vvcm .*\n|^Ivcm .*\n", "", CASE.read_text())
    found = figures(text, tmp_path)
    assert float(found["vdda_ua"]) == pytest.approx(500, rel=1e-3)
    assert found["current_ua"] == "failed"
