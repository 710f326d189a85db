# ---------------------------------------------------------------------------
# coils.py   lumped coil values and the coil record
# ---------------------------------------------------------------------------

"""Characterise the three coils of cells/coils.spice with the inductor2 model.

python3 -m elvon.coils [COILS] [RECORD] rewrites the generated block of
COILS (cells/coils.spice) from the model at each coil's geometry, and with
RECORD also writes the coil record (doc/coils.rst).
"""

import math
import pathlib
import re
import subprocess
import sys
import tempfile

import numpy as np

from elvon.raw import read_raw
from elvon.rf import MeasureError

ROOT   = pathlib.Path(__file__).resolve().parent.parent
MODEL  = ROOT / "cells" / "inductor2.spice"
COILS  = ROOT / "cells" / "coils.spice"

# each coil with its hot and cold pin, as elvon_lna places it
PLACES = {
    "ls": ("Ls", "RFIN", "VSS"),
    "l1": ("L1", "LD1", "VDD"),
    "l2": ("L2", "LD2", "VDD"),
}
GEOMETRY   = ("w", "s", "d", "nr")
GENERATED  = ("l", "rdc", "cox", "rsub", "csub", "cacross", "srf")

LOW_FREQUENCY  = 100e6
SWEEP          = (50e6, 40e9, 3999)
RECORD_POINTS  = (1e9, 2e9, 3.1e9, 4e9, 5e9, 7e9, 10e9)
BEGIN          = "* BEGIN GENERATED"
END            = "* END GENERATED"
DECK_SECONDS   = 60

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class CoilError(Exception):
    """The coil file or a coil run cannot be used."""


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise CoilError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def read_params(path=COILS):
    """Every .param of the coil file, in SI units, keyed by name."""
    params = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        stripped = line.split(";")[0].strip()
        if not stripped.lower().startswith(".param"):
            continue
        body = stripped[len(".param"):]
        pairs = re.findall(r"(\w+)\s*=\s*(\S+)", body)
        if not pairs or re.sub(r"(\w+)\s*=\s*(\S+)", "", body).strip():
            raise CoilError(f"{pathlib.Path(path).name}, line {number}: unparsed .param line")
        for name, value in pairs:
            params[name.lower()] = spice_number(value)
    return params


def geometry(params):
    """w, s, d (m) and turns of each coil."""
    found = {}
    for coil in PLACES:
        missing = [key for key in GEOMETRY if f"{coil}_{key}" not in params]
        if missing:
            raise CoilError(f"coil {coil} has no {', '.join(missing)}")
        found[coil] = {key: params[f"{coil}_{key}"] for key in GEOMETRY}
        turns = found[coil]["nr"]
        if turns < 1 or turns != int(turns):
            raise CoilError(f"coil {coil} has {turns:g} turns")
    return found


def outer_diameter(shape):
    return shape["d"] + 2 * shape["nr"] * shape["w"] + 2 * (shape["nr"] - 1) * shape["s"]


def octagon_area(across_flats):
    return 2 * (math.sqrt(2) - 1) * across_flats ** 2


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

ELEMENTS = {
    "rdc":     "@r.xcoil.rdc[resistance]",
    "cox":     "@c.xcoil.coxa[capacitance]",
    "rsub":    "@r.xcoil.rsuba[resistance]",
    "csub":    "@c.xcoil.csuba[capacitance]",
    "cacross": "@c.xcoil.cacross[capacitance]",
}


