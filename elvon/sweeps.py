# ---------------------------------------------------------------------------
# sweeps.py   model IIP3 and compression across the band
# ---------------------------------------------------------------------------

"""Long records on the fitted model, outside CI.

    python3 -m elvon.sweeps RUNS RECORD FIGURE

RUNS is the --out folder of `signoff sim signoff/elvon.toml model`, which
holds each corner's fitted model, its OpenVAF build and the transistor
decks. RECORD is the reStructuredText table written, FIGURE the two-tone
PNG at tt.
"""

import math
import os
import pathlib
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from elvon import linearity, model, wave
from elvon.raw import RawError, read_raw
from elvon.rf import MeasureError

CORNERS      = ("tt", "ss_hot_low", "ss_cold_low", "ff_cold_high")
CENTRES      = [round(3.1e9 + 0.1e9 * k) for k in range(20)]
SPACING      = 100e6
TONE_DBM     = -35.0
COMPRESSION  = [float(p) for p in range(-40, 1)]
WINDOW       = (10e-9, 30e-9)
STRETCH_IIP3 = -10.0

# two-tone power sweep at 4 GHz for the figure
SWEEP_DBM       = [-50.0 + 2.5 * k for k in range(17)]
TRANSISTOR_DBM  = (-45.0, -35.0, -25.0, -20.0)
TRANSISTOR_P1DB_DBM = (-40.0, -20.0, -16.0, -13.0, -11.0, -9.0, -7.0)
WORKERS         = 4


def amplitude(dbm):
    """Open-circuit peak of a 50 ohm source with dbm available."""
    return math.sqrt(8 * 50.0 * 1e-3 * 10 ** (dbm / 10))


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

MODEL_DECK = """ELVON model sweep: {title}
.include header.spice
.include model_card.spice
.param f1=3.95e9 f2=4.05e9 amp1=11.247m amp2=11.247m

VS1   vs   mid  dc 0 sin(0 {{amp1}} {{f1}})
VS2   mid  0    dc 0 sin(0 {{amp2}} {{f2}})
RS    vs   port 50
CBLK  port rfin 10n
CPAD  rfin 0    150f

NDUT  rfin rfout elvon_fit

XCL   rfout 0   cap_cmim w=10u l=10u
XRL   rfout 0 0 rppd w=0.5u l=3.6u b=0

.control
pre_osdi elvon_lna.osdi
{steps}
.endc

.end
"""


def model_deck(title, points):
    """One deck that runs every (name, f1, f2, amp1, amp2) point in turn."""
    steps = []
    for name, f1, f2, amp1, amp2 in points:
        steps += [f"alterparam f1={f1:.6g}", f"alterparam f2={f2:.6g}",
                  f"alterparam amp1={amp1:.6g}", f"alterparam amp2={amp2:.6g}", "reset",
                  "tran 2p 30n", f"write {name}.raw v(vs) v(rfout)", "destroy all"]
    return MODEL_DECK.format(title=title, steps="\n".join(steps))


def run(folder, deck, text):
    (folder / deck).write_text(text)
    model.run_deck(folder, deck)


# ---------------------------------------------------------------------------
# Reductions
# ---------------------------------------------------------------------------

def iip3_of(path, low, high):
    data = read_raw(path, ["time", "v(vs)", "v(rfout)"])
    iip3, _, output = linearity.record_iip3(data["time"], np.real(data["v(vs)"]),
                                            np.real(data["v(rfout)"]), low, high, *WINDOW)
    return iip3, output


def tone_gain_db(path, frequency):
    data = read_raw(path, ["time", "v(vs)", "v(rfout)"])
    source, = np.abs(wave.tone_phasors(data["time"], np.real(data["v(vs)"]), [frequency], *WINDOW))
    output, = np.abs(wave.tone_phasors(data["time"], np.real(data["v(rfout)"]), [frequency], *WINDOW))
    return 20 * math.log10(2 * output / source)


