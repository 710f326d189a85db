# ---------------------------------------------------------------------------
# post.py   signoff figures from a bench run folder
# ---------------------------------------------------------------------------

"""Print the figures of one bench as lines 'name = value'.

Usage: python3 -m elvon.post BENCH, with SIGNOFF_DIR naming the run folder
that holds the raw files. Every figure that cannot be computed, and every
failed check, is reported on stderr and makes the exit status non-zero.
"""

import functools
import math
import os
import pathlib
import sys

import numpy as np

from elvon import kick, linearity, rf, wave
from elvon.raw import read_raw

# ---------------------------------------------------------------------------
# Band and bias
# ---------------------------------------------------------------------------

BAND_LOW            = 3.1e9
BAND_HIGH           = 5.0e9
CENTER              = 4.0e9
DEAD_BIAS_MA        = 2.0
SOURCE_TOLERANCE_K  = 0.5

# ---------------------------------------------------------------------------
# M1's design current (mA)
# ---------------------------------------------------------------------------

# 64 times the drain current of the VB1 replica at each corner, from the
# schematic's operating point in the ac bench (lumped coils). M1 must copy
# it, so a source coil whose DC drop the replica no longer matches shows
# as a ratio away from 1. The replica law itself holds M1 within 7 percent
# of it on the schematic (1.068 at ss_cold_low).
M1_DESIGN_MA = {
    "tt":           4.003,
    "ss_hot_low":   3.690,
    "ss_cold_low":  2.338,
    "ff_cold_high": 4.183,
}
M1_BRANCH = "l.xdut.xls.xl.lmain#branch"

# ---------------------------------------------------------------------------
# Startup schedule (seconds)
# ---------------------------------------------------------------------------

RAMP_END          = 100e-6
PD_ASSERT         = 150e-6
PD_RELEASE        = 200e-6
RUN_END           = 260e-6
RAMP_WINDOW       = (140e-6, 150e-6)
PD_WINDOW         = (190e-6, 200e-6)
RELEASE_WINDOW    = (250e-6, 260e-6)
SETTLE_TOLERANCE  = 0.02
VDD_TOLERANCE     = 0.01

# ---------------------------------------------------------------------------
# Function tone (seconds, hertz)
# ---------------------------------------------------------------------------

TONE_FREQUENCY  = 4.0e9
TONE_STOP       = 20e-9
TONE_WINDOW     = (TONE_STOP - 10e-9, TONE_STOP)

# ---------------------------------------------------------------------------
# Two-tone run (seconds, hertz)
# ---------------------------------------------------------------------------

TWO_TONE_LOW     = linearity.TONE_LOW
TWO_TONE_HIGH    = linearity.TONE_HIGH
TWO_TONE_WINDOW  = linearity.TONE_WINDOW
SHORT_WINDOW     = (3e-9, 13e-9)
TWO_TONE_NODES   = {"d1": ".d1", "d3": ".d3", "rfout": "v(rfout)"}

# drive levels of the two runs, dBm a tone
TWO_TONE_LEVELS  = {level: (f"lin_{level}.raw", dbm) for level, dbm in linearity.LEVELS_DBM.items()}
LEVEL_TOLERANCE  = 0.05


class CheckFailed(Exception):
    """A check ran and the result voids the run."""


# ---------------------------------------------------------------------------
# Reporting
# ---------------------------------------------------------------------------

class Report:
    """Prints figures as they are computed and gathers every failure."""

    def __init__(self, bench, stream=sys.stdout):
        self.bench = bench
        self.stream = stream
        self.values = {}
        self.failures = []

    def figure(self, name, compute):
        try:
            value = float(compute())
        except Exception as error:
            self.failures.append((name, _one_line(error)))
            return None
        if not math.isfinite(value):
            self.failures.append((name, f"value is {value}"))
            return None
        self.values[name] = value
        print(f"{name} = {value:.6g}", file=self.stream, flush=True)
        return value

    def check(self, name, run):
        try:
            run()
        except Exception as error:
            self.failures.append((name, _one_line(error)))

    def messages(self):
        """One line per distinct cause, naming every item it voided."""
        grouped = {}
        for name, message in self.failures:
            grouped.setdefault(message, []).append(name)
        return [
            f"elvon.post {self.bench}: {', '.join(names)}: {message}"
            for message, names in grouped.items()
        ]


