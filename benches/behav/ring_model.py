import math

import numpy as np
from scipy import optimize

LN2 = math.log(2.0)
MICROSTEPS = 200
FIT_SHOTS = 10
FIT_STARTS = 4
FIT_EVALUATIONS = 200
HARMONIC_PRICE = 0.05  # rad of shift a unit harmonic costs in the fit
GATE_OFF = 1e-9  # gate level below which a pulse moves the phase by nothing that matters
SIDE_WIDTH = 0.05  # wside of the Verilog-A model


# FREQUENCY AND EDGES

def frequency_fit(codes, frequencies, code0, quadratic=True):
    """(f0, kf, k2) of f = f0 + kf (code - code0) + k2 (code - code0)^2, least squares."""
    codes = np.asarray(codes, float) - code0
    frequencies = np.asarray(frequencies, float)
    order = 2 if quadratic else 1
    if codes.shape != frequencies.shape or len(np.unique(codes)) <= order or not np.all(np.isfinite(frequencies)):
        raise ValueError(f"need more than {order} distinct codes with a frequency each")
    k2, kf, f0 = np.polyfit(codes, frequencies, order) if quadratic else (0.0, *np.polyfit(codes, frequencies, 1))
    return float(f0), float(kf), float(k2)


def slope_for_transition(frequency, transition):
    """tanh slope of a ring node whose 20-80 % transition lasts `transition` at `frequency`."""
    angle = math.pi * frequency * transition
    if not 0.0 < angle < 0.5 * math.pi:
        raise ValueError(f"transition {transition:g} s is not below half a period at {frequency:g} Hz")
    return LN2 / math.sin(angle)


def transition_for_slope(frequency, slope):
    if slope <= LN2:
        raise ValueError(f"slope {slope:g} never reaches the 20 % and 80 % levels")
    return math.asin(LN2 / slope) / (math.pi * frequency)


def crossing_bias(slope, crossing):
    """Offset on the sine that puts the crossing of complementary nodes at `crossing` of the swing."""
    if not 0.0 < crossing < 1.0:
        raise ValueError(f"crossing {crossing:g} must lie inside the swing")
    return math.atanh(2.0 * crossing - 1.0) / slope


def edge_time(frequency, slope, crossing=0.5):
    """20-80 % edge of a model node with this slope and crossing level, the same both ways."""
    bias = crossing_bias(slope, crossing)
    upper, lower = LN2 / slope - bias, -LN2 / slope - bias
    if not -1.0 < lower < upper < 1.0:
        raise ValueError(f"slope {slope:g} with crossing {crossing:g} never reaches both levels")
    return (math.asin(upper) - math.asin(lower)) / (2 * math.pi * frequency)


def slope_for_edge(frequency, transition, crossing=0.5):
    """Slope whose node has a 20-80 % edge of `transition` with its crossing at `crossing`."""
    def miss(slope):
        try:
            return edge_time(frequency, slope, crossing) - transition
        except ValueError:
            return 1.0
    low, high = 1.0, 1e3
    if not miss(high) < 0 < miss(low):
        raise ValueError(f"no slope gives a {transition:g} s edge at {frequency:g} Hz")
    return optimize.brentq(miss, low, high, xtol=1e-9)


def gate(vinj, vinjb, width):
    """Injection gate of the model, 0 (off) to 1 (on), from the inj and injb voltages."""
    return 0.5 * (1.0 + np.tanh(0.5 * (np.asarray(vinj, float) - np.asarray(vinjb, float)) / width))


def rectangle(width, points=3):
    """A gate that is on for `width`, centred on t = 0."""
    time = np.linspace(-0.5 * width, 0.5 * width, points)
    return time, np.ones_like(time)


# PHASE THROUGH A PULSE

