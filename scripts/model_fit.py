"""Fits of the bindr_model parameters to ngspice runs of the transistors.

Output impedance, closed loop, at one load:

    Z(s) = 1 / (s C + G (1 + s/wz) / ((1 + s/p1) (1 + s/p2)))

Supply rejection at one load, through the admittance from VIN into VOUT:

    VOUT/VIN = Z(s) Y_ps(s),  Y_ps(s) = g_ps / (1 + s/p_ps) + s c_ps

Poles and zeros are in Hz. Each fit is a Levenberg-Marquardt search on the
complex logarithm of the response, so that every frequency weighs alike, from
starting points spread over the band; it fails when its worst error over the
band exceeds the limit given.
"""
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_POINTS = 8
LM_STEPS = 200


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class ImpedanceFit:
    c_out: float
    g: float
    p1: float
    p2: float
    wz: float
    error: float


@dataclass(frozen=True)
class SupplyFit:
    g_ps: float
    p_ps: float
    c_ps: float
    error: float


@dataclass(frozen=True)
class GroundFit:
    iq: float
    k_gnd: float


# ngspice wrdata files

def numeric_rows(path, lines, first_number, width, error):
    """The data lines of a wrdata file as lists of floats, blank lines skipped.

    A line of another width, a word or a value that is not finite raises error,
    naming the line by its number in the file (first_number for the first of lines)."""
    rows = []
    for number, line in enumerate(lines, start=first_number):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise error(f"{path}: line {number} has {len(fields)} columns, expected {width} (truncated or garbled)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise error(f"{path}: line {number} holds a value that is not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path}: line {number} holds a value that is not finite: {line.strip()!r}")
        rows.append(values)
    return rows


def read_wrdata(path, columns):
    """Frequency or time and the named columns from a wrdata file with wr_singlescale and wr_vecnames.

    A complex vector takes two columns (real, imaginary) and is returned complex when
    its name appears twice in the header; a real one takes one column."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing, so the simulation wrote no data")
    # lines of '*' before the header are comments, which ngspice does not write but test cases may
    text = path.read_text().splitlines()
    skipped = 0
    while skipped < len(text) and text[skipped].startswith("*"):
        skipped += 1
    lines = text[skipped:]
    if not lines or not lines[0].split():
        raise FitError(f"{path}: empty, or no header line")
    header = [name.lower() for name in lines[0].split()]
    if header[0] not in ("frequency", "time"):
        raise FitError(f"{path}: header starts with '{header[0]}', not frequency or time")

    rows = numeric_rows(path, lines[1:], skipped + 2, len(header), FitError)
    if len(rows) < MIN_POINTS:
        raise FitError(f"{path}: {len(rows)} data lines, expected {MIN_POINTS} or more")

    data = np.array(rows)
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0) or (header[0] == "frequency" and scale[0] <= 0):
        raise FitError(f"{path}: the {header[0]} column is not rising")
    out = [scale]
    for name in columns:
        where = [index for index, column in enumerate(header) if column == name.lower()]
        if len(where) == 1:
            out.append(data[:, where[0]])
        elif len(where) == 2 and where[1] == where[0] + 1:
            out.append(data[:, where[0]] + 1j * data[:, where[1]])
        else:
            raise FitError(f"{path}: no column {name} (header: {' '.join(header)})")
    return out


# responses

def output_impedance(frequency, c_out, g, p1, p2, wz):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    loop = g * (1 + s / (2 * np.pi * wz)) / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))
    return 1 / (s * c_out + loop)


def supply_admittance(frequency, g_ps, p_ps, c_ps):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return g_ps / (1 + s / (2 * np.pi * p_ps)) + s * c_ps


def worst_error(model, measured):
    return float(np.max(np.abs(model / measured - 1)))


def rejection_db(frequency, response, at):
    """-20 log10 |VOUT/VIN| at a frequency inside the band, interpolated in log f."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise FitError(f"{at:.3g} Hz is outside the run's {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    level = -20 * np.log10(np.abs(np.asarray(response)))
    return float(np.interp(math.log10(at), np.log10(frequency), level))


