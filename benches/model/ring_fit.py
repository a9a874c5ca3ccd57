import numpy as np

F_REF = 250e6
TEMPERATURES = (-40.0, 125.0)
BAND_BITS = 5
FINE_CENTRE = 64

# The period is linear in the switched capacitance, so one band per bit at fine 64 gives the
# weight of each band bit, and the fine ends at the lightest and heaviest band give the fine
# slope and its growth with load.
BAND_POINTS = [(band, FINE_CENTRE) for band in (0, 1, 2, 4, 8, 16, 31)]
FINE_POINTS = [(band, fine) for band in (0, 31) for fine in (0, 127)]
SWEEP_POINTS = BAND_POINTS + FINE_POINTS
PERIOD_TERMS = ("p0", "b0", "b1", "b2", "b3", "b4", "u1", "x1", "u2", "x2")


class FitError(ValueError):
    pass


# RING PERIOD

def band_load(weights, band):
    return sum(weights[f"b{bit}"] for bit in range(BAND_BITS) if band >> bit & 1)


def period(fit, band, fine):
    """Free-running period (s) of one temperature end's fit at a band and a real fine code."""
    load = band_load(fit, band)
    step = np.asarray(fine, float) - FINE_CENTRE
    return (fit["p0"] + load + (fit["u1"] + fit["x1"] * load) * step
            + (fit["u2"] + fit["x2"] * load) * step ** 2)


def fit_periods(frequencies):
    """The period terms of one temperature end from {(band, fine): Hz} over SWEEP_POINTS.

    Also returns the largest misfit of the band points as a share of their period.
    """
    missing = [point for point in SWEEP_POINTS if point not in frequencies]
    if missing:
        raise FitError(f"no frequency for band and fine {missing}")
    periods = {point: 1.0 / frequencies[point] for point in SWEEP_POINTS}
    if not all(np.isfinite(value) and value > 0 for value in periods.values()):
        raise FitError(f"unusable frequencies {frequencies}")

    # BAND BITS AT FINE 64
    rows = [[1.0] + [float(band >> bit & 1) for bit in range(BAND_BITS)] for band, _ in BAND_POINTS]
    target = np.array([periods[point] for point in BAND_POINTS])
    solution, *_ = np.linalg.lstsq(np.array(rows), target, rcond=None)
    fit = {"p0": solution[0]} | {f"b{bit}": solution[bit + 1] for bit in range(BAND_BITS)}
    misfit = float(np.max(np.abs(np.array(rows) @ solution / target - 1)))

    # FINE CURVE AT BOTH ENDS OF THE LOAD
    def curve(band):
        steps = np.array([0.0 - FINE_CENTRE, 127.0 - FINE_CENTRE])
        rise = np.array([periods[band, 0], periods[band, 127]]) - (fit["p0"] + band_load(fit, band))
        return np.linalg.solve(np.column_stack([steps, steps ** 2]), rise)

    light, heavy = curve(0), curve(31)
    load = band_load(fit, 31)
    if load <= 0:
        raise FitError(f"the band bits add no period: {fit}")
    fit |= {"u1": light[0], "u2": light[1], "x1": (heavy[0] - light[0]) / load, "x2": (heavy[1] - light[1]) / load}
    return fit, misfit


def at_temperature(fits, temperature):
    """Period terms interpolated in temperature between the two ends."""
    share = (temperature - TEMPERATURES[0]) / (TEMPERATURES[1] - TEMPERATURES[0])
    cold, hot = fits
    return {term: cold[term] + share * (hot[term] - cold[term]) for term in PERIOD_TERMS}


def operating_code(fit, target):
    """(band, real fine code, Hz per LSB there) that put the ring on `target` Hz.

    The band is the one whose fine range holds the target nearest its centre.
    """
    grid = np.linspace(0, 127, 12701)
    best = None
    for band in range(2 ** BAND_BITS):
        frequency = 1.0 / period(fit, band, grid)
        index = int(np.argmin(np.abs(frequency - target)))
        if abs(frequency[index] / target - 1) > 1e-4:
            continue
        if best is None or abs(grid[index] - FINE_CENTRE) < abs(best[1] - FINE_CENTRE):
            best = (band, float(grid[index]))
    if best is None:
        raise FitError(f"no band reaches {target / 1e9:.4g} GHz")
    band, code = best
    slope = (1.0 / period(fit, band, code + 0.5) - 1.0 / period(fit, band, code - 0.5))
    return band, code, float(slope)


def model_parameters(fits):
    """The ring's instance parameters of the loop model, cold and hot ends."""
    names = {}
    for end, fit in zip(("cold", "hot"), fits):
        names |= {f"{end}_{term}": fit[term] for term in PERIOD_TERMS}
    names |= {"cold_temp": TEMPERATURES[0], "hot_temp": TEMPERATURES[1]}
    return names


# INJECTION

def local_period_terms(f0, kf, k2, code):
    """Period terms of one band, band bits left at zero, whose period and its first two derivatives
    at `code` are those of the frequency curve f0 + kf (c - 64) + k2 (c - 64)^2."""
    step = code - FINE_CENTRE
    frequency = f0 + kf * step + k2 * step ** 2
    slope = kf + 2 * k2 * step
    if not frequency > 0:
        raise FitError(f"the frequency curve gives {frequency:.4g} Hz at code {code}")
    value = 1 / frequency
    first = -slope / frequency ** 2
    half_second = (2 * slope ** 2 / frequency ** 3 - 2 * k2 / frequency ** 2) / 2
    terms = {term: 0.0 for term in PERIOD_TERMS}
    terms |= {"p0": value - first * step + half_second * step ** 2, "u1": first - 2 * half_second * step,
              "u2": half_second}
    return terms
