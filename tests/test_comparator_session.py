import re
import statistics

import pytest

from tcl import ROOT, TclError, run

# A session whose ngspice is a stub: every command is printed, the transient always reaches
# its stop, and DECISION reads from the list DECIDED, one value a slot.
STUB = """
source {%s/bench/lib/comparator.tcl}
namespace eval ::session {}
set ::decided {%s}
proc ::session::command {session text} {
    set lines {}
    foreach line [split $text \\n] {
        puts "> $line"
        if {[regexp {^print reached} $line]} {
            lappend lines "reached = 1e-4"
        } elseif {[regexp {^meas tran decision(\\d+) } $line -> slot]} {
            lappend lines "decision$slot = [lindex $::decided $slot]"
        }
    }
    return $lines
}
set handle [comparator::attach stub 1.8 /tmp 20p]
"""


def stub(script, decided=""):
    return run(STUB % (ROOT, decided) + script).splitlines()


def printed(lines):
    return [line for line in lines if not line.startswith("> ")]


def alters(lines, source):
    found = [line for line in lines if line.startswith(f"> alter @{source}[pwl]")]
    return [[float(word.rstrip("n")) * (1e-9 if word.endswith("n") else 1)
             for word in re.search(r"\[ (.*) \]", line).group(1).split()] for line in found]


# TRIM CODE
def bits(code):
    lines = stub(f"comparator::set_code $handle {code}; comparator::decide $handle 0", "1.8")
    return {bit: alters(lines, f"vtrim{bit}")[0][1] for bit in range(5)}


def test_code_minus_one_sets_every_bit():
    assert bits(-1) == {bit: 1 for bit in range(5)}


def test_code_five_and_minus_sixteen():
    assert bits(5) == {0: 1, 1: 0, 2: 1, 3: 0, 4: 0}
    assert bits(-16) == {0: 0, 1: 0, 2: 0, 3: 0, 4: 1}


@pytest.mark.parametrize("code", ["16", "-17", "x"])
def test_code_outside_range_fails(code):
    with pytest.raises(TclError, match="outside"):
        stub(f"comparator::set_code $handle {code}")


def test_code_changes_one_ns_into_the_next_cycle():
    lines = stub("comparator::decide $handle {0 0}; comparator::set_code $handle 1; comparator::decide $handle 0",
                 "0 0 0")
    # slot 2 starts at 32 ns, after the stop at 31.9 ns; only TRIM0 changes
    assert alters(lines, "vtrim1") == [[0, 0, 1, 0]]
    assert alters(lines, "vtrim0")[1] == pytest.approx([31.9e-9, 0, 33e-9, 0, 33.1e-9, 1])


# SCHEDULE
def test_levels_follow_the_conversion_pattern():
    levels = " ".join(["1e-3"] * 9)
    lines = stub(f"comparator::decide $handle {{{levels}}}", " ".join(["1.8"] * 9))
    first, second = alters(lines, "vvd")
    # slot 0: level 2 ns after the CLK edge at 16 ns; slot 7 at 72 ns
    assert first[:6] == pytest.approx([0, 0, 2e-9, 0, 2.1e-9, 0])
    assert first[6:10] == pytest.approx([18e-9, 0, 18.1e-9, 1e-3])
    assert first[-4:] == pytest.approx([74e-9, 1e-3, 74.1e-9, 1e-3])
    # slot 8 starts the next conversion: back to 0 at 82 ns while tracking, then 98 ns
    assert second == pytest.approx([79.9e-9, 1e-3, 82e-9, 1e-3, 82.1e-9, 0, 98e-9, 0, 98.1e-9, 1e-3])
    stops = [line[2:] for line in lines if line.startswith("> stop when")]
    assert stops == ["stop when time = 79.9000n", "stop when time = 103.9000n"]


def test_decisions_read_before_each_capturing_edge():
    lines = stub("puts [comparator::decide $handle {0 0 0}]", "0 1.8 0")
    reads = [line for line in lines if line.startswith("> meas tran decision")]
    assert [line.split("at=")[1] for line in reads] == ["23.9000n", "31.9000n", "39.9000n"]
    assert printed(lines) == ["0 1 0"]


@pytest.mark.parametrize("decided, message", [("0", "no value"), ("0 x", "gave")])
def test_missing_or_garbled_decision_fails(decided, message):
    with pytest.raises(TclError, match=message):
        stub("comparator::decide $handle {0 0}", decided)


def test_resolving_decision_reads_as_the_logic_samples_it():
    lines = stub("puts [comparator::decide $handle {0 0 0}]", "0.95 0.85 1.8")
    assert printed(lines) == ["1 0 1"]


def test_garbled_level_fails():
    with pytest.raises(TclError, match="not a number"):
        stub("comparator::decide $handle {0 zero}", "0 0")


# READERS
def test_reader_drops_only_the_decision_after_the_operating_point():
    decided = " ".join(["1.8", "0", "0", "1.8", "0", "1.8"])
    out = stub("puts [comparator::reader $handle 0 3]; puts [comparator::reader $handle 0 2]", decided)
    assert printed(out) == ["0 0 1", "0 1"]


def test_steady_read_skips_the_first_decision_of_a_conversion():
    # slot 8 is the first of conversion 1: decided but not read
    decided = " ".join(["0"] * 8 + ["1.8", "0"])
    out = stub("comparator::decide $handle {0 0 0 0 0 0 0 0}; puts [comparator::decide_steady $handle 0]", decided)
    assert printed(out) == ["0"]
    out = stub("comparator::decide $handle {0 0 0 0 0 0 0 0}; puts [comparator::decide_first $handle 0]", decided)
    assert printed(out) == ["1"]


# NOISE
def draws(seed, count=4000):
    script = f"""
source {{{ROOT}/bench/lib/comparator.tcl}}
set ::env(SIGNOFF_SEED) {{{seed}}}
set handle [comparator::attach stub 1.8 /tmp 20p]
set id [dict get $handle id]
for {{set i 0}} {{$i < {count}}} {{incr i}} {{ puts [comparator::gauss $id] }}
"""
    return [float(value) for value in run(script).split()]


def test_noise_draws_are_standard_and_repeat_with_their_seed():
    values = draws("1")
    assert statistics.fmean(values) == pytest.approx(0, abs=0.05)
    assert statistics.pstdev(values) == pytest.approx(1, rel=0.05)
    assert draws("1", 10) == values[:10]
    assert draws("", 10) == values[:10]
    assert draws("2", 10) != values[:10]


def test_garbled_seed_fails():
    with pytest.raises(TclError, match="not a whole number"):
        draws("one", 1)


def test_noise_reaches_the_levels():
    lines = stub("comparator::set_noise $handle 1e-3; comparator::decide $handle {0 0 0 0}", "0 0 0 0")
    levels = alters(lines, "vvd")[0][9::4]
    assert len(levels) == 4 and all(0 < abs(level) < 5e-3 for level in levels)
    assert len(set(levels)) == 4
    with pytest.raises(TclError, match="noise sigma"):
        stub("comparator::set_noise $handle -1e-3")