def _one_line(error):
    text = " ".join(str(error).split())
    return text or type(error).__name__


def inner_node(data, node):
    """The one node voltage in data whose path ends in node (.d1 for D1).

    D1 and D3 sit one or two instances down, as xdut.d1 or xdut.xcore.d1,
    depending on the top level that the deck holds.
    """
    names = sorted(name for name in data if name.startswith("v(") and name.endswith(f"{node})"))
    if len(names) != 1:
        raise rf.MeasureError(f"expected one vector ending in {node}), found {', '.join(names) or 'none'}")
    return names[0]


class RunFolder:
    """Reads each raw file of the run once and remembers a failed read."""

    def __init__(self, path):
        self.path = pathlib.Path(path)
        self.cache = {}

    def load(self, name, vectors):
        if name not in self.cache:
            try:
                self.cache[name] = read_raw(self.path / name, vectors)
            except Exception as error:
                self.cache[name] = error
        result = self.cache[name]
        if isinstance(result, Exception):
            raise result
        missing = [vector for vector in vectors if vector not in result]
        if missing:
            raise rf.MeasureError(f"{name}: vector {', '.join(missing)} missing")
        return result


def _environment(name):
    value = os.environ.get(name)
    if value is None or not value.strip():
        raise rf.MeasureError(f"environment variable {name} is not set")
    return value.strip()


def _environment_float(name):
    text = _environment(name)
    try:
        value = float(text)
    except ValueError as error:
        raise rf.MeasureError(f"{name}={text!r} is not a number") from error
    if not math.isfinite(value):
        raise rf.MeasureError(f"{name}={text!r} is not finite")
    return value


# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------

def supply_current_ma(folder):
    data = folder.load("op.raw", ["i(vdd)"])
    current = np.real(data["i(vdd)"])
    if current.size != 1:
        raise rf.MeasureError(f"op.raw holds {current.size} points, not 1")
    return -1e3 * float(current[0])


def m1_current_ma(folder):
    """M1's drain current, which leaves through the source coil's inductor."""
    data = folder.load("op.raw", [M1_BRANCH])
    current = np.real(data[M1_BRANCH])
    if current.size != 1:
        raise rf.MeasureError(f"op.raw holds {current.size} points, not 1")
    return 1e3 * float(current[0])


def _m1_current(report, folder):
    value = report.figure("m1_current_ma", lambda: m1_current_ma(folder))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if value is not None and corner in M1_DESIGN_MA:
        report.figure("m1_current_ratio", lambda: value / M1_DESIGN_MA[corner])


def _operating_point(report, folder):
    value = report.figure("op_idd_ma", lambda: supply_current_ma(folder))
    if value is not None and value < DEAD_BIAS_MA:
        report.failures.append((
            "op_idd_ma",
            f"supply current {value:.4g} mA is below {DEAD_BIAS_MA:g} mA, bias is dead",
        ))


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def _gain_and_match(folder, ground=None):
    """Gain and S11 over the ac sweep; ground names the source's own ground node."""
    vectors = ["frequency", "v(port)", "v(rfout)"] + ([f"v({ground})"] if ground else [])
    data = folder.load("ac.raw", vectors)
    port = data["v(port)"] - (data[f"v({ground})"] if ground else 0.0)
    gain = rf.db20(rf.voltage_gain(data["v(rfout)"]))
    reflection = rf.db20(rf.input_reflection(port))
    return data["frequency"], gain, reflection


def _band_figures(report, sweep):
    def gain_extremum(kind):
        frequency, gain, _ = sweep()
        return rf.band_extremum(frequency, gain, BAND_LOW, BAND_HIGH, kind)[0]

    def reflection_max():
        frequency, _, reflection = sweep()
        return rf.band_extremum(frequency, reflection, BAND_LOW, BAND_HIGH, "max")[0]

    report.figure("gain_min_db", lambda: gain_extremum("min"))
    report.figure("gain_max_db", lambda: gain_extremum("max"))
    report.figure("ripple_db", lambda: gain_extremum("max") - gain_extremum("min"))
    report.figure("s11_max_db", reflection_max)


