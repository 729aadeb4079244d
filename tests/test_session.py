import pytest

from tcl import TclError, run


def check(lines):
    quoted = " ".join("{%s}" % line for line in lines)
    return run(f"session::check test [list {quoted}]; puts clean", "bench/lib/session.tcl")


def test_clean_log_passes():
    assert check(["Circuit: * comparator group", "No. of Data Rows : 2044", "integration = 1.5e-10"]) == "clean"


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdecision_buffer decision 0 0 vddd vddd",
    "error: no circuit loaded",
    "doAnalyses: TRAN:  Timestep too small; time = 1.6e-08",
    "Error: no such vector decision",
    "meas tran integration trig v(clkc) val=0.9 rise=1 targ v(outp) val=1.35 fall=1 failed!",
])
def test_error_lines_fail(line):
    with pytest.raises(TclError, match="ngspice failed"):
        check(["Circuit: * comparator group", line])


def test_value_reads_number_and_rejects_garbage():
    lines = "{integration         =  1.564477e-10 targ=  4.3e-09} {noise_density = 5.23278E-09}"
    assert run(f"puts [session::value [list {lines}] integration]", "bench/lib/session.tcl") == "1.564477e-10"
    assert run(f"puts [session::value [list {lines}] noise_density]", "bench/lib/session.tcl") == "5.23278E-09"
    with pytest.raises(TclError, match="no value"):
        run(f"session::value [list {lines}] missing", "bench/lib/session.tcl")
    with pytest.raises(TclError, match="gave"):
        run("session::value [list {integration = failed}] integration", "bench/lib/session.tcl")
