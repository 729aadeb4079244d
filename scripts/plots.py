import argparse
import math
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = "mayarc"
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
SIZE = (6.0, 4.0)  # inches at 100 dpi
DPI = 100


class InputError(Exception):
    pass


# RESULT FILES
def corners():
    path = ROOT / "signoff/corners.limits.toml"
    try:
        with open(path, "rb") as stream:
            names = [corner["name"] for corner in tomllib.load(stream)["corner"]]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: cannot read the corners ({error})") from error
    return names


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from error


def figures(path, names):
    """Values printed as `name = number`, each exactly once."""
    found = {}
    for line in read_text(path).splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S*)", line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise InputError(f"{path}: {name} is printed more than once")
        if not NUMBER.fullmatch(word):
            raise InputError(f"{path}: {name} is '{word}', not a number")
        found[name] = float(word)
    if missing := [name for name in names if name not in found]:
        raise InputError(f"{path}: no {', '.join(missing)}")
    return found


def columns(path, names):
    """Rows of numbers under an optional line of column names, which may start with #."""
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        words = line.split()
        if number == 1 and line.lstrip("# ").split() == names:
            continue
        if len(words) != len(names) or not all(NUMBER.fullmatch(word) for word in words):
            raise InputError(f"{path} line {number}: expected {len(names)} numbers ({' '.join(names)}), got '{line}'")
        rows.append([float(word) for word in words])
    if not rows:
        raise InputError(f"{path}: no rows")
    return rows


def split_run(name, known):
    """Corner, changed conditions and sample of a run folder such as tt_vdd_1.62_sample_7."""
    corner = max((corner for corner in known if name == corner or name.startswith(corner + "_")), key=len, default=None)
    if corner is None:
        return None
    rest = name[len(corner):]
    sample = re.search(r"_sample_(\d+)$", rest)
    if sample:
        rest = rest[: sample.start()]
    return corner, rest.lstrip("_"), int(sample.group(1)) if sample else None


def bench_folder(results, bench):
    folder = results / DESIGN / "spec" / bench
    if not folder.is_dir():
        raise InputError(f"{folder}: no results of bench {bench}")
    return folder


def run_folder(results, bench, run):
    folder = bench_folder(results, bench) / run
    if not folder.is_dir():
        raise InputError(f"{folder}: no run {run} of bench {bench}")
    return folder


def sampled_runs(results, bench, known):
    """Run folders of every mismatch sample at each corner, which must be numbered 1 to n alike."""
    folder = bench_folder(results, bench)
    runs = {corner: {} for corner in known}
    conditions = set()
    for path in sorted(folder.iterdir()):
        parts = split_run(path.name, known) if path.is_dir() else None
        if parts and parts[2] is not None:
            corner, changes, sample = parts
            runs[corner][sample] = path
            conditions.add(changes)
    counts = {len(samples) for samples in runs.values()}
    for corner, samples in runs.items():
        if not samples:
            raise InputError(f"{folder}: no sampled run at {corner}")
        if sorted(samples) != list(range(1, len(samples) + 1)):
            raise InputError(f"{folder}: samples at {corner} are {sorted(samples)}, with gaps")
    if len(counts) != 1:
        raise InputError(f"{folder}: corners differ in their number of samples ({sorted(counts)})")
    if len(conditions) != 1:
        raise InputError(f"{folder}: runs under different conditions ({', '.join(sorted(conditions))})")
    return runs, conditions.pop()


def conditions_text(changes):
    words = changes.split("_")
    pairs = [f"{value} V" if name == "vdd" else f"{name} {value}" for name, value in zip(words[::2], words[1::2])]
    return " at " + ", ".join(pairs) if pairs else ""


# FIGURES
def figure(title, xlabel, ylabel, source):
    drawing, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", linewidth=0.3)
    drawing.text(0.01, 0.01, source, fontsize=7, color="0.4")
    return drawing, axes


def save(drawing, path):
    drawing.tight_layout(rect=(0, 0.03, 1, 1))
    drawing.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(drawing)


def worst_delays(rows, path):
    """Larger delay of the two signs at each input magnitude."""
    signs = {}
    for millivolts, delay in rows:
        if millivolts == 0:
            raise InputError(f"{path}: an input of 0 mV has no place on a log axis")
        positive = millivolts > 0
        both = signs.setdefault(round(abs(millivolts), 6), {})
        if positive in both:
            raise InputError(f"{path}: {millivolts:g} mV is given twice")
        both[positive] = delay
    for magnitude, both in signs.items():
        if len(both) != 2:
            raise InputError(f"{path}: {magnitude:g} mV is given with one sign only")
    return {magnitude: max(both.values()) for magnitude, both in sorted(signs.items())}