def bench_ac(report, folder):
    def sweep():
        return _gain_and_match(folder)

    def gain_center():
        frequency, gain, _ = sweep()
        return rf.interpolate_at(frequency, gain, CENTER)

    def peak_gain():
        _, gain, _ = sweep()
        if not np.all(np.isfinite(gain)):
            raise rf.MeasureError("gain is not finite over the whole sweep")
        return np.max(gain)

    def stage_peak(node_in, node_out):
        data = folder.load("ac.raw", ["frequency", "v(rfin)"])
        frequency = data["frequency"]
        node_in = node_in if node_in in data else inner_node(data, node_in)
        gain = rf.db20(data[inner_node(data, node_out)] / data[node_in])
        return rf.band_extremum(frequency, gain, frequency[0], frequency[-1], "max")[1] / 1e9

    _band_figures(report, sweep)
    report.figure("gain_4g_db", gain_center)
    report.figure("peak_gain_db", peak_gain)
    report.figure("stage1_peak_ghz", lambda: stage_peak("v(rfin)", ".d1"))
    report.figure("stage2_peak_ghz", lambda: stage_peak(".d1", ".d3"))
    _operating_point(report, folder)
    _m1_current(report, folder)


def bench_noise(report, folder):
    def noise_figure(kind):
        data = folder.load("noise.raw", ["frequency", "inoise_spectrum"])
        figure = rf.noise_figure_db(np.real(data["inoise_spectrum"]))
        return rf.band_extremum(data["frequency"], figure, BAND_LOW, BAND_HIGH, kind)[0]

    def resistor_ratio():
        temperature = _environment_float("SIGNOFF_TEMP")
        noise = folder.load("rnoise.raw", ["frequency", "onoise_spectrum"])
        ac = folder.load("rac.raw", ["frequency", "v(rn)"])
        lowest = int(np.argmin(noise["frequency"]))
        frequency = noise["frequency"][lowest]
        onoise = abs(float(np.real(noise["onoise_spectrum"][lowest])))
        resistance = float(rf.interpolate_at(ac["frequency"], np.abs(ac["v(rn)"]), frequency))
        return rf.resistor_noise_ratio(onoise, resistance, temperature)

    def source_temperature():
        noise = folder.load("snoise.raw", ["frequency", "onoise_spectrum"])
        lowest = int(np.argmin(noise["frequency"]))
        onoise = abs(float(np.real(noise["onoise_spectrum"][lowest])))
        return onoise ** 2 / (4 * rf.BOLTZMANN * rf.Z0)

    def source_at_t0():
        kelvin = source_temperature()
        if abs(kelvin - rf.T0) > SOURCE_TOLERANCE_K:
            raise rf.MeasureError(
                f"source resistor makes noise at {kelvin:.2f} K, not {rf.T0:g} K"
            )

    report.check("nf_max_db", source_at_t0)
    report.figure("source_noise_k", source_temperature)
    report.figure("nf_max_db", lambda: noise_figure("max"))
    report.figure("nf_min_db", lambda: noise_figure("min"))
    report.figure("resistor_noise_ratio", resistor_ratio)
    _operating_point(report, folder)


def bench_stability(report, folder):
    def network():
        names = ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"]
        data = folder.load("sp.raw", names)
        result = rf.two_port(*(data[name] for name in names))
        rf.check_port_order(result, BAND_LOW, BAND_HIGH)
        return result

    report.figure("k_min", lambda: rf.stability(network())[0])
    report.figure("delta_max", lambda: rf.stability(network())[1])
    _operating_point(report, folder)


# ---------------------------------------------------------------------------
# Package grid, as the packaged decks step and name it
# ---------------------------------------------------------------------------

BOND_VDD = ("0", "0.25n", "0.5n", "1n")
BOND_VSS = ("0", "0.15n", "0.3n")


