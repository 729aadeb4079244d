import math
import pathlib
import subprocess

import pytest

DRIVER = pathlib.Path(__file__).parent / "cases" / "run_trim.tcl"
STEP = 2.2  # mV, the trim step aimed at for ss_cold


class Search:
    def __init__(self, process):
        self.status = process.returncode
        self.code = None
        self.errorcode = None
        self.message = None
        self.counts = {}
        self.reads = None
        self.resolved = None
        for line in process.stdout.splitlines():
            key, _, rest = line.partition(" ")
            if key == "code":
                self.code = int(rest)
            elif key == "errorcode":
                self.errorcode = rest
            elif key == "message":
                self.message = rest
            elif key == "count":
                code, ones, total = (int(word) for word in rest.split())
                self.counts[code] = (ones, total)
            elif key == "status":
                self.resolved = rest == "resolved"
            elif key == "reads":
                self.reads = int(rest)
        assert process.stderr == "", process.stderr
        assert (self.status == 0) == (self.code is not None), process.stdout


def search(balance, sigma, seed=1, step=STEP, reader="none", options=()):
    """Trim a comparator whose decisions balance at the fractional code `balance`."""
    offset0 = -step * (balance + 0.5)
    return search_offset(offset0, sigma, seed, step, reader, options)


def search_offset(offset0, sigma, seed=1, step=STEP, reader="none", options=()):
    command = ["tclsh", str(DRIVER), repr(offset0), repr(step), repr(sigma), str(seed), reader]
    command += [str(word) for word in options]
    process = subprocess.run(command, capture_output=True, text=True, timeout=60)
    return Search(process)


def nearest(offset0, step):
    return round(-offset0 / step - 0.5)


# NEARER CODE
@pytest.mark.parametrize("seed", [1, 2, 3])
@pytest.mark.parametrize("sigma_steps", [0.25, 0.5])
@pytest.mark.parametrize("past", [0.2, 0.8])
@pytest.mark.parametrize("code", [3, 11, -6, -13])
def test_nearer_code(code, past, sigma_steps, seed):
    result = search(code + past, sigma_steps * STEP, seed)
    expected = code if past < 0.5 else code + 1
    assert result.code == expected
    assert set(result.counts) >= {code, code + 1}
    assert result.counts[code][1] == 64 and result.counts[code + 1][1] == 64


def test_offsets_of_both_signs():
    # code 3 plus 0.8 balances at a negative offset0, code -6 plus 0.2 at a positive one
    assert search_offset(-STEP * 4.3, 0.5 * STEP).code == 4
    assert search_offset(+STEP * 5.3, 0.5 * STEP).code == -6


def test_step_and_sign_change_the_answer():
    offset0 = -8.14  # mV, balance at code 3.2
    base = search_offset(offset0, 0.5 * STEP)
    double = search_offset(offset0, 0.5 * 2 * STEP, step=2 * STEP)
    mirrored = search_offset(-offset0, 0.5 * STEP)
    assert (base.code, double.code, mirrored.code) == (3, 1, -4)
    assert base.code == nearest(offset0, STEP)
    assert double.code == nearest(offset0, 2 * STEP)
    assert mirrored.code == nearest(-offset0, STEP)


@pytest.mark.xfail(
    strict=False,
    reason="balance 12.59 lies 0.09 step from the midpoint of codes 12 and 13, where 64 decisions a code "
    "keep the farther code for 29 of 400 seeds, seed 10 among them; the procedure bounds the residual "
    "by half a step plus its counting error, not by half a step",
)
def test_residual_within_half_step():
    for seed in range(1, 11):
        balance = -15.5 + 30.9 * seed / 11
        result = search(balance, 0.5 * STEP, seed)
        residual = STEP * (result.code - balance)
        assert abs(residual) <= STEP / 2, (balance, result.code)


def test_residual_within_counting_error():
    # Near the midpoint of two codes 64 decisions can keep the farther one,
    # which then leaves less than three quarters of a step.
    for seed in range(1, 41):
        balance = -15.5 + 30.9 * seed / 41
        result = search(balance, 0.5 * STEP, seed)
        residual = STEP * (result.code - balance)
        assert abs(residual) <= 0.75 * STEP, (balance, result.code)


