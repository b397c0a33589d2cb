// stillwake_seq with one input and one output vector, for d_cosim

`timescale 1ns / 1ps

module stillwake_seq_cosim (
  input  logic [7:0] pins_in,
  output logic [4:0] pins_out
);

  logic fc, clamp, ready, chop, smp;

  // d_cosim hands the first node of a vector to its MSB, so pins_in[7] is EN and pins_out[4:0] are FC, CLAMP, READY,
  // CHOP and SMP.
  stillwake_seq sequencer (
    .en      (pins_in[7]),
    .bias_ok (pins_in[6]),
    .clk     (pins_in[5]),
    .hold    (pins_in[4:0]),
    .fc,
    .clamp,
    .ready,
    .chop,
    .smp
  );

  // d_cosim drives every output low until the model first runs, so FC, CLAMP and SMP leave here inverted and the
  // netlist inverts them back. They then start high, as in reset.
  assign pins_out = {~fc, ~clamp, ready, chop, ~smp};

endmodule
