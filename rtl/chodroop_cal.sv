// The foreground calibration visits chodroop's eight main comparators in turn with one up/down
// counter while CAL holds their inputs on their taps. Each starts at code 32, steps by four codes the
// way its direct latch asks until the decision toggles, then by one code back until it toggles
// again, and keeps the code at which that second toggle is seen (or sets SAT at code 0 or 63). The
// walk runs on LOGIC_CLK divided by two and acts only on decisions made with the present code, even
// when a new code reaches P1 a conversion late, so a step costs six conversions. TRIM is one packed
// port, TRIM[k] being the code of comparator k.

`timescale 1ns / 1ps

module chodroop_cal (
  input  logic            LOGIC_CLK,
  input  logic            rst_n,
  input  logic            start,
  input  logic [8:1]      DIRECT,
  output logic            CAL,
  output logic [8:1][5:0] TRIM,
  output logic [8:1]      SAT,
  output logic            BUSY,
  output logic            DONE
);

  localparam logic [5:0] MIDDLE = 6'd32;

  logic       divider, half_clock, decided, request, pending;
  logic [8:1] sampled, selected;
  logic [5:0] code, up_code, down_code;
  logic       skip, acting, taken, fine, upward;
  logic       up_stuck, down_stuck, up_ends, down_ends;

  // Divided clock
  //
  // A clock gate passes every second LOGIC_CLK pulse, so the divided edges lag the sampling edge by
  // a gate and a small tree only. The flow defines the divided clock on the gate's output.
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_2 half_clock_gate (.CLK(LOGIC_CLK), .GATE(divider), .GCLK(half_clock));
`else
  logic gate_open;

  always_latch
    if (!LOGIC_CLK)
      gate_open = divider;

  assign half_clock = LOGIC_CLK && gate_open;
`endif

  // Outcome of the present decision
  logic launch, turning_up, turning_down, toggled, stuck, ending, step;

  assign launch       = !BUSY && pending;
  assign turning_up   = taken && !upward;
  assign turning_down = taken && upward;
  assign toggled      = decided ? turning_up : turning_down;
  assign stuck        = decided ? up_stuck : down_stuck;
  assign ending       = decided ? up_ends : down_ends;
  assign step         = acting && !ending;

  // Synchronizer, start capture and trim codes
  //
  // The trim codes load on LOGIC_CLK itself, on the edges that the gate passes, so that a new code
  // leaves on the sampling edge. Behind the gate and the divided tree it would reach P1 only after
  // PH1 starts at the slow corner. request and pending let start come from another clock.
  always_ff @(posedge LOGIC_CLK or negedge rst_n)
    if (!rst_n) begin
      divider <= 1'b0;
      sampled <= '0;
      decided <= 1'b0;
      request <= 1'b0;
      pending <= 1'b0;
      TRIM    <= {8{MIDDLE}};
    end else begin
      divider <= !divider;
      sampled <= DIRECT;
      decided <= |(sampled & selected);
      pending <= request;

      if (BUSY)
        request <= 1'b0;
      else if (start)
        request <= 1'b1;

      for (int k = 1; k <= 8; k++)
        if (divider && launch)
          TRIM[k] <= MIDDLE;
        else if (divider && step && selected[k])
          TRIM[k] <= decided ? up_code : down_code;
    end

  // Prepared outcomes
  //
  // Every divided edge prepares the code and the end tests for an upward and for a downward
  // decision. The decision reaches the divided edge only a LOGIC_CLK period after the synchronizer,
  // so it just picks one of them.
  logic [6:0] raised;
  logic       top_stuck, bottom_stuck;

  assign raised       = {1'b0, code} + ((fine || turning_up) ? 7'd1 : 7'd4);
  assign top_stuck    = !turning_up && code == 6'd63;
  assign bottom_stuck = !turning_down && code == 6'd0;

  always_ff @(posedge half_clock or negedge rst_n)
    if (!rst_n) begin
      up_code    <= MIDDLE;
      down_code  <= MIDDLE;
      up_stuck   <= 1'b0;
      down_stuck <= 1'b0;
      up_ends    <= 1'b0;
      down_ends  <= 1'b0;
    end else begin
      up_code    <= raised[6] ? 6'd63 : raised[5:0];
      down_code  <= code - ((fine || turning_down) ? 6'd1 : 6'd4);
      up_stuck   <= top_stuck;
      down_stuck <= bottom_stuck;
      up_ends    <= top_stuck || (fine && turning_up);
      down_ends  <= bottom_stuck || (fine && turning_down);
    end

  // Walk
  //
  // After a step, a launch or a move to the next comparator, two decisions are dropped (skip set):
  // the first was made with the old code, and the second may have been too, when the new code
  // reaches P1 only after the next PH1 has started.
  always_ff @(posedge half_clock or negedge rst_n)
    if (!rst_n) begin
      BUSY     <= 1'b0;
      DONE     <= 1'b0;
      SAT      <= '0;
      selected <= '0;
      code     <= MIDDLE;
      skip     <= 1'b0;
      acting   <= 1'b0;
      taken    <= 1'b0;
      fine     <= 1'b0;
      upward   <= 1'b0;
    end else if (launch) begin
      BUSY     <= 1'b1;
      DONE     <= 1'b0;
      SAT      <= '0;
      selected <= 8'd1;
      code     <= MIDDLE;
      skip     <= 1'b1;
      taken    <= 1'b0;
      fine     <= 1'b0;
    end else if (BUSY && !acting) begin
      skip   <= 1'b0;
      acting <= !skip;
    end else if (step) begin
      code   <= decided ? up_code : down_code;
      skip   <= 1'b1;
      acting <= 1'b0;
      taken  <= 1'b1;
      fine   <= fine || toggled;
      upward <= decided;
    end else if (BUSY) begin
      SAT      <= SAT | (stuck ? selected : 8'd0);
      selected <= selected << 1;
      code     <= MIDDLE;
      skip     <= 1'b1;
      acting   <= 1'b0;
      taken    <= 1'b0;
      fine     <= 1'b0;
      if (selected[8]) begin
        BUSY <= 1'b0;
        DONE <= 1'b1;
      end
    end

  assign CAL = BUSY;

endmodule
