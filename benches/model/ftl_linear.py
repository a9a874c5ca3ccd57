import math

import numpy as np

F_REF = 250e6
BAND = (1e4, 125e6)

# DETECTOR

def wrapped(phase):
    """Phase at the injection instant less the nearest lock point (a multiple of pi)."""
    phase = np.asarray(phase, float)
    return phase - math.pi * np.round(phase / math.pi)


class LoopError(ValueError):
    pass


# TRACKING ON GAP DECISIONS
# The FTL steps once every M cycles at most, on a gap decision that differs from the ordinary
# decision before it, so its mean step is half the difference of the two decisions' means. The
# gap decision reads the ring's drift over the free period, 2 pi K T a fine LSB, on top of what
# the ordinary one reads. Both read the locked phase that the trim has not yet followed, which a
# frequency error moves by (1 - beta) / beta of the drift, and that cancels in the pair as far as
# the two decisions' gains agree.

def drift_per_lsb(hz_per_lsb):
    """Ring phase (rad) gained over one free reference period for a fine LSB."""
    return 2 * math.pi * hz_per_lsb / F_REF


def gap_response(frequency, gap_gain, ordinary_gain, step_lsb, hz_per_lsb, beta, period, trim_gain):
    """Open-loop response of the tracking loop at `frequency` (Hz).

    gap_gain and ordinary_gain are the two decisions' gains in decisions per rad, step_lsb the
    integrator's step per stepping gap decision, period the skip period M, and trim_gain the trim
    loop's open-loop gain per reference cycle (rad of strobe for a rad of error)."""
    if not 0 < beta < 1:
        raise LoopError(f"beta {beta:g} must lie between 0 and 1")
    if gap_gain <= 0 or ordinary_gain < 0 or step_lsb <= 0 or hz_per_lsb <= 0 or trim_gain < 0 or period < 2:
        raise LoopError("the loop gains must be positive and the skip period at least 2")
    z = np.exp(2j * np.pi * np.asarray(frequency, float) / F_REF)
    tracking = 0.5 * gap_gain * step_lsb * drift_per_lsb(hz_per_lsb) / (z ** period - 1)
    residue = (1 - beta) / beta / (1 + trim_gain / (z - 1))
    return tracking * (1 + (1 - ordinary_gain / gap_gain) * residue)


def response_margins(frequency, response):
    """(unity-gain frequency in Hz, phase margin in degrees) from a sampled open-loop response
    that starts above unity gain."""
    gain = np.abs(response)
    if gain[0] <= 1:
        raise LoopError("the open loop is below unity gain at its lowest frequency")
    below = np.flatnonzero(gain < 1)
    if not below.size:
        raise LoopError("the open loop has no unity-gain crossing")
    k = below[0]
    share = math.log(gain[k - 1]) / (math.log(gain[k - 1]) - math.log(gain[k]))
    crossing = math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    angle = np.unwrap(np.angle(response))
    phase = angle[k - 1] + share * (angle[k] - angle[k - 1])
    return crossing, float(math.degrees(phase) + 180.0)


def gap_margins(gap_gain, ordinary_gain, step_lsb, hz_per_lsb, beta, period, trim_gain):
    frequency = np.geomspace(1e3, 0.5 * F_REF / period, 20000)
    return response_margins(frequency, gap_response(frequency, gap_gain, ordinary_gain, step_lsb, hz_per_lsb, beta,
                                                    period, trim_gain))


def spread_gain(spread):
    """Decisions per radian of a bang-bang detector whose input has a Gaussian spread (rad)."""
    if not np.isfinite(spread) or spread <= 0:
        raise LoopError("the phase at the detector has no spread")
    return math.sqrt(2 / math.pi) / spread


def gap_tracking(gap_spread, ordinary_spread, step_lsb, hz_per_lsb, betas, period, trim_step_rad):
    """Worst unity-gain frequency and phase margin over the injection's two sides, with each
    decision's gain from its phase spread (rad) against the strobe, and the trim's gain from the
    ordinary decisions, M - 2 of every M, each moving the strobe by trim_step_rad."""
    gap, ordinary = spread_gain(gap_spread), spread_gain(ordinary_spread)
    trim_gain = ordinary * trim_step_rad * (period - 2) / period
    results = [gap_margins(gap, ordinary, step_lsb, hz_per_lsb, beta, period, trim_gain) for beta in betas]
    return {"bandwidth_hz": max(result[0] for result in results), "margin_deg": min(result[1] for result in results),
            "gap_gain": gap, "ordinary_gain": ordinary, "trim_gain": trim_gain}


def closed_loop(frequency, gap_gain, ordinary_gain, step_lsb, hz_per_lsb, beta, period, trim_gain):
    """|L / (1 + L)| of the tracking loop, the share of the decisions' own noise that it passes on."""
    loop = gap_response(frequency, gap_gain, ordinary_gain, step_lsb, hz_per_lsb, beta, period, trim_gain)
    return np.abs(loop / (1 + loop))


# WANDER

def integrated_rms(samples, rate=F_REF, band=BAND, reach=4.0):
    """rms of a series sampled at `rate` within `band`, from its periodogram.

    A record too short to resolve the band's lowest frequency, by at most `reach` times, gets the
    part below its lowest counted bin from the mean density of its four lowest bins, rising as
    1/f towards band[0]. The tracking loop leaves a spectrum that falls there, so this adds more
    than the record would have shown.
    """
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise LoopError("the series must be finite and one-dimensional")
    if len(samples) * band[0] * reach < rate:
        raise LoopError(f"{len(samples)} samples do not resolve {band[0]:g} Hz")
    # A straight line is taken out first, since the window would spread a drift into the band.
    index = np.arange(len(samples))
    detrended = samples - np.polyval(np.polyfit(index, samples, 1), index)
    window = np.hanning(len(samples))
    spectrum = np.fft.rfft(detrended * window)
    frequency = np.fft.rfftfreq(len(samples), 1 / rate)
    density = 2 * np.abs(spectrum) ** 2 / (rate * np.sum(window ** 2))
    density[0] /= 2
    if len(samples) % 2 == 0:
        density[-1] /= 2
    step = rate / len(samples)
    inside = (frequency >= max(band[0], step)) & (frequency <= band[1])
    power = np.sum(density[inside]) * step

    # BELOW THE RECORD
    # The lowest counted bin stands for the half bin below it, so the extension starts there.
    lowest = frequency[inside][0] - step / 2
    if lowest > band[0]:
        power += np.mean(density[inside][:4]) * lowest * math.log(lowest / band[0])
    return math.sqrt(power)
