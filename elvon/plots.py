# ---------------------------------------------------------------------------
# plots.py   datasheet curves from signoff sim runs
# ---------------------------------------------------------------------------

"""Draws the datasheet curves from the runs that make figures leaves.

    python3 -m elvon.plots CONFIG RUNS OUT_FOLDER SOURCE

CONFIG is the sign-off configuration that made the runs, which gives the
corners, the mismatch samples and the limit lines. RUNS holds one signoff
sim output folder for each of the ac, noise, stability and startup benches
of that configuration, named after the bench, with the command that made
it in a file named command. SOURCE names the netlist and the coils of the
runs (extracted core, drawn coils). Every figure carries the command and
the source in its footer. A run that is missing or unreadable stops the
script before any figure is written.
"""

import pathlib
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import EngFormatter  # noqa: E402

from elvon import post, rf  # noqa: E402
from elvon.raw import RawError, read_raw  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Page
# ---------------------------------------------------------------------------

SIZE               = (6.0, 3.6)
DPI                = 90
BAND_GHZ           = (post.BAND_LOW / 1e9, post.BAND_HIGH / 1e9)
TYPICAL            = "tt"
MISMATCH_ROW       = "gain_mismatch"
TYPICAL_NOISE_ROW  = "noise_figure_typical"


class PlotError(Exception):
    """The runs or the configuration do not give a curve a figure needs."""


# ---------------------------------------------------------------------------
# Configuration and runs
# ---------------------------------------------------------------------------

class Spec:
    """Corners and rows of a sign-off configuration and its includes."""

    def __init__(self, path):
        self.corners = []
        self.rows = {}
        self._read(pathlib.Path(path))
        if not self.corners:
            raise PlotError(f"{path}: no corner")

    def _read(self, path):
        try:
            with open(path, "rb") as handle:
                config = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise PlotError(f"{path}: {error}") from error

        # include paths are relative to the project root, as signoff reads them
        includes = config.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            self._read(ROOT / include)
        self.corners += [corner["name"] for corner in config.get("corner", [])]
        for row in config.get("spec", []):
            self.rows[row["name"]] = row

    def row(self, name):
        if name not in self.rows:
            raise PlotError(f"row {name} is not in the configuration")
        return self.rows[name]

    def limit(self, name):
        row = self.row(name)
        for key in ("min", "max"):
            if key in row:
                return float(row[key])
        raise PlotError(f"row {name} has no limit")


class Runs:
    """The signoff sim output of one bench and the command that made it."""

    def __init__(self, root, bench):
        self.bench = bench
        self.path = pathlib.Path(root) / bench
        record = self.path / "command"
        try:
            self.command = " ".join(record.read_text().split())
        except OSError as error:
            raise PlotError(f"{record}: no command recorded for the {bench} runs") from error
        if not self.command:
            raise PlotError(f"{record} is empty")

    def folder(self, run):
        path = self.path / "spec" / self.bench / run
        if not path.is_dir():
            raise PlotError(f"run folder {path} not found")
        return path

    def read(self, run, name, vectors):
        return read_raw(self.folder(run) / name, vectors)

    def footer(self, source):
        return f"{self.command}, {source}"


def probe(data, node):
    """Name of the one node voltage in data whose path ends in node."""
    try:
        return post.inner_node(data, f".{node}")
    except rf.MeasureError as error:
        raise PlotError(str(error)) from error


def sample_runs(corner, count):
    return [f"{corner}_sample_{number}" for number in range(1, count + 1)]


# ---------------------------------------------------------------------------
# Curves
# ---------------------------------------------------------------------------

def gain_curves(runs, run):
    data = runs.read(run, "ac.raw", ["frequency", "v(port)", "v(rfout)"])
    gain = rf.db20(rf.voltage_gain(data["v(rfout)"]))
    reflection = rf.db20(rf.input_reflection(data["v(port)"]))
    return data["frequency"] / 1e9, gain, reflection


def stage_curves(runs, run):
    data = runs.read(run, "ac.raw", ["frequency", "v(rfin)"])
    d1 = data[probe(data, "d1")]
    d3 = data[probe(data, "d3")]
    return data["frequency"] / 1e9, rf.db20(d1 / data["v(rfin)"]), rf.db20(d3 / d1)


