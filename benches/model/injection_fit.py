import itertools
import math

import numpy as np
from scipy.optimize import least_squares

import loop_model
import measure


class ShotError(ValueError):
    pass


# NEUTRAL POINT AND SIDES
# A shot's point is the ring's free-running crossing after the pulse, so an early ring has a
# negative point, and its shift is the delay that the pulse gave the ring.

def straight_zero(points, values):
    try:
        return measure.zero_crossing(points, values)
    except ValueError as error:
        raise ShotError(str(error)) from error


def kinked_zero(results):
    """The neutral point where the shift changes sign. Injection pulls the two sides by different
    shares, so a straight line through the two shots either side of it would miss it. Each side's
    line runs through its shot next to the change and its outermost shot, and the neutral point
    is the mean of where the two lines cross zero."""
    shots = sorted((r for r in results if r["shift"] is not None), key=lambda r: r["point"])
    points = [r["point"] for r in shots]
    shifts = [r["shift"] for r in shots]
    straight = straight_zero(points, shifts)
    change = int(np.searchsorted(points, straight))
    zeros = []
    for near, far in ((change - 1, 0), (change, len(shots) - 1)):
        if near != far and shifts[near] != shifts[far]:
            zeros.append(points[near] - shifts[near] * (points[far] - points[near]) / (shifts[far] - shifts[near]))
    if len(zeros) < 2:
        return straight
    neutral = float(np.mean(zeros))
    return neutral if points[change - 1] <= neutral <= points[change] else straight


def injection_sides(results, neutral, error):
    """{side: (share of the error removed, distance from the neutral point)} from the outermost
    shots either side of the neutral point, each within a quarter of `error` of `error` away, or
    None where a side has no such shot."""
    outer = [r for r in results if r["shift"] is not None and abs(abs(r["point"] - neutral) - error) <= 0.25 * error]
    early = [r for r in outer if r["point"] < neutral]
    late = [r for r in outer if r["point"] > neutral]
    if not early or not late:
        return None
    return {name: (-shot["shift"] / (shot["point"] - neutral), abs(shot["point"] - neutral))
            for name, shot in (("early", min(early, key=lambda r: r["point"])), ("late", max(late, key=lambda r: r["point"])))}


# SATURATING PULL
# The ring model's pulse pulls its phase E (positive ahead of the neutral point) at a rate of
# k w tanh(sin(2E) / 2w) through the pulse's gate, with its own k and w on each side. A small error
# loses the share beta = 1 - exp(-k times the pulse area), as in a pull of sin(2E) / 2, while a pulse
# moves a large error by at most w ln(1 / (1 - beta)). Transistor shots show both: at ff the late
# side removes about 0.9 of an error of 0.03 UI but only 0.04 UI of an error of 0.1 UI.

WIDTH_BOUNDS = (0.02, 20.0)  # rad; 20 rad is a pull of sin(2E) / 2 within 1e-4
AREA_BOUNDS = (0.05, 8.0)    # k times the pulse area, a small-signal share of 0.05 to 0.9997
FIT_STARTS = {"width": (0.08, 0.3), "area_early": (2.5,), "area_late": (1.5,)}
NEUTRAL_REACH_UI = 0.05      # the fitted neutral point within this of the kinked one
SHOTS_REACH_UI = 0.2         # shots farther from the neutral point than this are left out


RK_STEP = 0.05  # step of k times time in the pull's integration, whose linear rate is 1: a miss under 1e-5


def pulse_maps(errors, areas, widths):
    """Errors (rad) after one pulse each, by fourth-order Runge-Kutta in k times time, for arrays
    of errors, pulse areas (k times the area, -ln(1 - beta)) and widths."""
    errors, areas, widths = (np.asarray(value, dtype=float) for value in (errors, areas, widths))
    steps = max(64, math.ceil(float(np.max(areas)) / RK_STEP))
    h = areas / steps
    pull = lambda e: -widths * np.tanh(np.sin(2 * e) / (2 * widths))
    e = errors.copy()
    for _ in range(steps):
        k1 = pull(e)
        k2 = pull(e + 0.5 * h * k1)
        k3 = pull(e + 0.5 * h * k2)
        k4 = pull(e + h * k3)
        e = e + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return e