def compression_point(powers, gains, drop=1.0):
    """Input power where the gain first falls drop dB under its small-signal value.

    Returns None when the sweep never gets there.
    """
    reference = gains[0]
    for k in range(1, len(powers)):
        if gains[k] <= reference - drop:
            above, below = gains[k - 1] - (reference - drop), (reference - drop) - gains[k]
            return powers[k - 1] + (powers[k] - powers[k - 1]) * above / (above + below)
    return None


# ---------------------------------------------------------------------------
# One corner
# ---------------------------------------------------------------------------

def sweep_corner(folder):
    """IIP3 and input P1dB at every centre of the band, on the model."""
    points = []
    for centre in CENTRES:
        tone = amplitude(TONE_DBM)
        points.append((f"iip3_{centre // 1_000_000}", centre - SPACING / 2, centre + SPACING / 2,
                       tone, tone))
    run(folder, "sweep_iip3.sp", model_deck("IIP3 across the band", points))

    points = []
    for centre in CENTRES:
        for power in COMPRESSION:
            points.append((f"p1db_{centre // 1_000_000}_{int(-power)}", centre, 1e9,
                           amplitude(power), 0.0))
    run(folder, "sweep_p1db.sp", model_deck("one-tone compression across the band", points))

    rows = []
    for centre in CENTRES:
        iip3, _ = iip3_of(folder / f"iip3_{centre // 1_000_000}.raw",
                          centre - SPACING / 2, centre + SPACING / 2)
        names = [folder / f"p1db_{centre // 1_000_000}_{int(-power)}.raw" for power in COMPRESSION]
        gains = [tone_gain_db(name, centre) for name in names]

        # a corner's one-tone records come to some 200 MB
        for name in names:
            name.unlink()
        rows.append((centre, iip3, gains[0], compression_point(COMPRESSION, gains)))
    return rows


def two_tone_curve(folder):
    """Tone and IM3 output power against input power at 4 GHz, model and transistors."""
    points = [(f"pin_{int(-10 * p)}", 3.95e9, 4.05e9, amplitude(p), amplitude(p)) for p in SWEEP_DBM]
    run(folder, "sweep_pin.sp", model_deck("two tones at 4 GHz against input power", points))
    model = [_output_dbm(folder / f"pin_{int(-10 * p)}.raw") for p in SWEEP_DBM]

    # transistor runs, a few at once, each ngspice on one thread
    template = (folder / "lna_tone.sp").read_text()
    decks = [(f"lna_pin_{int(-p)}", transistor_deck(template, f"lna_pin_{int(-p)}", p, p, 3.95e9))
             for p in TRANSISTOR_DBM]
    decks += [(f"lna_p1db_{int(-p)}", transistor_deck(template, f"lna_p1db_{int(-p)}", p, None, 4.0e9))
              for p in TRANSISTOR_P1DB_DBM]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for job in [pool.submit(run, folder, f"{name}.sp", text) for name, text in decks]:
            job.result()
    transistors = [_output_dbm(folder / f"lna_pin_{int(-p)}.raw") for p in TRANSISTOR_DBM]

    # one tone at 4 GHz for the transistors' own compression point
    gains = [tone_gain_db(folder / f"lna_p1db_{int(-p)}.raw", 4.0e9) for p in TRANSISTOR_P1DB_DBM]
    points = [(f"p1db4g_{int(-p)}", 4.0e9, 1e9, amplitude(p), 0.0) for p in TRANSISTOR_P1DB_DBM]
    run(folder, "sweep_p1db_4g.sp", model_deck("one tone at 4 GHz, transistor powers", points))
    model_gains = [tone_gain_db(folder / f"p1db4g_{int(-p)}.raw", 4.0e9) for p in TRANSISTOR_P1DB_DBM]
    compression = {
        "model": (model_gains, compression_point(TRANSISTOR_P1DB_DBM, model_gains)),
        "transistors": (gains, compression_point(TRANSISTOR_P1DB_DBM, gains)),
    }
    return model, transistors, compression


