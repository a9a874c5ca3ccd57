`include "constants.vams"
`include "disciplines.vams"

// Logic bit as a level from 0 to 1
`define BIT(node) (0.5 * (1.0 + tanh((V(node) - vmid) / wlogic)))

// Smooth step from 0 to 1, clipped so that its derivative stays finite
`define STEP(x) (0.5 * (1.0 + tanh(max(-30.0, min(30.0, x)))))

// Ring period at one temperature end, linear in the switched capacitance
`define PERIOD(p0, b0, b1, b2, b3, b4, u1, x1, u2, x2) \
    ((p0) + (b0) * band0_on + (b1) * band1_on + (b2) * band2_on + (b3) * band3_on + (b4) * band4_on \
     + ((u1) + (x1) * ((b0) * band0_on + (b1) * band1_on + (b2) * band2_on + (b3) * band3_on + (b4) * band4_on)) * fine_step \
     + ((u2) + (x2) * ((b0) * band0_on + (b1) * band1_on + (b2) * band2_on + (b3) * band3_on + (b4) * band4_on)) * fine_step * fine_step)

module ilo_model(clk_div, clk_mod, d_main, d_pol, phase, clean, inj_en, temp, noise,
                 band0, band1, band2, band3, band4, fine0, fine1, fine2, fine3, fine4, fine5, fine6,
                 trim0, trim1, trim2, trim3, trim4, trim5, vdd, vss);

inout clk_div, clk_mod, d_main, d_pol, phase, clean;
input inj_en, temp, noise, band0, band1, band2, band3, band4;
input fine0, fine1, fine2, fine3, fine4, fine5, fine6, trim0, trim1, trim2, trim3, trim4, trim5, vdd, vss;
electrical clk_div, clk_mod, d_main, d_pol, phase, clean, inj_en, temp, noise;
electrical band0, band1, band2, band3, band4, fine0, fine1, fine2, fine3, fine4, fine5, fine6, vdd, vss;
electrical trim0, trim1, trim2, trim3, trim4, trim5;
electrical hold_main, hold_pol;

// FRAME
parameter real fref = 250e6 from (0:inf);
parameter integer ndiv = 16 from [1:inf);
parameter real tinject = 0;                  // s, centre of one injection pulse

// PERIOD AT THE COLD END (s)
parameter real cold_temp = -40;
parameter real cold_p0 = 250e-12;
parameter real cold_b0 = 0;
parameter real cold_b1 = 0;
parameter real cold_b2 = 0;
parameter real cold_b3 = 0;
parameter real cold_b4 = 0;
parameter real cold_u1 = 0;                  // per fine LSB from 64
parameter real cold_x1 = 0;                  // per fine LSB and second of band
parameter real cold_u2 = 0;
parameter real cold_x2 = 0;

// PERIOD AT THE HOT END (s)
parameter real hot_temp = 125;
parameter real hot_p0 = 250e-12;
parameter real hot_b0 = 0;
parameter real hot_b1 = 0;
parameter real hot_b2 = 0;
parameter real hot_b3 = 0;
parameter real hot_b4 = 0;
parameter real hot_u1 = 0;
parameter real hot_x1 = 0;
parameter real hot_u2 = 0;
parameter real hot_x2 = 0;

// INJECTION AT EACH TEMPERATURE END
parameter real cold_beta_early = 0 from [0:1);   // share of a small error removed, ring ahead
parameter real cold_beta_late = 0 from [0:1);    // same, ring behind
parameter real hot_beta_early = 0 from [0:1);
parameter real hot_beta_late = 0 from [0:1);
// The pull of a pulse is linear in a small error and saturates for a large one: a pulse moves the
// phase by at most the side's width times -ln(1 - beta). A large width gives a pull of sin(2 phase) / 2.
parameter real cold_width_early = 1e3 from (0:inf);  // rad
parameter real cold_width_late = 1e3 from (0:inf);
parameter real hot_width_early = 1e3 from (0:inf);
parameter real hot_width_late = 1e3 from (0:inf);
parameter real pulse_flat = 10e-12 from (0:inf);  // s, gate fully on
parameter real pulse_rise = 2e-12 from (0:inf);  // s, each edge of the gate
parameter real side_width = 0.01 from (0:inf);    // rad, blend between the two sides

// DETECTOR
parameter real strobe_lead = 40e-12;         // s, strobe opening before the pulse centre
parameter real strobe_width = 28e-12 from (0:inf);
parameter real strobe_edge = 3e-12 from (0:inf);
parameter real cold_detector_offset = 0;     // s, ring lead at the balance point, trim code trim_mid
parameter real hot_detector_offset = 0;
parameter real cold_trim_step = 0 from [0:inf);   // s, balance moved later by one trim code
parameter real hot_trim_step = 0 from [0:inf);
parameter integer trim_mid = 32;
parameter real detector_width = 1e-4 from (0:inf);  // rad
parameter real hold_time = 4e-12 from (0:inf);
parameter real hold_scale = 1e-3 from (0:inf);

// CLOCKS
parameter real divider_delay = 60e-12;       // s, ring crossing to clk_div edge
parameter real clock_edge = 20e-12 from (0:inf);   // s, 20-80 % of clk_div and clk_mod
parameter real rout = 1e3 from (0:inf);
parameter real wlogic = 20e-3 from (0:inf);

// START AND TIME STEP
parameter real phase0 = 0;                   // rad, ring phase at t = 0
parameter real max_step = 100e-12 from (0:inf);
parameter real pulse_step = 2e-12 from (0:inf);
parameter real strobe_step = 2e-12 from (0:inf);
parameter real cphase = 1e-9 from (0:inf);

real vmid, vswing, band0_on, band1_on, band2_on, band3_on, band4_on, code, fine_step, trim;
real cold, hot, share, period, omega_frame, theta, gate, k_early, k_late, side, rate;
real side_clean, rate_clean, pulse_area, since, ahead, to_pulse, strobe_at;
real beta_early, beta_late, width_early, width_late, width, width_clean, detector_offset, trim_step;
real early_offset, target_main, target_pol, window, slope_div, slope_mod, div_angle, step;

analog begin
    vmid = V(vss) + 0.5 * V(vdd, vss);
    vswing = max(V(vdd, vss), 0.1);

    // CODES
    band0_on = `BIT(band0);
    band1_on = `BIT(band1);
    band2_on = `BIT(band2);
    band3_on = `BIT(band3);
    band4_on = `BIT(band4);
    code = `BIT(fine0) + 2 * `BIT(fine1) + 4 * `BIT(fine2) + 8 * `BIT(fine3)
         + 16 * `BIT(fine4) + 32 * `BIT(fine5) + 64 * `BIT(fine6);
    fine_step = code - 64;
    trim = `BIT(trim0) + 2 * `BIT(trim1) + 4 * `BIT(trim2) + 8 * `BIT(trim3) + 16 * `BIT(trim4) + 32 * `BIT(trim5);

    // FREE-RUNNING PERIOD AND INJECTION, LINEAR IN TEMPERATURE
    cold = `PERIOD(cold_p0, cold_b0, cold_b1, cold_b2, cold_b3, cold_b4, cold_u1, cold_x1, cold_u2, cold_x2);
    hot = `PERIOD(hot_p0, hot_b0, hot_b1, hot_b2, hot_b3, hot_b4, hot_u1, hot_x1, hot_u2, hot_x2);
    share = (V(temp) - cold_temp) / (hot_temp - cold_temp);
    period = cold + share * (hot - cold);
    beta_early = cold_beta_early + share * (hot_beta_early - cold_beta_early);
    beta_late = cold_beta_late + share * (hot_beta_late - cold_beta_late);
    width_early = cold_width_early + share * (hot_width_early - cold_width_early);
    width_late = cold_width_late + share * (hot_width_late - cold_width_late);
    detector_offset = cold_detector_offset + share * (hot_detector_offset - cold_detector_offset);
    trim_step = cold_trim_step + share * (hot_trim_step - cold_trim_step);

    // PHASE AGAINST N TIMES THE REFERENCE
    // V(phase) is the ring phase at the injection instant, 0 at the neutral point of a rising
    // crossing of ph0. Injection pulls it to the nearest multiple of pi, with its own strength
    // on each side.
    omega_frame = 2 * `M_PI * ndiv * fref;
    theta = omega_frame * ($abstime - tinject) + V(phase);
    // PULSE AND STROBE
    // Both are drawn from time here rather than from sources, because every corner of a source is a
    // breakpoint that cuts the step tenfold, and two ps edges left a tenth of a ps to climb from.
    pulse_area = pulse_flat + pulse_rise;
    since = $abstime - tinject + 0.5 / fref;
    since = since - floor(since * fref) / fref - 0.5 / fref;   // from the nearest pulse centre
    gate = max(0.0, min(1.0, (0.5 * pulse_flat + pulse_rise - abs(since)) / pulse_rise))
         * 0.5 * (1.0 + tanh((V(inj_en) - vmid) / wlogic));
    k_early = -ln(1.0 - beta_early) / pulse_area;
    k_late = -ln(1.0 - beta_late) / pulse_area;
    // V(noise) is the phase that the ring's own noise and the reference side's timing noise add
    // between two injections, in radians, held from one pulse to the next.
    side = `STEP(sin(2 * V(phase)) / side_width);
    width = width_late + (width_early - width_late) * side;
    rate = 2 * `M_PI / period - omega_frame
         - gate * (k_late + (k_early - k_late) * side) * width * tanh(0.5 * sin(2 * V(phase)) / width)
         + V(noise) * fref;
    I(phase) <+ cphase * ddt(V(phase));
    // Hold the state at its start in the operating point, where ddt is zero.
    if ($abstime > 0)
        I(phase) <+ -cphase * rate;
    else
        I(phase) <+ V(phase) - phase0;

    // NOISELESS TWIN
    // The same ring on the same codes without V(noise), whose phase holds only what the codes do.
    side_clean = `STEP(sin(2 * V(clean)) / side_width);
    width_clean = width_late + (width_early - width_late) * side_clean;
    rate_clean = 2 * `M_PI / period - omega_frame
               - gate * (k_late + (k_early - k_late) * side_clean) * width_clean
                 * tanh(0.5 * sin(2 * V(clean)) / width_clean);
    I(clean) <+ cphase * ddt(V(clean));
    if ($abstime > 0)
        I(clean) <+ -cphase * rate_clean;
    else
        I(clean) <+ V(clean) - phase0;

    // DETECTORS
    // Each latch is a track and hold of its decision, open while the strobe is high. A set trim
    // bit delays the strobe, which then calls a ring early from a later phase.
    early_offset = omega_frame * (detector_offset - (trim - trim_mid) * trim_step);
    target_main = `STEP(sin(V(phase) - early_offset) / detector_width);
    target_pol = `STEP(sin(V(phase) - 1.4 * `M_PI) / detector_width);  // ph7 against ph2
    strobe_at = since + strobe_lead;
    window = max(0.0, min(1.0, min(strobe_at, strobe_width - strobe_at) / strobe_edge));
    // The hold equations carry a small scale, so that a decision that flips moves little charge
    // and the step control does not crawl through the flip. The time constant is hold_time.
    I(hold_main) <+ hold_scale * (hold_time * ddt(V(hold_main)) + window * (V(hold_main) - target_main));
    I(hold_pol) <+ hold_scale * (hold_time * ddt(V(hold_pol)) + window * (V(hold_pol) - target_pol));
    // A small leak keeps each hold node defined in the operating point.
    I(hold_main) <+ 1e-15 * V(hold_main);
    I(hold_pol) <+ 1e-15 * V(hold_pol);
    I(d_main, vss) <+ (V(d_main, vss) - vswing * V(hold_main)) / rout;
    I(d_pol, vss) <+ (V(d_pol, vss) - vswing * V(hold_pol)) / rout;

    // PRESCALER TAPS
    div_angle = theta - omega_frame * divider_delay;
    slope_div = ln(2.0) / sin(`M_PI * ndiv * fref / 8 * clock_edge);
    slope_mod = ln(2.0) / sin(`M_PI * ndiv * fref / 4 * clock_edge);
    I(clk_div, vss) <+ (V(clk_div, vss) - vswing * 0.5 * (1.0 + tanh(slope_div * sin(div_angle / 8)))) / rout;
    I(clk_mod, vss) <+ (V(clk_mod, vss) - vswing * 0.5 * (1.0 + tanh(slope_mod * sin(div_angle / 4)))) / rout;

    // TIME STEP
    // The step lands on the strobe's opening and the pulse's start, and stays short through both.
    ahead = -strobe_at;
    if (ahead <= 0)
        ahead = ahead + 1.0 / fref;
    to_pulse = -(since + 0.5 * pulse_flat + pulse_rise);
    if (to_pulse <= 0)
        to_pulse = to_pulse + 1.0 / fref;
    step = min(max_step, max(min(ahead, to_pulse), pulse_step));
    if (window > 0)
        step = strobe_step;
    if (abs(since) < 0.5 * pulse_flat + pulse_rise + pulse_step)
        step = pulse_step;
    $bound_step(step);
end

endmodule
