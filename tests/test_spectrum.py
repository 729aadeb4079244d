import math

import pytest

from tcl import ROOT, TclError, run

CASES = ROOT / "tests/cases"
FULL_SCALE = 128.0  # codes
NYQUIST_BIN = 509  # of 1024


def spectrum(script):
    return run(script, "bench/lib/spectrum.tcl", "tests/cases/spectrum_records.tcl")


def measured(parts, length=1024):
    text = spectrum(f"puts [spectrum::measure [tones {length} {{{parts}}}]]")
    words = text.split()
    return {key: value for key, value in zip(words[::2], words[1::2]) if key != "harmonic_bins"}


def dbfs(amplitude):
    return 20 * math.log10(amplitude / FULL_SCALE)


# IDEAL QUANTISER
def test_full_scale_sine():
    result = measured(f"{NYQUIST_BIN} {FULL_SCALE}")
    assert int(result["signal_bin"]) == NYQUIST_BIN
    assert float(result["sndr_db"]) == pytest.approx(49.9, abs=0.2)
    assert float(result["signal_dbfs"]) == pytest.approx(0.0, abs=0.05)
    # Quantisation noise of 1/12 code^2 spread over 512 bins
    floor = 10 * math.log10(1 / 12 / 512 / (FULL_SCALE**2 / 2))
    assert float(result["floor_dbfs"]) == pytest.approx(floor, abs=0.5)


def test_backed_off_sine():
    amplitude = FULL_SCALE * 10 ** (-0.5 / 20)
    result = measured(f"{NYQUIST_BIN} {amplitude}")
    assert float(result["sndr_db"]) == pytest.approx(49.4, abs=0.2)
    assert float(result["signal_dbfs"]) == pytest.approx(-0.5, abs=0.05)


def test_low_signal_bin():
    result = measured(f"61 {FULL_SCALE / 2}", length=2048)
    assert int(result["signal_bin"]) == 61
    assert float(result["sndr_db"]) == pytest.approx(49.9 - 6.02, abs=0.3)


# DISTORTION
def test_third_harmonic_folds_below_signal():
    # 3 x 509 = 1527 folds to bin 1527 - 1024 = 503
    result = measured(f"{NYQUIST_BIN} 100.0 {3 * NYQUIST_BIN} 10.0")
    expected = 10 * math.log10((100.0**2 / 2) / (10.0**2 / 2 + 1 / 12))
    assert float(result["sndr_db"]) == pytest.approx(expected, abs=0.3)
    assert int(result["spur_bin"]) == 503
    assert float(result["spur_dbc"]) == pytest.approx(-20.0, abs=0.1)


@pytest.mark.parametrize("low, high, worst", [(3.0, 1.0, 101), (1.0, 3.0, 307)])
def test_larger_spur_wins_in_either_order(low, high, worst):
    result = measured(f"{NYQUIST_BIN} 100.0 101 {low} 307 {high}")
    assert int(result["spur_bin"]) == worst
    assert float(result["spur_dbc"]) == pytest.approx(20 * math.log10(3.0 / 100.0), abs=0.1)


@pytest.mark.parametrize("amplitudes", [(4, 3, 3, 3, 3, 1), (1, 3, 3, 3, 3, 4)])
def test_floor_leaves_out_largest_five_harmonics(amplitudes):
    parts = " ".join(f"{order * NYQUIST_BIN} {amplitude}" for order, amplitude in enumerate(amplitudes, start=2))
    result = measured(f"{NYQUIST_BIN} 100.0 {parts}")
    # The smallest harmonic stays in the floor with the quantisation noise.
    count = 512 - 1 - 5
    floor = 10 * math.log10((0.5 + 1 / 12 * count / 512) / count / (FULL_SCALE**2 / 2))
    assert float(result["floor_dbfs"]) == pytest.approx(floor, abs=0.5)


def test_dc_alone_fails():
    with pytest.raises(TclError, match="no signal"):
        spectrum("spectrum::measure [lrepeat 1024 128]")