def transistor_deck(template, name, first_dbm, second_dbm, first_hz):
    """lna_tone.sp with other tone powers; second_dbm None leaves one tone.

    The model bench's deck runs two levels in turn, so its control block is
    replaced by one run at these powers.
    """
    lines = []
    for line in template.splitlines():
        if line.startswith("VS1"):
            line = f"VS1   vs   mid  dc 0 sin(0 {amplitude(first_dbm):.6g} {first_hz:.6g})"
        elif line.startswith("VS2"):
            second = 0.0 if second_dbm is None else amplitude(second_dbm)
            line = f"VS2   mid  0    dc 0 sin(0 {second:.6g} 4.05e9)"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if sum(line.startswith(("VS1", "VS2")) for line in template.splitlines()) != 2:
        raise MeasureError("lna_tone.sp does not hold the two tone sources VS1 and VS2")
    control = re.compile(r"^\.control\n.*?^\.endc\n", re.MULTILINE | re.DOTALL)
    if len(control.findall(text)) != 1:
        raise MeasureError("lna_tone.sp does not hold one control block")
    steps = (f".control\nop\nwrite {name}_op.raw vdd#branch\nsave v(vs) v(rfout)\n"
             f"tran 2p 30n\nwrite {name}.raw v(vs) v(rfout)\n.endc\n")
    return control.sub(lambda match: steps, text)


def _output_dbm(path):
    """Input power, output tone and output IM3 in dBm into 50 ohm."""
    data = read_raw(path, ["time", "v(vs)", "v(rfout)"])
    _, power, output = linearity.record_iip3(data["time"], np.real(data["v(vs)"]),
                                             np.real(data["v(rfout)"]), 3.95e9, 4.05e9, *WINDOW)

    # the 2 Vout convention of the gain rows: the tone that a matched 50 ohm load would get
    def dbm(peak):
        return 10 * math.log10((2 * peak) ** 2 / (8 * 50.0) / 1e-3)

    return power, dbm(min(output.low, output.high)), dbm(max(output.im3_low, output.im3_high))


# ---------------------------------------------------------------------------
# Record and figure
# ---------------------------------------------------------------------------

def record(results, command, model, transistors, compression):
    lines = [
        ".. Generated by `make model-sweeps` (elvon/sweeps.py); edit the generator, not this file.",
        "",
        "Model sweeps across the band",
        "============================",
        "",
        f"Every figure below comes from the fitted Verilog-A model of each corner, run by `{command}`",
        "and then by elvon/sweeps.py on that corner's model card. IIP3 is from two tones 100 MHz apart",
        f"about each centre at {TONE_DBM:g} dBm each. P1dB is the available input power at which the",
        "one-tone gain falls 1 dB below its value at -40 dBm, from a sweep of -40 to 0 dBm in 1 dB steps.",
        f"IIP3 points under the stretch row's {STRETCH_IIP3:g} dBm (judged at 4 GHz only) are marked.",
        "",
    ]
    for corner, rows in results.items():
        title = f"Corner {corner}"
        lines += [title, "-" * len(title), "",
                  f"The table gives the model at {corner} across the band.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Centre (GHz)", "     - IIP3 (dBm)", "     - Small-signal gain (dB)",
                  "     - Input P1dB (dBm)"]
        for centre, iip3, gain, p1db in rows:
            mark = " (under -10)" if iip3 < STRETCH_IIP3 else ""
            p1db_text = f"{p1db:.1f}" if p1db is not None else "above 0 (not reached)"
            lines += [f"   * - {centre / 1e9:.1f}", f"     - {iip3:.2f}{mark}", f"     - {gain:.2f}",
                      f"     - {p1db_text}"]
        least = min(rows, key=lambda row: row[1])
        reached = [row[3] for row in rows if row[3] is not None]
        lines += ["", f"Least IIP3 {least[1]:.2f} dBm at {least[0] / 1e9:.1f} GHz; "
                  + (f"least input P1dB {min(reached):.1f} dBm." if reached
                     else "the gain never fell 1 dB up to 0 dBm."), ""]
    title = "Model against the transistors at 4 GHz, tt"
    lines += [title, "-" * len(title), "",
              "The two-tone output at 3.95 and 4.05 GHz and the one-tone gain at 4.0 GHz were run on the",
              "model and on the whole extracted LNA (lna_tone.sp of the model bench, at other powers) at tt.",
              "Output powers are the tones that a matched 50 ohm load would get (2 Vout).", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Input per tone (dBm)", "     - Tone out, model (dBm)", "     - Tone out, transistors (dBm)",
              "     - IM3 out, model (dBm)", "     - IM3 out, transistors (dBm)"]
    for point in transistors:
        nearest = min(model, key=lambda m: abs(m[0] - point[0]))
        lines += [f"   * - {point[0]:.1f}", f"     - {nearest[1]:.2f}", f"     - {point[1]:.2f}",
                  f"     - {nearest[2]:.2f}", f"     - {point[2]:.2f}"]
    lines += ["", "The one-tone gain at 4.0 GHz against input power is given below.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Input (dBm)", "     - Gain, model (dB)", "     - Gain, transistors (dB)"]
    for k, power in enumerate(TRANSISTOR_P1DB_DBM):
        lines += [f"   * - {power:.0f}", f"     - {compression['model'][0][k]:.2f}",
                  f"     - {compression['transistors'][0][k]:.2f}"]

    def said(value):
        return f"{value:.1f} dBm" if value is not None else f"not reached by {TRANSISTOR_P1DB_DBM[-1]:.0f} dBm"

    lines += ["", f"Input P1dB at 4.0 GHz: model {said(compression['model'][1])}, transistors "
              f"{said(compression['transistors'][1])}.", ""]
    return "\n".join(lines) + "\n"


