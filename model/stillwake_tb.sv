// Testbench of the real-number model for the model bench. +run=ac writes tones on the 100-a-decade grid of the
// transistors' AC around the model's own f0, +run=hd3 a 300 mVpp, 100 kHz tone, and +run=wake the wake-up from EN
// with 200 mV differential in, each as text lines into the file named by +out. The model bench measures them.

`timescale 1ns / 1ps

module stillwake_tb #(
  parameter real G           = 42e-6,
  parameter real A3          = 0.0,
  parameter real GO          = 5e-8,
  parameter real TAU         = 0.4e-9,
  parameter real CX          = 2.2e-12,
  parameter real CY          = 4.5e-12,
  parameter real GCLAMP_X    = 5.7e-3,
  parameter real GCLAMP_Y    = 5.7e-3,
  parameter real T_BIAS_OK   = 60e-9,
  parameter real T_BIAS      = 0.3e-6,
  parameter real T_BIAS_SLOW = 0.9e-6,
  parameter real G_START     = 42e-6,
  parameter real T_LOOP      = 0.8e-6,
  parameter real STEP_NS     = 1.0,
  parameter int  HOLD        = 8
);

  localparam real PI = 3.141592653589793;

  // AC tones: small enough for the cubic term to vanish, settled for 30 time constants of the poles
  localparam real AC_AMPLITUDE = 0.01;
  localparam real AC_SETTLE_NS = 4000.0;
  localparam int  AC_CYCLES = 4;
  localparam int  AC_POINTS = 100;
  localparam real AC_REFERENCE_HZ = 100e3;

  // HD3 tone, as the hd3 bench
  localparam real HD3_AMPLITUDE = 0.15;
  localparam real HD3_HZ = 100e3;
  localparam int  HD3_CYCLES = 4;
  localparam real HD3_SETTLE_NS = 10000.0;

  // Wake-up, as the wake bench
  localparam real WAKE_INPUT = 0.2;
  localparam real WAKE_ENABLE_NS = 500.0;
  localparam real WAKE_END_NS = 6500.0;
  localparam real WAKE_SAMPLE_NS = 5.0;

  localparam real WATCHDOG_NS = 2e6;

  logic en = 1'b0;
  logic clk = 1'b1;
  real  vin = 0.0;
  real  vout;
  logic ready;
  int   out;
  string path;
  string run;
  int   low;
  int   high;

  stillwake #(
    .G(G), .A3(A3), .GO(GO), .TAU(TAU), .CX(CX), .CY(CY), .GCLAMP_X(GCLAMP_X), .GCLAMP_Y(GCLAMP_Y),
    .T_BIAS_OK(T_BIAS_OK), .T_BIAS(T_BIAS), .T_BIAS_SLOW(T_BIAS_SLOW), .G_START(G_START), .T_LOOP(T_LOOP),
    .STEP_NS(STEP_NS)
  ) dut (
    .en(en), .clk(clk), .hold(5'(HOLD)), .vin(vin), .vout(vout), .ready(ready)
  );

  // 20 MHz clock, high at time zero as in the wake bench
  always #25 clk = ~clk;

  // Watchdog, in simulated time: the longest run, the AC sweep, needs about 0.4 ms
  initial begin
    #(WATCHDOG_NS);
    $fatal(1, "the %s run did not finish in %.0f us", run, WATCHDOG_NS / 1e3);
  end

  // One tone from the present time: settle, then write the last whole cycles
  task automatic tone(input int index, input real frequency, input real amplitude, input real settle_ns,
                      input int cycles, input int points);
    real start, period_ns, step_ns;
    start = $realtime;
    period_ns = 1e9 / frequency;
    step_ns = period_ns / points;
    while ($realtime < start + settle_ns) begin
      vin = amplitude * $sin(2.0 * PI * frequency * ($realtime - start) * 1e-9);
      #(STEP_NS);
    end
    for (int sample = 0; sample <= cycles * points; sample++) begin
      while ($realtime < start + settle_ns + sample * step_ns - 1e-6) begin
        vin = amplitude * $sin(2.0 * PI * frequency * ($realtime - start) * 1e-9);
        #(STEP_NS);
      end
      $fdisplay(out, "%0d %.9e %.9e %.12e %.12e", index, frequency, ($realtime - start) * 1e-9, vin, vout);
    end
  endtask

  initial begin
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out");
    if (!$value$plusargs("run=%s", run)) $fatal(1, "no +run");
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "cannot write %s", path);
    $display("model_f0_mhz = %.6g", dut.analog.F0 / 1e6);
    $display("model_q = %.6g", dut.analog.Q);

    if (run == "ac" || run == "hd3") begin
      // bias fully up, the clamps open and the tuning loop settled before any tone
      // EN starts low for a few clocks, so that the sequencer's flops see their reset as after a power-down.
      #(WAKE_ENABLE_NS) en = 1'b1;
      wait (ready === 1'b1);
      wait (dut.analog.bias > 1.0 - 1e-9);
      wait (dut.analog.loop > 1.0 - 1e-6 && dut.analog.loop < 1.0 + 1e-6);
      if (run == "ac") begin
        low = $rtoi($floor(100.0 * $log10(0.7 * dut.analog.F0)));
        high = $rtoi($ceil(100.0 * $log10(1.4 * dut.analog.F0)));
        tone(0, AC_REFERENCE_HZ, AC_AMPLITUDE, AC_SETTLE_NS, AC_CYCLES, AC_POINTS);
        for (int k = low; k <= high; k++)
          tone(k - low + 1, 10.0 ** (k / 100.0), AC_AMPLITUDE, AC_SETTLE_NS, AC_CYCLES, AC_POINTS);
      end else begin
        tone(0, HD3_HZ, HD3_AMPLITUDE, HD3_SETTLE_NS, HD3_CYCLES, 1000);
      end
    end else if (run == "wake") begin
      vin = WAKE_INPUT;
      while ($realtime < WAKE_END_NS) begin
        en = ($realtime >= WAKE_ENABLE_NS);
        $fdisplay(out, "%.9e %.12e %0d %0d %0d %0d %.12e", $realtime * 1e-9, vout, en, ready, dut.clamp, dut.fc,
                  dut.vx);
        #(WAKE_SAMPLE_NS);
      end
    end else begin
      $fatal(1, "unknown +run=%s", run);
    end

    $fclose(out);
    $finish;
  end

endmodule