def bond_nh(text):
    """Bond in nH from its deck value ('0.25n')."""
    value = text[:-1] if text.endswith("n") else text
    if text != "0" and not text.endswith("n"):
        raise rf.MeasureError(f"bond value {text!r} is not in nH")
    return float(value)


def bond_tag(text):
    return f"{bond_nh(text):g}".replace(".", "p")


def package_grid(folder, prefix):
    """Raw file of each grid point, checking that the deck wrote exactly the grid."""
    expected = {(vdd, vss): f"{prefix}_vdd_{vdd}_vss_{vss}.raw" for vdd in BOND_VDD for vss in BOND_VSS}
    found = {path.name for path in folder.path.glob(f"{prefix}_vdd_*_vss_*.raw")}
    stray = sorted(found - set(expected.values()))
    if stray:
        raise rf.MeasureError(f"raw files outside the bond grid: {', '.join(stray)}")
    return expected


def _grid_stability(folder, name):
    names = ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    data = folder.load(name, names)
    network = rf.two_port(*(data[vector] for vector in names))
    rf.check_port_order(network, BAND_LOW, BAND_HIGH)
    return rf.stability(network)


def grid_least_k(folder, prefix="sp"):
    """Least K and its bonds over the grid, with the greatest |delta|."""
    points = {bonds: _grid_stability(folder, name) for bonds, name in package_grid(folder, prefix).items()}
    least = min(points, key=lambda bonds: points[bonds][0])
    return points, least


def bench_package_stability(report, folder):
    grid = functools.lru_cache(maxsize=1)(lambda: grid_least_k(folder))

    report.figure("k_min", lambda: grid()[0][grid()[1]][0])
    report.figure("delta_max", lambda: max(delta for _, delta in grid()[0].values()))
    report.figure("k_min_bond_vdd_nh", lambda: bond_nh(grid()[1][0]))
    report.figure("k_min_bond_vss_nh", lambda: bond_nh(grid()[1][1]))
    for vdd in BOND_VDD:
        for vss in BOND_VSS:
            report.figure(f"k_vdd{bond_tag(vdd)}_vss{bond_tag(vss)}",
                          lambda vdd=vdd, vss=vss: grid()[0][vdd, vss][0])
    _operating_point(report, folder)


# The kick's time in benches/package_kick.sp, and the grid points that it
# kicks besides the one of least K: every extreme of the grid.
KICK_TIME     = 1e-9
KICK_EXTREMES = [(vdd, vss) for vdd in (BOND_VDD[0], BOND_VDD[-1]) for vss in (BOND_VSS[0], BOND_VSS[-1])]


def _kick_runs(folder, prefix):
    """Kicked run and twin of one point's files, as (time, values) pairs."""
    runs = []
    for kind in ("kick", "twin"):
        data = folder.load(f"{kind}_{prefix}.raw", ["time", "v(rfout)"])
        runs.append((np.real(data["time"]), np.real(data["v(rfout)"])))
    return runs


def kick_points(folder):
    """Each kicked point's decay, named by its bonds, with the least-K point's own name.

    The deck finds the point of least K itself and names its files by it.
    That point must be the one that the grid's S-parameters give here.
    """
    _, least = grid_least_k(folder)
    kicked = sorted(folder.path.glob("kick_least_vdd_*_vss_*.raw"))
    if len(kicked) != 1:
        raise rf.MeasureError(f"{len(kicked)} kicks at the least K, not one")
    expected = f"kick_least_vdd_{least[0]}_vss_{least[1]}.raw"
    if kicked[0].name != expected:
        raise rf.MeasureError(f"the deck kicked {kicked[0].name}, and the grid's least K is at {expected}")
    points = {bonds: f"vdd_{bonds[0]}_vss_{bonds[1]}" for bonds in KICK_EXTREMES}
    points["least"] = f"least_vdd_{least[0]}_vss_{least[1]}"
    results = {}
    for name, prefix in points.items():
        (time, values), (twin_time, twin_values) = _kick_runs(folder, prefix)
        results[name] = kick.kick_decay(time, values, twin_time, twin_values, KICK_TIME)
    return results, least


