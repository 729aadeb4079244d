import pytest

from tcl import TclError, run


def converter(script):
    return run(script, "bench/lib/converter.tcl")


def test_dc_inputs_span_the_range():
    values = [float(word) for word in converter("puts [converter::dc_inputs]").split()]
    assert len(values) == 8
    assert values[0] == pytest.approx(-0.95)
    assert values[-1] == pytest.approx(0.95)
    assert values[4] - values[3] == pytest.approx(1.9 / 7)


@pytest.mark.parametrize("code, bits", [(0, "0 0 0 0 0"), (-1, "1 1 1 1 1"), (-16, "1 0 0 0 0"), (15, "0 1 1 1 1"), (5, "0 0 1 0 1")])
def test_trim_parameters_twos_complement(code, bits):
    words = converter(f"puts [converter::trim_parameters {code}]").split()
    assert words[0] == ".param"
    assert [word.split("=")[1] for word in words[1:]] == bits.split()
    assert [word.split("=")[0] for word in words[1:]] == ["trim4", "trim3", "trim2", "trim1", "trim0"]


def test_input_changes_between_samples():
    words = converter("puts [converter::input_source {0.1 0.2 0.3}]").replace("pwl(", "").replace(")", "").split()[3:]
    points = [(float(time), float(value)) for time, value in zip(words[0::2], words[1::2])]
    # Conversion n samples at 20 + 80 n ns: each input must hold there.
    def level(time):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1
        return points[-1][1]
    assert [level(20e-9 + 80e-9 * n) for n in range(3)] == pytest.approx([0.1, 0.2, 0.3])


# SESSION READS
# A stand-in for the ngspice session records each command and answers the measures from a
# table of DATA[7] and DATA_VALID levels by conversion.
FAKE_SESSION = r"""
set ::commands {}
proc ::session::command {handle text} {
    lappend ::commands $text
    if {[regexp {meas tran (\S+) find v\((\S+)\) at=(\S+)} $text -> name node time]} {
        set index [expr {round(($time - $::converter::first_code) / $::converter::conversion)}]
        return [list "$name = [lindex [dict get $::levels $node] $index]"]
    }
    return {}
}
set handle [dict create session fake vdd 1.8 next 0 points {0 0} running 0 level 0.0]
"""


def session(levels, script):
    table = " ".join(f"{node} {{{' '.join(str(v) for v in values)}}}" for node, values in levels.items())
    return converter(FAKE_SESSION + f"set ::levels [dict create {table}]\n" + script)


def test_msb_decisions_read_each_conversion():
    levels = {"data7": [1.8, 0.0, 1.79, 0.02], "data_valid": [1.8] * 4}
    bits = session(levels, "puts [converter::msb_decisions handle {0.001 -0.001}]\nputs [converter::msb_decisions handle {0.002 -0.002}]")
    assert bits.split("\n") == ["1 0", "1 0"]


def test_msb_inputs_hold_at_each_sampling_edge():
    levels = {"data7": [0.0] * 3, "data_valid": [1.8] * 3}
    out = session(levels, "converter::msb_decisions handle {0.004 -0.003 0.002}\nputs [dict get $handle points]")
    words = [float(word) for word in out.split()]
    points = list(zip(words[0::2], words[1::2]))
    assert all(t1 >= t0 for (t0, _), (t1, _) in zip(points, points[1:]))
    def level(time):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1
        return points[-1][1]
    # Conversion n samples at 20 + 80 n ns
    assert [level(20e-9 + 80e-9 * n) for n in range(3)] == pytest.approx([0.004, -0.003, 0.002])


def test_msb_resume_after_the_first_read():
    levels = {"data7": [0.0] * 2, "data_valid": [1.8] * 2}
    out = session(levels, "converter::msb_decisions handle {0}\nconverter::msb_decisions handle {0}\nputs [join $::commands \\n]")
    assert sum(line.startswith("tran ") for line in out.split("\n")) == 1
    assert sum(line == "resume" for line in out.split("\n")) == 1
    stops = [float(line.split("=")[1]) for line in out.split("\n") if line.startswith("stop when time")]
    assert stops == pytest.approx([89.5e-9, 169.5e-9])


@pytest.mark.parametrize("data7, valid", [([0.9], [1.8]), ([1.8], [0.0]), (["garbage"], [1.8])])
def test_msb_bad_levels_fail(data7, valid):
    with pytest.raises(TclError):
        session({"data7": data7, "data_valid": valid}, "converter::msb_decisions handle {0}")


def test_msb_level_must_be_a_number():
    with pytest.raises(TclError):
        session({"data7": [1.8], "data_valid": [1.8]}, "converter::msb_decisions handle {x}")
