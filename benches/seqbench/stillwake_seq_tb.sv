// Self-checking testbench of stillwake_seq

`timescale 1ns / 1ps

module stillwake_seq_tb;

  localparam real PERIOD = 50.0;
  localparam int SETTLE = 20;
  localparam int MIN_HOLD = 4;
  localparam int SHOWN = 20;
  localparam logic [4:0] RESET_OUTPUTS = 5'b11001;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       bias_ok = 1'b0;
  logic [4:0] hold = 5'd0;
  logic       fc, clamp, ready, chop, smp;

  // Second instance with EN high from time zero, for the power-up case
  logic       ramp_bias_ok = 1'b0;
  logic       ramp_fc, ramp_clamp, ramp_ready, ramp_chop, ramp_smp;

  int failures = 0;
  int reset_unknowns = 0;

  // The sequencer around the real-number model of the filter, at two parameter sets from
  // `signoff sim signoff/stillwake.toml model` on commit a9e9f4e: tt at code 4, and ss_hot at code 0, whose output
  // settles last of every corner and code.
  localparam real WAKE_INPUT = 0.2;
  localparam real WAKE_BAND = 0.02;
  localparam real WAKE_SAMPLE = 5.0;
  localparam real WAKE_AFTER_READY = 3000.0;

  logic       wake_en = 1'b0;
  logic [4:0] wake_hold = 5'd8;
  real        wake_vin = 0.0;
  real        typical_out, slow_out;
  logic       typical_ready, slow_ready;
  real        wake_times[$];
  real        wake_typical[$];
  real        wake_slow[$];

  stillwake #(
    .G(42.0956661e-6), .A3(0.0514184129), .GO(51.2262816e-9), .TAU(0.426808892e-9), .CX(2.19073708e-12),
    .CY(4.46707881e-12), .GCLAMP_X(5.6669203e-3), .GCLAMP_Y(5.67249294e-3), .T_BIAS_OK(56.2757934e-9),
    .T_BIAS(0.304971224e-6), .T_BIAS_SLOW(0.895683704e-6)
  ) typical_macro (
    .en(wake_en), .clk, .hold(wake_hold), .vin(wake_vin), .vout(typical_out), .ready(typical_ready)
  );

  stillwake #(
    .G(27.2188898e-6), .A3(-0.0562506492), .GO(39.1240306e-9), .TAU(0.677989501e-9), .CX(2.44052854e-12),
    .CY(5.00184437e-12), .GCLAMP_X(2.06954038e-3), .GCLAMP_Y(2.0711417e-3), .T_BIAS_OK(81.8177959e-9),
    .T_BIAS(0.456739319e-6), .T_BIAS_SLOW(1.31256021e-6)
  ) slow_macro (
    .en(wake_en), .clk, .hold(wake_hold), .vin(wake_vin), .vout(slow_out), .ready(slow_ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  stillwake_seq #(.SETTLE(SETTLE)) dut (
    .clk, .en, .bias_ok, .hold, .fc, .clamp, .ready, .chop, .smp
  );

  stillwake_seq #(.SETTLE(SETTLE)) ramp_dut (
    .clk, .en(1'b1), .bias_ok(ramp_bias_ok), .hold(5'd8),
    .fc(ramp_fc), .clamp(ramp_clamp), .ready(ramp_ready), .chop(ramp_chop), .smp(ramp_smp)
  );

  // Reference model
  // edges counts rising clock edges since EN and BIAS_OK were both high. The reset is released on the second one,
  // and HOLD is taken on the third, the first clock after the release, on which the chopper count also leaves 0.
  int edges = 0;
  int captured = MIN_HOLD;

  always @(posedge clk) begin
    if (en && bias_ok) begin
      edges = edges + 1;
      if (edges == 3) captured = (hold < MIN_HOLD) ? MIN_HOLD : int'(hold);
    end else begin
      edges = 0;
    end
  end

  always @(negedge en or negedge bias_ok) edges = 0;

  function automatic logic [4:0] expected(int edge_count, int hold_cycles, logic enabled);
    int since_release;
    int chop_count;
    if (!enabled) return RESET_OUTPUTS;
    since_release = edge_count - 2;
    chop_count = (since_release > 0) ? since_release % 8 : 0;
    return {since_release < hold_cycles, since_release < hold_cycles + 1, since_release >= hold_cycles + 1 + SETTLE,
            chop_count >= 4, since_release <= 0 || chop_count % 4 == 1};
  endfunction

  // Checks
  task automatic fail(string what);
    failures++;
    if (failures <= SHOWN) $display("FAIL at %0t: %s", $time, what);
  endtask

  // Icarus gives 1 for $isunknown of a concatenation, so the outputs are packed into a variable first.
  task automatic check_known(string where);
    logic [4:0] outputs;
    outputs = {fc, clamp, ready, chop, smp};
    if ($isunknown(outputs)) begin
      reset_unknowns++;
      if (reset_unknowns <= SHOWN)
        $display("UNKNOWN at %0t (%s): fc clamp ready chop smp %b", $time, where, outputs);
    end
    outputs = {ramp_fc, ramp_clamp, ramp_ready, ramp_chop, ramp_smp};
    if ($isunknown(outputs)) begin
      reset_unknowns++;
      if (reset_unknowns <= SHOWN)
        $display("UNKNOWN at %0t (%s, power-up instance): fc clamp ready chop smp %b", $time, where, outputs);
    end
  endtask

  task automatic check_outputs(string where);
    logic [4:0] want;
    want = expected(edges, captured, en && bias_ok);
    check_known(where);
    if ({fc, clamp, ready, chop, smp} !== want)
      fail($sformatf("%s: fc clamp ready chop smp %b, expected %b (edge %0d, hold %0d)",
                     where, {fc, clamp, ready, chop, smp}, want, edges, captured));
  endtask

  // Every output is compared with the model in the middle of each clock cycle.
  always @(negedge clk) check_outputs("cycle");

  // Sequence helpers
  task automatic start_reset(int cycles);
    en = 1'b0;
    bias_ok = 1'b0;
    #1 check_outputs("reset asserted");
    repeat (cycles) @(negedge clk);
  endtask

  // Raises EN and BIAS_OK at the given offset (below 24 ns) after a falling clock edge and returns the edge
  // numbers at which FC fell, CLAMP fell and READY rose (0 where it never happened).
  task automatic run_sequence(input int offset, input int cycles, output int fc_edge, output int clamp_edge,
                              output int ready_edge);
    @(negedge clk);
    #(offset) en = 1'b1;
    bias_ok = 1'b1;
    #1 check_outputs("enable");
    record_edges(cycles, fc_edge, clamp_edge, ready_edge);
  endtask

  // The rising clock edge, counted from 1, at which FC and CLAMP first fall and READY first rises. CHOP and SMP are
  // kept after every edge for check_chopper.
  logic chop_trace[$];
  logic smp_trace[$];

  task automatic record_edges(input int cycles, output int fc_edge, output int clamp_edge, output int ready_edge);
    fc_edge = 0;
    clamp_edge = 0;
    ready_edge = 0;
    chop_trace.delete();
    smp_trace.delete();
    for (int count = 1; count <= cycles; count++) begin
      @(posedge clk);
      #1;
      chop_trace.push_back(chop);
      smp_trace.push_back(smp);
      if (!fc && fc_edge == 0) fc_edge = count;
      if (!clamp && clamp_edge == 0) clamp_edge = count;
      if (ready && ready_edge == 0) ready_edge = count;
    end
  endtask

  task automatic check_edge(string name, int got, int want);
    if (got != want) fail($sformatf("%s at edge %0d, expected edge %0d", name, got, want));
  endtask

  // Chopper from the trace of record_edges, on the same edge numbers as FC, CLAMP and READY. CHOP must rise four
  // edges after the release on edge 2, with a period of 8 edges and high for 4 of them. SMP is high up to the first
  // edge after the release and then exactly on the edge after each CHOP change, the second cycle of the half-period.
  task automatic check_chopper(string where);
    int rises = 0;
    int falls = 0;
    int rise_edge = 0;
    logic want_smp;
    if (chop_trace.size() < 20) begin
      fail($sformatf("%s: %0d edges are too few for the chopper checks", where, chop_trace.size()));
      return;
    end

    // CHOP period and duty
    if (chop_trace[0] !== 1'b0 || chop_trace[1] !== 1'b0) fail($sformatf("%s: CHOP high before the release", where));
    for (int index = 2; index < chop_trace.size(); index++) begin
      if (chop_trace[index] === 1'b1 && chop_trace[index - 1] === 1'b0) begin
        check_edge($sformatf("%s: CHOP rise %0d", where, rises + 1), index + 1, (rises == 0) ? 6 : rise_edge + 8);
        rise_edge = index + 1;
        rises++;
      end
      if (chop_trace[index] === 1'b0 && chop_trace[index - 1] === 1'b1) begin
        check_edge($sformatf("%s: CHOP fall %0d", where, falls + 1), index + 1, rise_edge + 4);
        falls++;
      end
    end
    if (rises < 2 || falls < 2) fail($sformatf("%s: CHOP rose %0d and fell %0d times", where, rises, falls));

    // SMP position
    for (int index = 0; index < smp_trace.size(); index++) begin
      want_smp = (index <= 2) || (index >= 3 && chop_trace[index - 1] !== chop_trace[index - 2]);
      if (smp_trace[index] !== want_smp)
        fail($sformatf("%s: SMP %b after edge %0d, expected %b", where, smp_trace[index], index + 1, want_smp));
    end
  endtask

  // Static HOLD: FC falls max(HOLD, 4) cycles after the release on the second edge, CLAMP one cycle later and
  // READY SETTLE cycles after CLAMP. The chopper runs from the release whatever HOLD is.
  task automatic case_static_hold(int value, int offset);
    int fc_edge, clamp_edge, ready_edge, hold_cycles;
    $display("case: HOLD %0d", value);
    start_reset(3);
    hold = 5'(value);
    hold_cycles = (value < MIN_HOLD) ? MIN_HOLD : value;
    run_sequence(offset, hold_cycles + SETTLE + 8, fc_edge, clamp_edge, ready_edge);
    check_edge("FC fall", fc_edge, 2 + hold_cycles);
    check_edge("CLAMP fall", clamp_edge, 3 + hold_cycles);
    check_edge("READY rise", ready_edge, 3 + hold_cycles + SETTLE);
    check_chopper($sformatf("HOLD %0d", value));
  endtask

  // HOLD changes after it was captured
  task automatic case_hold_change;
    int count;
    int fc_edge = 0, clamp_edge = 0, ready_edge = 0;
    $display("case: HOLD changes after capture");
    start_reset(3);
    hold = 5'd8;
    @(negedge clk);
    #7 en = 1'b1;
    bias_ok = 1'b1;
    for (count = 1; count <= 40; count++) begin
      @(posedge clk);
      #1;
      if (count == 4) hold = 5'd31;
      if (count == 6) hold = 5'd0;
      if (count == 14) hold = 5'd17;
      if (!fc && fc_edge == 0) fc_edge = count;
      if (!clamp && clamp_edge == 0) clamp_edge = count;
      if (ready && ready_edge == 0) ready_edge = count;
    end
    check_edge("FC fall", fc_edge, 10);
    check_edge("CLAMP fall", clamp_edge, 11);
    check_edge("READY rise", ready_edge, 11 + SETTLE);
  endtask

  // EN or BIAS_OK low in the middle of a sequence
  task automatic case_drop(string name, int cycles, bit drop_bias);
    int fc_edge, clamp_edge, ready_edge;
    $display("case: %s low after %0d cycles", name, cycles);
    start_reset(2);
    hold = 5'd6;
    run_sequence(11, cycles, fc_edge, clamp_edge, ready_edge);
    @(negedge clk);
    #13;
    if (drop_bias) bias_ok = 1'b0;
    else en = 1'b0;
    #1 check_outputs($sformatf("%s low", name));
    if ({fc, clamp, ready, chop, smp} !== RESET_OUTPUTS)
      fail($sformatf("%s low did not reset the outputs at once: fc clamp ready chop smp %b", name,
                     {fc, clamp, ready, chop, smp}));
    repeat (4) @(negedge clk);
    if (drop_bias) bias_ok = 1'b1;
    else en = 1'b1;
    #1 check_outputs($sformatf("%s high again", name));
    // A fresh sequence must follow, with the full count.
    hold = 5'd9;
    record_edges(9 + SETTLE + 8, fc_edge, clamp_edge, ready_edge);
    check_edge("FC fall after restart", fc_edge, 11);
    check_edge("CLAMP fall after restart", clamp_edge, 12);
    check_edge("READY rise after restart", ready_edge, 12 + SETTLE);
    check_chopper($sformatf("%s restart", name));
  endtask

  // Wake-up of the model: READY must not rise before the output has entered, for good, the band of 2% around the
  // value it settles to. The output is sampled from EN until well after READY, and the last sample outside the
  // band is found once the settled value is known.
  task automatic case_model_wake(int value);
    real start, typical_ready_at, slow_ready_at;
    $display("case: model wake-up at HOLD %0d", value);
    wake_en = 1'b0;
    wake_hold = 5'(value);
    wake_vin = WAKE_INPUT;
    repeat (40) @(negedge clk);
    #7 wake_en = 1'b1;
    start = $realtime;
    wake_times.delete();
    wake_typical.delete();
    wake_slow.delete();
    typical_ready_at = -1.0;
    slow_ready_at = -1.0;
    while ($realtime < start + 400.0 * PERIOD && !(typical_ready_at >= 0 && slow_ready_at >= 0 &&
           $realtime > start + WAKE_AFTER_READY + ((slow_ready_at > typical_ready_at) ? slow_ready_at : typical_ready_at))) begin
      wake_times.push_back($realtime - start);
      wake_typical.push_back(typical_out);
      wake_slow.push_back(slow_out);
      if (typical_ready === 1'b1 && typical_ready_at < 0) typical_ready_at = $realtime - start;
      if (slow_ready === 1'b1 && slow_ready_at < 0) slow_ready_at = $realtime - start;
      #(WAKE_SAMPLE);
    end
    check_settled_before_ready("tt", value, 1'b0, typical_ready_at);
    check_settled_before_ready("ss_hot", value, 1'b1, slow_ready_at);
    wake_en = 1'b0;
  endtask

  task automatic check_settled_before_ready(string corner, int value, bit slow_set, real ready_at);
    real final_value, settled_at, sample;
    final_value = slow_set ? wake_slow[wake_slow.size() - 1] : wake_typical[wake_typical.size() - 1];
    if (ready_at < 0) begin
      fail($sformatf("model at %s, HOLD %0d: READY never rose", corner, value));
      return;
    end
    if (final_value < 0.5 * WAKE_INPUT) begin
      fail($sformatf("model at %s, HOLD %0d: output ends at %.4f V", corner, value, final_value));
      return;
    end
    settled_at = 0.0;
    for (int index = 0; index < wake_times.size(); index++) begin
      sample = slow_set ? wake_slow[index] : wake_typical[index];
      if (sample > final_value * (1.0 + WAKE_BAND) || sample < final_value * (1.0 - WAKE_BAND))
        settled_at = wake_times[index] + WAKE_SAMPLE;
    end
    $display("  %s: settled %.0f ns, READY %.0f ns after EN", corner, settled_at, ready_at);
    if (ready_at < settled_at)
      fail($sformatf("model at %s, HOLD %0d: READY at %.0f ns, before the output settles at %.0f ns",
                     corner, value, ready_at, settled_at));
  endtask

  // Power-up instance: EN high from time zero, BIAS_OK late
  int ramp_edges = 0;
  int ramp_ready_edge = 0;
  int ramp_chop_edge = 0;

  always @(posedge clk) begin
    if (ramp_bias_ok) ramp_edges = ramp_edges + 1;
    #1;
    if (ramp_ready === 1'b1 && ramp_ready_edge == 0) ramp_ready_edge = ramp_edges;
    if (ramp_chop === 1'b1 && ramp_chop_edge == 0) ramp_chop_edge = ramp_edges;
    if (!ramp_bias_ok && {ramp_fc, ramp_clamp, ramp_ready, ramp_chop, ramp_smp} !== RESET_OUTPUTS)
      fail($sformatf("power-up: fc clamp ready chop smp %b before BIAS_OK, expected %b",
                     {ramp_fc, ramp_clamp, ramp_ready, ramp_chop, ramp_smp}, RESET_OUTPUTS));
  end

  initial begin
    $timeformat(-9, 1, " ns", 10);
    #1 check_known("time zero");
    #(20 * PERIOD + 17) ramp_bias_ok = 1'b1;
  end

  // Watchdog
  initial begin
    #(2000 * PERIOD);
    $fatal(1, "seqbench did not finish in 2000 cycles");
  end

  // Cases
  initial begin
    case_static_hold(0, 3);
    case_static_hold(8, 11);
    case_static_hold(31, 20);
    case_static_hold(3, 17);
    case_static_hold(4, 1);
    case_static_hold(5, 9);
    case_hold_change();
    case_drop("EN", 5, 1'b0);
    case_drop("EN", 14, 1'b0);
    case_drop("EN", 40, 1'b0);
    case_drop("BIAS_OK", 12, 1'b1);
    case_model_wake(0);
    case_model_wake(8);
    case_model_wake(31);

    // The power-up instance finished long before this point.
    $display("case: power-up with EN high and BIAS_OK late");
    check_edge("power-up READY rise", ramp_ready_edge, 3 + 8 + SETTLE);
    check_edge("power-up CHOP rise", ramp_chop_edge, 6);

    start_reset(2);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
