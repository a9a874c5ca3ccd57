import itertools
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "model"))
import ftl_linear  # noqa: E402

PACKAGE = ROOT / "rtl" / "beaclk_pkg.sv"
F_REF = 250e6

# Figures that the range is derived from: the model bench's phase spreads at the detector in
# tracking (gap and ordinary decisions of one run), the largest fine LSB of the osc bench, both
# sides of the injection, the trim's balance step a code, and the fine slew of the temperature
# ramp in the heavy bands.
SPREADS_PS = ((2.2, 1.8), (2.6, 2.1))
FINE_LSB = 0.00222
OUTPUTS_HZ = (3.5e9, 4.5e9)
BETAS = (0.24, 0.28, 0.4, 0.6, 0.81, 0.95)
TRIM_STEPS_PS = (0.31, 0.67, 1.05)
RAMP_LSB_PER_US = 0.26
BANDWIDTH_LIMIT_HZ = 2e6
MARGIN_LIMIT_DEG = 50.0


def package_value(name, text=None):
    match = re.search(rf"{name}\s*=\s*4'd(\d+);", text if text is not None else PACKAGE.read_text())
    if not match:
        raise ValueError(f"no {name} in the package")
    return int(match[1])


def tracking_step(k, period, heavy=False):
    """Step of a stepping gap decision in the last gear, LSB, as the integrator sets it."""
    return 2.0 ** -max(k - (3 if period == 4 else 5) - int(heavy), 0)


def worst_loop(k, every_gap):
    """Largest unity-gain frequency (Hz) and smallest margin (deg) over the figures, in the light
    bands (the heavy ones halve the LSB and double the step). On pairs the trim runs; on every gap
    decision at half the step the trim is at a rail and does not."""
    bandwidth, margin = 0.0, 180.0
    for period, (gap_ps, ordinary_ps), f_out, beta, trim_ps in itertools.product(
            (4, 16), SPREADS_PS, OUTPUTS_HZ, BETAS, TRIM_STEPS_PS):
        omega = 2 * math.pi * f_out
        step = tracking_step(k, period)
        try:
            if every_gap:
                found = ftl_linear.gap_margins(ftl_linear.spread_gain(gap_ps * 1e-12 * omega), 0.0, step,
                                               FINE_LSB * f_out, beta, period, 0.0)
            else:
                loop = ftl_linear.gap_tracking(gap_ps * 1e-12 * omega, ordinary_ps * 1e-12 * omega, step,
                                               FINE_LSB * f_out, (beta,), period, 0.5 * trim_ps * 1e-12 * omega)
                found = (loop["bandwidth_hz"], loop["margin_deg"])
        except ftl_linear.LoopError:
            return math.inf, -math.inf
        bandwidth, margin = max(bandwidth, found[0]), min(margin, found[1])
    return bandwidth, margin


def holds(k):
    return all(bandwidth <= BANDWIDTH_LIMIT_HZ and margin >= MARGIN_LIMIT_DEG
               for bandwidth, margin in (worst_loop(k, False), worst_loop(k, True)))


def heavy_slew(k):
    """Fine LSB a microsecond in the heavy bands, with half the gap decisions stepping at M = 16."""
    return 0.5 * tracking_step(k, 16, heavy=True) * F_REF / 16 / 1e6


def test_register_range_holds_the_loop_and_the_ramp():
    low, high = package_value("GAIN_LOW"), package_value("GAIN_HIGH")
    assert package_value("GAIN_RESET") in range(low, high + 1)
    for k in range(low, high + 1):
        assert holds(k), k
        assert heavy_slew(k) >= RAMP_LSB_PER_US
    assert not holds(low - 1)
    assert heavy_slew(high + 1) < RAMP_LSB_PER_US


def test_known_answers_of_the_derivation():
    # k = 9 on pairs, worst of the figures: the model bench's own runs read 0.151 to 0.211 MHz
    bandwidth, margin = worst_loop(9, False)
    assert bandwidth == pytest.approx(0.250e6, rel=0.02)
    assert margin == pytest.approx(81.8, abs=0.5)
    assert worst_loop(8, True)[0] == pytest.approx(2.15e6, rel=0.02)
    assert heavy_slew(10) == pytest.approx(0.488, rel=1e-3)
    assert heavy_slew(11) == pytest.approx(0.244, rel=1e-3)


def test_missing_or_garbled_package_value_fails():
    with pytest.raises(ValueError):
        package_value("GAIN_LOW", "localparam int GAIN_LOW = 9;")
    with pytest.raises(ValueError):
        package_value("GAIN_NOWHERE")
