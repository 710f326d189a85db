# ---------------------------------------------------------------------------
# model.py   model bench: block runs, fit, model against transistors
# ---------------------------------------------------------------------------

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

from elvon import coils, fit, linearity, rf, wave
from elvon.post import Report, RunFolder, _environment, _environment_float
from elvon.raw import RawError
from elvon.rf import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent

# bench network, as in the decks
SOURCE_OHM   = 50.0
BLOCK_F      = 10e-9
PAD_F        = 150e-15

BAND_LOW     = 3.1e9
BAND_HIGH    = 5.0e9
FIT_LOW      = 2.0e9
FIT_HIGH     = 7.0e9
NOISE_POINTS = (3.1e9, 5.0e9)

TONE_LOW     = linearity.TONE_LOW
TONE_HIGH    = linearity.TONE_HIGH
TONE_WINDOW  = linearity.TONE_WINDOW
TONES        = (TONE_LOW, TONE_HIGH, 2 * TONE_LOW - TONE_HIGH, 2 * TONE_HIGH - TONE_LOW)
TONE_LEVELS  = tuple(linearity.LEVELS_DBM)
LARGE_TONE   = 4.0e9
LARGE_WINDOW = (10e-9, 30e-9)

# ngspice runs of one corner, longest first
BLOCK_DECKS  = ("blocks_small.sp", "blocks_tone.sp", "blocks_large.sp")
LNA_DECKS    = ("lna_small.sp", "lna_tone.sp")
MODEL_DECKS  = ("model_small.sp", "model_tone.sp")
DECK_MINUTES = 20

CELL_FILES   = ("cells/elvon_lna.spice",)
VERILOG_A    = ROOT / "model" / "elvon_lna.va"

COIL_VALUES   = {"XLS": "ls_l", "XL1": "l1_l", "XL2": "l2_l"}
COIL_LINE     = re.compile(r"^(XLS|XL1|XL2)\s+\S+\s+\S+\s+(\S+)", re.IGNORECASE)
COIL_CELLS    = {"XLS": "coil_ls", "XL1": "coil_l1", "XL2": "coil_l2"}


# ---------------------------------------------------------------------------
# Coil values
# ---------------------------------------------------------------------------

def _spice_number(text):
    try:
        return coils.spice_number(text)
    except coils.CoilError as error:
        raise MeasureError(str(error)) from error


def inductors(path=coils.COILS):
    """Low-frequency inductance of Ls, L1 and L2 from the coil file, in henry."""
    try:
        params = coils.read_params(path)
    except (coils.CoilError, OSError) as error:
        raise MeasureError(str(error)) from error
    missing = [name for name in COIL_VALUES.values() if name not in params]
    if missing:
        raise MeasureError(f"the coil file has no {', '.join(missing)}")
    return {instance: params[name] for instance, name in COIL_VALUES.items()}


def check_coils(path):
    """The block decks place the configuration's coils, never values of their own."""
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = COIL_LINE.match(line.strip())
        if match:
            found[match.group(1).upper()] = match.group(2).lower()
    if found != COIL_CELLS:
        raise MeasureError(f"{pathlib.Path(path).name} places {found or 'no coils'}, not {COIL_CELLS}")


# ---------------------------------------------------------------------------
# Wires between the blocks
# ---------------------------------------------------------------------------

# Each net between blocks, with the block ports that it joins. The block
# runs take each block's own extraction, which ends at its pins, so the
# core's extraction adds the wire between them.
WIRED_NETS = {
    "rfin":  (("lna_cg", "in"),),
    "d1":    (("lna_cg", "d1"), ("lna_cascode", "in")),
    "d3":    (("lna_cascode", "out"), ("lna_follower", "in")),
    "rfout": (("lna_follower", "out"),),
    "ld1":   (("lna_cg", "ld1"),),
    "ld2":   (("lna_cascode", "ld2"),),
    "vb1":   (("lna_cg", "vb1"), ("lna_bias", "vb1")),
    "vb2":   (("lna_cascode", "vb2"), ("lna_bias", "vb2")),
    "vb3":   (("lna_cascode", "vb3"), ("lna_bias", "vb3")),
    "vb4":   (("lna_follower", "vb4"), ("lna_bias", "vb4")),
    "vg4":   (("lna_follower", "vg4"), ("lna_bias", "vg4")),
}
CORE = "elvon_core"


