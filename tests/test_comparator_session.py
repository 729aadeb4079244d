import pytest

from tcl import TclError, run

# The session's trim code reaches the sources as two's-complement levels, TRIM4 the sign.
SCRIPT = """
source {%s/bench/lib/comparator.tcl}
namespace eval ::session {}
proc ::session::command {session text} { puts $text; return {} }
comparator::set_code [dict create session none vdd 1.8] %s
"""


def alters(code):
    from tcl import ROOT
    lines = run(SCRIPT % (ROOT, code)).splitlines()
    return {line.split()[1]: float(line.split("=")[1]) for line in lines}


def test_code_minus_one_sets_every_bit():
    assert alters(-1) == {f"vtrim{bit}": 1.8 for bit in range(5)}


def test_code_five_and_minus_sixteen():
    assert alters(5) == {"vtrim0": 1.8, "vtrim1": 0, "vtrim2": 1.8, "vtrim3": 0, "vtrim4": 0}
    assert alters(-16) == {"vtrim0": 0, "vtrim1": 0, "vtrim2": 0, "vtrim3": 0, "vtrim4": 1.8}


@pytest.mark.parametrize("code", ["16", "-17", "x"])
def test_code_outside_range_fails(code):
    with pytest.raises(TclError, match="outside"):
        alters(code)
