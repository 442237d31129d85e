import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from rebquad.records import read_parameters, read_table  # noqa: E402
from rebquad.whole import PERIODS, final_window, mid_interval_samples  # noqa: E402

COLUMNS = ["time", "v(sin_p)", "v(sin_n)", "v(cos_p)", "v(cos_n)"]


def main(folder, output):
    folder = Path(folder)
    table = read_table(folder / "whole.dat", COLUMNS)
    parameters = read_parameters(folder / "run.sp", ["tclk", "tstop", "tw"])
    first, count, period = final_window(parameters)
    last = first + (count - 1) * period
    time = table["time"]
    sine = mid_interval_samples(time, table["v(sin_p)"] - table["v(sin_n)"], first, count, period)
    cosine = mid_interval_samples(time, table["v(cos_p)"] - table["v(cos_n)"], first, count, period)

    magnitude = np.abs(np.fft.rfft(sine)) / count
    magnitude[1:] *= 2
    dbc = 20 * np.log10(np.maximum(magnitude, 1e-12) / magnitude[PERIODS])
    frequency = np.arange(magnitude.size) / (count * period) / 1e6

    figure, (wave, spectrum) = plt.subplots(2, 1, figsize=(7, 6))
    window = (time >= first - period) & (time <= last)
    wave.plot(1e6 * time[window], 1e3 * (table["v(sin_p)"] - table["v(sin_n)"])[window], lw=0.8, label="sine")
    wave.plot(1e6 * time[window], 1e3 * (table["v(cos_p)"] - table["v(cos_n)"])[window], lw=0.8, label="cosine")
    wave.plot(1e6 * (first + period * np.arange(count)), 1e3 * sine, ".", ms=2, color="k", label="samples")
    wave.set_xlabel("time (us)")
    wave.set_ylabel("differential output (mV)")
    wave.legend(loc="upper right", fontsize=8)
    spectrum.stem(frequency, dbc, basefmt=" ", markerfmt=".", bottom=-100)
    spectrum.set_ylim(-100, 5)
    spectrum.set_xlabel("frequency (MHz), DC to fclk/2")
    spectrum.set_ylabel("dBc")
    spectrum.grid(alpha=0.3)
    cells = folder / "cells.spice"
    netlist = "extracted core" if cells.is_file() and "extracted by" in cells.read_text() else "schematic"
    figure.suptitle(f"Whole circuit, {netlist}, {folder.name}: sine spectrum of {count} mid-interval samples")
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=110)
    print(f"spectrum written to {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_spectrum.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