def bench_package_kick(report, folder):
    points = functools.lru_cache(maxsize=1)(lambda: kick_points(folder))

    def tag(name):
        return "least" if name == "least" else f"vdd{bond_tag(name[0])}_vss{bond_tag(name[1])}"

    report.figure("kick_tau_ns", lambda: 1e9 * kick.worst_decay(points()[0])[1])
    report.figure("kick_peak_mv", lambda: 1e3 * min(result.peak for result in points()[0].values()))
    report.figure("kick_floor_db", lambda: max(result.floor_db() for result in points()[0].values()))
    report.figure("kick_least_bond_vdd_nh", lambda: bond_nh(points()[1][0]))
    report.figure("kick_least_bond_vss_nh", lambda: bond_nh(points()[1][1]))
    for name in KICK_EXTREMES + ["least"]:
        report.figure(f"kick_tau_{tag(name)}_ns", lambda name=name: 1e9 * points()[0][name].time_constant)
    _operating_point(report, folder)


def bench_package_ac(report, folder):
    _band_figures(report, lambda: _gain_and_match(folder, ground="board"))
    bench_noise(report, folder)


def bench_startup(report, folder):
    def trace():
        data = folder.load("tran.raw", ["time", "i(vdd)", "v(vdd)", "v(pd)"])
        time = data["time"]
        current = -np.real(data["i(vdd)"])
        return time, current, np.real(data["v(vdd)"]), np.real(data["v(pd)"])

    def mean_current(window):
        time, current, _, _ = trace()
        return wave.window_mean(time, current, *window)

    def settle():
        time, current, _, _ = trace()
        final = wave.window_mean(time, current, *RELEASE_WINDOW)
        return 1e6 * wave.settle_time(time, current, PD_RELEASE, final, SETTLE_TOLERANCE)

    def power():
        time, current, supply, _ = trace()
        return 1e3 * wave.window_mean(time, supply * current, *RELEASE_WINDOW)

    def schedule():
        time, _, supply, pd = trace()
        half = 0.5 * wave.window_mean(time, supply, *RELEASE_WINDOW)
        levels = {
            "ramp": (RAMP_WINDOW, False),
            "power-down": (PD_WINDOW, True),
            "release": (RELEASE_WINDOW, False),
        }
        for label, (window, asserted) in levels.items():
            level = wave.window_mean(time, pd, *window)
            if (level > half) != asserted:
                raise CheckFailed(
                    f"v(pd) averages {level:.3g} V in the {label} window "
                    f"{window[0] * 1e6:g} to {window[1] * 1e6:g} us, "
                    "the deck does not follow the startup schedule"
                )

    def supply_level():
        expected = _environment_float("SIGNOFF_VDD")
        time, _, supply, _ = trace()
        level = wave.window_mean(time, supply, *RELEASE_WINDOW)
        if abs(level - expected) > VDD_TOLERANCE * abs(expected):
            raise CheckFailed(
                f"v(vdd) averages {level:.4g} V after release, SIGNOFF_VDD is {expected:g} V"
            )

    def alive(name):
        value = report.values.get(name)
        if value is not None and value < DEAD_BIAS_MA:
            report.failures.append((
                name,
                f"supply current {value:.4g} mA is below {DEAD_BIAS_MA:g} mA, bias is dead",
            ))

    report.check("schedule", schedule)
    report.check("supply", supply_level)
    report.figure("ramp_idd_ma", lambda: 1e3 * mean_current(RAMP_WINDOW))
    report.figure("pd_idd_ua", lambda: 1e6 * mean_current(PD_WINDOW))
    report.figure("release_idd_ma", lambda: 1e3 * mean_current(RELEASE_WINDOW))
    report.figure("release_settle_us", settle)
    report.figure("power_mw", power)
    alive("ramp_idd_ma")
    alive("release_idd_ma")


