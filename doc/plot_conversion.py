# Conversion waveform plot

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dsmeas.schedule import convert_frames  # noqa: E402
from dsmeas.wave import read_table  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot one conversion of the convert bench.")
    parser.add_argument("run", help="run folder of the convert bench, holding conversion.dat")
    parser.add_argument("--frame", type=int, default=15)
    parser.add_argument("--output", default="doc/conversion_tt.png")
    args = parser.parse_args()

    table = read_table(Path(args.run) / "conversion.dat")
    frame = convert_frames()[args.frame]
    start = frame.photon_s - 6e-9
    inside = (table["time"] >= start) & (table["time"] <= start + 90e-9)
    time_ns = (table["time"][inside] - start) * 1e9

    # Draw CAP above the logic signals
    figure, (analog, logic) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5),
                                           gridspec_kw={"height_ratios": [2, 3]})
    analog.plot(time_ns, table["v(xdut.cap)"][inside], color="black")
    analog.set_ylabel("CAP (V)")
    analog.set_title(f"One conversion at tt, {frame.interval_s * 1e9:.2f} ns (extracted core, convert bench)")
    signals = ["v(clk)", "v(photon)", "v(arm)", "v(stopped)", "v(comp)"]
    for offset, name in enumerate(reversed(signals)):
        logic.plot(time_ns, table[name][inside] / 1.8 * 0.8 + 1.2 * offset, label=name[2:-1])
        logic.text(-1, 1.2 * offset + 0.3, name[2:-1].upper(), ha="right", fontsize=8)
    logic.set_yticks([])
    logic.set_xlabel("time from 6 ns before the photon (ns)")
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"plot: wrote {args.output}")


if __name__ == "__main__":
    main()
