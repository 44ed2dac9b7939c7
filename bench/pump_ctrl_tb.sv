`timescale 1ns / 1ps

module pump_ctrl_tb;

  localparam realtime PERIOD = 1000.0;
  localparam realtime HALF = PERIOD / 2;
  localparam realtime SLACK = 20.0;
  localparam realtime STEP = 10.0;

  // loop model
  localparam real V_OPEN = 12.0;
  localparam real SHARE = 0.0095;
  localparam real DROOP_V_PER_NS = 8.0e-6;
  localparam real START_TRIP = 4.00;
  localparam real REGULATION_TRIP = 4.10;
  localparam real HYSTERESIS = 0.007;
  localparam real OVER_TRIP = 4.75;
  localparam real OVER_RELEASE = 4.73;
  localparam realtime CMP_DELAY = 70.0;
  localparam realtime CHARGE_DELAY = 30.0;

  localparam int START = 0;
  localparam int COUNT = 1;
  localparam int REGULATION = 2;
  localparam int UNSURE = 3;

  logic clk = 1'b0;
  logic en;
  logic bias_ok;
  logic cmp = 1'b0;
  logic over = 1'b0;
  wire  clk_a;
  wire  clk_b;
  wire  cmp_en;
  wire  byp;
  wire  ready;
  wire [1:0] chain_clocks = {clk_b, clk_a};

  pump_ctrl dut (
    .clk(clk), .en(en), .cmp(cmp), .over(over), .bias_ok(bias_ok),
    .clk_a(clk_a), .clk_b(clk_b), .cmp_en(cmp_en), .byp(byp), .ready(ready)
  );

  always #(HALF) clk = ~clk;

  // failure counts
  int reset_values = 0;
  int start_pass = 0;
  int skipped = 0;
  int handover = 0;
  int one_pulse = 0;
  int blocked_period = 0;
  int regulation_pass = 0;
  int clk_b_low = 0;
  int whole_periods = 0;
  int rest_low = 0;
  int enable = 0;
  int bias_hold[4] = '{0, 0, 0, 0};
  int over_hold[4] = '{0, 0, 0, 0};
  int resume = 0;
  int coverage = 0;

  logic [4:0] unknown_mask = '0;
  logic       after_reset = 1'b0;

  // loop model state
  real  vpump = 0.0;
  logic decision = 1'b0;
  logic cmp_stuck_low = 1'b0;
  logic unbiased_level = 1'b0;

  // input and clock history
  realtime en_rise = 0, en_fall = 0;
  realtime bias_rise = 0, bias_fall = 0;
  realtime over_rise = 0, over_fall = 0;
  realtime stuck_change = 0;
  realtime ready_rise = 0;
  realtime pulse_start[2] = '{-PERIOD, -PERIOD};


  // checker state
  logic    resume_pending = 1'b0;
  realtime resume_deadline = 0;
  string   resume_reason;

  logic    event_open = 1'b0;
  logic    event_quiet = 1'b0;
  int      event_pulses = 0;
  int      events_checked = 0;
  realtime event_start = 0;

  int      edge_index = 0;
  int      count_start = -1;
  int      count_settled = -1;
  logic    cmp_at_edge;
  logic    was_ready = 1'b0;
  logic    last_cmp = 1'b1;
  logic    last_regulating = 1'b0;
  logic    last_settled = 1'b0;
  logic    last_passed = 1'b0;
  logic    bias_covered[3] = '{1'b0, 1'b0, 1'b0};
  logic    over_covered[3] = '{1'b0, 1'b0, 1'b0};


  // a disabled or unbiased comparator reads unbiased_level
  function automatic logic compare(input logic previous);
    real trip;
    trip = (byp === 1'b0) ? REGULATION_TRIP : START_TRIP;
    if (cmp_stuck_low) return 1'b0;
    if (cmp_en !== 1'b1 || bias_ok !== 1'b1) return unbiased_level;
    if (vpump > trip + HYSTERESIS / 2) return 1'b1;
    if (vpump < trip - HYSTERESIS / 2) return 1'b0;
    return previous;
  endfunction

  task automatic settle_model();
    decision = compare(decision);
    if (en !== 1'b1) over = 1'b0;
    else if (vpump > OVER_TRIP) over = 1'b1;
    else if (vpump < OVER_RELEASE) over = 1'b0;
  endtask

  // load drain on a grid offset from the clock edges, so that cmp never moves on an edge
  initial begin
    #3;
    forever begin
      #(STEP);
      vpump = (vpump > DROOP_V_PER_NS * STEP) ? vpump - DROOP_V_PER_NS * STEP : 0.0;
      settle_model();
    end
  end

  always @(decision) cmp <= #(CMP_DELAY) decision;
  always @(byp or bias_ok or cmp_en or cmp_stuck_low or unbiased_level or en) settle_model();

  always @(posedge en) en_rise = $realtime;
  always @(negedge en) en_fall = $realtime;
  always @(posedge bias_ok) bias_rise = $realtime;
  always @(negedge bias_ok) bias_fall = $realtime;
  always @(posedge over) over_rise = $realtime;
  always @(negedge over) over_fall = $realtime;
  always @(cmp_stuck_low) stuck_change = $realtime;
  always @(posedge ready) ready_rise = $realtime;

  // clk rises at HALF and falls at PERIOD, then every PERIOD
  function automatic realtime since_rise();
    return $realtime - HALF - PERIOD * $floor(($realtime - HALF) / PERIOD);
  endfunction

  function automatic realtime since_fall();
    return $realtime - PERIOD * $floor($realtime / PERIOD);
  endfunction

  function automatic int state_now();
    if (ready === 1'b1) return REGULATION;
    if (count_settled >= 0) return COUNT;
    if (count_start < 0) return START;
    return UNSURE;
  endfunction

  // a period already decided can still pass after over or bias_ok changes, because both pass
  // a two-flop synchroniser
  function automatic logic bias_settled_low();
    return bias_ok === 1'b0 && $realtime - bias_fall > 2 * PERIOD;
  endfunction

  function automatic logic over_settled_high();
    return over === 1'b1 && $realtime - over_rise > 2 * PERIOD;
  endfunction

  function automatic logic settled();
    return en === 1'b1 && $realtime - en_rise >= 4 * PERIOD &&
           bias_ok === 1'b1 && $realtime - bias_rise >= 3 * PERIOD &&
           over === 1'b0 && $realtime - over_fall >= 3 * PERIOD;
  endfunction

  // resumption after a stop
  task automatic expect_pulse(input int periods, input string reason);
    resume_pending = 1'b1;
    resume_deadline = $realtime + periods * PERIOD;
    resume_reason = reason;
  endtask

  always @(negedge over)
    if (en === 1'b1 && bias_ok === 1'b1 && cmp_stuck_low) expect_pulse(4, "over falling");

  // pulse shape and hold
  function automatic string clock_name(input int chain);
    if (chain == 0) return "clk_a";
    return "clk_b";
  endfunction

  task automatic pulse_rise(input int chain);
    int state;
    string name;
    state = state_now();
    name = clock_name(chain);
    if (!(clk === 1'b1 && since_rise() <= SLACK)) begin
      whole_periods++;
      $display("%t %s rises %0.1f ns after clk", $realtime, name, since_rise());
    end
    if (bias_settled_low()) begin
      bias_hold[state]++;
      $display("%t %s passed with bias_ok low, state %0d", $realtime, name, state);
    end
    if (over_settled_high()) begin
      over_hold[state]++;
      $display("%t %s passed with over high, state %0d", $realtime, name, state);
    end
    if (chain == 0) begin
      event_pulses++;
      resume_pending = 1'b0;
    end
  endtask

  task automatic pulse_fall(input int chain);
    logic whole;
    logic cut;
    realtime rise;
    rise = pulse_start[chain];
    whole = clk === 1'b0 && since_fall() <= SLACK && $realtime - rise >= HALF - SLACK;
    cut = en !== 1'b1 && (en_fall < rise || $realtime - en_fall <= SLACK);
    if (!whole && !cut) begin
      whole_periods++;
      $display("%t %s falls after %0.1f ns high", $realtime, clock_name(chain), $realtime - rise);
    end
  endtask

  // each chain delivers its charge just after its clock falls, while clka is low
  for (genvar chain = 0; chain < 2; chain++) begin : chains
    logic high = 1'b0;
    int   charges = 0;

    always @(charges) begin
      vpump += SHARE * (V_OPEN - vpump);
      settle_model();
    end

    always @(chain_clocks[chain])
      if (chain_clocks[chain] === 1'b1) begin
        pulse_start[chain] = $realtime;
        high = 1'b1;
        pulse_rise(chain);
      end else begin
        if (chain_clocks[chain] === 1'b0 && high) begin
          charges <= #(CHARGE_DELAY) charges + 1;
          pulse_fall(chain);
        end
        high = 1'b0;
      end
  end

  // the count starts from a high sample once en and bias_ok have passed their synchronisers
  function automatic logic count_armed();
    return en === 1'b1 && $realtime - en_rise >= 4 * PERIOD &&
           bias_ok === 1'b1 && $realtime - bias_rise >= 3 * PERIOD;
  endfunction

  // regulated events, each from a fall of cmp to the next
  function automatic logic quiet();
    return settled() && $realtime - en_rise > 20 * PERIOD && $realtime - bias_rise > 5 * PERIOD &&
           $realtime - over_fall > 5 * PERIOD && !cmp_stuck_low && $realtime - stuck_change > 5 * PERIOD &&
           ready === 1'b1 && $realtime - ready_rise > 5 * PERIOD;
  endfunction

  always @(negedge cmp) begin
    if (event_open && event_quiet && quiet()) begin
      events_checked++;
      if (event_pulses != 1) begin
        one_pulse++;
        $display("%t regulated event with %0d clk_a pulses", $realtime, event_pulses);
      end
    end
    event_open = quiet();
    event_quiet = event_open;
    event_pulses = 0;
    event_start = $realtime;
  end

  // per period, just after the falling clk edge that ends the high half
  always @(negedge clk) begin
    logic pass_a, pass_b, settled_at_edge, armed_at_edge;
    cmp_at_edge = cmp;
    settled_at_edge = settled();
    armed_at_edge = count_armed();
    edge_index++;
    #(SLACK);
    pass_a = pulse_start[0] > $realtime - HALF - 2 * SLACK;
    pass_b = pulse_start[1] > $realtime - HALF - 2 * SLACK;

    if (after_reset) begin
      if (clk_a !== 1'b0 || clk_b !== 1'b0) begin
        rest_low++;
        $display("%t clock not at rest after the falling edge", $realtime);
      end

      // the half just ended was decided at the previous edge
      if ((pass_a || pass_b) && last_cmp === 1'b1) begin
        skipped++;
        $display("%t period passed after a high cmp sample", $realtime);
      end
      if (last_regulating) begin
        if (pass_b) begin
          clk_b_low++;
          $display("%t clk_b passed in regulation", $realtime);
        end
        if (pass_a && last_passed) begin
          blocked_period++;
          $display("%t clk_a passed right after a passed period", $realtime);
        end
        if (last_settled && last_cmp === 1'b0 && !last_passed && !pass_a) begin
          regulation_pass++;
          $display("%t requested period not passed in regulation", $realtime);
        end
      end else if (last_settled && last_cmp === 1'b0 && !(pass_a && pass_b)) begin
        start_pass++;
        $display("%t start period not passed to both chains (a %0d, b %0d)", $realtime, pass_a, pass_b);
      end

      // hand-over sixteen periods after the first high sample
      if (en === 1'b1) begin
        if (count_start < 0 && cmp_at_edge === 1'b1 && bias_ok === 1'b1) count_start = edge_index;
        if (count_settled < 0 && cmp_at_edge === 1'b1 && armed_at_edge) count_settled = edge_index;
      end
      if (ready === 1'b1 && !was_ready) begin
        if (count_start < 0 || edge_index < count_start + 16 ||
            (count_settled >= 0 && edge_index > count_settled + 16)) begin
          handover++;
          $display("%t ready rose at edge %0d, first high sample at edge %0d (settled %0d)",
                   $realtime, edge_index, count_start, count_settled);
        end
      end
      if (ready !== 1'b1 && count_settled >= 0 && edge_index == count_settled + 17 && en === 1'b1) begin
        handover++;
        $display("%t no hand-over sixteen periods after the first high sample", $realtime);
      end
      if (ready !== 1'b1 && was_ready && en === 1'b1 && en_fall < $realtime - PERIOD) begin
        handover++;
        $display("%t ready fell while enabled", $realtime);
      end
      if (byp !== ~ready) begin
        handover++;
        $display("%t byp %b with ready %b", $realtime, byp, ready);
      end

      if (en === 1'b1 && $realtime - en_rise > 4 * PERIOD) begin
        if (bias_settled_low() && state_now() != UNSURE) bias_covered[state_now()] = 1'b1;
        if (over_settled_high() && state_now() != UNSURE) over_covered[state_now()] = 1'b1;
      end

      // a request that ends, or a new stop, withdraws the expectation
      if (resume_pending && (cmp_at_edge === 1'b1 || en !== 1'b1 || bias_ok !== 1'b1 || over !== 1'b0))
        resume_pending = 1'b0;
      if (resume_pending && $realtime > resume_deadline) begin
        resume++;
        resume_pending = 1'b0;
        $display("%t no clk_a pulse after %s", $realtime, resume_reason);
      end

      if (event_open && event_quiet && cmp === 1'b0 && $realtime - event_start > 6 * PERIOD) begin
        one_pulse++;
        event_open = 1'b0;
        $display("%t regulated event still asking for charge", $realtime);
      end
    end

    was_ready = (ready === 1'b1);
    last_cmp = cmp_at_edge;
    last_regulating = (ready === 1'b1);
    last_settled = settled_at_edge && en === 1'b1;
    last_passed = pass_a;
  end

  // continuous checks
  logic en_window_failed = 1'b0;

  always @(en) en_window_failed = 1'b0;

  always @(negedge en) begin
    count_start = -1;
    count_settled = -1;
  end

  initial begin
    #3;
    forever begin
      #(STEP);
      if (after_reset) begin
        if ($isunknown(clk_a))  unknown_mask[0] = 1'b1;
        if ($isunknown(clk_b))  unknown_mask[1] = 1'b1;
        if ($isunknown(cmp_en)) unknown_mask[2] = 1'b1;
        if ($isunknown(byp))    unknown_mask[3] = 1'b1;
        if ($isunknown(ready))  unknown_mask[4] = 1'b1;
        if (!en_window_failed && $realtime - (en === 1'b1 ? en_rise : en_fall) > SLACK) begin
          if (cmp_en !== en) begin
            enable++;
            en_window_failed = 1'b1;
            $display("%t cmp_en %b with en %b", $realtime, cmp_en, en);
          end else if (en === 1'b0 && (clk_a !== 1'b0 || clk_b !== 1'b0 || byp !== 1'b1 || ready !== 1'b0)) begin
            enable++;
            en_window_failed = 1'b1;
            $display("%t disabled with clk_a %b clk_b %b byp %b ready %b", $realtime, clk_a, clk_b, byp, ready);
          end
        end
        if (!quiet()) event_quiet = 1'b0;
      end
    end
  end

  // +trace prints every change of the inputs and the state outputs
  initial
    if ($test$plusargs("trace"))
      forever begin
        @(en or bias_ok or over or ready or cmp_stuck_low or unbiased_level);
        #0 $display("%t en %b bias_ok %b over %b ready %b stuck %b unbiased %b vpump %0.3f edge %0d count %0d %0d",
                    $realtime, en, bias_ok, over, ready, cmp_stuck_low, unbiased_level, vpump, edge_index,
                    count_start, count_settled);
      end

  task automatic check_reset(input string when);
    if (clk_a !== 1'b0 || clk_b !== 1'b0 || cmp_en !== 1'b0 || byp !== 1'b1 || ready !== 1'b0) begin
      reset_values++;
      $display("%t %s: clk_a %b clk_b %b cmp_en %b byp %b ready %b", $realtime, when,
               clk_a, clk_b, cmp_en, byp, ready);
    end
  endtask

  task automatic wait_ready(input int periods);
    repeat (periods) begin
      if (ready === 1'b1) return;
      @(negedge clk);
    end
    handover++;
    $display("%t regulation not reached", $realtime);
  endtask

  task automatic wait_count(input int periods);
    repeat (periods) begin
      if (count_settled >= 0) return;
      @(negedge clk);
    end
    handover++;
    $display("%t no high cmp sample", $realtime);
  endtask

  task automatic wait_vpump(input real level, input int periods);
    repeat (periods) begin
      if (vpump > level) return;
      @(negedge clk);
    end
    start_pass++;
    $display("%t vpump %0.3f V did not reach %0.3f V", $realtime, vpump, level);
  endtask

  // stimulus
  initial begin
    $timeformat(-6, 3, " us", 12);

    // reset from unknown state, clock running
    #1;
    en = 1'b0;
    bias_ok = 1'b1;
    #2800;
    check_reset("after reset");
    after_reset = 1'b1;

    // start from an empty reservoir, en rising mid-period
    #900;
    en = 1'b1;
    expect_pulse(6, "en rising");
    wait_ready(200);
    #80000;

    // en low for 100 ns inside a passed period
    @(posedge clk_a);
    #150 en = 1'b0;
    #100 en = 1'b1;
    wait_ready(200);
    #20000;

    // en falling in a clk_a pulse, rising in a high half
    @(posedge clk_a);
    #200 en = 1'b0;
    #5150 en = 1'b1;

    // over in the count, the comparator stuck low
    wait_count(20);
    @(negedge clk);
    #1100 cmp_stuck_low = 1'b1;
    #10000 cmp_stuck_low = 1'b0;
    wait_ready(200);
    #140000;

    // bias_ok low in regulation, the comparator reading low while unbiased
    @(posedge clk);
    #250 bias_ok = 1'b0;
    #12000 bias_ok = 1'b1;
    expect_pulse(4, "bias_ok rising");
    #20000;

    // over in regulation
    cmp_stuck_low = 1'b1;
    #70000 cmp_stuck_low = 1'b0;
    #30000;

    // restart from an empty reservoir with vref absent, the comparator reading stop, then low
    @(posedge clk);
    #100 en = 1'b0;
    #1000 vpump = 0.0;
    bias_ok = 1'b0;
    unbiased_level = 1'b1;
    #2000 en = 1'b1;
    #8000 unbiased_level = 1'b0;
    #8000 bias_ok = 1'b1;
    expect_pulse(4, "bias_ok rising");

    // over in the start state
    wait_vpump(2.0, 100);
    cmp_stuck_low = 1'b1;
    #40000 cmp_stuck_low = 1'b0;

    // bias_ok low in the count
    wait_count(20);
    @(negedge clk);
    #1300 bias_ok = 1'b0;
    #6000 bias_ok = 1'b1;
    wait_ready(200);
    #100000;

    // en falling mid-period, then rest
    @(posedge clk);
    #300 en = 1'b0;
    #3000;
    check_reset("disabled at the end");

    for (int state = START; state <= REGULATION; state++) begin
      if (!bias_covered[state]) begin
        coverage++;
        $display("bias_ok was never low in state %0d", state);
      end
      if (!over_covered[state]) begin
        coverage++;
        $display("over was never high in state %0d", state);
      end
    end
    if (events_checked < 5) begin
      coverage++;
      $display("only %0d regulated events checked", events_checked);
    end
    if (resume_pending) begin
      resume++;
      $display("no clk_a pulse after %s", resume_reason);
    end

    report();
    $finish;
  end

  task automatic report();
    int total;
    int unknown;
    total = reset_values + start_pass + skipped + handover + one_pulse + blocked_period + regulation_pass +
            clk_b_low + whole_periods + rest_low + enable + resume + coverage;
    for (int state = START; state <= UNSURE; state++) total += bias_hold[state] + over_hold[state];
    unknown = 0;
    for (int bit_index = 0; bit_index < 5; bit_index++) unknown += unknown_mask[bit_index];
    $display("check reset_values %0d", reset_values);
    $display("check start_pass %0d", start_pass);
    $display("check skipped %0d", skipped);
    $display("check handover %0d", handover);
    $display("check one_pulse %0d (%0d events)", one_pulse, events_checked);
    $display("check blocked_period %0d", blocked_period);
    $display("check regulation_pass %0d", regulation_pass);
    $display("check clk_b_low %0d", clk_b_low);
    $display("check whole_periods %0d", whole_periods);
    $display("check rest_low %0d", rest_low);
    $display("check enable %0d", enable);
    $display("check bias_hold %0d %0d %0d %0d (start, count, regulation, unsure)", bias_hold[START], bias_hold[COUNT],
             bias_hold[REGULATION], bias_hold[UNSURE]);
    $display("check over_hold %0d %0d %0d %0d (start, count, regulation, unsure)", over_hold[START], over_hold[COUNT],
             over_hold[REGULATION], over_hold[UNSURE]);
    $display("check resume %0d", resume);
    $display("check coverage %0d", coverage);
    $display("unknown mask clk_a clk_b cmp_en byp ready %b%b%b%b%b", unknown_mask[0], unknown_mask[1],
             unknown_mask[2], unknown_mask[3], unknown_mask[4]);
    $display("failures %0d", total);
    $display("unknown_outputs %0d", unknown);
    $display("bench done");
  endtask

  initial begin
    #5000000;
    $display("bench timed out");
    $finish;
  end

endmodule