def error_after(kinj, frequency, time, gating, error, phinj=0.0, late=1.0, loss=0.0, harmonics=(0.0, 0.0, 0.0, 0.0, 0.0, 0.0)):
    """Phase error after the gate waveform, given the error before it.

    The model's phase obeys dtheta/dt = 2 pi f - g(t) k sin(2 (theta - phinj)) / 2, so the
    injection pulls it to the nearer crossing of stage 0 (phinj or phinj + pi). k is kinj where
    the sine is positive (an early ring) and late * kinj where it is negative, and loss takes a
    further g(t) loss off the phase whatever it is (the ring slowing as its supply droops). The
    harmonics (a4, b4, a6, b6, a8, b8) add kinj (a4 sin 4x + b4 cos 4x + ... + b8 cos 8x) to the
    pull, with x = theta - phinj, for a pulse whose pull is not a plain sine of the phase. The error is
    theta less 2 pi f t: a ring whose stage 0 crosses at the ideal time has zero error, and a
    positive error is a ring ahead of the injection (early). The gate is linear between its
    samples. kinj and error broadcast against each other.
    """
    time = np.asarray(time, float)
    gating = np.asarray(gating, float)
    if time.ndim != 1 or time.shape != gating.shape or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly and match the gate samples")
    if not np.all(np.isfinite(gating)):
        raise ValueError("gate samples must be finite")
    omega = 2 * math.pi * frequency
    kinj = np.asarray(kinj, float)
    error = np.asarray(error, float)
    a4, b4, a6, b6, a8, b8 = harmonics

    # The phase moves only while the gate is on, so the span where it is off is left out.
    on = np.flatnonzero(gating > GATE_OFF)
    if on.size == 0:
        return error + 0.0 * kinj
    first, last = max(on[0] - 1, 0), min(on[-1] + 1, len(time) - 1)
    time, gating = time[first:last + 1], gating[first:last + 1]

    # RK4 in the error itself, which stays small, on a uniform grid
    step = (time[-1] - time[0]) / MICROSTEPS
    start = time[0] + step * np.arange(MICROSTEPS)
    g0, g1, g2 = (np.interp(start + step * k, time, gating) for k in (0.0, 0.5, 1.0))

    def rate(g, t, e):
        x = omega * t + e - phinj
        side = np.sin(2.0 * x)
        strength = kinj * (0.5 * (1.0 + late) + 0.5 * (1.0 - late) * np.tanh(side / SIDE_WIDTH))
        shape = a4 * np.sin(4.0 * x) + b4 * np.cos(4.0 * x) + a6 * np.sin(6.0 * x) + b6 * np.cos(6.0 * x) + a8 * np.sin(8.0 * x) + b8 * np.cos(8.0 * x)
        return -g * (strength * 0.5 * side + kinj * shape + loss)

    for t, a, b, c in zip(start, g0, g1, g2):
        r1 = rate(a, t, error)
        r2 = rate(b, t + 0.5 * step, error + 0.5 * step * r1)
        r3 = rate(b, t + 0.5 * step, error + 0.5 * step * r2)
        r4 = rate(c, t + step, error + step * r3)
        error = error + step * (r1 + 2 * r2 + 2 * r3 + r4) / 6
    return error


def lock_point(kinj, frequency, time, gating, phinj=0.0):
    """(e*, beta): the stable fixed point of one pulse nearest zero error, and 1 - F'(e*).

    One pulse maps the error e to F(e). With no frequency error the ring locks at the stable
    fixed point e* of F, and beta is the fraction of a small error about e* that one pulse
    removes. With sin(2 x) / 2 taken as x the error obeys a linear equation, so
    1 - beta = exp(-kinj * integral of g dt) for any gate shape and frequency, which is
    exp(-kinj tw) for a rectangle of width tw. The sine lowers beta a little once the phase
    moves by a few tenths of a radian during the pulse (about 0.59 against 0.60 at 4 GHz and
    20 ps). kinj may be an array, and the results then have its shape.
    """
    scalar = np.ndim(kinj) == 0
    kinj = np.atleast_1d(np.asarray(kinj, float))
    grid = np.linspace(-0.5 * math.pi, 0.5 * math.pi, 121)[:, None]
    shift = error_after(kinj[None, :], frequency, time, gating, grid, phinj) - grid
    falling = (shift[:-1] > 0) & (shift[1:] <= 0)
    if not np.all(falling.any(axis=0)):
        raise ValueError("a pulse of this strength has no stable lock point")
    distance = np.where(falling, np.abs(grid[:-1] + grid[1:]), np.inf)
    index = np.argmin(distance, axis=0)
    low, high = grid[index, 0], grid[index + 1, 0]

    # Newton inside the bracket, falling back to bisection
    point = 0.5 * (low + high)
    delta = 1e-6
    for _ in range(40):
        pair = error_after(kinj, frequency, time, gating, np.stack([point - delta, point + delta]), phinj)
        value = 0.5 * (pair[0] + pair[1]) - point
        slope = (pair[1] - pair[0]) / (2 * delta) - 1.0
        high = np.where(value < 0, point, high)
        low = np.where(value >= 0, point, low)
        newton = point - value / np.where(slope < 0, slope, -1.0)
        point = np.where((newton > low) & (newton < high), newton, 0.5 * (low + high))
        if np.all(np.abs(value) < 1e-12):
            break
    beta = -slope
    if scalar:
        return float(point[0]), float(beta[0])
    return point, beta


