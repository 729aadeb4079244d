import pytest

from tcl import TclError, run


def measure(script):
    return run(script, "bench/lib/measure.tcl")


def test_ideal_code_centre_and_ends():
    assert measure("puts [measure::ideal_code 0.0 1.0]") == "128"
    assert measure("puts [measure::ideal_code -0.95 1.0]") == "6"
    assert measure("puts [measure::ideal_code 0.95 1.0]") == "249"
    assert measure("puts [measure::ideal_code -1.2 1.0]") == "0"
    assert measure("puts [measure::ideal_code 1.0 1.0]") == "255"


def test_ideal_code_sign_and_span():
    assert measure("puts [measure::ideal_code 0.4071 1.0]") == "180"
    assert measure("puts [measure::ideal_code -0.4071 1.0]") == "75"
    # Half the reference span doubles the gain.
    assert measure("puts [measure::ideal_code 0.4071 0.5]") == "232"


def test_transition_distance():
    assert float(measure("puts [measure::transition_distance -0.95 1.0]")) == pytest.approx(0.4)
    assert float(measure("puts [measure::transition_distance 0.6786 1.0]")) == pytest.approx(0.1392, abs=1e-3)


def test_code_is_msb_first():
    assert measure("puts [measure::code {1 1 0 0 0 0 0 0}]") == "192"
    assert measure("puts [measure::code {0 0 0 0 0 0 1 1}]") == "3"


@pytest.mark.parametrize("bits", ["{1 0 1}", "{1 0 1 0 1 0 1 x}", "{1 0 1 0 1 0 1 2}"])
def test_code_rejects_garbled_bits(bits):
    with pytest.raises(TclError):
        measure(f"puts [measure::code {bits}]")


TABLE = """
set rows {}
# 1 V for 4 ns, 0 V for 4 ns, edges of 0.1 ns, a period of 8 ns
foreach {t v} {0 1.8 3.95 1.8 4.05 0 7.95 0 8.05 1.8 11.95 1.8 12.05 0 16 0} { lappend rows [list [expr {$t*1e-9}] $v] }
"""


def test_decisions_read_at_offset():
    assert measure(TABLE + "puts [measure::decisions $rows 0 8e-9 2 2e-9 1.8]") == "1 1"
    assert measure(TABLE + "puts [measure::decisions $rows 0 8e-9 2 6e-9 1.8]") == "0 0"
    assert measure(TABLE + "puts [measure::decisions $rows 2e-9 4e-9 3 0 1.8]") == "1 0 1"


def test_decisions_reject_midlevel_and_outside():
    with pytest.raises(TclError, match="neither"):
        measure(TABLE + "puts [measure::decisions $rows 0 8e-9 1 4e-9 1.8]")
    with pytest.raises(TclError, match="outside"):
        measure(TABLE + "puts [measure::decisions $rows 0 8e-9 3 2e-9 1.8]")


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0.0 0.5\n 1e-9 0.7\n")
    assert measure(f"puts [measure::at [measure::read_table {good} 2] 0.5e-9]") == "0.6"
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 0.5\n 1e-9 nan\n")
    with pytest.raises(TclError, match="not a number"):
        measure(f"measure::read_table {garbled} 2")
    short = tmp_path / "short.txt"
    short.write_text(" 0.0 0.5\n 1e-9\n")
    with pytest.raises(TclError, match="columns"):
        measure(f"measure::read_table {short} 2")
    with pytest.raises(TclError, match="no waveform file"):
        measure(f"measure::read_table {tmp_path / 'missing.txt'} 2")


# CROSSINGS AND DECISION DELAYS
# Two 10 ns cycles: a clock rising at 2 and 12 ns, a decision rising 0.5 ns after the first
# edge and falling 1.5 ns after the second.
EDGES = """
set rows {{0 0 0} {1.9e-9 0 0} {2.1e-9 1 0} {2.4e-9 1 0} {2.6e-9 1 1} {11.9e-9 0 1}
          {12.1e-9 1 1} {13.4e-9 1 1} {13.6e-9 1 0} {20e-9 1 0}}
"""


def test_crossings_time_and_direction():
    out = measure(EDGES + "puts [measure::crossings $rows 0.5 2]")
    (t1, d1), (t2, d2) = [pair.split() for pair in out.strip("{}").split("} {")]
    assert float(t1) == pytest.approx(2.5e-9) and d1 == "1"
    assert float(t2) == pytest.approx(13.5e-9) and d2 == "0"


def test_decision_delays_both_edges():
    out = measure(EDGES + "puts [measure::decision_delays $rows 0 10e-9 2 0.5 1 2]")
    first, second = (float(word) for word in out.split())
    assert first == pytest.approx(0.5e-9)
    assert second == pytest.approx(1.5e-9)


def test_decision_delay_swapped_columns_differs():
    # With trigger and target swapped, the clock edge at 12 ns is not a change after a
    # rising decision in cycle 1, so that cycle reads differently.
    out = measure(EDGES + "puts [measure::decision_delays $rows 0 10e-9 2 0.5 1 2]")
    swapped = measure(EDGES + "puts [list [catch {measure::decision_delays $rows 0 10e-9 2 0.5 2 1}]]")
    assert out != swapped


def test_decision_without_change_is_empty():
    rows = "set rows {{0 0 0} {1.9e-9 0 0} {2.1e-9 1 0} {10e-9 1 0}}\n"
    assert measure(rows + "puts [llength [lindex [measure::decision_delays $rows 0 10e-9 1 0.5 1 2] 0]]") == "0"


def test_decision_without_trigger_fails():
    rows = "set rows {{0 0 0} {10e-9 0 1}}\n"
    with pytest.raises(TclError):
        measure(rows + "measure::decision_delays $rows 0 10e-9 1 0.5 1 2")


def test_cycle_delays_at_given_starts():
    # the second cycle read from 11 ns on, as after a gap in the conversion pattern
    out = measure(EDGES + "puts [measure::cycle_delays $rows {1e-9 11e-9} 8e-9 0.5 1 2]")
    first, second = (float(word) for word in out.split())
    assert first == pytest.approx(0.5e-9)
    assert second == pytest.approx(1.5e-9)
    # a start after the clock edge leaves that cycle without a trigger
    with pytest.raises(TclError, match="no rising trigger"):
        measure(EDGES + "measure::cycle_delays $rows {1e-9 12.5e-9} 5e-9 0.5 1 2")
    # a window that closes before the decision changes gives no delay
    assert measure(EDGES + "puts [llength [lindex [measure::cycle_delays $rows {11e-9} 2e-9 0.5 1 2] 0]]") == "0"


@pytest.mark.parametrize("volts, supply, bit", [("0.91", "1.8", "1"), ("0.89", "1.8", "0"), ("1.7", "1.8", "1"), ("0.05", "1.62", "0"), ("0.82", "1.62", "1")])
def test_sampled_switches_at_half_supply(volts, supply, bit):
    assert measure(f"puts [measure::sampled {volts} {supply}]") == bit


@pytest.mark.parametrize("volts, supply", [("", "1.8"), ("high", "1.8"), ("0.9", "0"), ("0.9", "x")])
def test_sampled_rejects_garbled_input(volts, supply):
    with pytest.raises(TclError):
        measure(f"puts [measure::sampled {{{volts}}} {{{supply}}}]")
