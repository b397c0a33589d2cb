// Wake-up sequencer of stillwake.
// The sequencer is held in reset whenever EN or BIAS_OK is low, with the integrators clamped, the bias lines on fast
// charge, READY and CHOP low and SMP high. Once both are high the reset is released through a two-flop synchroniser
// and HOLD is captured on the next clock. FC falls max(HOLD, 4) cycles after the release, CLAMP one cycle later, and
// READY rises SETTLE cycles after CLAMP. Meanwhile a free-running count of eight clocks drives CHOP at 50% duty and
// pulses SMP for one clock in the second cycle of each half-period of CHOP.

`timescale 1ns / 1ps

module stillwake_seq #(
  parameter int unsigned SETTLE = 20
) (
  input  logic       clk,
  input  logic       en,
  input  logic       bias_ok,
  input  logic [4:0] hold,
  output logic       fc,
  output logic       clamp,
  output logic       ready,
  output logic       chop,
  output logic       smp
);

  localparam int unsigned MIN_HOLD = 4;
  localparam int unsigned COUNT_MAX = (SETTLE > 31) ? SETTLE : 31;
  localparam int unsigned COUNT_WIDTH = $clog2(COUNT_MAX + 1);

  typedef enum logic [2:0] {
    START,
    CHARGE,
    RELEASE,
    SETTLING,
    DONE
  } phase_t;

  logic                   enable_n;
  logic [1:0]             sync;
  logic                   run_n;
  phase_t                 phase;
  logic [COUNT_WIDTH-1:0] count;
  logic [4:0]             hold_cycles;
  logic                   fc_q;
  logic                   clamp_q;
  logic                   ready_q;
  logic [2:0]             chop_count;
  logic [2:0]             chop_count_next;
  logic                   chop_q;
  logic                   smp_q;

  assign enable_n = ~(en & bias_ok);

  // Reset synchroniser
  always_ff @(posedge clk or posedge enable_n) begin
    if (enable_n) sync <= 2'b00;
    else          sync <= {sync[0], 1'b1};
  end

  assign run_n = ~sync[1];

  // Hold, at least MIN_HOLD
  assign hold_cycles = (hold < 5'(MIN_HOLD)) ? 5'(MIN_HOLD) : hold;

  // Sequence
  // Each count runs down to zero and acts on the edge after, and the release and START edges are the first two
  // hold cycles, hence the loads of hold_cycles - 2 and SETTLE - 1.
  always_ff @(posedge clk or posedge run_n) begin
    if (run_n) begin
      phase   <= START;
      count   <= '0;
      fc_q    <= 1'b1;
      clamp_q <= 1'b1;
      ready_q <= 1'b0;
    end else begin
      case (phase)
        START: begin
          count <= COUNT_WIDTH'(hold_cycles - 5'd2);
          phase <= CHARGE;
        end
        CHARGE: begin
          if (count == '0) begin
            fc_q  <= 1'b0;
            phase <= RELEASE;
          end else begin
            count <= count - 1'b1;
          end
        end
        RELEASE: begin
          clamp_q <= 1'b0;
          count   <= COUNT_WIDTH'(SETTLE - 1);
          phase   <= SETTLING;
        end
        SETTLING: begin
          if (count == '0) begin
            ready_q <= 1'b1;
            phase   <= DONE;
          end else begin
            count <= count - 1'b1;
          end
        end
        DONE: ;
        default: phase <= DONE;
      endcase
    end
  end

  // Chopper and sample-and-hold
  // The flops take CHOP and SMP from the next count, so they line up with the count itself.
  assign chop_count_next = chop_count + 3'd1;

  always_ff @(posedge clk or posedge run_n) begin
    if (run_n) begin
      chop_count <= '0;
      chop_q     <= 1'b0;
      smp_q      <= 1'b1;
    end else begin
      chop_count <= chop_count_next;
      chop_q     <= chop_count_next[2];
      smp_q      <= (chop_count_next[1:0] == 2'b01);
    end
  end

  // Forced by enable_n, as FC, CLAMP and READY are
  assign chop = chop_q & ~enable_n;
  assign smp  = smp_q | enable_n;

  // Outputs
  // The raw enable term forces the outputs as well as the flops, so they are safe while no clock edge or reset
  // event has reached the flops yet (at power-up, or at time zero in simulation).
  assign fc    = fc_q | enable_n;
  assign clamp = clamp_q | enable_n;
  assign ready = ready_q & ~enable_n;

endmodule