def strength(kinj, frequency, time, gating, phinj=0.0):
    """beta, the fraction of a small phase error about the lock point that one pulse removes."""
    return lock_point(kinj, frequency, time, gating, phinj)[1]


# FIT

def kinj_for_strength(beta, frequency, time, gating, phinj=0.0):
    """kinj that gives the measured beta with the measured gate waveform."""
    if not 0.0 < beta < 1.0:
        raise ValueError(f"beta {beta:g} must lie between 0 and 1")
    width = float(np.trapezoid(gating, time))
    if width <= 0:
        raise ValueError("the gate is never on")

    # bracket around the linear estimate, then narrow the bracket
    candidates = -math.log(1.0 - beta) / width * np.geomspace(0.25, 4.0, 9)
    for _ in range(4):
        achieved = strength(candidates, frequency, time, gating, phinj)
        if not achieved[0] <= beta <= achieved[-1]:
            raise ValueError(f"no injection strength reaches beta = {beta:g}")
        k = int(np.clip(np.searchsorted(achieved, beta), 1, len(candidates) - 1))
        low, high = candidates[k - 1], candidates[k]
        candidates = np.linspace(low, high, 17)
    return 0.5 * (low + high)


# BOTH SIDES OF THE INJECTION

def sides(errors, shifts):
    """(beta early, beta late, neutral error) from three single injections.

    The errors rise strictly, the first and last lie on either side of the neutral point, and the
    shift is taken as linear in the error on each side of it. The middle shot joins the outer
    shot on its own side (a positive shift, the pulse moving the ring on, marks the late side).
    """
    errors = np.asarray(errors, float)
    shifts = np.asarray(shifts, float)
    if errors.shape != (3,) or shifts.shape != (3,) or not np.all(np.isfinite(shifts)):
        raise ValueError("three injections with a finite shift each are needed")
    if not np.all(np.diff(errors) > 0):
        raise ValueError("the errors must rise strictly")
    if not shifts[0] > 0 > shifts[2]:
        raise ValueError(f"shifts {shifts} do not change sign across the neutral point")
    pair = (0, 1) if shifts[1] > 0 else (1, 2)
    slope = (shifts[pair[1]] - shifts[pair[0]]) / (errors[pair[1]] - errors[pair[0]])
    if slope >= 0:
        raise ValueError("the shift does not fall with the error")
    neutral = errors[1] - shifts[1] / slope
    late = -shifts[0] / (errors[0] - neutral)
    early = -shifts[2] / (errors[2] - neutral)
    return float(early), float(late), float(neutral)


def shifts(model, frequency, time, gating, errors):
    """Phase shift of one pulse for each error, with model = (kinj, late, phinj, loss, a4, b4, a6, b6, a8, b8);
    the six harmonics may be left out."""
    kinj, late, phinj, loss, *harmonics = model
    errors = np.asarray(errors, float)
    harmonics = tuple(harmonics) or (0.0,) * 6
    return error_after(kinj, frequency, time, gating, errors, phinj, late, loss, harmonics) - errors


def weak_pull(frequency, time, gating, errors, measured):
    """(kinj, phinj, loss) of the pull whose shifts, taken as linear in the pull, best give the measured ones.

    A weak pulse shifts the phase by -integral of g(t) F(omega t + e) dt, which is linear in the
    harmonics of F. The harmonics above the first are fitted with a small price and then left out."""
    omega = 2 * math.pi * frequency
    columns = [np.full_like(errors, -np.trapezoid(gating, time))]
    for order in (2, 4, 6, 8):
        weight = np.trapezoid(gating * np.exp(1j * order * omega * time), time) * np.exp(1j * order * errors)
        columns += [-weight.imag, -weight.real]
    matrix = np.array(columns).T
    price = np.diag([0.0] * 3 + [HARMONIC_PRICE * np.linalg.norm(matrix[:, 1:3]) / 3] * 6)
    values = np.linalg.lstsq(np.vstack([matrix, price]), np.concatenate([measured, np.zeros(9)]), rcond=None)[0]
    loss, sine, cosine = values[:3]
    return 2 * math.hypot(sine, cosine), -0.5 * math.atan2(cosine, sine), loss


