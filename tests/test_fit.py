# ---------------------------------------------------------------------------
# test_fit.py   model fit from synthetic block runs
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest
from spicelib.raw.raw_write import RawWrite, Trace

from elvon import fit, model, rf
from elvon.post import RunFolder
from elvon.raw import RawError

# a model near the typical fit, stage 1 tuned low and stage 2 high
TRUTH = {
    "gin": 27e-3, "cin": 80e-15, "rls": 20.0, "lin": 7e-9, "gds1": 1.0e-3,
    "gm1": 35e-3, "tau1": 2e-12, "g1": 3e-3, "c1": 150e-15, "r1": 80.0, "l1": 18e-9,
    "gm2": -10e-3, "tau2": 11e-12, "g2": 4e-3, "c2": 210e-15, "r2": 65.0, "l2": 4e-9,
    "gm3": 20e-3, "tau3": 3e-12, "go3": 26e-3, "co3": 40e-15,
    "a1": -14.0, "b1": 25.0, "a2": 0.7, "b2": 0.3, "a3": -0.2, "b3": 0.1,
    "s1": fit.SATURATION_NONE, "s2": 0.3, "s3": 0.5,
    "nin": 2e-24, "nd1": 1.4e-22, "nd3": 2.6e-22, "nout": 1.6e-21,
}
INDUCTANCE = {"XLS": 7e-9, "XL1": 18e-9, "XL2": 4e-9}
TEMPERATURE = 27.0

# mixer input of the bench
LOAD_G = 1.0 / 1200
LOAD_C = 80e-15

AC_FREQUENCY    = np.linspace(1e9, 10e9, 181)
NOISE_FREQUENCY = np.linspace(2.1e9, 5.9e9, 77)
TONE_TIME       = np.arange(0, 30e-9 + 1e-15, 2e-12)
TONE_AMPLITUDES = {"low": 6.3246e-3, "high": 20e-3}


def load_admittance(frequency):
    return LOAD_G + 2j * np.pi * np.asarray(frequency) * LOAD_C


def resonance(stage):
    return 1 / (2 * np.pi * math.sqrt(stage["l"] * stage["c"]))


# ---------------------------------------------------------------------------
# Synthetic block runs
# ---------------------------------------------------------------------------

def write_raw(path, axis_name, axis, traces, kind):
    """ngspice-style binary raw file: complex for AC and noise, double for transient."""
    numbers = "double" if kind == "Transient Analysis" else "complex"
    raw = RawWrite(plot_name=kind, fastacces=False, numtype="real" if numbers == "double" else "complex")
    raw.add_trace(Trace(axis_name, axis, whattype=axis_name, numerical_type=numbers))
    for name, values in traces.items():
        whattype = "current" if name.startswith("i(") else "voltage"
        raw.add_trace(Trace(name, values, whattype=whattype, numerical_type=numbers))
    raw.save(str(path))


def stage_gain(frequency, p, stage):
    return fit.stage_response(frequency, {key: p[f"{key}{stage}"] for key in ("gm", "tau", "g", "c", "r", "l")})


def follower_gain(frequency, p):
    omega = 2 * np.pi * frequency
    return p["gm3"] / (1 + 1j * omega * p["tau3"]) / (
        p["go3"] + 1j * omega * p["co3"] + load_admittance(frequency))


def im3_phasors(p, tones_in, stage, response, pure=False):
    """Tones after a stage whose current is gm (x + c x^3), from its input tones.

    Unless pure, the conductive part of c is the one that the model's
    saturating characteristic shows at this drive.
    """
    f1, f2, low, high = model.TONES
    tau = p[f"tau{stage}"]

    def pole(frequency):
        return 1 / (1 + 2j * np.pi * frequency * tau)

    v1, v2, im_low, im_high = tones_in
    x1, x2 = v1 * pole(f1), v2 * pole(f2)

    conductive = p[f"a{stage}"]
    if not pure:
        conductive = fit.effective_cubic((abs(x1), abs(x2)), conductive, p[f"s{stage}"])
    cubic = conductive + 1j * p[f"b{stage}"]
    return [
        response(f1) * v1,
        response(f2) * v2,
        response(low) * im_low + 0.75 * cubic * x1**2 * np.conj(x2) * response(low) / pole(low),
        response(high) * im_high + 0.75 * cubic * x2**2 * np.conj(x1) * response(high) / pole(high),
    ]


