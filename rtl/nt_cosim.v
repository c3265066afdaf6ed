// Co-simulation wrapper of the droop alarm logic
// vlnggen reorders ports and takes no port wider than 64 bits, so the inputs
// go in two vectors (control and samples) and the outputs in one. The build
// checks the order that vlnggen chose. The first node of a d_cosim vector is
// its most significant bit.
module nt_cosim (
  input  wire [8:0]  control,
  input  wire [63:0] samples,
  output wire [9:0]  status
);

  nt_logic logic_core (
    .clk       (control[8]),
    .en        (control[7]),
    .sel       (control[6:5]),
    .th        (control[4:1]),
    .ph        (control[0]),
    .q         (samples),
    .code      (status[6:0]),
    .valid     (status[7]),
    .alarm     (status[8]),
    .sample_en (status[9])
  );

endmodule
