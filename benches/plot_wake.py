import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from rebquad.records import read_parameters, read_table  # noqa: E402

COLUMNS = ["time", "v(sin_p)", "v(sin_n)", "v(cos_p)", "v(cos_n)", "v(xdut.ref_c)"]
SHOWN = 6e-6


def main(folder, output):
    folder = Path(folder)
    table = read_table(folder / "whole.dat", COLUMNS)
    enable = read_parameters(folder / "run.sp", ["tenable"])["tenable"]
    window = table["time"] <= enable + SHOWN
    time = 1e6 * table["time"][window]

    figure, (outputs, reference) = plt.subplots(2, 1, figsize=(7, 5), sharex=True,
                                                gridspec_kw={"height_ratios": [2, 1]})
    outputs.plot(time, 1e3 * (table["v(sin_p)"] - table["v(sin_n)"])[window], lw=0.8, label="sine")
    outputs.plot(time, 1e3 * (table["v(cos_p)"] - table["v(cos_n)"])[window], lw=0.8, label="cosine")
    for axes in (outputs, reference):
        axes.axvline(1e6 * enable, color="grey", lw=0.8, ls="--")
        axes.axvline(1e6 * (enable + 3e-6), color="grey", lw=0.8, ls=":")
    outputs.set_ylabel("differential output (mV)")
    outputs.legend(loc="upper right", fontsize=8)
    reference.plot(time, 1e3 * table["v(xdut.ref_c)"][window], lw=0.8, color="k")
    reference.set_ylabel("V(ref_c) (mV)")
    reference.set_xlabel("time (us); en rises at the dashed line, settling is judged from the dotted one")
    cells = folder / "cells.spice"
    netlist = "extracted core" if cells.is_file() and "extracted by" in cells.read_text() else "schematic"
    figure.suptitle(f"Wake-up, whole circuit, {netlist}, {folder.name}, tw = 2^18")
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100)
    print(f"wake-up written to {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_wake.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