def write_block_runs(folder, p):
    frequency = AC_FREQUENCY
    omega = 2 * np.pi * frequency
    load = load_admittance(frequency)

    # forward run from the source
    nodes = model.transfers(frequency, p, load, "rfin")
    norton = 1 / (model.SOURCE_OHM + 1 / (1j * omega * model.BLOCK_F))
    nodes = {name: values * norton for name, values in nodes.items()}
    into = (fit.branch_admittance(frequency, p["gin"], p["cin"], p["rls"], p["lin"]) * nodes["rfin"]
            - p["gds1"] * nodes["d1"])
    write_raw(folder / "blocks_ac.raw", "frequency", frequency,
              {"v(rfin)": nodes["rfin"], "v(d1)": nodes["d1"], "v(d3)": nodes["d3"],
               "v(rfout)": nodes["rfout"], "i(vin)": into}, "AC Analysis")

    # 1 A into RFOUT, source off
    back = model.transfers(frequency, p, load, "rfout")["rfout"]
    write_raw(folder / "blocks_out.raw", "frequency", frequency,
              {"v(rfout)": back, "i(vml)": back * load}, "AC Analysis")

    # output noise at each node
    noise_load = load_admittance(NOISE_FREQUENCY)
    unit = {node: model.transfers(NOISE_FREQUENCY, p, noise_load, node) for node in model.NODES}
    noise_norton = 1 / (model.SOURCE_OHM + 1 / (2j * np.pi * NOISE_FREQUENCY * model.BLOCK_F))
    source = 4 * fit.BOLTZMANN * rf.T0 / model.SOURCE_OHM * np.abs(noise_norton * model.SOURCE_OHM) ** 2
    load_noise = 4 * fit.BOLTZMANN * (TEMPERATURE + 273.15) * noise_load.real
    densities = {"rfin": p["nin"], "d1": p["nd1"], "d3": p["nd3"], "rfout": p["nout"]}
    for node, name in (("d1", "blocks_noise_d1.raw"), ("d3", "blocks_noise_d3.raw"),
                       ("rfout", "blocks_noise_out.raw")):
        total = (source * np.abs(unit["rfin"][node]) ** 2
                 + load_noise * np.abs(unit["rfout"][node]) ** 2)
        for where, density in densities.items():
            total = total + density * np.abs(unit[where][node]) ** 2
        write_raw(folder / name, "frequency", NOISE_FREQUENCY,
                  {"onoise_spectrum": np.sqrt(total).astype(complex)}, "Noise Spectral Density Curves")

    # two tones through the three stages, at each level
    f1, f2, _, _ = model.TONES
    time = TONE_TIME
    for level, tone_amplitude in TONE_AMPLITUDES.items():
        at_rfin = [complex(model.transfers(np.array([f]), p, load_admittance(np.array([f])), "rfin")["rfin"][0]
                           / (model.SOURCE_OHM + 1 / (2j * np.pi * f * model.BLOCK_F)))
                   * tone_amplitude for f in (f1, f2)]
        phasors = {"rfin": at_rfin + [0j, 0j]}
        phasors["d1"] = im3_phasors(p, phasors["rfin"], 1, lambda f: stage_gain(np.array([f]), p, 1)[0])
        phasors["d3"] = im3_phasors(p, phasors["d1"], 2, lambda f: stage_gain(np.array([f]), p, 2)[0])
        phasors["rfout"] = im3_phasors(p, phasors["d3"], 3, lambda f: follower_gain(np.array([f]), p)[0])
        traces = {}
        for node, values in phasors.items():
            traces[f"v({node})"] = sum(
                np.real(a * np.exp(2j * np.pi * f * time)) for a, f in zip(values, model.TONES))
        write_raw(folder / f"blocks_tone_{level}.raw", "time", time, traces, "Transient Analysis")

    # one large tone, each stage compressed by its describing gain
    large = {"rfin": 0.06 + 0.01j}
    stages = (("1", "rfin", "d1", lambda f: stage_gain(np.array([f]), p, 1)[0]),
              ("2", "d1", "d3", lambda f: stage_gain(np.array([f]), p, 2)[0]),
              ("3", "d3", "rfout", lambda f: follower_gain(np.array([f]), p)[0]))
    for stage, node_in, node_out, response in stages:
        amplitude = abs(large[node_in]) / abs(1 + 2j * np.pi * model.LARGE_TONE * p[f"tau{stage}"])
        ratio = fit.describing_gain(amplitude, p[f"a{stage}"], p[f"s{stage}"])
        large[node_out] = large[node_in] * response(model.LARGE_TONE) * ratio
    traces = {f"v({node})": np.real(value * np.exp(2j * np.pi * model.LARGE_TONE * time))
              for node, value in large.items()}
    write_raw(folder / "blocks_large.raw", "time", time, traces, "Transient Analysis")


