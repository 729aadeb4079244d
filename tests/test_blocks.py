import pytest

from tcl import ROOT, TclError, run

CASES = ROOT / "tests" / "cases"
HEADER = CASES / "blocks_header.spice"
CELLS = CASES / "blocks_cells.spice"
GROUPS = ["7", "6", "5", "4", "3", "2", "1", "0", "dummy"]

# Stand-in values, from group 7 to the dummy
CAP_P = [400e-15, 230e-15, 170e-15, 110e-15, 70e-15, 50e-15, 30e-15, 20e-15, 15e-15]
CAP_N = [25e-15, 40e-15, 60e-15, 90e-15, 130e-15, 190e-15, 290e-15, 370e-15, 440e-15]
TOP_PARASITIC = 30e-15
BOTTOM_OHMS = [1000, 800, 600, 500, 400, 300, 200, 150, 100]
TOP_OHMS = 50
NOMINAL = [128, 64, 32, 16, 8, 4, 2, 1, 1]


def dac_weights(folder, netlist=CELLS, header=HEADER, bench=None, vdd=1.8):
    setup = f"set blocks::weights_bench {{{bench}}}\n" if bench else ""
    script = setup + (
        f"set result [blocks::dac_weights {{{folder}}} {{{header}}} {{{netlist}}} {vdd}]\n"
        "dict for {side groups} $result {dict for {group value} $groups {puts \"$side $group $value\"}}"
    )
    figures = {}
    for line in run(script, "bench/lib/blocks.tcl").splitlines():
        side, group, value = line.split()
        figures.setdefault(side, {})[group] = float(value)
    return figures


def sampler_lag(folder, netlist=CELLS, header=HEADER, bench=None, vdd=1.8, weights=""):
    setup = f"set blocks::track_bench {{{bench}}}\n" if bench else ""
    script = setup + (
        f"foreach row [blocks::sampler_lag {{{folder}}} {{{header}}} {{{netlist}}} {vdd} {{{weights}}}] {{puts $row}}"
    )
    return [tuple(float(word) for word in line.split()) for line in run(script, "bench/lib/blocks.tcl").splitlines()]


def expected_lag(level, weights, vcm=0.9):
    scale = 1 + (level - vcm)
    top = TOP_OHMS * sum(CAP_P)
    lags = [ohms * scale * cap + top for ohms, cap in zip(BOTTOM_OHMS, CAP_P)]
    return sum(weight * lag for weight, lag in zip(weights, lags)) / sum(weights)


def derived(tmp_path, source, old, new, name):
    text = source.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# DAC WEIGHTS
def test_dac_weights_known_capacitors(tmp_path):
    figures = dac_weights(tmp_path)
    assert sorted(figures) == ["n", "p"]
    assert [figures["p"][group] for group in GROUPS] == pytest.approx(CAP_P, rel=0.01)
    assert [figures["n"][group] for group in GROUPS] == pytest.approx(CAP_N, rel=0.01)
    assert figures["p"]["top"] == pytest.approx(sum(CAP_P) + TOP_PARASITIC, rel=0.01)
    assert figures["n"]["top"] == pytest.approx(sum(CAP_N) + TOP_PARASITIC, rel=0.01)

    rows = (tmp_path / "dac_weights.txt").read_text().splitlines()
    assert rows[0].split() == ["group", "p_F", "n_F"]
    assert [row.split()[0] for row in rows[1:]] == GROUPS + ["top"]
    assert float(rows[1].split()[1]) == pytest.approx(CAP_P[0], rel=0.01)
    assert float(rows[1].split()[2]) == pytest.approx(CAP_N[0], rel=0.01)


def test_dac_weights_fails_when_ngspice_fails(tmp_path):
    netlist = derived(tmp_path, CELLS, ".subckt sampler ", ".subckt other_sampler ", "no_sampler.spice")
    with pytest.raises(TclError, match=r"dac_weights\.sp.*dac_weights\.log"):
        dac_weights(tmp_path, netlist=netlist)
    assert not (tmp_path / "dac_weights.txt").exists()


def test_dac_weights_fails_without_ngspice(tmp_path):
    script = f"set ::env(PATH) {{{tmp_path}}}\nblocks::dac_weights {{{tmp_path}}} {{{HEADER}}} {{{CELLS}}} 1.8"
    with pytest.raises(TclError, match="ngspice failed"):
        run(script, "bench/lib/blocks.tcl")


