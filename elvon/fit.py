# ---------------------------------------------------------------------------
# fit.py   block fits for the Verilog-A model
# ---------------------------------------------------------------------------

import numpy as np
from scipy.optimize import brentq, minimize_scalar, nnls

from elvon.rf import MeasureError

BOLTZMANN = 1.380649e-23

# A stage that the two-pole form cannot follow to within this rms relative
# error is a wrong block run (swapped nodes, a dead stage), not a fit.
FIT_TOLERANCE = 0.08

# resistance range of the inductor branch, ohm
BRANCH_LOW  = 0.1
BRANCH_HIGH = 5000.0

# longest pole time constant of a stage's transconductance, s
TAU_HIGH    = 40e-12


# ---------------------------------------------------------------------------
# Admittance of a shunt RC with a series RL branch
# ---------------------------------------------------------------------------

def branch_admittance(frequency, conductance, capacitance, resistance, inductance):
    """g + jwc + 1/(r + jwl)."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return conductance + 1j * omega * capacitance + 1.0 / (resistance + 1j * omega * inductance)


def _checked(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 8 or values.shape != frequency.shape:
        raise MeasureError("a block response needs at least 8 points on one frequency axis")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(frequency))):
        raise MeasureError("a block response is not finite")
    if not np.all(np.diff(frequency) > 0):
        raise MeasureError("block response frequencies are not increasing")
    if np.any(np.abs(values) == 0):
        raise MeasureError("a block response is zero at some frequency")
    return frequency, values


def _least_squares(columns, right):
    """Real least squares of complex columns, each scaled to unit norm first.

    The columns differ by some 13 decades (1, jw, 1/(r + jwl)), which is
    past what lstsq's default cut-off keeps, so unscaled it drops the
    inductor branch.
    """
    rows = np.vstack((columns.real, columns.imag))
    right = np.concatenate((right.real, right.imag))
    scale = np.linalg.norm(rows, axis=0)
    scale[scale == 0] = 1.0
    solution, *_ = np.linalg.lstsq(rows / scale, right, rcond=None)
    solution = solution / scale
    error = rows @ solution - right
    return solution, float(np.sqrt(np.mean(error ** 2) * 2))


def _branch_solve(frequency, target, weight, resistance, inductance):
    """Least squares of a + jwb + d/(r + jwl) for fixed r and l, a/d >= 0.

    A coil's shunt branches make its load look a little more inductive in
    band than its low-frequency value, which the free fit pays back with a
    negative load conductance a/d. A load conductance cannot be negative,
    so then a is held at zero.
    """
    omega = 2 * np.pi * frequency
    branch = 1.0 / (resistance + 1j * omega * inductance)
    columns = np.column_stack((np.ones_like(omega), 1j * omega, branch)) * weight[:, None]
    solution, error = _least_squares(columns, target * weight)
    if solution[0] * solution[2] < 0:
        held, error = _least_squares(columns[:, 1:], target * weight)
        solution = np.concatenate(([0.0], held))
    return solution, error


def _branch_fit(frequency, target, weight, inductance):
    """Best a, b, d and r of a + jwb + d/(r + jwl), with l held."""
    grid = np.geomspace(BRANCH_LOW, BRANCH_HIGH, 161)
    errors = [_branch_solve(frequency, target, weight, r, inductance)[1] for r in grid]
    best = int(np.argmin(errors))
    low = grid[max(best - 1, 0)]
    high = grid[min(best + 1, grid.size - 1)]

    def cost(log_r):
        return _branch_solve(frequency, target, weight, np.exp(log_r), inductance)[1]

    result = minimize_scalar(cost, bounds=(np.log(low), np.log(high)), method="bounded",
                             options={"maxiter": 60, "xatol": 1e-6})
    resistance = float(np.exp(result.x))
    solution, error = _branch_solve(frequency, target, weight, resistance, inductance)
    return solution, resistance, error


# ---------------------------------------------------------------------------
# Stage and input fits
# ---------------------------------------------------------------------------

def _stage_solve(frequency, response, inductance, tau):
    delayed = response * (1 + 2j * np.pi * frequency * tau)
    (a, b, d), resistance, error = _branch_fit(frequency, 1.0 / delayed, np.abs(delayed), inductance)
    return (a, b, d), resistance, error


def fit_stage(frequency, response, inductance):
    """Transconductance, pole and load of a stage from its voltage gain.

    The stage is a current gm/(1 + jw tau) * v into g, c and the load
    inductor l with its series r:
    response = gm / (1 + jw tau) / (g + jwc + 1/(r + jwl)). The inductor is
    held at its drawn value, because the response alone fixes only the
    ratios of the load.
    """
    frequency, response = _checked(frequency, response)
    grid = np.linspace(0.0, TAU_HIGH, 41)
    errors = [_stage_solve(frequency, response, inductance, tau)[2] for tau in grid]
    best = int(np.argmin(errors))
    low = grid[max(best - 1, 0)]
    high = grid[min(best + 1, grid.size - 1)]
    result = minimize_scalar(lambda tau: _stage_solve(frequency, response, inductance, tau)[2],
                             bounds=(low, high), method="bounded",
                             options={"maxiter": 40, "xatol": 1e-15})
    tau = float(result.x)
    (a, b, d), resistance, _ = _stage_solve(frequency, response, inductance, tau)
    if d == 0:
        raise MeasureError("stage fit found no inductive branch")
    gm = 1.0 / d
    stage = {
        "gm": gm,
        "tau": tau,
        "g": a * gm,
        "c": b * gm,
        "r": resistance,
        "l": float(inductance),
    }
    model = stage_response(frequency, stage)
    stage["error"] = float(np.sqrt(np.mean(np.abs(model / response - 1) ** 2)))
    if stage["error"] > FIT_TOLERANCE or stage["c"] <= 0 or stage["g"] < 0:
        raise MeasureError(
            f"stage response does not fit a loaded resonator (rms error {stage['error']:.3g})"
        )
    return stage


def stage_load(frequency, stage):
    """Impedance of a fitted stage's load."""
    return 1.0 / branch_admittance(frequency, stage["g"], stage["c"], stage["r"], stage["l"])