@pytest.fixture(scope="module")
def block_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("blocks")
    write_block_runs(folder, TRUTH)
    return folder


# ---------------------------------------------------------------------------
# Stage responses with known poles and gain
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("stage", ["1", "2"])
def test_stage_recovered(stage):
    frequency = np.linspace(2e9, 7e9, 101)
    truth = {key: TRUTH[f"{key}{stage}"] for key in ("gm", "tau", "g", "c", "r", "l")}
    found = fit.fit_stage(frequency, fit.stage_response(frequency, truth), truth["l"])
    for key in ("gm", "tau", "g", "c", "r"):
        assert found[key] == pytest.approx(truth[key], rel=0.01, abs=1e-16 if key == "tau" else 0)
    assert resonance(found) == pytest.approx(resonance(truth), rel=0.002)
    assert found["error"] < 1e-3


def test_factor_of_two_and_swapped_edge_are_seen():
    frequency = np.linspace(2e9, 7e9, 101)
    low = {key: TRUTH[f"{key}1"] for key in ("gm", "tau", "g", "c", "r", "l")}
    high = {key: TRUTH[f"{key}2"] for key in ("gm", "tau", "g", "c", "r", "l")}

    # a doubled gain comes back doubled
    doubled = fit.fit_stage(frequency, 2 * fit.stage_response(frequency, low), low["l"])
    assert doubled["gm"] / low["gm"] == pytest.approx(2.0, rel=0.01)

    # the high stage's run fitted as stage 1 keeps its own peak
    swapped = fit.fit_stage(frequency, fit.stage_response(frequency, high), low["l"])
    assert resonance(swapped) == pytest.approx(resonance(high), rel=0.002)
    assert resonance(swapped) > 1.5 * resonance(low)


@pytest.mark.parametrize("conductance, held", [(0.0, True), (4e-3, False)])
def test_load_conductance_never_negative(conductance, held):
    # a load whose coil reads 20 percent over the value held, as a drawn
    # coil's shunt branches make it in band; the free solve gives a/d < 0
    frequency = np.linspace(2e9, 7e9, 101)
    omega = 2 * np.pi * frequency
    gm, c, r, l = -0.01, 2.1e-13, 65.0, 4e-9
    admittance = conductance + 1j * omega * c + 1 / (r + 1.2j * omega * l)
    (a, b, d), _ = fit._branch_solve(frequency, admittance / gm, np.ones_like(omega), r, l)
    assert a / d >= 0
    assert (a == 0) == held
    assert b / d == pytest.approx(c, rel=0.5)


def test_dead_stage_fails():
    frequency = np.linspace(2e9, 7e9, 101)
    generator = np.random.default_rng(7)
    noise = 1e-3 * (generator.standard_normal(101) + 1j * generator.standard_normal(101))
    with pytest.raises(rf.MeasureError):
        fit.fit_stage(frequency, noise, 18e-9)


def test_short_or_broken_response_fails():
    frequency = np.linspace(2e9, 7e9, 5)
    with pytest.raises(rf.MeasureError, match="at least 8"):
        fit.fit_stage(frequency, np.ones(5, dtype=complex), 18e-9)
    frequency = np.linspace(2e9, 7e9, 20)
    values = np.ones(20, dtype=complex)
    values[4] = np.nan
    with pytest.raises(rf.MeasureError, match="not finite"):
        fit.fit_stage(frequency, values, 18e-9)


# ---------------------------------------------------------------------------
# Cubic of a stage
# ---------------------------------------------------------------------------

def test_cubic_from_synthetic_two_tone():
    f1, f2, low, high = model.TONES
    gain = 6.0
    for a3 in (-0.5, -2.0, 0.8):
        amplitude = 0.02
        time = TONE_TIME
        into = amplitude * (np.cos(2 * np.pi * f1 * time + 0.4) + np.cos(2 * np.pi * f2 * time - 0.9))

        # input IM3 from an earlier stage, passed on linearly
        into = into + 1e-6 * np.cos(2 * np.pi * low * time) + 2e-6 * np.cos(2 * np.pi * high * time)
        out = gain * (into + a3 * into**3)
        tones_in = fit_phasors(time, into)
        tones_out = fit_phasors(time, out)
        cubic = fit.stage_cubic(tones_in, tones_out, model.TONES, lambda f: gain, 0.0)
        assert cubic.real == pytest.approx(a3, rel=0.01)
        assert abs(cubic.imag) < 0.01 * abs(a3)