def deck(shape, temperature):
    start, stop, points = SWEEP
    lines = [
        "coil characterisation",
        f".include {MODEL}",
        f".temp {temperature:g}",
        "Idrive 0 hot dc 0 ac 1",
        f"Xcoil hot 0 inductor2 w={shape['w']:.6g} s={shape['s']:.6g} d={shape['d']:.6g} nr_r={int(shape['nr'])}",
        ".control",
        "set filetype=binary",
        "op",
    ]
    lines += [f"print {name}" for name in ELEMENTS.values()]
    lines += [f"ac lin {points} {start:g} {stop:g}", "write coil.raw v(hot)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_model(shape, temperature=27):
    """Element values and the impedance sweep of one coil, cold end grounded."""
    with tempfile.TemporaryDirectory(prefix="coil_") as folder:
        folder = pathlib.Path(folder)
        (folder / "coil.sp").write_text(deck(shape, temperature))
        try:
            result = subprocess.run(["ngspice", "-b", "coil.sp"], cwd=folder, capture_output=True,
                                    text=True, timeout=DECK_SECONDS)
        except subprocess.TimeoutExpired as error:
            raise CoilError(f"ngspice ran past {DECK_SECONDS} s") from error
        log = result.stdout + result.stderr
        if result.returncode != 0 or "error" in log.lower():
            raise CoilError("ngspice failed on the coil: " + " ".join(log.split())[-300:])
        values = {}
        for key, probe in ELEMENTS.items():
            match = re.search(re.escape(probe) + r"\s*=\s*(\S+)", log)
            if not match:
                raise CoilError(f"ngspice printed no {probe}")
            values[key] = float(match.group(1))
        data = read_raw(folder / "coil.raw", ["frequency", "v(hot)"])
    return values, data["frequency"], data["v(hot)"]


def low_frequency_inductance(frequency, impedance):
    return float(np.interp(LOW_FREQUENCY, frequency, np.imag(impedance))) / (2 * math.pi * LOW_FREQUENCY)


def self_resonance(frequency, impedance):
    """First frequency where Im(Z) falls through zero, linear between points."""
    reactance = np.imag(impedance)
    falls = np.nonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))[0]
    if falls.size == 0:
        raise MeasureError(f"no self-resonance below {frequency[-1] / 1e9:g} GHz")
    k = falls[0]
    return float(frequency[k] + (frequency[k + 1] - frequency[k]) * reactance[k] / (reactance[k] - reactance[k + 1]))


def quality(frequency, impedance, at):
    z = complex(np.interp(at, frequency, np.real(impedance)) + 1j * np.interp(at, frequency, np.imag(impedance)))
    return z.imag / z.real


def characterise(shape):
    values, frequency, impedance = run_model(shape)
    values["l"] = low_frequency_inductance(frequency, impedance)
    values["srf"] = self_resonance(frequency, impedance)
    values["q"] = {at: quality(frequency, impedance, at) for at in RECORD_POINTS}
    values["leff"] = {at: float(np.interp(at, frequency, np.imag(impedance))) / (2 * math.pi * at)
                      for at in RECORD_POINTS}
    return values


# ---------------------------------------------------------------------------
# Generated block and record
# ---------------------------------------------------------------------------