# RANGE
@pytest.mark.parametrize("balance, expected", [(14.8, 15), (-15.8, -16), (-15.2, -15)])
def test_ends_inside_range(balance, expected):
    assert search(balance, 0.5 * STEP).code == expected


@pytest.mark.parametrize(
    "balance, errorcode",
    [(16.5, "TRIM RANGE HIGH"), (40.0, "TRIM RANGE HIGH"), (-17.5, "TRIM RANGE LOW"), (-40.0, "TRIM RANGE LOW")],
)
def test_out_of_range(balance, errorcode):
    result = search(balance, 0.5 * STEP)
    assert result.status == 1
    assert result.errorcode == errorcode
    assert "beyond the trim range" in result.message


@pytest.mark.parametrize("balance, errorcode", [(15.3, "TRIM RANGE HIGH"), (-16.3, "TRIM RANGE LOW")])
def test_end_code_that_does_not_balance(balance, errorcode):
    # The end code is nearest here, but its decisions sit on the wrong side of
    # one half, so the search reports the range rather than clamping.
    result = search(balance, 0.5 * STEP)
    assert result.status == 1
    assert result.errorcode == errorcode


# READINGS
@pytest.mark.parametrize(
    "reader, errorcode",
    [
        ("short", "TRIM READING"),
        ("long", "TRIM READING"),
        ("empty", "TRIM READING"),
        ("two", "TRIM READING"),
        ("text", "TRIM READING"),
        ("unbalanced", "TRIM READING"),
        ("fails", "TRIM READER"),
    ],
)
def test_bad_reading_fails(reader, errorcode):
    result = search(2.3, 0.5 * STEP, reader=reader)
    assert result.status == 1
    assert result.errorcode == errorcode
    assert "code" in result.message


# QUIET COMPARATOR
@pytest.mark.parametrize("code", [2, -7])
@pytest.mark.parametrize("past, nearer", [(0.36, 0), (0.64, 1)])
def test_quiet_comparator_never_claims_farther_code(code, past, nearer):
    # sigma of a tenth of a step, residuals of -0.36 and +0.64 steps (or mirrored)
    outcomes = []
    for seed in range(1, 21):
        result = search(code + past, 0.1 * STEP, seed)
        assert result.status == 0
        if result.resolved:
            assert result.code == code + nearer
            outcomes.append(result.code)
        else:
            assert result.code == code
            assert result.counts[code] == (256, 256)
            assert result.counts[code + 1] == (0, 256)
            outcomes.append("unresolved")
    assert "unresolved" in outcomes


def test_saturated_counts_continue_in_batches():
    result = search(0.0, 0.1 * STEP, reader="late")
    assert result.code == -1
    assert result.resolved
    assert result.counts == {-1: (255, 256), 0: (0, 256)}


def test_saturated_counts_stop_at_limit():
    result = search(0.0, 0.1 * STEP, reader="saturated")
    assert (result.code, result.resolved) == (-1, False)
    assert result.counts == {-1: (256, 256), 0: (0, 256)}
    longer = search(0.0, 0.1 * STEP, reader="saturated", options=["-limit", 1024])
    assert (longer.code, longer.resolved) == (-1, False)
    assert longer.counts == {-1: (1024, 1024), 0: (0, 1024)}


def test_noisy_search_is_resolved():
    result = search(3.2, 0.5 * STEP)
    assert (result.code, result.resolved) == (3, True)


def test_count_option():
    result = search(3.2, 0.5 * STEP, options=["-count", 128])
    assert result.code == 3
    assert set(result.counts) == {3, 4}
    assert result.counts[3][1] == 128 and result.counts[4][1] == 128


@pytest.mark.parametrize("options", [["-count"], ["-count", 0], ["-votes", 4], ["-tries", 3], ["-limit", 32]])
def test_bad_option(options):
    result = search(3.2, 0.5 * STEP, options=options)
    assert result.errorcode == "TRIM USAGE"
    assert result.reads == 0


def test_simulated_comparator_is_seeded():
    first = search(5.5, 1.0 * STEP, seed=7)
    again = search(5.5, 1.0 * STEP, seed=7)
    assert first.counts == again.counts
    ones, total = first.counts[5]
    # fraction of ones at a code half a step below balance, Phi(0.5) = 0.69
    assert abs(ones / total - 0.5 * (1 + math.erf(0.5 / math.sqrt(2)))) < 0.15