def center_gain(runs, run):
    data = runs.read(run, "ac.raw", ["frequency", "v(rfout)"])
    gain = rf.db20(rf.voltage_gain(data["v(rfout)"]))
    return float(rf.interpolate_at(data["frequency"], gain, post.CENTER))


def noise_curve(runs, run):
    data = runs.read(run, "noise.raw", ["frequency", "inoise_spectrum"])
    return data["frequency"] / 1e9, rf.noise_figure_db(np.real(data["inoise_spectrum"]))


def stability_curves(runs, run):
    names = ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    data = runs.read(run, "sp.raw", names)
    network = rf.two_port(*(data[name] for name in names))
    rf.check_port_order(network, post.BAND_LOW, post.BAND_HIGH)
    least_k, _ = rf.stability(network)
    delta = np.abs(np.linalg.det(network.s))
    return network.frequency.f / 1e9, network.stability, delta, least_k


def startup_curves(runs, run):
    data = runs.read(run, "tran.raw", ["time", "i(vdd)", "v(vdd)", "v(pd)"])
    current = -np.real(data["i(vdd)"])
    return data["time"] * 1e6, current, np.real(data["v(vdd)"]), np.real(data["v(pd)"])


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

def _colors(corners):
    return {corner: f"C{index}" for index, corner in enumerate(corners)}


def _grid(axis, band=True):
    if band:
        axis.axvspan(*BAND_GHZ, color="0.92", zorder=0)
    axis.grid(True, color="0.8", linewidth=0.5)


def _limit(axis, value, style="--"):
    axis.axhline(value, color="k", linewidth=0.7, linestyle=style)


def _finish(figure, footer):
    figure.text(0.01, 0.01, footer, fontsize=6.5, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return figure


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def gain_corners(spec, runs, source):
    figure, axis = plt.subplots(figsize=SIZE)
    _grid(axis)
    for corner, color in _colors(spec.corners).items():
        ghz, gain, reflection = gain_curves(runs, corner)
        axis.plot(ghz, gain, color=color, label=corner)
        axis.plot(ghz, reflection, color=color, linestyle="--")
    _limit(axis, spec.limit("gain"))
    _limit(axis, spec.limit("s11"), ":")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("gain 2 Vout/Vs and S11 (dB)")
    axis.set_title("Gain (solid) and S11 (dashed) at the corners", fontsize=9)
    axis.legend(fontsize=7, loc="lower right")
    return _finish(figure, runs.footer(source))


def noise_corners(spec, runs, source):
    figure, axis = plt.subplots(figsize=SIZE)
    _grid(axis, band=False)
    for corner, color in _colors(spec.corners).items():
        ghz, noise_figure = noise_curve(runs, corner)
        axis.plot(ghz, noise_figure, color=color, label=corner)
    _limit(axis, spec.limit("noise_figure"))
    title = "Noise figure at the corners, 50 ohm source at 290 K"
    if TYPICAL_NOISE_ROW in spec.rows:
        _limit(axis, spec.limit(TYPICAL_NOISE_ROW), ":")
        title += f", {TYPICAL} limit dotted"
    axis.set_xlim(*BAND_GHZ)
    axis.set_ylim(0, spec.limit("noise_figure") + 1)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7, loc="lower right")
    return _finish(figure, runs.footer(source))


def stages(runs, source):
    ghz, first, second = stage_curves(runs, TYPICAL)
    figure, axis = plt.subplots(figsize=SIZE)
    _grid(axis)
    axis.plot(ghz, first, label="lna_cg, RFIN to D1")
    axis.plot(ghz, second, label="lna_cascode, D1 to D3")
    axis.plot(ghz, first + second, linestyle="--", label="product, RFIN to D3")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("voltage gain (dB)")
    axis.set_title(f"Staggered stages at {TYPICAL}", fontsize=9)
    axis.legend(fontsize=7)
    return _finish(figure, runs.footer(source))