def fit_phasors(time, values):
    from elvon import wave
    return wave.tone_phasors(time, values, model.TONES, *model.TONE_WINDOW)


def test_complex_cubic_with_pole():
    p = dict(TRUTH, a2=0.7, b2=-0.4)
    tones_in = [0.05 * np.exp(0.3j), 0.05 * np.exp(-1.2j), 1e-5, 2e-5j]

    def response(f):
        return stage_gain(np.array([f]), p, 2)[0]

    tones_out = im3_phasors(p, tones_in, 2, response, pure=True)
    cubic = fit.stage_cubic(tones_in, tones_out, model.TONES, response, p["tau2"])
    assert cubic == pytest.approx(0.7 - 0.4j, rel=1e-6)


@pytest.mark.parametrize("cubic", [-2.0, 0.7])
def test_saturation_recovered(cubic):
    amplitude = 0.4
    for saturation in (0.05, 0.1):
        ratio = fit.describing_gain(amplitude, cubic, saturation)
        assert ratio < fit.describing_gain(amplitude, cubic, fit.SATURATION_NONE) - 0.05
        found = fit.stage_saturation(amplitude, ratio, cubic)
        assert found == pytest.approx(saturation, rel=1e-4)

    # the small-signal cubic of the whole characteristic stays the fitted one
    x = 1e-3
    assert (fit.conductive(x, cubic, 0.3) - x) / x**3 == pytest.approx(cubic, rel=1e-3)


@pytest.mark.parametrize("cubic, saturation", [(-2.0, 0.3), (0.7, 0.2), (-0.15, 0.5)])
def test_cubic_and_saturation_recovered_together(cubic, saturation):
    # the IM3 at the two-tone drive already shows the saturation's higher orders
    drive, large = (0.05, 0.05), 0.6
    measured = fit.effective_cubic(drive, cubic, saturation)
    assert abs(measured - cubic) > 0.01
    ratio = fit.describing_gain(large, cubic, saturation)
    found = fit.stage_nonlinearity(drive, measured, large, ratio)
    assert found == pytest.approx((cubic, saturation), rel=1e-4)


@pytest.mark.parametrize("cubic, saturation", [(-2.0, 0.3), (0.7, 0.2)])
def test_cubic_fitted_over_two_levels(cubic, saturation):
    # drives 10 dB apart, as -40 and -30 dBm give; the saturation's higher
    # orders make the IM3 of each level show a different cubic
    drives, large = [(0.03, 0.03), (0.03 * math.sqrt(10), 0.03 * math.sqrt(10))], 0.6
    measured = [fit.effective_cubic(drive, cubic, saturation) for drive in drives]
    assert abs(measured[1] - measured[0]) > 0.01
    ratio = fit.describing_gain(large, cubic, saturation)
    found = fit.stage_nonlinearity(drives, measured, large, ratio)
    assert found == pytest.approx((cubic, saturation), rel=1e-4)


def test_cubic_of_two_levels_without_saturation_is_their_mean():
    drives = [(0.01, 0.01), (0.0316, 0.0316)]
    ratio = fit.describing_gain(0.4, -0.5, fit.SATURATION_NONE) + 0.01
    assert fit.stage_nonlinearity(drives, [-0.4, -0.6], 0.4, ratio) == pytest.approx(
        (-0.5, fit.SATURATION_NONE))
    with pytest.raises(rf.MeasureError, match="2 two-tone drives for 3"):
        fit.stage_nonlinearity(drives, [-0.4, -0.6, -0.5], 0.4, ratio)


def test_effective_cubic_of_a_pure_cubic():
    assert fit.effective_cubic((1e-3, 2e-3), -2.0, fit.SATURATION_NONE) == pytest.approx(-2.0, rel=1e-4)


def test_saturation_not_needed():
    # a stage that compresses less than its cubic alone gets none
    ratio = fit.describing_gain(0.4, -0.5, fit.SATURATION_NONE) + 0.01
    assert fit.stage_saturation(0.4, ratio, -0.5) == fit.SATURATION_NONE


