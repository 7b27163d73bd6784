# Datasheet plots

import argparse
import os
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dsmeas import MeasurementError  # noqa: E402
from dsmeas.codes import LSB_S  # noqa: E402
from dsmeas.fit import stretch_fit  # noqa: E402
from dsmeas.modelbench import stretch_lines  # noqa: E402
from dsmeas.schedule import convert_frames  # noqa: E402
from dsmeas.stretch import read_sweep  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
DOC = Path(__file__).resolve().parent


def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasurementError(f"{folder} is missing, so the run did not hold bench {bench} at {corner}")
    return folder


def transistor_stretch(run, corner):
    sweep = read_sweep(bench_folder(run, "stretch", corner) / "stretch.dat")
    return sweep.applied, sweep.stretched


def model_stretch(run, corner):
    folder = bench_folder(run, "model", corner)
    count = read_sweep(folder / "stretch.dat").leads.size
    return stretch_lines((folder / "model_stretch.log").read_text().splitlines(), count)


def save(figure, name):
    path = DOC / name
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plot: wrote {path.relative_to(DOC.parent)}")


# Draw the stretched time and its INL residual at the three corners
def plot_stretch(run):
    figure, (line, residual) = plt.subplots(2, 1, sharex=True, figsize=(6.5, 5.5),
                                            gridspec_kw={"height_ratios": [3, 2]})
    for corner in CORNERS:
        interval, stretched = transistor_stretch(run, corner)
        model_interval, model_stretched = model_stretch(run, corner)
        k, inl = stretch_fit(interval, stretched)
        slope, intercept = np.polyfit(interval, stretched, 1)
        span = slope * np.ptp(interval)
        colour = COLOURS[corner]
        line.plot(interval * 1e9, stretched * 1e9, "o", color=colour, markersize=3,
                  label=f"{corner}, k = {k:.3f}")
        line.plot(model_interval * 1e9, model_stretched * 1e9, "-", color=colour, linewidth=0.8)
        residual.plot(interval * 1e9, 100 * (stretched - slope * interval - intercept) / span, "o-",
                      color=colour, markersize=3, linewidth=0.8, label=f"{corner}, {inl:.2f} %")
    line.set_ylabel("stretched time (ns)")
    line.set_title("Stretched time (dots: extracted core, lines: model)", fontsize=10)
    line.legend(fontsize=8)
    residual.axhline(0, color="grey", linewidth=0.5)
    residual.set_ylabel("INL (% of span)")
    residual.set_xlabel("input interval (ns)")
    residual.legend(fontsize=8)
    save(figure, "datasheet_stretch.png")


def convert_codes(run, corner):
    log = bench_folder(run, "convert", corner) / "post.log"
    for line in log.read_text().splitlines():
        if line.startswith("codes:"):
            codes = [int(field) for field in line.split()[1:]]
            if len(codes) != 16:
                raise MeasurementError(f"the convert bench at {corner} printed {len(codes)} codes, expected 16")
            return codes
    raise MeasurementError(f"{log} has no codes line")


# Draw the 16 codes of the converter at the three corners
def plot_codes(run):
    intervals = np.array([frame.interval_s for frame in convert_frames()])
    figure, axes = plt.subplots(figsize=(6.5, 4))
    for index, corner in enumerate(CORNERS):
        codes = convert_codes(run, corner)
        axes.plot(intervals * 1e9, np.array(codes) + 0.08 * (index - 1), "o", color=COLOURS[corner],
                  markersize=4, label=corner)
    ideal = intervals / LSB_S
    axes.plot(intervals * 1e9, ideal + np.mean(convert_codes(run, "tt")) - np.mean(ideal), "--", color="grey",
              linewidth=0.8, label="ideal slope through tt")
    axes.set_xlabel("interval from photon to stop edge (ns)")
    axes.set_ylabel("code")
    axes.set_title("Codes of the whole converter (extracted core, convert bench)", fontsize=10)
    axes.legend(fontsize=8)
    save(figure, "datasheet_codes.png")


# Draw the stretch factor over the mismatch samples at tt
def plot_mismatch(run):
    folders = sorted((Path(run) / "spec" / "stretch").glob("tt_sample_*"))
    if len(folders) < 2:
        raise MeasurementError("the run holds fewer than 2 mismatch samples of the stretch bench at tt")
    factors = []
    for folder in folders:
        sweep = read_sweep(folder / "stretch.dat")
        factors.append(stretch_fit(sweep.applied, sweep.stretched)[0])
    factors = np.array(factors)
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.hist(factors, bins=10, color="grey", edgecolor="black")
    axes.set_xlabel("stretch factor k")
    axes.set_ylabel("samples")
    axes.set_title(f"{factors.size} mismatch samples at tt: mean {factors.mean():.3f}, "
                   f"sigma/mean {factors.std(ddof=1) / factors.mean():.4f}", fontsize=10)
    save(figure, "datasheet_mismatch.png")


# Draw the code density of the model at tt
def plot_density(run):
    path = bench_folder(run, "density", "tt") / "density_histogram.txt"
    rows = np.loadtxt(path, ndmin=2)
    codes, counts = rows[:, 0].astype(int), rows[:, 1]
    inner = counts[1:-1]
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.bar(codes, counts, color=["lightgrey"] + ["grey"] * inner.size + ["lightgrey"], edgecolor="black")
    axes.axhline(inner.mean(), color="black", linewidth=0.8, linestyle="--")
    dnl = np.max(np.abs(inner / inner.mean() - 1))
    axes.set_xlabel("code")
    axes.set_ylabel("photons")
    axes.set_title(f"Code density of {int(counts.sum())} photons at tt (model): DNL {dnl:.3f} LSB", fontsize=10)
    save(figure, "datasheet_density.png")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a signoff run folder.")
    parser.add_argument("run", help="run folder of signoff run on signoff/demi_stretch.toml, e.g. build/signoff/demi_stretch")
    args = parser.parse_args()
    try:
        plot_stretch(args.run)
        plot_codes(args.run)
        plot_mismatch(args.run)
        plot_density(args.run)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1

    # Draw the conversion waveform and the layout with their own scripts
    python = os.environ.get("PYTHON_EXE", "python3")
    steps = [[sys.executable, str(DOC / "plot_conversion.py"), str(bench_folder(args.run, "convert", "tt"))],
             [python, str(DOC / "plot_layout.py")]]
    for step in steps:
        if subprocess.run(step).returncode != 0:
            print(f"plot: {' '.join(step)} failed", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