def figure(model, transistors, path, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pin = [point[0] for point in model]
    plot, axis = plt.subplots(figsize=(6.0, 3.6))
    axis.plot(pin, [point[1] for point in model], label="tone, model")
    axis.plot(pin, [point[2] for point in model], label="IM3, model")
    axis.plot([p[0] for p in transistors], [p[1] for p in transistors], "o", label="tone, transistors")
    axis.plot([p[0] for p in transistors], [p[2] for p in transistors], "s", label="IM3, transistors")
    axis.set_xlabel("available input power per tone (dBm)")
    axis.set_ylabel("output per tone into 50 ohm (dBm)")
    axis.grid(True, color="0.8", linewidth=0.5)
    axis.legend(fontsize=8)
    axis.set_title("Two tones at 3.95 and 4.05 GHz, tt: model and extracted transistors", fontsize=9)
    plot.text(0.01, 0.01, f"{command}, then make model-sweeps", fontsize=6, color="0.4")
    plot.tight_layout()
    plot.savefig(path, dpi=90)
    plt.close(plot)


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    runs, record_path, figure_path = (pathlib.Path(arg) for arg in argv[1:])
    command = "signoff sim signoff/elvon.toml model --samples 0"
    init = runs / "spice"
    if not (init / ".spiceinit").is_file():
        print(f"elvon.sweeps: {init}/.spiceinit is missing", file=sys.stderr)
        return 1
    os.environ["SPICE_USERINIT_DIR"] = str(init.resolve())

    try:
        folders = {corner: runs / "spec" / "model" / corner for corner in CORNERS}
        for folder in folders.values():
            for name in ("model_card.spice", "elvon_lna.osdi", "header.spice"):
                if not (folder / name).is_file():
                    raise MeasureError(f"{folder}: {name} is missing; run the model bench first")
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = {corner: pool.submit(sweep_corner, folder) for corner, folder in folders.items()}
            results = {corner: job.result() for corner, job in jobs.items()}
        model, transistors, compression = two_tone_curve(folders["tt"])
    except (MeasureError, RawError, model.RunError, OSError) as error:
        print(f"elvon.sweeps: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    record_path.write_text(record(results, command, model, transistors, compression))
    figure(model, transistors, figure_path, command)
    shutil.copy(record_path, runs / record_path.name)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
