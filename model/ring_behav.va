`include "constants.vams"
`include "disciplines.vams"

// Fine bit as seen by the capacitor switch, 0 to 1
`define BIT(node) (0.5 * (1.0 + tanh((V(node) - vmid) / wlogic)))

// Ring node k, 36 degrees a node, through the output resistance
`define PHASE(node, k) I(node, vss) <+ (V(node, vss) - low - (high - low) * 0.5 * (1.0 + tanh(slope * (sin(theta - (k) * `M_PI / 5.0) + bias)))) / rout

module ring_behav(ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7, ph8, ph9, div, mod, inj, injb, vring,
                  fine0, fine1, fine2, fine3, fine4, fine5, fine6, vdd, vss);

inout ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7, ph8, ph9, div, mod, inj, injb, vring;
input fine0, fine1, fine2, fine3, fine4, fine5, fine6, vdd, vss;
electrical ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7, ph8, ph9, div, mod, inj, injb, vring;
electrical fine0, fine1, fine2, fine3, fine4, fine5, fine6, vdd, vss;
electrical phase;  // radians, ring phase less the frame phase and theta0

// FREQUENCY
parameter real f0 = 4e9 from (0:inf);        // Hz, free-running at code0
parameter real kf = 0;                       // Hz per fine LSB (negative: more capacitance)
parameter real k2 = 0;                       // Hz per LSB squared
parameter real code0 = 64;
parameter real fc = 0 from [0:inf);          // Hz, frame; 0 takes f0

// INJECTION
parameter real kinj = 0 from [0:inf);        // 1/s, early side
parameter real late = 1 from (0:inf);        // late-side strength over the early side
parameter real wside = 0.05 from (0:inf);    // blend between the sides, in sin(2 x)
parameter real phinj = 0;                    // rad, crossing that the injection pulls to
parameter real a4 = 0;                       // harmonics of the pull over kinj: sin 4x, cos 4x,
parameter real b4 = 0;                       // sin 6x, cos 6x, sin 8x and cos 8x of x = theta - phinj
parameter real a6 = 0;
parameter real b6 = 0;
parameter real a8 = 0;
parameter real b8 = 0;
parameter real loss = 0 from [0:inf);        // 1/s, phase lost while the gate is on, whatever the phase
parameter real wgate = 50e-3 from (0:inf);   // V
parameter real cinj = 0 from [0:inf);        // F, gate load on inj and on injb

// WAVEFORMS
parameter real trf = 20e-12 from (0:inf);    // s, 20-80 % of the ring nodes at f0
parameter real trfdiv = 20e-12 from (0:inf); // s, 20-80 % of div at f0 / 8 and of mod at f0 / 4
parameter real vsupply = 0 from [0:inf);     // V, header supply on vring; 0 takes vdd
parameter real rsupply = 100 from (0:inf);   // ohm, header output resistance
parameter real vhigh = 0 from [0:inf);       // V, ring node high level; 0 takes the header supply
parameter real vlow = 0;                     // V, ring node low level
parameter real crossing = 0.5 from (0:1);    // level where complementary nodes cross, share of the swing
parameter real phid = 0;                     // rad, div phase against theta / 8; mod rises with div
parameter real rout = 1e3 from (0:inf);      // ohm
parameter real wlogic = 20e-3 from (0:inf);  // V

// START AND TIME STEP
parameter real theta0 = 0;                   // rad, phase at t = 0
parameter real steps = 50 from [4:inf);      // least time points a ring period
parameter real injsteps = 20 from [1:inf);   // least time points in 1 / kinj while injecting
parameter real cphase = 1e-9 from (0:inf);   // F, weight of the phase state in the step control
parameter real finestep = 0 from [0:inf);    // s, bound about each reference edge; 0 leaves it out
parameter real tedge = 0;                    // s, a reference edge
parameter real tperiod = 4e-9 from (0:inf);  // s, reference period
parameter real before = 100e-12 from [0:inf);
parameter real after = 400e-12 from [0:inf);
parameter real startfine = 0 from [0:inf);   // s, fine bound from t = 0, while a uic start settles

real vmid, supply, high, low, divswing, code, ffree, fframe, theta, gate, side, strength, shape, rate, slope, bias,
     slopediv, slopemod, step, window;

analog begin
    vmid = V(vss) + 0.5 * V(vdd, vss);
    supply = (vsupply > 0) ? vsupply : V(vdd, vss);
    high = (vhigh > 0) ? vhigh : supply;
    low = vlow;
    divswing = V(vdd, vss);

    // FINE CODE AND FREE-RUNNING FREQUENCY
    code = `BIT(fine0) + 2 * `BIT(fine1) + 4 * `BIT(fine2) + 8 * `BIT(fine3)
         + 16 * `BIT(fine4) + 32 * `BIT(fine5) + 64 * `BIT(fine6);
    ffree = f0 + kf * (code - code0) + k2 * (code - code0) * (code - code0);
    fframe = (fc > 0) ? fc : f0;

    // PHASE STATE
    // The state holds the phase less a frame phase that grows with time, so it stays small in
    // lock and the relative tolerances keep their meaning over a long run.
    theta = 2 * `M_PI * fframe * $abstime + theta0 + V(phase);
    gate = 0.5 * (1.0 + tanh(0.5 * V(inj, injb) / wgate));
    // An early ring (theta past phinj) is pulled back with kinj, a late one pushed with late * kinj.
    side = sin(2 * (theta - phinj));
    strength = kinj * (0.5 * (1.0 + late) + 0.5 * (1.0 - late) * tanh(side / wside));
    shape = a4 * sin(4 * (theta - phinj)) + b4 * cos(4 * (theta - phinj))
          + a6 * sin(6 * (theta - phinj)) + b6 * cos(6 * (theta - phinj))
          + a8 * sin(8 * (theta - phinj)) + b8 * cos(8 * (theta - phinj));
    rate = 2 * `M_PI * (ffree - fframe) - gate * (strength * 0.5 * side + kinj * shape + loss);
    I(phase) <+ cphase * ddt(V(phase));
    // Hold the state at zero in the operating point, where ddt is zero and the rate would
    // leave the node floating, so theta0 applies with or without uic.
    if ($abstime > 0)
        I(phase) <+ -cphase * rate;
    else
        I(phase) <+ V(phase);

    // INJECTION GATE LOAD
    I(inj, vss) <+ cinj * ddt(V(inj, vss));
    I(injb, vss) <+ cinj * ddt(V(injb, vss));

    // HEADER SUPPLY
    I(vring, vss) <+ (V(vring, vss) - supply) / rsupply;

    // RING NODES
    // bias puts the crossing of complementary nodes at crossing of the swing
    slope = ln(2.0) / sin(`M_PI * f0 * trf);
    bias = atanh(2 * crossing - 1) / slope;
    `PHASE(ph0, 0);
    `PHASE(ph1, 1);
    `PHASE(ph2, 2);
    `PHASE(ph3, 3);
    `PHASE(ph4, 4);
    `PHASE(ph5, 5);
    `PHASE(ph6, 6);
    `PHASE(ph7, 7);
    `PHASE(ph8, 8);
    `PHASE(ph9, 9);

    // DIVIDE BY 8 AND BY 4
    // The ring/4 stage toggles the ring/8 stage on its rising edge, so mod rises at every div edge.
    slopediv = ln(2.0) / sin(`M_PI * f0 / 8 * trfdiv);
    slopemod = ln(2.0) / sin(`M_PI * f0 / 4 * trfdiv);
    I(div, vss) <+ (V(div, vss) - divswing * 0.5 * (1.0 + tanh(slopediv * sin(theta / 8 + phid)))) / rout;
    I(mod, vss) <+ (V(mod, vss) - divswing * 0.5 * (1.0 + tanh(slopemod * sin(theta / 4 + 2 * phid)))) / rout;

    // TIME STEP
    step = 1.0 / (fframe * steps);
    if (gate > 1e-3 && kinj > 0)
        step = min(step, 1.0 / (kinj * injsteps));
    // The transistor blocks that the ring drives decide within a window about each reference
    // edge, so only that window takes the fine step and the free-running span between is coarser.
    if (finestep > 0) begin
        window = $abstime - tedge + before;
        window = window - tperiod * floor(window / tperiod);
        if (window < before + after || $abstime < startfine)
            step = min(step, finestep);
    end
    $bound_step(step);
end

endmodule