def stage_response(frequency, stage):
    """Voltage gain of a fitted stage."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return stage["gm"] / (1 + 1j * omega * stage["tau"]) * stage_load(frequency, stage)


def fit_input(frequency, admittance, inductance, stage_gain):
    """Input admittance of the common-gate stage and its output conductance.

    The source sees its own gin + jw cin + 1/(rls + jw lin), and the device's
    gm, less gds times the stage gain, because gds joins the source to D1:
    admittance = gin + jw cin + 1/(rls + jw lin) - gds * stage_gain. The
    source inductor sets lin near its drawn value; a free scale of that
    branch lets the fit move it.
    """
    frequency, admittance = _checked(frequency, admittance)
    _, stage_gain = _checked(frequency, stage_gain)
    omega = 2 * np.pi * frequency
    weight = 1.0 / np.abs(admittance)

    def solve(resistance):
        branch = 1.0 / (resistance + 1j * omega * inductance)
        columns = np.column_stack((np.ones_like(omega), 1j * omega, branch, -stage_gain))
        return _least_squares(columns * weight[:, None], admittance * weight)

    grid = np.geomspace(BRANCH_LOW, BRANCH_HIGH, 161)
    best = int(np.argmin([solve(r)[1] for r in grid]))
    result = minimize_scalar(lambda x: solve(np.exp(x))[1],
                             bounds=(np.log(grid[max(best - 1, 0)]),
                                     np.log(grid[min(best + 1, grid.size - 1)])),
                             method="bounded", options={"maxiter": 60, "xatol": 1e-6})
    resistance = float(np.exp(result.x))
    (conductance, capacitance, scale, gds), _ = solve(resistance)
    if scale <= 0:
        raise MeasureError("input fit found no inductive branch")
    match = {
        "gin": float(conductance),
        "cin": float(capacitance),
        "rls": resistance / scale,
        "lin": inductance / scale,
        "gds": float(gds),
    }
    model = branch_admittance(frequency, match["gin"], match["cin"], match["rls"], match["lin"])
    model = model - match["gds"] * stage_gain
    match["error"] = float(np.sqrt(np.mean(np.abs(model / admittance - 1) ** 2)))
    if match["error"] > FIT_TOLERANCE or match["cin"] <= 0 or match["gds"] < 0:
        raise MeasureError(
            f"input admittance does not fit the match network (rms error {match['error']:.3g})"
        )
    return match


def fit_follower(frequency, gain, output_admittance, load_admittance):
    """Follower as gm/(1 + jw/wf) into its own go + jw co and the load.

    gain is v(out)/v(in) with the load on, output_admittance what the load
    sees looking back, load_admittance the load's own.
    """
    frequency, gain = _checked(frequency, gain)
    _, output_admittance = _checked(frequency, output_admittance)
    _, load_admittance = _checked(frequency, load_admittance)
    omega = 2 * np.pi * frequency

    # go and co by least squares on the output admittance
    # Driven from the inductive D3, the follower's output looks inductive in
    # band. A negative co would leave the output node with a negative total
    # capacitance in a transient, so co stops at zero and the pole of gm
    # takes up the difference under the load.
    conductance = float(np.mean(output_admittance.real))
    capacitance = max(float(np.sum(omega * output_admittance.imag) / np.sum(omega ** 2)), 0.0)
    if conductance <= 0:
        raise MeasureError("follower output conductance is not positive")

    # gm and its pole on the short-circuit transconductance
    transconductance = gain * (conductance + 1j * omega * capacitance + load_admittance)
    inverse = 1.0 / transconductance
    columns = np.column_stack((np.ones_like(omega), 1j * omega)) * np.abs(transconductance)[:, None]
    (p, q), _ = _least_squares(columns, inverse * np.abs(transconductance))
    if p <= 0 or q < 0:
        raise MeasureError("follower transconductance has no low-pass form")
    follower = {"gm": 1.0 / p, "tau": q / p, "go": conductance, "co": capacitance}
    model = follower["gm"] / (1 + 1j * omega * follower["tau"]) / (
        conductance + 1j * omega * capacitance + load_admittance)
    follower["error"] = float(np.sqrt(np.mean(np.abs(model / gain - 1) ** 2)))
    if follower["error"] > FIT_TOLERANCE:
        raise MeasureError(f"follower gain does not fit (rms error {follower['error']:.3g})")
    return follower


# ---------------------------------------------------------------------------
# Third-order term of a stage
# ---------------------------------------------------------------------------

def stage_cubic(tones_in, tones_out, frequencies, response, tau):
    """Cubic a + jb of a stage whose current is gm (x + (a + jb) x^3).

    tones_in and tones_out are the complex amplitudes at f1, f2, 2f1-f2 and
    2f2-f1 of the stage's input and output, response its linear gain (a
    function of frequency), and x the input after the pole 1/(1 + jw tau)
    of its transconductance. The IM3 that the input already carries is
    passed on linearly and taken off first; the two sidebands are averaged.
    """
    f1, f2, low, high = (float(f) for f in frequencies)
    if not (0 < f1 < f2 and abs(low - (2 * f1 - f2)) < 1 and abs(high - (2 * f2 - f1)) < 1):
        raise MeasureError("two-tone frequencies are not f1, f2, 2f1-f2, 2f2-f1")
    v1, v2, im_low_in, im_high_in = (complex(x) for x in tones_in)
    _, _, im_low_out, im_high_out = (complex(x) for x in tones_out)
    if abs(v1) == 0 or abs(v2) == 0:
        raise MeasureError("a tone is missing at the stage input")

    def pole(frequency):
        return 1.0 / (1 + 2j * np.pi * frequency * tau)

    x1, x2 = v1 * pole(f1), v2 * pole(f2)
    gain_low, gain_high = complex(response(low)), complex(response(high))
    own_low = im_low_out - gain_low * im_low_in
    own_high = im_high_out - gain_high * im_high_in
    cubic_low = own_low / (0.75 * x1 ** 2 * np.conj(x2) * gain_low / pole(low))
    cubic_high = own_high / (0.75 * x2 ** 2 * np.conj(x1) * gain_high / pole(high))
    return complex(0.5 * (cubic_low + cubic_high))


# ---------------------------------------------------------------------------
# Large-signal saturation of a stage
# ---------------------------------------------------------------------------

# saturation voltage that stands for none, and the describing-gain excess
# over the cubic alone that still counts as none
SATURATION_NONE      = 100.0
SATURATION_TOLERANCE = 1e-3


def conductive(x, cubic, saturation):
    """The model's conductive characteristic, exactly as model/elvon_lna.va has it.

    An inner part carries the small-signal cubic less what the outer
    s tanh(./s) adds (-1/(3 s^2)), so the whole keeps the cubic of the
    two-tone fit and saturates at s.
    """
    x = np.asarray(x, dtype=float)
    inner_cubic = cubic + 1.0 / (3.0 * saturation ** 2)
    if inner_cubic < 0:
        limit = 1.0 / np.sqrt(-3.0 * inner_cubic)
        inner = limit * np.tanh(x / limit)
    else:
        inner = (x + inner_cubic * x ** 3) / np.sqrt(1.0 + inner_cubic ** 2 * x ** 4)
    return saturation * np.tanh(inner / saturation)


def describing_gain(amplitude, cubic, saturation, points=512):
    """Fundamental gain of the characteristic for a tone of this amplitude, over 1."""
    angle = (np.arange(points) + 0.5) * 2 * np.pi / points
    drive = amplitude * np.cos(angle)
    return float(2.0 * np.mean(conductive(drive, cubic, saturation) * np.cos(angle)) / amplitude)


def stage_saturation(amplitude, compression, cubic):
    """Saturation s that gives the stage its measured large-signal compression.

    amplitude is the tone at the stage's internal node, compression the
    stage's large-signal gain over its small-signal gain at that tone. A
    stage that compresses no more than its cubic alone gets SATURATION_NONE.
    """
    if not (amplitude > 0 and 0 < compression < 2):
        raise MeasureError(f"large-signal run gives a stage gain ratio of {compression:.3g}")

    def miss(saturation):
        return describing_gain(amplitude, cubic, saturation) - compression

    # The describing gain need not fall steadily with s, because the inner
    # part expands as s shrinks, so the weakest saturation that fits is
    # taken: the first sign change from the top of a grid.
    grid = np.geomspace(SATURATION_NONE, amplitude / 50.0, 241)
    misses = [miss(saturation) for saturation in grid]
    if misses[0] <= SATURATION_TOLERANCE:
        return SATURATION_NONE
    crossing = next((k for k, value in enumerate(misses) if value <= 0), None)
    if crossing is None:
        raise MeasureError("large-signal compression is past what a saturation can give")
    return float(brentq(miss, grid[crossing], grid[crossing - 1], xtol=1e-9, rtol=1e-9))


def effective_cubic(amplitudes, cubic, saturation, points=96):
    """Cubic that the characteristic shows to two tones of these amplitudes.

    The IM3 product at 2 f1 - f2 over 0.75 x1^2 x2, so a pure cubic gives
    back its own coefficient and a saturating one its value at that drive.
    """
    first, second = amplitudes
    angle = (np.arange(points) + 0.5) * 2 * np.pi / points
    one, two = np.meshgrid(angle, angle, indexing="ij")
    output = conductive(first * np.cos(one) + second * np.cos(two), cubic, saturation)
    product = 2.0 * np.mean(output * np.cos(2 * one - two))
    return float(product / (0.75 * first ** 2 * second))


def stage_nonlinearity(tone_amplitudes, measured_cubic, large_amplitude, compression, rounds=4):
    """Cubic and saturation that give the two-tone IM3 and the large-tone compression.

    tone_amplitudes is one pair of tone amplitudes at the stage's internal
    node, or a list of pairs, one a drive level, and measured_cubic the
    cubic measured at each. A saturation adds fifth and higher orders,
    which move the IM3 at the two-tone drives, so the cubic is refitted in
    turn with the saturation until both settle. Over several levels the
    cubic is the least-squares one, the mean of the measured cubics for a
    stage that does not saturate.
    """
    measured = np.atleast_1d(np.asarray(measured_cubic, dtype=float))
    drives = [tuple(pair) for pair in np.reshape(np.asarray(tone_amplitudes, dtype=float), (-1, 2))]
    if len(drives) != measured.size:
        raise MeasureError(f"{len(drives)} two-tone drives for {measured.size} measured cubics")
    centre = float(np.mean(measured))
    cubic = centre
    saturation = SATURATION_NONE
    for _ in range(rounds):
        saturation = stage_saturation(large_amplitude, compression, cubic)
        if saturation == SATURATION_NONE:
            return centre, saturation

        def cost(value):
            return float(sum((effective_cubic(drive, value, saturation) - target) ** 2
                             for drive, target in zip(drives, measured)))

        # the lowest minimum nearest the measured cubics
        span = 10 * np.max(np.abs(measured)) + 1.0
        grid = centre + span * np.linspace(-1.0, 1.0, 401)
        costs = np.array([cost(value) for value in grid])
        inner = np.flatnonzero((costs[1:-1] <= costs[:-2]) & (costs[1:-1] <= costs[2:])) + 1
        if inner.size == 0:
            raise MeasureError("no cubic gives the two-tone IM3 with this saturation")
        lowest = costs[inner].min()
        near = inner[costs[inner] <= lowest + 1e-3 * np.sum(measured ** 2) + 1e-30]
        best = near[np.argmin(np.abs(grid[near] - centre))]
        result = minimize_scalar(cost, bounds=(grid[best - 1], grid[best + 1]), method="bounded",
                                 options={"xatol": 1e-10, "maxiter": 200})
        cubic = float(result.x)
    return cubic, saturation


# ---------------------------------------------------------------------------
# White noise sources
# ---------------------------------------------------------------------------

def white_noise_fit(measured, transfers, known=None):
    """Non-negative white densities s_k with sum |t_k|^2 s_k + known = measured.

    measured is a power density (V^2/Hz) on a frequency axis; transfers are
    the model's transfer functions from each source to the output (ohm).
    """
    measured = np.asarray(measured, dtype=float)
    if measured.ndim != 1 or measured.size < 4 or not np.all(np.isfinite(measured)):
        raise MeasureError("a noise run is missing or not finite")
    rest = measured - (0 if known is None else np.asarray(known, dtype=float))
    weight = 1.0 / measured
    columns = np.column_stack([np.abs(np.asarray(t)) ** 2 for t in transfers])
    if columns.shape[0] != measured.size:
        raise MeasureError("noise transfer and noise run differ in length")
    densities, _ = nnls(columns * weight[:, None], rest * weight, maxiter=200)
    model = columns @ densities + (measured - rest)
    error = float(np.sqrt(np.mean((model / measured - 1) ** 2)))
    return densities, error
