"""Model parameters from block runs: the pole fit, the slew, the trim table, the nonlinearities and the offset polynomial."""

import math

import numpy as np

from .spice import BenchError

# largest misfit of the pole fit that still stands for the circuit at the crossover
MISFIT_DB = 2.0
MISFIT_DEG = 10.0

# offset polynomial: the lowest degree whose largest residual is under the tolerance, at most MAX_DEGREE
MIN_DEGREE = 2
MAX_DEGREE = 6
TOLERANCE = 1e-6
CONDITION = 1e4


def two_pole(frequency, zero):
    """a0 (1 + s/wz) / ((1 + s/w1) (1 + s/w2)) at the given frequencies."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return lambda a0, f1, f2: a0 * (1 + s / (2 * np.pi * zero)) / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


def crossing(frequency, gain, level):
    """First frequency where |gain| falls through level, interpolated in log-log."""
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise BenchError(f"the open-loop gain never falls through {level:g} inside the sweep")
    k = below[0]
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    return float(np.exp(x0 + (np.log(level) - y0) * (x1 - x0) / (y1 - y0)))


def fit_poles(frequency, gain, zero, beta=0.5, band=2.0, iterations=60):
    """Gain and both poles of the open-loop response, up to band times the loop crossover (|A beta| = 1).

    Above the crossover the circuit holds more than two poles (the mirror doublet, the wiring), so the fit
    stops there and its second pole carries their phase at the crossover, where the settling is decided.
    Returns a0, f1, f2 and the largest misfit in dB and degrees inside the band."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or len(frequency) != len(gain) or len(frequency) < 10:
        raise BenchError("the open-loop response needs at least ten points of frequency and gain")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise BenchError("the open-loop response is not a clean sweep (frequency not rising, or a gain of zero or nan)")
    if zero <= 0:
        raise BenchError(f"the compensation zero at {zero:g} Hz is not in the left half-plane")

    crossover = crossing(frequency, gain, 1 / beta)
    keep = frequency <= band * crossover
    f, measured = frequency[keep], gain[keep]
    if len(f) < 10:
        raise BenchError("fewer than ten points below the fit's band edge")
    target = np.log(measured)
    target = np.concatenate([target.real, np.unwrap(target.imag)])

    # start: a0 from the lowest point, f1 from the crossover, f2 from the phase there
    a0 = abs(measured[0])
    unity = crossing(frequency, gain, 1.0)
    f1 = unity / a0
    phase = np.angle(measured[np.argmin(abs(f - crossover))], deg=True)
    excess = max(5.0, min(80.0, -phase - 90 + math.degrees(math.atan(crossover / zero))))
    f2 = crossover / math.tan(math.radians(excess))
    p = np.log([a0, f1, f2])

    def residual(p):
        model = np.log(two_pole(f, zero)(*np.exp(p)))
        model = np.concatenate([model.real, np.unwrap(model.imag)])
        return model - target

    damping = 1e-3
    r = residual(p)
    for _ in range(iterations):
        jacobian = np.empty((len(r), 3))
        for k in range(3):
            dp = np.zeros(3)
            dp[k] = 1e-6
            jacobian[:, k] = (residual(p + dp) - r) / 1e-6
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ r)
        trial = residual(p + step)
        if trial @ trial < r @ r:
            p, r = p + step, trial
            damping = max(damping / 3, 1e-9)
            if np.max(np.abs(step)) < 1e-9:
                break
        else:
            damping *= 10
            if damping > 1e9:
                break
    else:
        raise BenchError(f"the pole fit did not converge in {iterations} steps")

    a0, f1, f2 = np.exp(p)
    if not (np.isfinite(a0) and 0 < f1 < f2):
        raise BenchError(f"the pole fit gave a0 {a0:g}, f1 {f1:g} Hz, f2 {f2:g} Hz, not two ordered poles")
    half = len(r) // 2
    misfit_db = float(np.max(np.abs(r[:half])) * 20 / math.log(10))
    misfit_deg = float(np.degrees(np.max(np.abs(r[half:]))))
    if misfit_db > MISFIT_DB or misfit_deg > MISFIT_DEG:
        raise BenchError(f"the two-pole fit misses the response by {misfit_db:.2f} dB and {misfit_deg:.1f} deg "
                         f"below {band:g} times the crossover: more than two poles shape the loop there")
    return float(a0), float(f1), float(f2), misfit_db, misfit_deg


def zero_from_stage2(rz, cc, gm5):
    """The compensation zero, 1 / (2 pi Cc (Rz - 1/gm5)); a nulling resistor under 1/gm5 puts it in the right half-plane."""
    if rz <= 0 or cc <= 0 or gm5 <= 0:
        raise BenchError(f"Rz {rz:g}, Cc {cc:g} and gm5 {gm5:g} must all be positive")
    if rz * gm5 <= 1:
        raise BenchError(f"Rz gm5 is {rz * gm5:.3f}: the zero lies in the right half-plane")
    return 1 / (2 * math.pi * cc * (rz - 1 / gm5))