def bench_function(report, folder):
    def gain():
        data = folder.load("fn.raw", ["time", "v(vs)", "v(rfout)"])
        time = data["time"]
        source = wave.tone_phasor(time, np.real(data["v(vs)"]), TONE_FREQUENCY, *TONE_WINDOW)
        output = wave.tone_phasor(time, np.real(data["v(rfout)"]), TONE_FREQUENCY, *TONE_WINDOW)
        if abs(source) == 0.0:
            raise rf.MeasureError("no 4 GHz tone found in v(vs)")
        return float(rf.db20(2.0 * abs(output) / abs(source)))

    report.figure("gain_db", gain)
    _operating_point(report, folder)


def bench_linearity(report, folder, window=TWO_TONE_WINDOW, nodes=TWO_TONE_NODES):
    fits = {}

    def node(level, vector):
        name = TWO_TONE_LEVELS[level][0]
        data = folder.load(name, ["time"])
        vector = vector if vector.startswith("v(") else inner_node(data, vector)
        if (level, vector) not in fits:
            fits[level, vector] = linearity.two_tone(
                data["time"], np.real(data[vector]),
                TWO_TONE_LOW, TWO_TONE_HIGH, *window,
            )
        return fits[level, vector]

    # Each level is read back from the source, so a run whose drive did not
    # change between the two transients fails here.
    def input_dbm(level):
        source = node(level, "v(vs)")
        power = linearity.available_power_dbm(min(source.low, source.high))
        expected = TWO_TONE_LEVELS[level][1]
        if abs(power - expected) > LEVEL_TOLERANCE:
            raise rf.MeasureError(f"source gives {power:.3f} dBm a tone, not {expected:g} dBm")
        return power

    def intercept(level):
        return linearity.iip3_dbm(input_dbm(level), node(level, "v(rfout)").im3_dbc())

    def tone_gain():
        source, output = node("low", "v(vs)"), node("low", "v(rfout)")
        if not (source.low > 0 and source.high > 0):
            raise rf.MeasureError("a source tone is missing")
        return float(rf.db20(2.0 * min(output.low / source.low, output.high / source.high)))

    def slope():
        return linearity.im3_slope(
            input_dbm("low"), input_dbm("high"),
            node("low", "v(rfout)").im3_db(), node("high", "v(rfout)").im3_db(),
        )

    for level in TWO_TONE_LEVELS:
        report.figure(f"pin_{level}_dbm", lambda level=level: input_dbm(level))
        for name, vector in nodes.items():
            report.figure(f"im3_{name}_{level}_dbc",
                          lambda level=level, vector=vector: node(level, vector).im3_dbc())
        report.figure(f"iip3_{level}_dbm", lambda level=level: intercept(level))

    report.figure("tone_gain_db", tone_gain)
    report.figure("iip3_dbm", lambda: linearity.lower_intercept(map(intercept, TWO_TONE_LEVELS)))
    report.figure("im3_slope", slope)
    _operating_point(report, folder)


BENCHES = {
    "ac":        bench_ac,
    "noise":     bench_noise,
    "stability": bench_stability,
    "startup":   bench_startup,
    "function":  bench_function,
    "linearity": bench_linearity,
    "linearity_short": functools.partial(bench_linearity, window=SHORT_WINDOW,
                                         nodes={"rfout": "v(rfout)"}),
    "package_ac":        bench_package_ac,
    "package_stability": bench_package_stability,
    "package_kick":      bench_package_kick,
}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(
            f"usage: python3 -m elvon.post {{{','.join(BENCHES)}}}",
            file=sys.stderr,
        )
        return 2
    bench = argv[0]
    report = Report(bench)

    try:
        folder = RunFolder(_environment("SIGNOFF_DIR"))
    except rf.MeasureError as error:
        print(f"elvon.post {bench}: {error}", file=sys.stderr)
        return 1
    if not folder.path.is_dir():
        print(f"elvon.post {bench}: run folder {folder.path} not found", file=sys.stderr)
        return 1

    BENCHES[bench](report, folder)
    for line in report.messages():
        print(line, file=sys.stderr)
    return 1 if report.failures else 0


if __name__ == "__main__":
    sys.exit(main())
