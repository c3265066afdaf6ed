// Co-simulation wrapper of the droop alarm logic
// vlnggen reorders ports, and its shim shifts a 32-bit int, so a port wider
// than 32 bits loses its upper bits. The inputs therefore go in three vectors
// (control and two halves of the samples) and the outputs in one; the build
// checks the order that vlnggen chose. The first node of a d_cosim vector is
// its most significant bit.
module nt_cosim (
  input  wire [8:0]  control,
  input  wire [31:0] samples_high,
  input  wire [31:0] samples_low,
  output wire [9:0]  status
);

  nt_logic logic_core (
    .clk       (control[8]),
    .en        (control[7]),
    .sel       (control[6:5]),
    .th        (control[4:1]),
    .ph        (control[0]),
    .q         ({samples_high, samples_low}),
    .code      (status[6:0]),
    .valid     (status[7]),
    .alarm     (status[8]),
    .sample_en (status[9])
  );

endmodule
