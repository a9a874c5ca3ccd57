import math

import numpy as np

import loop_model
import measure
import ring_fit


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


def model_betas(sides, frequency):
    """The model's small-signal beta of each side, from the share that one pulse removed at its
    distance from the neutral point, on a ring at `frequency`. The model counts phase as a lead."""
    omega = 2 * math.pi * frequency
    found = {}
    for side, (share, distance) in sides.items():
        sign = 1 if side == "early" else -1
        found[side] = ring_fit.small_signal_beta(sign * omega * distance, -sign * omega * distance * share)
    return found


# MODEL PARAMETERS

def model_injection(ends, trim_mid, extra_ps=0.0):
    """The ring model's injection and detector from the measured figures at each temperature end
    ({"cold": figures, "hot": figures}), with the trim code at which the balance was taken. The
    model's offset is the ring's lead at the balance, so it is the measured balance with its sign
    turned."""
    found = {"trim_mid": trim_mid}
    for end in ("cold", "hot"):
        point = ends[end]
        found |= {f"{end}_beta_early": point["model_beta_early"], f"{end}_beta_late": point["model_beta_late"],
                  f"{end}_detector_offset": -(point["balance_ps"] + extra_ps) * 1e-12,
                  f"{end}_trim_step": point["trim_step_ps"] * 1e-12}
    return loop_model.injection_checked(found)