# least squares

def levenberg_marquardt(residual, start, steps=LM_STEPS):
    x = np.array(start, dtype=float)
    r = residual(x)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(steps):
        jacobian = np.empty((r.size, x.size))
        for index in range(x.size):
            dx = np.zeros_like(x)
            dx[index] = 1e-6 * max(1.0, abs(x[index]))
            jacobian[:, index] = (residual(x + dx) - r) / dx[index]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        while damping < 1e12:
            try:
                step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = x + step
            r_trial = residual(trial)
            cost_trial = float(r_trial @ r_trial)
            if np.isfinite(cost_trial) and cost_trial < cost:
                x, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 3, 1e-12)
                improved = True
                break
            damping *= 10
        if not improved or np.max(np.abs(step)) < 1e-10:
            break
    return x, cost


def log_residual(model, measured):
    ratio = np.log(model / measured)
    return np.concatenate([ratio.real, ratio.imag])


def guarded(residual):
    """A trial step may overflow; its cost is then not finite and the step is refused."""
    def wrapped(x):
        with np.errstate(all="ignore"):
            return residual(x)
    return wrapped


def check_response(frequency, response, what):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise FitError(f"{what}: frequency and response differ in length")
    if frequency.size < MIN_POINTS:
        raise FitError(f"{what}: {frequency.size} points, expected {MIN_POINTS} or more")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise FitError(f"{what}: the response holds a zero or a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FitError(f"{what}: frequency is not positive and rising")
    return frequency, response


def fit_output_impedance(frequency, impedance, max_error):
    frequency, impedance = check_response(frequency, impedance, "output impedance")
    s = 2j * np.pi * frequency
    admittance = 1 / impedance
    c_start = (admittance[-1] / s[-1]).real
    g_start = admittance[0].real
    if c_start <= 0 or g_start <= 0:
        raise FitError(f"output impedance: {g_start:.3g} S at the lowest and {c_start:.3g} F at the highest "
                       "frequency, which no regulator with an output capacitor has")

    # first pole where |Z| has risen by sqrt(2) from its low-frequency value, else a decade below the band
    rise = np.nonzero(np.abs(impedance) > math.sqrt(2) * abs(impedance[0]))[0]
    p1_start = frequency[rise[0]] if rise.size else frequency[0] / 10

    @guarded
    def residual(x):
        return log_residual(output_impedance(frequency, *np.exp(x)), impedance)

    best = None
    for p2 in np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), 7):
        for wz in np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), 7):
            x, cost = levenberg_marquardt(residual, np.log([c_start, g_start, p1_start, p2, wz]), steps=30)
            if best is None or cost < best[1]:
                best = (x, cost)
    x, _ = levenberg_marquardt(residual, best[0])
    c_out, g, p1, p2, wz = np.exp(x)

    # the two poles are interchangeable, so the lower one is named first
    p1, p2 = sorted((p1, p2))
    error = worst_error(output_impedance(frequency, c_out, g, p1, p2, wz), impedance)
    if error > max_error:
        raise FitError(f"output impedance: worst error {100 * error:.3g}% over {frequency[0]:.3g} to "
                       f"{frequency[-1]:.3g} Hz, above {100 * max_error:.3g}%")
    return ImpedanceFit(float(c_out), float(g), float(p1), float(p2), float(wz), error)