def test_saturation_of_a_dead_stage_fails():
    with pytest.raises(rf.MeasureError):
        fit.stage_saturation(0.4, 0.0, -0.5)


def test_cubic_needs_the_im3_frequencies():
    with pytest.raises(rf.MeasureError, match="2f1-f2"):
        fit.stage_cubic([1, 1, 0, 0], [1, 1, 0, 0], (3.95e9, 4.05e9, 3.9e9, 4.2e9), lambda f: 1.0, 0.0)


# ---------------------------------------------------------------------------
# Whole fit from the block runs
# ---------------------------------------------------------------------------

def test_model_recovered_from_block_runs(block_runs):
    found, errors = model.fit_model(RunFolder(block_runs), INDUCTANCE, TEMPERATURE)
    for key in ("gin", "cin", "rls", "lin", "gds1", "gm1", "g1", "c1", "r1",
                "gm2", "g2", "c2", "r2", "gm3", "go3", "co3"):
        assert found[key] == pytest.approx(TRUTH[key], rel=0.01, abs=0), key
    for key in ("tau1", "tau2", "tau3"):
        assert found[key] == pytest.approx(TRUTH[key], rel=0.02, abs=1e-16), key
    for key in ("a1", "b1", "a2", "b2", "a3", "b3"):
        assert found[key] == pytest.approx(TRUTH[key], rel=0.03, abs=0.02), key
    for key in ("nd1", "nd3", "nout"):
        assert found[key] == pytest.approx(TRUTH[key], rel=0.03, abs=0), key
    for key in ("s1", "s2", "s3"):
        assert found[key] == pytest.approx(TRUTH[key], rel=0.03, abs=0), key
    assert max(errors.values()) < 0.01

    # the fitted model's gain in band follows the true one
    band = np.linspace(3.1e9, 5.0e9, 39)
    truth_db = rf.db20(model.model_gain(band, TRUTH, load_admittance(band)))
    found_db = rf.db20(model.model_gain(band, found, load_admittance(band)))
    assert np.max(np.abs(truth_db - found_db)) < 0.05


@pytest.mark.parametrize("name", ["blocks_ac.raw", "blocks_out.raw", "blocks_tone_low.raw",
                                  "blocks_tone_high.raw", "blocks_noise_d3.raw", "blocks_large.raw"])
def test_missing_block_run_fails(block_runs, tmp_path, name):
    for path in block_runs.iterdir():
        if path.name != name:
            (tmp_path / path.name).write_bytes(path.read_bytes())
    with pytest.raises((RawError, rf.MeasureError), match=name.replace(".", r"\.")):
        model.fit_model(RunFolder(tmp_path), INDUCTANCE, TEMPERATURE)