def stability(spec, runs, source):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner, color in _colors(spec.corners).items():
        ghz, rollett, delta, least_k = stability_curves(runs, corner)
        upper.plot(ghz, rollett, color=color)
        lower.plot(ghz, delta, color=color, label=f"{corner}, least K {least_k:.0f}")
    for axis in (upper, lower):
        _grid(axis)
        axis.set_xscale("log")
    _limit(upper, spec.limit("rollett_k"))
    _limit(lower, spec.limit("delta"))
    upper.set_yscale("log")
    upper.set_ylabel("Rollett K")
    lower.set_ylim(0, 1.1 * spec.limit("delta"))
    lower.set_ylabel("|delta|")
    lower.set_xlabel("frequency (GHz)")
    upper.set_title("Stability with the mixer load inside the two-port", fontsize=9)
    lower.legend(fontsize=6.5, ncol=2, loc="center")
    return _finish(figure, runs.footer(source))


def startup(runs, source):
    microseconds, current, supply, power_down = startup_curves(runs, TYPICAL)
    figure, (upper, lower) = plt.subplots(
        2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [1, 2]},
    )
    upper.plot(microseconds, supply, label="VDD")
    upper.plot(microseconds, power_down, label="PD")
    upper.set_ylabel("V")
    upper.legend(fontsize=7, loc="center left")

    # the log axis shows the nanoamps with PD high next to the milliamps running
    lower.plot(microseconds, current, color="C2")
    lower.set_yscale("log")
    lower.yaxis.set_major_formatter(EngFormatter(unit="A"))
    lower.set_ylabel("supply current")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.grid(True, color="0.8", linewidth=0.5)
        axis.axvspan(post.PD_ASSERT * 1e6, post.PD_RELEASE * 1e6, color="0.92", zorder=0)
        axis.axvline(post.RAMP_END * 1e6, color="k", linewidth=0.6, linestyle=":")
    upper.set_title(
        f"Start-up, power-down (shaded) and release at {TYPICAL}", fontsize=9,
    )
    return _finish(figure, runs.footer(source))


def mismatch(spec, runs, source):
    row = spec.row(MISMATCH_ROW)
    corners = row.get("corners", spec.corners)
    count = int(row.get("samples", 0))
    if count < 1:
        raise PlotError(f"row {MISMATCH_ROW} has no samples")

    figure, axis = plt.subplots(figsize=SIZE)
    _grid(axis, band=False)
    colors = _colors(spec.corners)
    lowest = spec.limit(MISMATCH_ROW)
    for corner in corners:
        gains = [center_gain(runs, run) for run in sample_runs(corner, count)]
        nominal = center_gain(runs, corner)
        numbers = np.arange(1, count + 1)
        axis.plot(numbers, gains, "o", markersize=4, color=colors[corner],
                  label=f"{corner}, {count} samples, least {min(gains):.2f} dB")
        axis.axhline(nominal, color=colors[corner], linewidth=0.7, linestyle=":",
                     label=f"{corner} without mismatch, {nominal:.2f} dB")
        lowest = min(lowest, *gains)
    _limit(axis, spec.limit(MISMATCH_ROW))
    axis.set_xlim(0, count + 1)
    axis.set_ylim(lowest - 1, None)
    axis.set_xlabel("sample")
    axis.set_ylabel(f"gain at {post.CENTER / 1e9:g} GHz (dB)")
    axis.set_title("Gain at 4 GHz over the mismatch samples", fontsize=9)
    axis.legend(fontsize=7, loc="lower right")
    return _finish(figure, runs.footer(source))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def draw_all(config, root, source):
    """Every figure by file name, drawn before any is written."""
    spec = Spec(config)
    ac, noise, stable, transient = (
        Runs(root, bench) for bench in ("ac", "noise", "stability", "startup")
    )
    figures = {}
    try:
        figures["gain_corners.png"] = gain_corners(spec, ac, source)
        figures["noise_corners.png"] = noise_corners(spec, noise, source)
        figures["stages.png"] = stages(ac, source)
        figures["stability.png"] = stability(spec, stable, source)
        figures["startup.png"] = startup(transient, source)
        figures["mismatch.png"] = mismatch(spec, ac, source)
    except Exception:
        plt.close("all")
        raise
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    config, root, out = (pathlib.Path(item) for item in argv[:3])
    source = argv[3]
    try:
        figures = draw_all(config, root, source)
    except (PlotError, RawError, rf.MeasureError) as error:
        print(f"elvon.plots: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    for name, figure in figures.items():
        figure.savefig(out / name, dpi=DPI)
        plt.close(figure)
        print(f"elvon.plots: wrote {out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
