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