def stable_points(curve):
    """Count of errors on a grid where the shift falls through zero (a lock point of the pulse)."""
    curve = np.asarray(curve, float)
    return int(np.count_nonzero((curve[:-1] > 0) & (curve[1:] <= 0)))


def fit_injection(frequency, time, gating, errors, measured, tolerance=0.03):
    """(kinj, late, phinj, loss, a4, b4, a6, b6, a8, b8) whose pulse gives the measured shifts at the measured errors.

    The pull is a sine of twice the phase (late = 1) with three further harmonics and a loss, since the
    transistor pulse pulls hardest close to its neutral point and changes sign again well inside a
    quarter period on its late side. Its nine values need ten or more injections, spread over half a
    ring period. Only a fit whose pulse has a single lock point in half a period is kept.
    """
    errors = np.asarray(errors, float)
    measured = np.asarray(measured, float)
    if errors.ndim != 1 or errors.size < FIT_SHOTS or errors.shape != measured.shape or not np.all(np.isfinite(measured)):
        raise ValueError(f"{FIT_SHOTS} or more injections with a finite shift each are needed")
    width = float(np.trapezoid(gating, time))
    if width <= 0:
        raise ValueError("the gate is never on")

    def model(values):
        return (float(values[0]), 1.0, float(values[1]), float(values[2]), *(float(value) for value in values[3:]))

    def evaluate(values):
        columns = [values[:, k:k + 1] for k in range(9)]
        kinj, phinj, loss, harmonics = columns[0], columns[1], columns[2], columns[3:]
        return error_after(kinj, frequency, time, gating, errors[None, :], phinj, 1.0, loss, harmonics) - errors

    # The harmonics pay a small price, so that the pull stays smooth between the shots.
    def residual(values):
        return np.concatenate([evaluate(values[None, :])[0] - measured, HARMONIC_PRICE * values[3:]])

    def jacobian(values):
        steps = 1e-6 * np.maximum(np.abs(values), scale)
        moved = evaluate(values[None, :] + np.diag(steps))
        shots = ((moved - evaluate(values[None, :])) / steps[:, None]).T
        return np.vstack([shots, np.hstack([np.zeros((6, 3)), HARMONIC_PRICE * np.eye(6)])])

    # The first start is the pull of a weak pulse, a linear fit, and it is taken at once if it reaches
    # the shifts well. Starts from a grid of neutral points follow only where it does not.
    kinj = 2.0 / width  # removes most of a small error
    scale = np.array([kinj, 0.1, 0.1 * kinj] + [0.1] * 6)
    grid = np.linspace(-0.5 * math.pi, 0.5 * math.pi, 361)
    starts = [np.array([*weak_pull(frequency, time, gating, errors, measured), 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])]
    starts += [np.array([kinj, neutral, 0.1 * kinj] + [0.0] * 6)
               for neutral in np.linspace(-0.5 * math.pi, 0.5 * math.pi, FIT_STARTS, endpoint=False)]
    best = None
    for guess in starts:
        found = optimize.least_squares(residual, guess, jac=jacobian, x_scale=scale, max_nfev=FIT_EVALUATIONS,
                                       bounds=([0.0, -math.pi, -np.inf] + [-2] * 6, [np.inf, math.pi, np.inf] + [2] * 6))
        if found.status < 0:
            continue
        if stable_points(shifts(model(found.x), frequency, time, gating, grid)) != 1:
            continue
        if best is None or found.cost < best.cost:
            best = found
        if np.max(np.abs(best.fun[:errors.size])) < 0.5 * tolerance:
            break

    # A fit that stops on its evaluation count is kept if it reaches the shifts.
    if best is None:
        raise ValueError("no fit gives a pulse with a single lock point in half a period")
    miss = float(np.max(np.abs(best.fun[:errors.size])))
    if miss > tolerance:
        raise ValueError(f"the model does not reach the measured shifts (worst miss {miss:.3g} rad)")
    return model(best.x)