def pulse_map(error, beta, width):
    """Error (rad) after one pulse of the saturating pull with small-signal share beta and width."""
    if not 0 < beta < 1 or not width > 0 or not abs(error) < 0.5 * math.pi:
        raise ShotError(f"a pulse of beta {beta}, width {width} rad at an error of {error} rad")
    return float(pulse_maps([error], [-math.log(1.0 - beta)], [width])[0])


def saturating_fit(results, period, guess):
    """The neutral point (s, in the shots' points) and each side's (beta, width) of the saturating
    pull, fitted by least squares to the shifts of the shots within SHOTS_REACH_UI of `guess`, with
    a few starts. Each side needs two shots at different errors."""
    omega = 2 * math.pi / period
    shots = [r for r in results if r.get("shift") is not None and abs(r["point"] - guess) <= SHOTS_REACH_UI * period]
    points = np.array([r["point"] for r in shots], dtype=float)
    shifts = np.array([r["shift"] for r in shots], dtype=float)
    if not (np.all(np.isfinite(points)) and np.all(np.isfinite(shifts))):
        raise ShotError("a shot's point or shift is not finite")
    for side, inside in (("early", points < guess), ("late", points > guess)):
        if np.unique(np.round(points[inside] / period, 4)).size < 2:
            raise ShotError(f"{np.count_nonzero(inside)} shots on the {side} side, two at different errors needed")

    def misses(q):
        neutral, area_early, width_early, area_late, width_late = q
        errors = omega * (neutral - points)
        ahead = errors > 0
        after = pulse_maps(errors, np.where(ahead, area_early, area_late), np.where(ahead, width_early, width_late))
        return after - errors + omega * shifts

    reach = NEUTRAL_REACH_UI * period
    low = [guess - reach, AREA_BOUNDS[0], WIDTH_BOUNDS[0], AREA_BOUNDS[0], WIDTH_BOUNDS[0]]
    high = [guess + reach, AREA_BOUNDS[1], WIDTH_BOUNDS[1], AREA_BOUNDS[1], WIDTH_BOUNDS[1]]
    best = None
    for width_early, width_late, area_early, area_late in itertools.product(
            FIT_STARTS["width"], FIT_STARTS["width"], FIT_STARTS["area_early"], FIT_STARTS["area_late"]):
        fitted = least_squares(misses, [guess, area_early, width_early, area_late, width_late], bounds=(low, high))
        if best is None or fitted.cost < best.cost:
            best = fitted
    neutral, area_early, width_early, area_late, width_late = (float(value) for value in best.x)
    return {"neutral": neutral, "early": (1.0 - math.exp(-area_early), width_early),
            "late": (1.0 - math.exp(-area_late), width_late),
            "worst_ui": float(np.max(np.abs(best.fun))) / (2 * math.pi), "shots": len(shots)}


# MODEL PARAMETERS

def model_injection(ends, trim_mid, extra_ps=0.0):
    """The ring model's injection and detector from the measured figures at each temperature end
    ({"cold": figures, "hot": figures}), with the trim code at which the balance was taken. The
    model's offset is the ring's lead at the balance, so it is the measured balance with its sign
    turned. Figures with a width of each side (rad) give the saturating pull."""
    found = {"trim_mid": trim_mid}
    for end in ("cold", "hot"):
        point = ends[end]
        found |= {f"{end}_beta_early": point["model_beta_early"], f"{end}_beta_late": point["model_beta_late"],
                  f"{end}_detector_offset": -(point["balance_ps"] + extra_ps) * 1e-12,
                  f"{end}_trim_step": point["trim_step_ps"] * 1e-12}
        found |= {f"{end}_{name}": point[name] for name in ("width_early", "width_late") if name in point}
    return loop_model.injection_checked(found)