def quadratic(levels, values, centre):
    """k1, k2 of values / value(centre) = 1 + k1 x + k2 x^2, x = level - centre, through exactly three levels."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.shape != (3,) or values.shape != (3,) or len(set(levels)) != 3:
        raise BenchError("a nonlinearity needs values at three distinct levels")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError(f"a nonlinearity needs three positive values, not {list(values)}")
    x = levels - centre
    c2, c1, c0 = np.polyfit(x, values, 2)
    if c0 <= 0:
        raise BenchError("the nonlinearity has no positive value at its centre")
    return float(c1 / c0), float(c2 / c0)


def gain_against_output(vid, vout, levels):
    """Incremental DC gain dvout/dvid at each output level, from a closed-loop sweep: a cubic through vid(vout)."""
    vid = np.asarray(vid, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if len(vid) != len(vout) or len(vid) < 8 or np.any(np.diff(vout) <= 0):
        raise BenchError("the closed-loop sweep needs at least eight points with vout rising")
    slope = np.polyder(np.polyfit(vout, vid, 3))
    inverse = np.polyval(slope, np.asarray(levels, dtype=float))
    if np.any(inverse <= 0):
        raise BenchError("the input error does not rise with the output: no positive DC gain at every level")
    return 1 / inverse


def transconductance(low, high, difference):
    """gm1 from i(vo1), the current out of o1 into the source that holds it, at inp - inn = -difference and
    +difference. i(vo1) falls as the difference rises, so gm1 is positive."""
    if not difference > 0:
        raise BenchError(f"the input difference {difference} is not positive")
    if not (math.isfinite(low) and math.isfinite(high)):
        raise BenchError(f"the currents into o1 {low} and {high} are not both numbers")
    return -(high - low) / (2 * difference)


def slew(rise, fall):
    """One slew rate for the tanh of the first stage: the mean of both directions, which differ by a few percent."""
    if not (rise > 0 and fall > 0):
        raise BenchError(f"slew rates {rise:g} and {fall:g} V/s must both be positive")
    return (rise + fall) / 2


def trim_table(vout_by_code, closed_gain):
    """Input-referred weight of each magnitude bit, with its sign: positive when trim5 = 1 raises vout.

    A wrong-signed step is a figure, not an error; a missing code is."""
    if not closed_gain > 0:
        raise BenchError(f"closed-loop gain {closed_gain} is not positive")
    weights = []
    for bit in range(5):
        code = 1 << bit
        try:
            up, down = vout_by_code[code], vout_by_code[-code]
        except KeyError:
            raise BenchError(f"the operating point at trim code +-{code} is missing") from None
        if not (math.isfinite(up) and math.isfinite(down)):
            raise BenchError(f"the operating point at trim code +-{code} is not a number")
        weights.append((up - down) / 2 / closed_gain)
    step = sum(weights) / 31
    return weights, step


def input_difference(parameters, vin, vout):
    """The input difference that the model itself needs to hold vout at vin: its leak over its gm1.

    These are the model's own equations at DC, so what the finite gain and gm1 against the input level
    already give is not fitted a second time by the offset."""
    x = np.asarray(vout, dtype=float) - parameters["vmid"]
    y = np.asarray(vin, dtype=float) - parameters["vcm_mid"]
    g0 = 2 * math.pi * parameters["fp1"] * parameters["cc"]
    leak = g0 * (x + parameters["gout_k1"] * x ** 2 / 2 + parameters["gout_k2"] * x ** 3 / 3)
    gm1 = g0 * parameters["a0"] * (1 + parameters["gm1_k1"] * y + parameters["gm1_k2"] * y ** 2)
    if np.any(gm1 <= 0):
        raise BenchError("gm1 falls to zero inside the input range")
    return leak / gm1


def offset_against_level(own, vin, vout, vid):
    """The offset polynomial of a part from its settled levels: vin, vout and the input difference vin - inn
    that holds vout there. own holds the model's parameters of gain and gm1."""
    vin, vout = _finite_levels(vin, vout, "settled levels")
    vid = np.asarray(vid, dtype=float)
    if vid.shape != vin.shape or not np.all(np.isfinite(vid)):
        raise BenchError("settled levels: the input difference does not match vin and vout")
    return offset_polynomial(vin, input_difference(own, vin, vout) - vid, own["vcm_mid"])


def offset_polynomial(levels, offsets, centre):
    """Coefficients of offset = sum c_k (level - centre)^k, lowest first, with the degree and the largest residual.

    The degree rises from MIN_DEGREE until the largest residual is under TOLERANCE, or stops at MAX_DEGREE.
    The levels are scaled onto -1 to 1 for the fit, and a basis that is still ill-conditioned there fails."""
    levels, offsets = _finite_levels(levels, offsets, "offset against input level")
    if len(levels) < 2 * (MAX_DEGREE + 1):
        raise BenchError(f"{len(levels)} input levels for a polynomial of up to degree {MAX_DEGREE}: "
                         f"at least {2 * (MAX_DEGREE + 1)} are needed")
    y = levels - centre
    span = np.max(np.abs(y))
    basis = np.vander(y / span, MAX_DEGREE + 1, increasing=True)
    condition = np.linalg.cond(basis)
    if not condition < CONDITION:
        raise BenchError(f"the input levels {levels[0]:.4g} to {levels[-1]:.4g} V about {centre:.4g} V give a "
                         f"polynomial basis with condition number {condition:.3g} (limit {CONDITION:g})")
    for degree in range(MIN_DEGREE, MAX_DEGREE + 1):
        scaled, *_ = np.linalg.lstsq(basis[:, :degree + 1], offsets, rcond=None)
        residual = float(np.max(np.abs(basis[:, :degree + 1] @ scaled - offsets)))
        if residual <= TOLERANCE:
            break
    coefficients = [float(value / span ** power) for power, value in enumerate(scaled)]
    return coefficients + [0.0] * (MAX_DEGREE - degree), degree, residual


def _finite_levels(levels, values, what):
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.ndim != 1 or levels.shape != values.shape or len(levels) < 3:
        raise BenchError(f"{what}: expected matching columns of at least three points")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values))):
        raise BenchError(f"{what}: a value that is not finite")
    if np.any(np.diff(levels) <= 0):
        raise BenchError(f"{what}: the input levels do not rise")
    return levels, values