def engineering(value):
    for suffix, scale in (("g", 1e9), ("meg", 1e6), ("k", 1e3), ("", 1.0), ("m", 1e-3), ("u", 1e-6),
                          ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale or suffix == "f":
            return f"{value / scale:.5g}{suffix}"
    return f"{value:g}"


def generated_block(results):
    lines = [BEGIN]
    for coil, values in results.items():
        pairs = [f"{coil}_{key:<7s} = {engineering(values[key]):<9s}" for key in GENERATED]
        lines.append(".param " + " ".join(pairs).rstrip())
    lines.append(END)
    return lines


def rewrite(path, results):
    text = pathlib.Path(path).read_text().splitlines()
    try:
        begin, end = text.index(BEGIN), text.index(END)
    except ValueError as error:
        raise CoilError(f"{pathlib.Path(path).name} has no generated block") from error
    if end < begin:
        raise CoilError(f"{pathlib.Path(path).name}: generated block out of order")
    pathlib.Path(path).write_text("\n".join(text[:begin] + generated_block(results) + text[end + 1:]) + "\n")


def record(results, shapes):
    """The coil record, reStructuredText."""
    heads = " ".join(f"{at / 1e9:g}" for at in RECORD_POINTS)
    out = [
        "=============",
        " ELVON coils",
        "=============",
        "",
        "The three coils are the kit's symmetric octagonal inductor2, drawn on TopMetal2 with",
        "TopMetal1 crossings. Every figure below comes from the coil model (cells/inductor2.spice)",
        "at 27 C with the coil's cold end grounded, written by ``make coils`` (elvon/coils.py)",
        "from the geometry of cells/coils.spice. The self-resonance is the first frequency where",
        "the reactance falls through zero, and the area is the octagon of the outer turn.",
        "",
        "1 Geometry and low-frequency figures",
        "====================================",
        "",
        "The table gives each coil's drawn geometry (d is the inner diameter across flats).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Coil",
        "     - Place",
        "     - w, s (um)",
        "     - d, outer (um)",
        "     - Turns",
        "     - L (nH)",
        "     - R DC (ohm)",
        "     - Self-resonance (GHz)",
        "     - Area (um2)",
    ]
    for coil, values in results.items():
        shape = shapes[coil]
        name, hot, cold = PLACES[coil]
        outer = outer_diameter(shape)
        out += [
            f"   * - {name}",
            f"     - {cold} to {hot}",
            f"     - {shape['w'] * 1e6:g}, {shape['s'] * 1e6:g}",
            f"     - {shape['d'] * 1e6:g}, {outer * 1e6:.1f}",
            f"     - {int(shape['nr'])}",
            f"     - {values['l'] * 1e9:.3f}",
            f"     - {values['rdc']:.2f}",
            f"     - {values['srf'] / 1e9:.2f}",
            f"     - {octagon_area(outer) * 1e12:.0f}",
        ]
    out += [
        "",
        "2 Inductance and Q across frequency",
        "===================================",
        "",
        f"The effective inductance Im(Z)/omega (nH) and Q = Im(Z)/Re(Z) at {heads} GHz follow.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Coil",
        "     - Figure",
    ]
    out += [f"     - {at / 1e9:g} GHz" for at in RECORD_POINTS]
    for coil, values in results.items():
        name = PLACES[coil][0]
        out += [f"   * - {name}", "     - L (nH)"]
        out += [f"     - {values['leff'][at] * 1e9:.2f}" for at in RECORD_POINTS]
        out += ["   * -", "     - Q"]
        out += [f"     - {values['q'][at]:.1f}" for at in RECORD_POINTS]
    out += [
        "",
        "3 Shunt branches",
        "================",
        "",
        "Each end of a coil sees its oxide capacitance in series with the substrate under it,",
        "a resistance with its capacitance in parallel. The lumped coils of signoff/elvon.toml",
        "carry these values.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Coil",
        "     - Oxide each end (fF)",
        "     - Substrate each end (ohm, fF)",
        "     - Across (fF)",
    ]
    for coil, values in results.items():
        out += [
            f"   * - {PLACES[coil][0]}",
            f"     - {values['cox'] * 1e15:.1f}",
            f"     - {values['rsub']:.0f}, {values['csub'] * 1e15:.1f}",
            f"     - {values['cacross'] * 1e15:.1f}",
        ]
    return "\n".join(out) + "\n"


def main(argv):
    coils = pathlib.Path(argv[1]) if len(argv) > 1 else COILS
    try:
        shapes = geometry(read_params(coils))
        results = {coil: characterise(shape) for coil, shape in shapes.items()}
        rewrite(coils, results)
        if len(argv) > 2:
            pathlib.Path(argv[2]).write_text(record(results, shapes))
    except (CoilError, MeasureError, OSError) as error:
        print(f"elvon.coils: {error}", file=sys.stderr)
        return 1
    for coil, values in results.items():
        print(f"{coil}: L {values['l'] * 1e9:.3f} nH, R {values['rdc']:.2f} ohm, "
              f"SRF {values['srf'] / 1e9:.2f} GHz, Q at 4 GHz {values['q'][4e9]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