def test_dac_weights_fails_on_missing_header(tmp_path):
    with pytest.raises(TclError, match="cannot read"):
        dac_weights(tmp_path, header=tmp_path / "missing.spice")


def test_dac_weights_rejects_an_open_group(tmp_path):
    netlist = derived(tmp_path, CELLS, "group cp=70f cn=130f", "group cp=0 cn=130f", "open_group.spice")
    with pytest.raises(TclError, match="cap_p_b3 .* not plausible"):
        dac_weights(tmp_path, netlist=netlist)


@pytest.mark.parametrize("old, new, message", [
    ("echo cap_n_dummy = $&cap_n\n", "", "no value for cap_n_dummy"),
    ("echo cap_p_top = $&cap_p", "echo cap_p_top = unknown", "gave 'unknown' for cap_p_top"),
    ("echo cap_p_b$group = $&cap_p", "echo cap_p_b$group = -$&cap_p", "not plausible"),
])
def test_dac_weights_fails_on_a_bad_result_line(tmp_path, old, new, message):
    bench = derived(tmp_path, ROOT / "bench" / "dac_weights.sp", old, new, "dac_weights_bad.sp")
    with pytest.raises(TclError, match=message):
        dac_weights(tmp_path, bench=bench)


# SAMPLER LAG
def test_sampler_lag_nominal_weights(tmp_path):
    table = sampler_lag(tmp_path)
    levels = [row[0] for row in table]
    assert levels == pytest.approx([0.4 + 0.05 * step for step in range(21)], abs=1e-9)
    assert [row[1] for row in table] == pytest.approx([expected_lag(level, NOMINAL) for level in levels], rel=0.01)

    rows = (tmp_path / "sampler_lag.txt").read_text().splitlines()
    assert rows[0].split() == ["level_V", "lag_s"]
    assert len(rows) == 22
    assert float(rows[1].split()[1]) == pytest.approx(expected_lag(0.4, NOMINAL), rel=0.01)


@pytest.mark.parametrize("capacitances", [CAP_P, CAP_N])
def test_sampler_lag_given_weights_in_both_orders(tmp_path, capacitances):
    weights = " ".join(f"{group} {cap}" for group, cap in zip(GROUPS, capacitances)) + " top 1e-12"
    table = sampler_lag(tmp_path, weights=weights)
    assert table[0][1] == pytest.approx(expected_lag(0.4, capacitances), rel=0.01)
    assert table[-1][1] == pytest.approx(expected_lag(1.4, capacitances), rel=0.01)


def test_sampler_lag_rejects_bad_weights(tmp_path):
    with pytest.raises(TclError, match="no positive weight for group 3"):
        sampler_lag(tmp_path, weights="7 1 6 1 5 1 4 1 3 0 2 1 1 1 0 1 dummy 1")
    with pytest.raises(TclError, match="no positive weight for group dummy"):
        sampler_lag(tmp_path, weights="7 1 6 1 5 1 4 1 3 1 2 1 1 1 0 1")


def test_sampler_lag_fails_on_another_supply(tmp_path):
    with pytest.raises(TclError, match="level 0 is 0.4 V"):
        sampler_lag(tmp_path, vdd=1.62)


def test_sampler_lag_fails_when_ngspice_fails(tmp_path):
    netlist = derived(tmp_path, CELLS, ".subckt cdac ", ".subckt other_cdac ", "no_cdac.spice")
    with pytest.raises(TclError, match=r"sampler_track\.sp.*sampler_track\.log"):
        sampler_lag(tmp_path, netlist=netlist)
    assert not (tmp_path / "sampler_lag.txt").exists()


@pytest.mark.parametrize("old, new, message", [
    ("let lag = -ph(", "let lag = ph(", "not plausible"),
    ("echo level_{$index} = $&level", "echo level_{$index} = nan", "gave 'nan' for level_0"),
    ("foreach group b7 b6 b5 b4 b3 b2 b1 b0 bd", "foreach group b7 b6 b5 b4 b3 b2 b1 b0", "no value for lag_0_bd"),
])
def test_sampler_lag_fails_on_a_bad_result_line(tmp_path, old, new, message):
    bench = derived(tmp_path, ROOT / "bench" / "sampler_track.sp", old, new, "sampler_track_bad.sp")
    with pytest.raises(TclError, match=message):
        sampler_lag(tmp_path, bench=bench)
