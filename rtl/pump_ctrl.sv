module pump_ctrl (
  input  logic clk,
  input  logic en,
  input  logic cmp,
  input  logic over,
  input  logic bias_ok,
  output logic clk_a,
  output logic clk_b,
  output logic cmp_en,
  output logic byp,
  output logic ready
);

  logic       clock;
  logic [1:0] sync;
  logic       run;
  logic [1:0] ok_sync;
  logic [1:0] over_sync;
  logic       hold;
  logic       sample;
  logic       passed;
  logic [4:0] count;
  logic       regulating;
  logic       gate_a;
  logic       gate_b;
  logic       gclk_a;
  logic       gclk_b;

  assign cmp_en = en;

  // one buffer takes clk, so the pin loads the clock source with one cell input
  clock_buffer clock_input (.A(clk), .X(clock));

  // reset release synchroniser
  always_ff @(posedge clock or negedge en)
    if (!en) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};

  assign run = sync[1];

  // bias_ok and over pass two flops on the falling edge, the edge that updates the gate
  // enables, so the latches in the clock gates only ever take whole periods from them
  always_ff @(negedge clock or negedge run)
    if (!run) begin
      ok_sync   <= 2'b00;
      over_sync <= 2'b00;
    end else begin
      ok_sync   <= {ok_sync[0], bias_ok};
      over_sync <= {over_sync[0], over};
    end

  assign hold = ~ok_sync[1] | over_sync[1];

  // cmp sample and pass history, falling edge
  always_ff @(negedge clock or negedge run)
    if (!run) begin
      sample <= 1'b0;
      passed <= 1'b0;
    end else begin
      sample <= cmp;
      passed <= gate_a;
    end

  // start-up count: the first high sample with a valid bias starts it, bit 4 ends it
  // an unbiased comparator reads high, which must not end the start mode before vref arrives
  always_ff @(negedge clock or negedge run)
    if (!run)
      count <= '0;
    else if (!count[4] && ((sample && ok_sync[1]) || count != '0))
      count <= count + 5'd1;

  assign regulating = count[4];
  assign ready      = regulating;
  assign byp        = ~regulating;

  // gate enables for the next high period
  // in regulation a passed period blocks the next one, because the sample
  // taken at its end still sees vpump before its charge arrives
  assign gate_a = run & ~hold & ~sample & ~(regulating & passed);
  assign gate_b = run & ~hold & ~sample & ~regulating;

  clock_gate gate_clk_a (.CLK(clock), .GATE(gate_a), .GCLK(gclk_a));
  clock_gate gate_clk_b (.CLK(clock), .GATE(gate_b), .GCLK(gclk_b));

  // run clears the outputs at once when en falls during a high period. en itself would let the
  // gate's held enable through again if en rose before clk fell; run stays low for two edges
  assign clk_a = gclk_a & run;
  assign clk_b = gclk_b & run;

endmodule

// Behaviour of sky130_fd_sc_hd__clkbuf_1, with the cell's own pin names.
// Synthesis keeps this module as a black box and retypes it to the cell.
module clock_buffer (
  input  logic A,
  output logic X
);

  assign X = A;

endmodule

// Behaviour of sky130_fd_sc_hd__dlclkp_1, with the cell's own pin names.
// Synthesis keeps this module as a black box and retypes it to the cell.
module clock_gate (
  input  logic CLK,
  input  logic GATE,
  output logic GCLK
);

  logic enable;

  always_latch
    if (!CLK) enable = GATE;

  assign GCLK = CLK & enable;

endmodule