def fit_supply(frequency, rejection, impedance, max_error):
    """Y_ps from VOUT/VIN and the fitted Z at the same load."""
    frequency, rejection = check_response(frequency, rejection, "supply rejection")
    z = output_impedance(frequency, impedance.c_out, impedance.g, impedance.p1, impedance.p2, impedance.wz)
    s = 2j * np.pi * frequency
    admittance = rejection / z
    g_start = admittance[0].real
    c_start = max((admittance[-1] / s[-1]).real, 1e-15)
    if g_start <= 0:
        raise FitError(f"supply rejection: VIN to VOUT conductance {g_start:.3g} S at low frequency, "
                       "a sign that the model does not take")

    @guarded
    def residual(x):
        g_ps, p_ps, c_ps = np.exp(x)
        return log_residual(z * supply_admittance(frequency, g_ps, p_ps, c_ps), rejection)

    best = None
    for p_ps in np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), 9):
        x, cost = levenberg_marquardt(residual, np.log([g_start, p_ps, c_start]), steps=40)
        if best is None or cost < best[1]:
            best = (x, cost)
    x, _ = levenberg_marquardt(residual, best[0])
    g_ps, p_ps, c_ps = np.exp(x)
    error = worst_error(z * supply_admittance(frequency, g_ps, p_ps, c_ps), rejection)
    if error > max_error:
        raise FitError(f"supply rejection: worst error {100 * error:.3g}% over {frequency[0]:.3g} to "
                       f"{frequency[-1]:.3g} Hz, above {100 * max_error:.3g}%")
    return SupplyFit(float(g_ps), float(p_ps), float(c_ps), error)


# the loop between two loads

def load_exponent(i_lo, i_hi, lo, hi):
    """k of the power law lo (I/i_lo)^k through both points."""
    if not (0 < i_lo < i_hi) or lo <= 0 or hi <= 0:
        raise FitError(f"power law through ({i_lo:.3g}, {lo:.3g}) and ({i_hi:.3g}, {hi:.3g}) needs "
                       "rising positive currents and positive values")
    return math.log(hi / lo) / math.log(i_hi / i_lo)


def pass_law_exponent(i_lo, i_hi, g_lo, g_hi):
    """k of G(I); the model's static law F(u) = (u (1 - k) g_lo i_lo^-k)^(1/(1 - k)) needs 0 <= k < 1."""
    k = load_exponent(i_lo, i_hi, g_lo, g_hi)
    if not 0 <= k < 1:
        raise FitError(f"loop transconductance grows as I^{k:.3g} from {i_lo:.3g} to {i_hi:.3g} A, "
                       "outside the model's 0 to 1")
    return k


def pass_law_error(current, i_lo, g_lo, k):
    """The filtered error u that the static law needs for a pass current."""
    return current ** (1 - k) * i_lo ** k / ((1 - k) * g_lo)


def ground_current(pass_currents, ground_currents):
    """iq and k_gnd of iq + k_gnd I through two (pass current, ground current) points."""
    if len(pass_currents) != 2 or len(ground_currents) != 2:
        raise FitError("the ground current is fitted through two points")
    (i_a, i_b), (g_a, g_b) = pass_currents, ground_currents
    if i_a == i_b:
        raise FitError("the ground current needs two different pass currents")
    k_gnd = (g_b - g_a) / (i_b - i_a)
    iq = g_a - k_gnd * i_a
    if iq <= 0 or k_gnd < 0:
        raise FitError(f"ground current {1e6 * iq:.4g} uA + {k_gnd:.3g} I, which the model does not take")
    return GroundFit(float(iq), float(k_gnd))


# the load step

def undershoot(time, vout, settle_from, step_at, step_to):
    """VOUT's settled level before the step less its lowest value during it, both in V."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    before = (time >= settle_from) & (time <= step_at)
    during = (time >= step_at) & (time <= step_to)
    if time.shape != vout.shape or not before.any() or not during.any():
        raise FitError(f"no samples from {settle_from:.3g} to {step_at:.3g} s or from {step_at:.3g} to {step_to:.3g} s")
    if time[-1] < step_to:
        raise FitError(f"the transient ends at {time[-1]:.4g} s, before {step_to:.4g} s")
    # time-weighted, as ngspice's meas avg, since the transient's steps are unequal
    t, v = time[before], vout[before]
    level = float(np.trapezoid(v, t) / (t[-1] - t[0])) if t[-1] > t[0] else float(v[0])
    return level - float(np.min(vout[during])), level
