// stillwake_seq with one input and one output vector, for d_cosim

`timescale 1ns / 1ps

module stillwake_seq_cosim (
  input  logic [7:0] pins_in,
  output logic [2:0] pins_out
);

  logic fc, clamp, ready;

  // d_cosim hands the first node of a vector to its MSB, so pins_in[7] is EN and pins_out[2] is FC.
  stillwake_seq sequencer (
    .en      (pins_in[7]),
    .bias_ok (pins_in[6]),
    .clk     (pins_in[5]),
    .hold    (pins_in[4:0]),
    .fc,
    .clamp,
    .ready
  );

  // d_cosim drives every output low until the model first runs, so FC and CLAMP leave here inverted and the
  // netlist inverts them back. They then start asserted, as in reset.
  assign pins_out = {~fc, ~clamp, ready};

endmodule
