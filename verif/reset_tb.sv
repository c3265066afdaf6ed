// Reset test of the droop alarm logic
`timescale 1ns / 1ps
module reset_tb;

  logic        clk = 1'b0;
  logic        en;
  logic [1:0]  sel;
  logic [3:0]  th;
  logic        ph;
  logic [63:0] q;
  wire  [6:0]  code;
  wire         valid;
  wire         alarm;
  wire         sample_en;

  integer unknown = 0;
  integer samples = 0;

  nt_logic dut (.*);

  always #5 clk = ~clk;

  // Count output bits that are not 0 or 1
  task automatic check_outputs(input string phase);
    logic [9:0] outputs;
    outputs = {code, valid, alarm, sample_en};
    samples++;
    for (int i = 0; i < 10; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown++;
        $display("  unknown output bit %0d during %s at %0t", i, phase, $time);
      end
  endtask

  initial begin
    // Hold reset with the sampler outputs floating
    $display("reset with floating sampler outputs");
    en = 1'b0;
    sel = 2'd0;
    th = 4'd3;
    ph = 1'bx;
    q = 'x;
    repeat (2) @(posedge clk);
    #1;
    repeat (4) begin
      check_outputs("reset");
      @(posedge clk);
      #1;
    end

    // Keep the outputs known through the wake count, with floating inputs
    $display("wake with floating sampler outputs");
    en = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #1;
      check_outputs("wake");
    end

    // Run with valid words
    $display("run with valid words");
    for (int cycle = 0; cycle < 40; cycle++) begin
      ph = cycle[0];
      q = {64{~ph}};
      q[47:0] = {48{ph}};
      @(posedge clk);
      #1;
      check_outputs("run");
    end

    $display("checked_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