def subcircuit_capacitance(text):
    """Total capacitance on each net of each subcircuit, couplings counted in full."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    totals, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            totals[current] = {}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("c") and len(words) >= 4:
            value = _spice_number(words[3])
            for net in (words[1].lower(), words[2].lower()):
                totals[current][net] = totals[current].get(net, 0.0) + value
    return totals


def wire_capacitance(text):
    """Capacitance of each wire between blocks: the core's less the blocks' own."""
    totals = subcircuit_capacitance(text)
    missing = [cell for cell in (CORE, "lna_cg", "lna_cascode", "lna_follower", "lna_bias")
               if cell not in totals]
    if missing:
        raise MeasureError(f"the netlist has no {', '.join(missing)}")
    wires = {}
    for net, ports in WIRED_NETS.items():
        if net not in totals[CORE]:
            raise MeasureError(f"the core's extraction has no net {net}")
        own = sum(totals[cell].get(port, 0.0) for cell, port in ports)
        wires[net] = totals[CORE][net] - own
    return wires


def wire_include(wires):
    lines = ["* wire capacitance between the blocks, from the core's extraction less",
             "* each block's own, lumped to ground; written by the model bench"]
    for net, value in wires.items():
        lines.append(f"CWIRE_{net:<6s} {net:<6s} 0 {max(value, 0.0):.6g}")
    return "\n".join(lines) + "\n"


def nodeset_include(text):
    """Nodeset of the bias loop under the names that the core's netlist gives."""
    flat = re.search(r"\bxbias_ng\b", text, re.IGNORECASE) is not None
    name = "xdut.xcore.xbias_{}" if flat else "xdut.xcore.xbias.{}"
    values = {"ng": 0.44, "pg": 0.69, "su": 0.0}
    return ".nodeset " + " ".join(f"v({name.format(node)})={value:g}" for node, value in values.items()) + "\n"


# ---------------------------------------------------------------------------
# Linear network of the model
# ---------------------------------------------------------------------------

NODES = ("rfin", "d1", "d3", "rfout")


def source_admittance(frequency):
    """What RFIN sees towards the source: pad, DC block and 50 ohm."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1j * omega * PAD_F + 1.0 / (SOURCE_OHM + 1.0 / (1j * omega * BLOCK_F))


def node_matrix(frequency, p, load_admittance):
    """Nodal admittance matrices (one a frequency) of the fitted model."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    matrix = np.zeros((frequency.size, 4, 4), dtype=complex)
    input_branch = fit.branch_admittance(frequency, p["gin"], p["cin"], p["rls"], p["lin"])
    matrix[:, 0, 0] = input_branch + source_admittance(frequency)
    matrix[:, 0, 1] = -p["gds1"]
    matrix[:, 1, 0] = -p["gm1"] / (1 + 1j * omega * p["tau1"])
    matrix[:, 1, 1] = fit.branch_admittance(frequency, p["g1"], p["c1"], p["r1"], p["l1"])
    matrix[:, 2, 1] = -p["gm2"] / (1 + 1j * omega * p["tau2"])
    matrix[:, 2, 2] = fit.branch_admittance(frequency, p["g2"], p["c2"], p["r2"], p["l2"])
    matrix[:, 3, 2] = -p["gm3"] / (1 + 1j * omega * p["tau3"])
    matrix[:, 3, 3] = p["go3"] + 1j * omega * p["co3"] + load_admittance
    return matrix


def transfers(frequency, p, load_admittance, source):
    """Voltage at every node for 1 A into the node named source."""
    matrix = node_matrix(frequency, p, load_admittance)
    drive = np.zeros((np.size(frequency), 4), dtype=complex)
    drive[:, NODES.index(source)] = 1.0
    solution = np.linalg.solve(matrix, drive[..., None])[..., 0]
    return {node: solution[:, k] for k, node in enumerate(NODES)}