@pytest.mark.parametrize("name", ["blocks_ac.raw", "blocks_tone_low.raw", "blocks_tone_high.raw"])
def test_garbled_block_run_fails(block_runs, tmp_path, name):
    for path in block_runs.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    data = (tmp_path / name).read_bytes()
    (tmp_path / name).write_bytes(data[: len(data) // 2])
    with pytest.raises((RawError, rf.MeasureError)):
        model.fit_model(RunFolder(tmp_path), INDUCTANCE, TEMPERATURE)


# ---------------------------------------------------------------------------
# Worst picks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.6, -0.6])
def test_peak_error_either_way(offset):
    frequency = np.linspace(1e9, 10e9, 181)
    lna = 18 - ((frequency - 4e9) / 1e9) ** 2
    assert model.peak_error_db(frequency, lna + offset, lna) == pytest.approx(0.6, abs=1e-9)
    assert model.peak_error_db(frequency, lna, lna + offset) == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("model_iip3, lna_iip3", [(-7.0, -8.5), (-8.5, -7.0)])
def test_iip3_difference_either_way(model_iip3, lna_iip3):
    assert model.iip3_error_db(model_iip3, lna_iip3) == pytest.approx(1.5)


def test_inductors_read_from_the_coil_file(tmp_path):
    (tmp_path / "coils.spice").write_text(".param ls_l = 6.9n l1_l = 17.4n\n.param l2_l = 4.49n\n")
    values = model.inductors(tmp_path / "coils.spice")
    assert values == {"XLS": pytest.approx(6.9e-9, rel=1e-9, abs=0), "XL1": pytest.approx(17.4e-9, rel=1e-9, abs=0),
                      "XL2": pytest.approx(4.49e-9, rel=1e-9, abs=0)}
    (tmp_path / "short.spice").write_text(".param ls_l = 6.9n l2_l = 4.49n\n")
    with pytest.raises(rf.MeasureError, match="l1_l"):
        model.inductors(tmp_path / "short.spice")


def test_block_decks_place_the_configuration_coils(tmp_path):
    for deck in model.BLOCK_DECKS:
        model.check_coils(model.ROOT / "benches" / "model" / deck)
    (tmp_path / "own.sp").write_text("XLS rfin 0 coil_ls\nXL1 vdd ld1 inductor_q10 l=26n\nXL2 vdd ld2 coil_l2\n")
    with pytest.raises(rf.MeasureError, match="inductor_q10"):
        model.check_coils(tmp_path / "own.sp")


# ---------------------------------------------------------------------------
# Wires between the blocks
# ---------------------------------------------------------------------------

BLOCKS = """.subckt lna_cg VDD VSS IN D1 LD1 VB1
Cw0 D1 VSS 10f
Cw1 IN D1 2f
.ends
.subckt lna_cascode VDD VSS IN OUT LD2 VB2 VB3
Cw0 IN VSS 4f
.ends
.subckt lna_follower VDD VSS IN OUT VB4 VG4
Cw0 IN VSS 1f
.ends
.subckt lna_bias VDD VSS PD VB1 VB2 VB3 VB4 VG4
.ends
"""

CORE = """.subckt elvon_core VDD VSS RFIN RFOUT PD LD1 LD2
Cw0 d1 VSS 15.5f
Cw1 RFIN d1 2f
+
Cw2 d3 VSS 1.25e-15
Cw3 rfout vss 0.5f
Cw4 ld1 vss 1f
Cw5 ld2 vss 1f
Cw6 vb1 vss 1f
Cw7 vb2 vss 1f
Cw8 vb3 vss 1f
Cw9 vb4 vss 1f
Cw10 vg4 vss 1f
.ends
"""


def test_wire_is_core_less_blocks():
    wires = model.wire_capacitance(CORE + BLOCKS)
    assert wires["d1"] == pytest.approx(1.5e-15, abs=1e-20)
    assert wires["rfin"] == pytest.approx(0.0, abs=1e-20)
    assert wires["d3"] == pytest.approx(0.25e-15, abs=1e-20)
    assert wires["rfout"] == pytest.approx(0.5e-15, abs=1e-20)
    include = model.wire_include(wires)
    assert "CWIRE_d1     d1     0 1.5e-15" in include


def test_wires_need_the_core_and_every_block():
    with pytest.raises(rf.MeasureError, match="elvon_core"):
        model.wire_capacitance(BLOCKS)
    with pytest.raises(rf.MeasureError, match="lna_bias"):
        model.wire_capacitance(CORE + BLOCKS.split(".subckt lna_bias")[0])


def test_garbled_capacitor_fails():
    with pytest.raises(rf.MeasureError, match="SPICE number"):
        model.wire_capacitance(CORE.replace("15.5f", "15.5fF?") + BLOCKS)


def test_nodeset_follows_the_netlist():
    assert "v(xdut.xcore.xbias_ng)=0.44" in model.nodeset_include(".subckt elvon_core\nX1 xbias_ng 0 r\n")
    assert "v(xdut.xcore.xbias.ng)=0.44" in model.nodeset_include(".subckt elvon_core\nXBIAS a b lna_bias\n")


# ---------------------------------------------------------------------------
# ngspice logs of the model bench
# ---------------------------------------------------------------------------

RECOVERED = "Warning: singular matrix:  check node xdut.xcore.vg4\nNote: Dynamic gmin stepping completed\n"


@pytest.mark.parametrize("log, problem", [
    ("No. of Data Rows : 1\n", None),
    (RECOVERED + RECOVERED, None),
    (RECOVERED + "Warning: singular matrix:  check node x\n", "singular matrix"),
    ("Warning: singular matrix:  check node x\nWarning: singular matrix:  check node x\n"
     "Note: Dynamic gmin stepping completed\n", "singular matrix"),
    (RECOVERED + "Error: no convergence\n", "error"),
    ("doAnalyses: TRAN:  Timestep too small\n", "timestep too small"),
])
def test_deck_log_problems(log, problem):
    assert model.log_problem(log) == problem
