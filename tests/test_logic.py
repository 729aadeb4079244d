import pytest

from tcl import ROOT, TclError, run

CASES = ROOT / "tests" / "cases"


def logic(script):
    return run(script, "bench/lib/logic.tcl")


def reset_test(rtl, folder):
    return logic(f"puts [logic::reset_test {{{rtl}}} {{{folder}}}]")


# RESET TEST
def test_reset_test_of_the_design_is_clean(tmp_path):
    assert reset_test(ROOT / "rtl" / "sar_logic.sv", tmp_path) == "0"


def test_reset_test_finds_a_register_outside_the_reset(tmp_path):
    # The design with data_valid left out of its reset, made from the RTL so that it follows it
    text = (ROOT / "rtl" / "sar_logic.sv").read_text()
    line = "            data_valid <= 1'b0;\n"
    assert text.count(line) == 1
    unreset = tmp_path / "sar_logic_valid_unreset.sv"
    unreset.write_text(text.replace(line, ""))
    assert int(reset_test(unreset, tmp_path / "run")) > 0


@pytest.mark.parametrize("case, message", [
    ("sar_logic_silent.sv", "no unknown_outputs line"),
    ("sar_logic_garbled.sv", "garbled"),
    ("sar_logic_broken.sv", "iverilog failed"),
    ("sar_logic_missing.sv", "no RTL file"),
])
def test_reset_test_fails_without_a_count(tmp_path, case, message):
    with pytest.raises(TclError, match=message):
        reset_test(CASES / case, tmp_path)


def test_result_line_is_read():
    text = "VCD info: none\\nunknown_outputs = 12\\nsar_reset_tb.sv:66: \\$finish called\\n"
    assert logic(f'puts [logic::unknown_outputs "{text}"]') == "12"


@pytest.mark.parametrize("text", [
    "",
    "unknown_outputs = -1",
    "unknown_outputs = 1.5",
    "unknown_outputs=3",
    "unknown_outputs = 0\\nunknown_outputs = 0",
])
def test_result_line_rejects_garbled_text(text):
    with pytest.raises(TclError):
        logic(f'puts [logic::unknown_outputs "{text}"]')


# TIMING REPORTS
def slacks(case):
    return logic(f"puts [logic::slacks {{{CASES / case}}}]")


def test_slacks_from_a_report():
    assert slacks("logic_timing_slow.rpt") == "setup -0.409 hold 0.678"


def test_slacks_by_name_in_either_order():
    assert slacks("logic_timing_hold_first.rpt") == "setup 0.989 hold 0.303"


@pytest.mark.parametrize("case, message", [
    ("logic_timing_no_hold.rpt", "found 0"),
    ("logic_timing_unconstrained.rpt", "garbled"),
    ("logic_timing_warning.rpt", "not found"),
    ("logic_timing_missing.rpt", "no file"),
])
def test_slacks_reject_a_bad_report(case, message):
    with pytest.raises(TclError, match=message):
        slacks(case)


# ROUTE REPORTS
def violations(case):
    return logic(f"puts [logic::route_violations {{{CASES / case}}}]")


def test_violations_counted():
    assert violations("logic_route_drc.rpt") == "3"


def test_clean_route_has_an_empty_report():
    assert violations("logic_route_clean.rpt") == "0"


@pytest.mark.parametrize("case, message", [
    ("logic_route_truncated.rpt", "3 violations but 2 boxes"),
    ("logic_route_garbled.rpt", "unexpected line"),
    ("logic_route_missing.rpt", "no file"),
])
def test_violations_reject_a_bad_report(case, message):
    with pytest.raises(TclError, match=message):
        violations(case)