def delay_plot(results, output, known):
    drawing, axes = figure("Comparator delay against input", "|input| (mV)", "delay (ns)", f"model_sndr characterisation, sample 1 at {' '.join(known)}, extracted")
    for corner in known:
        path = run_folder(results, "model_sndr", f"{corner}_sample_1") / "delay.txt"
        worst = worst_delays(columns(path, ["input_mv", "delay_ns"]), path)
        axes.plot(list(worst), list(worst.values()), marker="o", markersize=3, label=corner)
    axes.set_xscale("log")
    axes.legend(fontsize=8)
    save(drawing, output / "plot_delay.png")


def offset_plot(results, output, known):
    runs, changes = sampled_runs(results, "comparator_offset", known)
    count = len(runs[known[0]])
    offsets = {corner: [figures(path / "run.log", ["offset_mv"])["offset_mv"] for _, path in sorted(samples.items())] for corner, samples in runs.items()}
    drawing, axes = figure("Comparator offset at trim code 0", "offset (mV)", "samples", f"comparator_offset, {count} samples each at {' '.join(known)}{conditions_text(changes)}, extracted")
    everything = [value for values in offsets.values() for value in values]
    low, high = min(everything), max(everything)
    width = max(high - low, 1.0) / 12
    edges = [low + width * (step - 0.5) for step in range(14)]
    for corner, values in offsets.items():
        axes.hist(values, bins=edges, histtype="step", linewidth=1.2, label=corner)
    axes.legend(fontsize=8)
    save(drawing, output / "plot_offset.png")


def trim_plot(results, output, known):
    names = ["offset_m16_mv", "offset_0_mv", "offset_p15_mv"]
    drawing, axes = figure("Offset against trim code", "trim code", "offset (mV)", f"trim_range, {' '.join(known)}, extracted")
    for corner in known:
        found = figures(run_folder(results, "trim_range", corner) / "run.log", names)
        axes.plot([-16, 0, 15], [found[name] for name in names], marker="o", markersize=3, label=corner)
    axes.axhline(0.0, color="0.5", linewidth=0.5)
    axes.set_xticks([-16, -8, 0, 8, 15])
    axes.legend(fontsize=8)
    save(drawing, output / "plot_trim.png")


def spectrum_plot(results, output):
    folder = run_folder(results, "model_sndr", "tt_sample_1")
    path = folder / "spectrum.txt"
    rows = columns(path, ["bin", "frequency_hz", "power_dbfs"])
    if [row[0] for row in rows] != list(range(len(rows))) or len(rows) < 3:
        raise InputError(f"{path}: bins do not run from 0 up in steps of 1")
    sndr = figures(folder / "command.log", ["sndr_db"])["sndr_db"]
    shown = rows[1:]
    powers = [row[2] for row in shown]
    drawing, axes = figure(f"Model spectrum near Nyquist, SNDR {sndr:.1f} dB", "frequency (MHz)", "power (dBFS)", "model_sndr, tt sample 1, model")
    axes.plot([row[1] / 1e6 for row in shown], powers, linewidth=0.7)
    # Bins of no power are written far below the floor, and the axis stops short of them.
    bottom = max(min(powers), -160.0)
    axes.set_ylim(math.floor(bottom / 10) * 10 - 10, 5)
    save(drawing, output / "plot_spectrum.png")


def current_plot(results, output):
    names = ["vdda_ua", "vrefp_ua", "vrefn_ua", "vcm_ua"]
    found = figures(run_folder(results, "adc_current", "tt") / "run.log", names)
    drawing, axes = figure("Supply and reference current at 12.5 MS/s", "supply", "current (µA)", "adc_current, tt, extracted")
    labels = [name.removesuffix("_ua").upper() for name in names]
    bars = axes.bar(labels, [found[name] for name in names], width=0.6)
    axes.bar_label(bars, fmt="%.1f", fontsize=8)
    axes.grid(False)
    save(drawing, output / "plot_current.png")


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet curves from sign-off results.")
    parser.add_argument("results", nargs="?", default="build/signoff", type=pathlib.Path)
    parser.add_argument("output", nargs="?", default="doc", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        known = corners()
        args.output.mkdir(parents=True, exist_ok=True)
        delay_plot(args.results, args.output, known)
        offset_plot(args.results, args.output, known)
        trim_plot(args.results, args.output, known)
        spectrum_plot(args.results, args.output)
        current_plot(args.results, args.output)
    except InputError as error:
        raise SystemExit(f"plots: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
