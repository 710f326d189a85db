# ---------------------------------------------------------------------------
# plots.py   datasheet curves from ac and noise run folders
# ---------------------------------------------------------------------------

"""Draws the datasheet's gain, stage and noise curves.

    python3 -m elvon.plots AC_FOLDER NOISE_FOLDER OUT_FOLDER SOURCE

The folders are run folders of the ac and noise benches, as signoff leaves
them under build/signoff/. SOURCE names the netlist of the run (schematic
or extracted blocks). The figures name it and the corner.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from elvon import rf  # noqa: E402
from elvon.raw import read_raw  # noqa: E402

BAND = (3.1, 5.0)
SIZE = (6.0, 3.6)
DPI = 90


def _band(axis):
    axis.axvspan(*BAND, color="0.92", zorder=0)
    axis.grid(True, color="0.8", linewidth=0.5)


def gain_plot(ac_folder, out, label, source):
    data = read_raw(ac_folder / "ac.raw",
                    ["frequency", "v(port)", "v(rfout)", "v(rfin)", "v(xdut.d1)", "v(xdut.d3)"])
    ghz = data["frequency"] / 1e9
    gain = rf.db20(rf.voltage_gain(data["v(rfout)"]))
    reflection = rf.db20(rf.input_reflection(data["v(port)"]))
    stage1 = rf.db20(data["v(xdut.d1)"] / data["v(rfin)"])
    stage2 = rf.db20(data["v(xdut.d3)"] / data["v(xdut.d1)"])

    figure, (left, right) = plt.subplots(1, 2, figsize=(2 * SIZE[0], SIZE[1]))
    _band(left)
    left.plot(ghz, gain, label="gain 2 Vout/Vs")
    left.plot(ghz, reflection, label="S11")
    left.axhline(11, color="k", linewidth=0.6, linestyle="--")
    left.axhline(-8, color="k", linewidth=0.6, linestyle=":")
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("dB")
    left.set_title(f"Gain and S11, {source}, {label}", fontsize=9)
    left.legend(fontsize=8)

    _band(right)
    right.plot(ghz, stage1, label="lna_cg, RFIN to D1")
    right.plot(ghz, stage2, label="lna_cascode, D1 to D3")
    right.plot(ghz, stage1 + stage2, label="product", linestyle="--")
    right.set_xlabel("frequency (GHz)")
    right.set_ylabel("dB")
    right.set_title(f"Staggered stages, {source}, {label}", fontsize=9)
    right.legend(fontsize=8)

    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def noise_plot(noise_folder, out, label, source):
    data = read_raw(noise_folder / "noise.raw", ["frequency", "inoise_spectrum"])
    ghz = data["frequency"] / 1e9
    figure_db = rf.noise_figure_db(np.real(data["inoise_spectrum"]))

    figure, axis = plt.subplots(figsize=SIZE)
    axis.grid(True, color="0.8", linewidth=0.5)
    axis.plot(ghz, figure_db)
    axis.axhline(5.5, color="k", linewidth=0.6, linestyle="--")
    axis.axhline(4.0, color="k", linewidth=0.6, linestyle=":")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_ylim(0, 6)
    axis.set_title(f"Noise figure, {source}, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    ac_folder, noise_folder, out = (pathlib.Path(item) for item in argv[:3])
    source = argv[3]
    out.mkdir(parents=True, exist_ok=True)
    gain_plot(ac_folder, out / "gain.png", ac_folder.name, source)
    noise_plot(noise_folder, out / "noise.png", noise_folder.name, source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
