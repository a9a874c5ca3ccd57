// Injection watchdog on clk_mod: an overdue reference edge blocks injection and drops the gate.
module inj_watchdog
  import beaclk_pkg::*;
(
  input  logic       clk_mod,
  input  logic       rst_mod_n,
  input  logic       clk_ref,
  input  logic       rst_ref_n,
  input  logic       clk_div,
  input  logic       rst_div_n,
  input  logic       rst_n,            // unsynchronised reset
  input  logic       ref_toggle,       // flips on every rising clk_ref edge
  input  logic       injecting,        // clk_ref domain
  input  logic [4:0] ndiv,             // changes only at the start of a search
  output logic       inj_hold,         // clk_ref domain, set at once by the trip
  output logic       lost,             // clk_ref domain, one cycle: a count window holds an overdue edge
  output logic       gate_hold         // clk_div domain, set at once by the trip
);

  localparam int STAGES = WATCH_LIMIT_SEARCH - 1;

  logic              inj_sync;
  logic [2:0]        limit;
  logic [STAGES-1:0] tap;
  logic              clear_even;
  logic              clear_odd;
  logic [STAGES-1:0] count_even;
  logic [STAGES-1:0] count_odd;
  logic              due;
  logic              trip;
  logic [2:0]        returned;
  logic              flag;
  logic              flag_sync;
  logic              flag_seen;
  logic [1:0]        gate_stages;

  // THRESHOLD IN CLK_MOD EDGES
  // A reference period holds N/4 clk_mod cycles with injection on. With it off
  // the ring runs at the trial's frequency, so the limit is set by the fastest
  // setting.
  sync_bit u_inj (.clk(clk_mod), .rst_n(rst_mod_n), .d(injecting), .q(inj_sync));

  always_comb
    if (!inj_sync)
      limit = 3'(WATCH_LIMIT_SEARCH);
    else if (ndiv >= 5'd16)
      limit = 3'(WATCH_LIMIT_HIGH_N);
    else
      limit = 3'(WATCH_LIMIT_LOW_N);

  // EDGE COUNT
  // Two thermometer counts, each held clear by one level of the reference
  // toggle, so every reference edge clears one and releases the other from
  // zero. The clear is a level for a whole period and never a pulse that could
  // be cut short. Release is asynchronous to clk_mod, and the thermometer
  // stages resolve it as a synchroniser chain would.
  assign clear_even = ref_toggle || !rst_n;
  assign clear_odd  = !ref_toggle || !rst_n;

  always_ff @(posedge clk_mod or posedge clear_even)
    if (clear_even)
      count_even <= '0;
    else
      count_even <= {count_even[STAGES-2:0], 1'b1};

  always_ff @(posedge clk_mod or posedge clear_odd)
    if (clear_odd)
      count_odd <= '0;
    else
      count_odd <= {count_odd[STAGES-2:0], 1'b1};

  // OVERDUE EVENT
  // Stage limit - 2 is set by the (limit - 1)th edge, so trip rises at the
  // limit-th clk_mod edge after the reference edge and falls at the first one
  // after the next. The trip flop is never cleared by the reference itself.
  // A reference edge that clears the count as trip samples it can leave trip
  // metastable. That needs an edge at least 1.07 periods late, which only a
  // lost reference gives, and in lock the clear comes at least 0.26 ns early.
  assign tap = STAGES'(1) << (limit - 3'd2);
  assign due = |((count_even | count_odd) & tap);

  always_ff @(posedge clk_mod or negedge rst_mod_n)
    if (!rst_mod_n)
      trip <= 1'b0;
    else
      trip <= due;

  // INJECTION HOLD ON CLK_REF
  // Set at once by the trip, then released by the fourth returned edge. The
  // trip falls within two clk_mod cycles of the first returned edge, which the
  // hold therefore never counts.
`ifdef SYNTHESIS
  logic returned_load;

  assign returned_load = !rst_n || trip;

  // The synthesis front end takes one asynchronous load a flop, so synthesis
  // reads the two controls as one load whose value keeps the reset first.
  // Simulation keeps both edges, which a shared load would miss.
  always_ff @(posedge clk_ref or posedge returned_load)
    if (returned_load)
      returned <= {3{!rst_n}};
    else
      returned <= {returned[1:0], 1'b1};
`else
  always_ff @(posedge clk_ref or negedge rst_n or posedge trip)
    if (!rst_n)
      returned <= '1;
    else if (trip)
      returned <= '0;
    else
      returned <= {returned[1:0], 1'b1};
`endif

  assign inj_hold = !returned[2];

  // OVERDUE FLAG FOR THE COUNT WINDOWS
  // The flag is held until its synchronised copy has been seen, so a short
  // trip is never lost. The copy rises at the second returned edge, when the
  // reference counts first show the missing periods, and lost marks its
  // rise. A ring faster than the search limit trips in every period and keeps
  // the copy high, so its windows are thrown away once and then counted,
  // which reads the trial as fast.
`ifdef SYNTHESIS
  logic flag_load;

  assign flag_load = !rst_ref_n || trip;

  always_ff @(posedge clk_ref or posedge flag_load)
    if (flag_load)
      flag <= rst_ref_n;
    else if (flag_sync)
      flag <= 1'b0;
`else
  always_ff @(posedge clk_ref or negedge rst_ref_n or posedge trip)
    if (!rst_ref_n)
      flag <= 1'b0;
    else if (trip)
      flag <= 1'b1;
    else if (flag_sync)
      flag <= 1'b0;
`endif

  sync_bit u_flag (.clk(clk_ref), .rst_n(rst_ref_n), .d(flag), .q(flag_sync));

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n)
      flag_seen <= 1'b0;
    else
      flag_seen <= flag_sync;

  assign lost = flag_sync && !flag_seen;

  // GATE HOLD ON CLK_DIV
`ifdef SYNTHESIS
  logic gate_load;

  assign gate_load = !rst_div_n || trip;

  always_ff @(posedge clk_div or posedge gate_load)
    if (gate_load)
      gate_stages <= {2{rst_div_n}};
    else
      gate_stages <= {gate_stages[0], 1'b0};
`else
  always_ff @(posedge clk_div or negedge rst_div_n or posedge trip)
    if (!rst_div_n)
      gate_stages <= '0;
    else if (trip)
      gate_stages <= '1;
    else
      gate_stages <= {gate_stages[0], 1'b0};
`endif

  assign gate_hold = gate_stages[1];

endmodule
