import pathlib
import subprocess

import pytest

from tcl import ROOT, TclError, run

BINARY = ROOT / "build" / "model" / "model_tb"
LSB = 2.0 / 256
INPUTS = [-0.95 + k * 1.9 / 7 for k in range(8)]
IDEAL = [6, 41, 75, 110, 145, 180, 214, 249]


@pytest.fixture(scope="module", autouse=True)
def binary():
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True, capture_output=True)


def convert(tmp_path, params="", inputs=INPUTS, code=0, seed=1):
    path = tmp_path / "model.params"
    path.write_text(params)
    source = tmp_path / "inputs.txt"
    source.write_text("\n".join(repr(value) for value in inputs) + "\n")
    done = subprocess.run(
        [str(BINARY), f"+params={path}", "+mode=dc", f"+inputs={source}", f"+code={code}", f"+seed={seed}"],
        capture_output=True, text=True, timeout=60,
    )
    if done.returncode != 0:
        raise RuntimeError(done.stdout + done.stderr)
    return [int(line.split()[1]) for line in done.stdout.splitlines() if line.startswith("code ")]


def sndr(tmp_path, params=""):
    path = tmp_path / "model.params"
    path.write_text(params)
    script = f"""
set codes [model::sine_codes {{{path}}} 0 1 1024 509 [expr {{pow(10.0, -0.5 / 20.0)}}]]
puts [dict get [spectrum::measure $codes] sndr_db]
"""
    return float(run(script, "bench/lib/model.tcl", "bench/lib/spectrum.tcl"))


# CODES
def test_default_model_gives_ideal_codes(tmp_path):
    assert convert(tmp_path) == IDEAL


def test_offset_moves_codes_down(tmp_path):
    # threshold 3 LSB above zero: every code three lower
    assert convert(tmp_path, f"offset {3 * LSB}\n") == [code - 3 for code in IDEAL]
    assert convert(tmp_path, f"offset {-3 * LSB}\n") == [code + 3 for code in IDEAL]


def test_trim_cancels_offset(tmp_path):
    params = f"offset {3 * LSB}\nstep {-LSB / 2}\n"
    assert convert(tmp_path, params, code=6) == IDEAL
    assert convert(tmp_path, params, code=-6) == [code - 6 for code in IDEAL]


def test_larger_msb_capacitor_of_p_array_raises_upper_half(tmp_path):
    # A bit-7 capacitor 3 % too large on the p side moves every transition of the upper half
    # up by its excess over the top plate times VREFP - VCM, 38.4 / 2598.4 * 0.5 V or
    # 0.95 LSB, so inputs half an LSB above two transitions read one code low.
    params = "cap p 7 1318.4e-15\ntop p 2598.4e-15\n"
    assert convert(tmp_path, inputs=[0.5 * LSB, 1.5 * LSB]) == [128, 129]
    assert convert(tmp_path, params, inputs=[0.5 * LSB, 1.5 * LSB]) == [127, 128]


def test_slow_decision_keeps_previous_one(tmp_path):
    # Every decision takes 5 ns against about 3.8 ns before the capturing edge, so DECISION
    # keeps its reset value of 0 and every conversion ends at code 0.
    params = "delay 0.001 5e-9\ndelay 0.1 5e-9\ndelay -0.001 5e-9\ndelay -0.1 5e-9\n"
    assert convert(tmp_path, params) == [0] * 8


def test_slow_decisions_only_near_threshold(tmp_path):
    # Decisions within about 1 mV of the threshold are late. An input 0.25 LSB above a
    # transition converts right. An input 0.1 mV above the transition to code 64 follows a 0
    # from the MSB trial, which the late decision at trial 64 keeps, so it reads below 64.
    params = "delay 0.0001 5e-9\ndelay 0.002 0.5e-9\ndelay -0.0001 5e-9\ndelay -0.002 0.5e-9\n"
    codes = convert(tmp_path, params, inputs=[0.25 * LSB, 0.1e-3 - 64 * LSB])
    assert codes[0] == 128
    assert codes[1] < 64


# SPECTRUM
def test_ideal_model_sndr(tmp_path):
    assert sndr(tmp_path) == pytest.approx(49.4, abs=0.3)


def test_constant_lag_costs_nothing_and_varying_lag_distorts(tmp_path):
    constant = "".join(f"lag {0.4 + 0.05 * k} 200e-12\n" for k in range(21))
    # A lag that changes linearly with level cancels between the two sides, while one that
    # is even about mid-rail, as a transmission gate's is, gives a third harmonic.
    varying = "".join(f"lag {0.4 + 0.05 * k} {50e-12 + 4e-9 * (0.05 * k - 0.5) ** 2}\n" for k in range(21))
    assert sndr(tmp_path, constant) == pytest.approx(49.4, abs=0.3)
    assert sndr(tmp_path, varying) < 44.0


def test_noise_lowers_sndr(tmp_path):
    # 2.26 mV rms of quantisation with 4 mV rms of comparator noise: about 44.2 dB
    assert sndr(tmp_path, "noise 4e-3\n") == pytest.approx(44.2, abs=1.0)


# FAILURES
@pytest.mark.parametrize("params", ["offset\n", "offset x\n", "colour 1\n", "cap q 3 1e-15\n", "cap p 9 1e-15\n"])
def test_garbled_parameters_fail(tmp_path, params):
    with pytest.raises(RuntimeError):
        convert(tmp_path, params)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        done = subprocess.run([str(BINARY), f"+params={tmp_path / 'none'}", "+mode=trim", "+code=0", "+count=4"],
                              capture_output=True, text=True, timeout=60)
        if done.returncode != 0:
            raise RuntimeError(done.stdout)


def test_garbled_model_line_fails():
    with pytest.raises(TclError):
        run("model::values {{code 12} {code x}} code", "bench/lib/model.tcl")
    assert run("puts [model::values {{code 12} {decision 1} {code 7}} code]", "bench/lib/model.tcl") == "12 7"