# LENGTH
@pytest.mark.parametrize("length", [1536, 512, 1023])
def test_length_must_be_power_of_two_from_1024(length):
    with pytest.raises(TclError, match="power of two|shorter"):
        spectrum(f"spectrum::measure [tones {length} {{{NYQUIST_BIN} 100.0}}]")


# CODE FILES
def test_record_file_round_trip(tmp_path):
    path = tmp_path / "codes.txt"
    text = spectrum(f"save {{{path}}} [tones 1024 {{{NYQUIST_BIN} {FULL_SCALE}}}]; puts [dict get [spectrum::measure [spectrum::read {{{path}}}]] sndr_db]")
    assert float(text) == pytest.approx(49.9, abs=0.2)


@pytest.mark.parametrize(
    "case, message",
    [
        ("spectrum_garbled.txt", "line 3: '12x' is not an integer"),
        ("spectrum_blank.txt", "line 4: blank"),
        ("spectrum_range.txt", "line 2: code 256 lies outside"),
        ("spectrum_short.txt", "line 8: record ends after 8 codes"),
    ],
)
def test_bad_record_names_its_line(case, message):
    with pytest.raises(TclError, match=message):
        spectrum(f"spectrum::read {{{CASES / case}}}")


def test_missing_line_fails(tmp_path):
    path = tmp_path / "codes.txt"
    with pytest.raises(TclError, match="line 1023: record ends after 1023 codes"):
        spectrum(f"save {{{path}}} [lrange [tones 1024 {{{NYQUIST_BIN} 100.0}}] 1 end]; spectrum::read {{{path}}}")


def test_record_of_wrong_length_fails(tmp_path):
    path = tmp_path / "codes.txt"
    with pytest.raises(TclError, match="line 1536: .*not a power of two"):
        spectrum(f"save {{{path}}} [tones 1536 {{{NYQUIST_BIN} 100.0}}]; spectrum::read {{{path}}}")


def test_missing_file_fails(tmp_path):
    with pytest.raises(TclError, match="cannot read"):
        spectrum(f"spectrum::read {{{tmp_path / 'none.txt'}}}")


# SIGNAL BIN
@pytest.mark.parametrize("length, fraction, expected", [(1024, 0.5, 509), (1024, 0.25, 251), (4096, 0.5, 2039), (1024, 0.1, 101)])
def test_signal_bin_is_largest_prime_below(length, fraction, expected):
    assert int(spectrum(f"puts [spectrum::signal_bin {length} {fraction}]")) == expected


@pytest.mark.parametrize("length, fraction", [(1000, 0.5), (1024, 0.7), (1024, 0), (1024, "half"), (1024, 0.002)])
def test_signal_bin_rejects(length, fraction):
    with pytest.raises(TclError):
        spectrum(f"spectrum::signal_bin {length} {fraction}")


# PLOT FILE
def test_spectrum_file_columns(tmp_path):
    path = tmp_path / "spectrum.txt"
    spectrum(f"spectrum::write {{{path}}} [tones 1024 {{{NYQUIST_BIN} 100.0}}] 12.5e6")
    lines = path.read_text().splitlines()
    assert lines[0].split() == ["bin", "frequency_hz", "power_dbfs"]
    rows = [[float(word) for word in line.split()] for line in lines[1:]]
    assert len(rows) == 513
    bin_, frequency, power = rows[NYQUIST_BIN]
    assert bin_ == NYQUIST_BIN
    assert frequency == pytest.approx(NYQUIST_BIN * 12.5e6 / 1024, rel=1e-6)
    assert power == pytest.approx(dbfs(100.0), abs=0.05)
    assert max(row[2] for row in rows[1:]) == power


def test_spectrum_file_rejects_bad_rate(tmp_path):
    with pytest.raises(TclError, match="sample rate"):
        spectrum(f"spectrum::write {{{tmp_path / 'spectrum.txt'}}} [tones 1024 {{509 100.0}}] 0")