def model_gain(frequency, p, load_admittance):
    """2 v(rfout) / vs of the model in the bench."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    norton = 1.0 / (SOURCE_OHM + 1.0 / (1j * omega * BLOCK_F))
    return 2 * transfers(frequency, p, load_admittance, "rfin")["rfout"] * norton


# ---------------------------------------------------------------------------
# Fit from the block runs
# ---------------------------------------------------------------------------

def _interpolator(frequency, values):
    def at(point):
        return complex(rf.interpolate_at(frequency, values.real, point)
                       + 1j * rf.interpolate_at(frequency, values.imag, point))
    return at


def fit_model(folder, inductance, temperature_c):
    """Every model parameter of one corner from the block runs in folder."""
    ac = folder.load("blocks_ac.raw", ["frequency", "v(rfin)", "v(d1)", "v(d3)", "v(rfout)",
                                       "i(vin)"])
    out = folder.load("blocks_out.raw", ["frequency", "v(rfout)", "i(vml)"])
    frequency = ac["frequency"]
    if out["frequency"].shape != frequency.shape or not np.allclose(out["frequency"], frequency):
        raise MeasureError("the two block AC runs differ in frequency")
    stage1 = ac["v(d1)"] / ac["v(rfin)"]
    stage2 = ac["v(d3)"] / ac["v(d1)"]
    follower = ac["v(rfout)"] / ac["v(d3)"]
    admittance = ac["i(vin)"] / ac["v(rfin)"]
    load = out["i(vml)"] / out["v(rfout)"]
    output = 1.0 / out["v(rfout)"] - load

    wide = (frequency >= FIT_LOW) & (frequency <= FIT_HIGH)
    band = (frequency >= BAND_LOW) & (frequency <= BAND_HIGH)
    if np.count_nonzero(band) < 8 or np.count_nonzero(wide) < 8:
        raise MeasureError("block AC runs do not cover the fit band")

    first = fit.fit_stage(frequency[wide], stage1[wide], inductance["XL1"])
    second = fit.fit_stage(frequency[wide], stage2[wide], inductance["XL2"])
    match = fit.fit_input(frequency[wide], admittance[wide], inductance["XLS"], stage1[wide])
    third = fit.fit_follower(frequency[band], follower[band], output[band], load[band])

    p = {
        "gin": match["gin"], "cin": match["cin"], "rls": match["rls"], "lin": match["lin"],
        "gds1": match["gds"],
        "gm1": first["gm"], "tau1": first["tau"], "g1": first["g"], "c1": first["c"],
        "r1": first["r"], "l1": first["l"],
        "gm2": second["gm"], "tau2": second["tau"], "g2": second["g"], "c2": second["c"],
        "r2": second["r"], "l2": second["l"],
        "gm3": third["gm"], "tau3": third["tau"], "go3": third["go"], "co3": third["co"],
    }
    errors = {"input": match["error"], "stage1": first["error"], "stage2": second["error"],
              "follower": third["error"]}

    # cubic of each stage from the chain's two-tone runs at -40 and -30 dBm
    phasors = {}
    for level in TONE_LEVELS:
        tone = folder.load(f"blocks_tone_{level}.raw", ["time", "v(rfin)", "v(d1)", "v(d3)", "v(rfout)"])
        phasors[level] = {
            node: wave.tone_phasors(tone["time"], np.real(tone[f"v({node})"]), TONES, *TONE_WINDOW,
                                    drift=True)
            for node in NODES
        }
    load_at = _interpolator(frequency, load)
    responses = {
        "1": (lambda f: fit.stage_response(f, first), "rfin", "d1", first["tau"]),
        "2": (lambda f: fit.stage_response(f, second), "d1", "d3", second["tau"]),
        "3": (lambda f: third["gm"] / (1 + 2j * np.pi * f * third["tau"])
              / (third["go"] + 2j * np.pi * f * third["co"] + load_at(f)),
              "d3", "rfout", third["tau"]),
    }
    cubics = {}
    for stage, (response, node_in, node_out, tau) in responses.items():
        cubics[stage] = [fit.stage_cubic(phasors[level][node_in], phasors[level][node_out], TONES,
                                         response, tau) for level in TONE_LEVELS]
        p[f"b{stage}"] = float(np.mean([cubic.imag for cubic in cubics[stage]]))
    p["ffit"] = 0.5 * (TONES[2] + TONES[3])

    # saturation of each stage from the large tone, against its linear gain
    large = folder.load("blocks_large.raw", ["time", "v(rfin)", "v(d1)", "v(d3)", "v(rfout)"])
    tone = {node: complex(wave.tone_phasors(large["time"], np.real(large[f"v({node})"]),
                                            [LARGE_TONE], *LARGE_WINDOW)[0]) for node in NODES}
    for stage, (response, node_in, node_out, tau) in responses.items():
        compression = abs(tone[node_out] / tone[node_in]) / abs(complex(response(LARGE_TONE)))
        amplitude = abs(tone[node_in]) / abs(1 + 2j * np.pi * LARGE_TONE * tau)
        drives = [[abs(phasors[level][node_in][k]) / abs(1 + 2j * np.pi * TONES[k] * tau) for k in (0, 1)]
                  for level in TONE_LEVELS]
        p[f"a{stage}"], p[f"s{stage}"] = fit.stage_nonlinearity(
            drives, [cubic.real for cubic in cubics[stage]], amplitude, compression)

    # white noise, stage by stage from the input
    spectra = {}
    for node, name in (("d1", "blocks_noise_d1.raw"), ("d3", "blocks_noise_d3.raw"),
                       ("rfout", "blocks_noise_out.raw")):
        data = folder.load(name, ["frequency", "onoise_spectrum"])
        spectra[node] = (data["frequency"], np.abs(data["onoise_spectrum"]) ** 2)
    noise_frequency = spectra["d1"][0]
    for node in ("d3", "rfout"):
        if spectra[node][0].shape != noise_frequency.shape:
            raise MeasureError("block noise runs differ in frequency")
    noise_load = np.array([load_at(f) for f in noise_frequency])
    unit = {node: transfers(noise_frequency, p, noise_load, node) for node in NODES}
    omega = 2 * np.pi * noise_frequency
    norton = 1.0 / (SOURCE_OHM + 1.0 / (1j * omega * BLOCK_F))
    source_density = 4 * fit.BOLTZMANN * rf.T0 / SOURCE_OHM
    load_density = 4 * fit.BOLTZMANN * (temperature_c + 273.15) * noise_load.real

    def known(node, densities):
        total = source_density * np.abs(unit["rfin"][node]) ** 2 * np.abs(norton * SOURCE_OHM) ** 2
        for source, density in densities.items():
            total = total + density * np.abs(unit[source][node]) ** 2
        return total + load_density * np.abs(unit["rfout"][node]) ** 2

    densities = {}
    (nin, nd1), errors["noise_d1"] = fit.white_noise_fit(
        spectra["d1"][1], [unit["rfin"]["d1"], unit["d1"]["d1"]], known("d1", {}))
    densities.update(rfin=nin, d1=nd1)
    (nd3,), errors["noise_d3"] = fit.white_noise_fit(
        spectra["d3"][1], [unit["d3"]["d3"]], known("d3", densities))
    densities["d3"] = nd3
    (nout,), errors["noise_rfout"] = fit.white_noise_fit(
        spectra["rfout"][1], [unit["rfout"]["rfout"]], known("rfout", densities))
    p.update(nin=float(nin), nd1=float(nd1), nd3=float(nd3), nout=float(nout))
    return {name: float(value) for name, value in p.items()}, errors


# ---------------------------------------------------------------------------
# Model card and parameter record
# ---------------------------------------------------------------------------

PARAMETER_ORDER = (
    "gin", "cin", "rls", "lin", "gds1",
    "gm1", "tau1", "g1", "c1", "r1", "l1", "a1", "b1", "s1",
    "gm2", "tau2", "g2", "c2", "r2", "l2", "a2", "b2", "s2",
    "gm3", "tau3", "go3", "co3", "a3", "b3", "s3",
    "nin", "nd1", "nd3", "nout", "ffit",
)


def model_card(p, corner):
    """The .model line of the fitted model, one parameter a line."""
    lines = [f"* elvon_lna model fitted at {corner}, written by the model bench",
             ".model elvon_fit elvon_lna"]
    lines += [f"+ {name:<5s} = {p[name]:.9g}" for name in PARAMETER_ORDER]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

class RunError(Exception):
    """An ngspice or OpenVAF run failed."""


def run_deck(folder, deck):
    log = folder / (pathlib.Path(deck).stem + ".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                                text=True, timeout=DECK_MINUTES * 60)
    except subprocess.TimeoutExpired as error:
        raise RunError(f"{deck}: ngspice ran past {DECK_MINUTES} minutes") from error
    log.write_text(result.stdout + result.stderr)
    text = (result.stdout + result.stderr).lower()
    if result.returncode != 0:
        raise RunError(f"{deck}: ngspice exited with {result.returncode}, see {log.name}")
    problem = log_problem(text)
    if problem:
        raise RunError(f"{deck}: ngspice reported '{problem}', see {log.name}")


def log_problem(text):
    """The first sign of a failed run in an ngspice log, or None.

    A singular matrix on the way to an operating point is passed once gmin
    stepping has completed after it, as it does at ss_cold_low, where the
    VG4 line sits between two long rppd and a MIM.
    """
    text = text.lower()
    for marker in ("error", "timestep too small"):
        if marker in text:
            return marker
    position = 0
    while True:
        found = text.find("singular matrix", position)
        if found < 0:
            return None
        recovered = text.find("stepping completed", found)
        following = text.find("singular matrix", found + 1)
        if recovered < 0 or (0 <= following < recovered):
            return "singular matrix"
        position = recovered


def compile_model(folder):
    target = folder / "elvon_lna.osdi"
    result = subprocess.run(["openvaf", str(VERILOG_A), "-o", str(target)],
                            capture_output=True, text=True, timeout=300)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise RunError("openvaf did not build the model, see openvaf.log")


def prepare(folder):
    """Copies the cells and decks, and writes the wire and nodeset includes."""
    netlist = (folder / "cells.spice").read_text()
    wires = wire_capacitance(netlist)
    (folder / "wires.spice").write_text(wire_include(wires))
    (folder / "nodeset.spice").write_text(nodeset_include(netlist))
    for name in CELL_FILES:
        shutil.copy(ROOT / name, folder / pathlib.Path(name).name)
    for deck in BLOCK_DECKS + LNA_DECKS + MODEL_DECKS:
        shutil.copy(ROOT / "benches" / "model" / deck, folder / deck)

    # the block decks take the coils of the configuration's own include
    for deck in BLOCK_DECKS:
        check_coils(folder / deck)
    return wires


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def band_gain(folder, name):
    data = folder.load(name, ["frequency", "v(rfout)"])
    return data["frequency"], rf.db20(rf.voltage_gain(data["v(rfout)"]))


def peak_error_db(frequency, model_db, lna_db):
    """Size of the difference of the two in-band peak gains."""
    model_peak = rf.band_extremum(frequency, model_db, BAND_LOW, BAND_HIGH, "max")[0]
    lna_peak = rf.band_extremum(frequency, lna_db, BAND_LOW, BAND_HIGH, "max")[0]
    return abs(model_peak - lna_peak)


def iip3_error_db(model_iip3, lna_iip3):
    """Size of the model's IIP3 less the transistors'."""
    return abs(model_iip3 - lna_iip3)


def noise_figure_at(folder, name, frequency):
    data = folder.load(name, ["frequency", "inoise_spectrum"])
    figure = rf.noise_figure_db(np.real(data["inoise_spectrum"]))
    return rf.interpolate_at(data["frequency"], figure, frequency)


def iip3_from(folder, name):
    """The lower of the intercepts of the two-tone runs name_low.raw and name_high.raw."""
    intercepts = []
    for level in TONE_LEVELS:
        data = folder.load(f"{name}_{level}.raw", ["time", "v(vs)", "v(rfout)"])
        intercepts.append(linearity.record_iip3(data["time"], np.real(data["v(vs)"]),
                                                np.real(data["v(rfout)"]), TONE_LOW, TONE_HIGH,
                                                *TONE_WINDOW)[0])
    return linearity.lower_intercept(intercepts)


def report_figures(report, folder):
    def gains():
        frequency, model_db = band_gain(folder, "model_ac.raw")
        lna_frequency, lna_db = band_gain(folder, "lna_ac.raw")
        if lna_frequency.shape != frequency.shape or not np.allclose(lna_frequency, frequency):
            raise MeasureError("model and transistor AC runs differ in frequency")
        return frequency, model_db, lna_db

    def least(which):
        frequency, model_db, lna_db = gains()
        values = model_db if which == "model" else lna_db
        return rf.band_extremum(frequency, values, BAND_LOW, BAND_HIGH, "min")[0]

    def peak(which):
        frequency, model_db, lna_db = gains()
        values = model_db if which == "model" else lna_db
        return rf.band_extremum(frequency, values, BAND_LOW, BAND_HIGH, "max")[0]

    report.figure("peak_error_db", lambda: peak_error_db(*gains()))
    report.figure("model_peak_db", lambda: peak("model"))
    report.figure("lna_peak_db", lambda: peak("lna"))
    report.figure("model_gain_min_db", lambda: least("model"))
    report.figure("lna_gain_min_db", lambda: least("lna"))
    for point in NOISE_POINTS:
        label = f"{point / 1e9:.1f}".replace(".", "g")
        report.figure(f"model_nf_{label}_db", lambda point=point: noise_figure_at(folder, "model_noise.raw", point))
        report.figure(f"lna_nf_{label}_db", lambda point=point: noise_figure_at(folder, "lna_noise.raw", point))
    model_iip3 = report.figure("iip3_dbm", lambda: iip3_from(folder, "model_tone"))
    lna_iip3 = report.figure("lna_iip3_dbm", lambda: iip3_from(folder, "lna_tone"))
    if model_iip3 is not None and lna_iip3 is not None:
        report.figure("iip3_difference_db", lambda: model_iip3 - lna_iip3)
        report.figure("iip3_error_db", lambda: iip3_error_db(model_iip3, lna_iip3))


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main():
    report = Report("model")
    try:
        path = pathlib.Path(_environment("SIGNOFF_DIR"))
        corner = _environment("SIGNOFF_CORNER")
        temperature = _environment_float("SIGNOFF_TEMP")
        for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not pathlib.Path(_environment(variable)).is_file():
                raise MeasureError(f"{variable} names no file")
        if pathlib.Path(os.environ["SIGNOFF_HEADER"]).parent != path:
            shutil.copy(os.environ["SIGNOFF_HEADER"], path / "header.spice")
        if pathlib.Path(os.environ["SIGNOFF_NETLIST"]).parent != path:
            shutil.copy(os.environ["SIGNOFF_NETLIST"], path / "cells.spice")
        wires = prepare(path)
        compile_model(path)
        folder = RunFolder(path)

        for deck in BLOCK_DECKS:
            run_deck(path, deck)
        p, errors = fit_model(folder, inductors(), temperature)
        (path / "model_card.spice").write_text(model_card(p, corner))
        (path / "model_parameters.json").write_text(
            json.dumps({"corner": corner, "parameters": p, "fit_errors": errors,
                        "wire_capacitance_f": wires}, indent=2) + "\n")
        for deck in MODEL_DECKS + LNA_DECKS:
            run_deck(path, deck)
    except (MeasureError, RawError, RunError, OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"elvon.model: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    for name, value in errors.items():
        report.figure(f"fit_error_{name}", lambda value=value: value)
    report_figures(report, folder)
    (path / "model_figures.json").write_text(json.dumps(report.values, indent=2) + "\n")
    for line in report.messages():
        print(line, file=sys.stderr)
    return 1 if report.failures else 0


if __name__ == "__main__":
    sys.exit(main())
