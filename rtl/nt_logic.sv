// Droop alarm logic
module nt_logic (
  input  logic        clk,
  input  logic        en,
  input  logic [1:0]  sel,
  input  logic [3:0]  th,
  input  logic        ph,
  input  logic [63:0] q,
  output logic [6:0]  code,
  output logic        valid,
  output logic        alarm,
  output logic        sample_en
);

  localparam int WaitCycles = 5;
  localparam int BaseCycles = 8;

  typedef enum logic [1:0] {Wait, Base, Run} state_t;

  state_t      state;
  logic [3:0]  count;
  logic [1:0]  sel_held;
  logic [3:0]  th_held;
  logic [6:0]  history [8];
  logic [9:0]  sum;
  logic [9:0]  base_sum;
  logic [7:0]  baseline2;
  logic        base_held;

  // Decode against the launched polarity
  logic [63:0] passed;
  logic [6:0]  reading;

  assign passed = ~(q ^ {64{ph}});

  always_comb begin
    reading = 7'd64;
    for (int i = 63; i >= 0; i--)
      if (!passed[i]) reading = 7'(i);
  end

  // Running sum over the last K readings
  logic [2:0]  oldest;
  logic [6:0]  dropped;
  logic [9:0]  sum_next;

  assign oldest   = 3'((4'd1 << sel_held) - 4'd1);
  assign dropped  = history[oldest];
  assign sum_next = sum + 10'(reading) - 10'(dropped);

  // Compare without dividing, so the K-reading average is never truncated
  logic signed [13:0] margin;
  logic signed [13:0] limit;

  assign margin = $signed({6'b0, baseline2} << sel_held) - $signed({3'b0, sum_next, 1'b0});
  assign limit  = $signed({10'b0, th_held} << sel_held);

  always_ff @(posedge clk) begin
    if (!en) begin
      state     <= Wait;
      count     <= '0;
      sel_held  <= sel;
      th_held   <= th;
      sum       <= '0;
      base_sum  <= '0;
      baseline2 <= '0;
      base_held <= 1'b0;
      code      <= '0;
      valid     <= 1'b0;
      alarm     <= 1'b0;
      sample_en <= 1'b0;
      for (int i = 0; i < 8; i++) history[i] <= '0;
    end else begin
      // Take a reading every cycle once the rails have settled
      if (state != Wait) begin
        code       <= reading;
        history[0] <= reading;
        for (int i = 1; i < 8; i++) history[i] <= history[i-1];
        sum <= sum_next;
      end

      case (state)
        // Let the rails settle, then open the sampler isolation
        Wait: begin
          count <= count + 4'd1;
          if (count == 4'(WaitCycles - 2)) sample_en <= 1'b1;
          if (count == 4'(WaitCycles - 1)) begin
            state <= Base;
            count <= '0;
          end
        end

        // Accumulate the baseline and fill the window
        Base: begin
          base_sum <= base_sum + 10'(reading);
          count    <= count + 4'd1;
          if (count == 4'(BaseCycles - 1)) begin
            baseline2 <= 8'((base_sum + 10'(reading) + 10'd2) >> 2);
            base_held <= 1'b1;
            state     <= Run;
          end
        end

        // Decide every cycle
        Run: begin
          valid <= base_held;
          alarm <= base_held && (margin >= limit);
        end

        default: state <= Wait;
      endcase
    end
  end

endmodule
