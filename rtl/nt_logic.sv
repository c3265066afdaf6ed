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

  // The baseline sum starts at 2, so that its shift to half codes rounds
  // without an adder of its own
  localparam logic [9:0] BaseRounding = 10'd2;

  typedef enum logic [1:0] {Wait, Base, Settle, Run} state_t;

  state_t             state;
  logic [3:0]         count;
  logic [1:0]         sel_held;
  logic [3:0]         th_held;
  logic [6:0]         history [8];
  logic               primed;
  logic [9:0]         base_sum;
  logic signed [11:0] bound;
  logic signed [11:0] partial;
  logic [9:0]         older;
  logic [6:0]         dropped;

  // Decode against the launched polarity
  logic [63:0] passed;
  logic [6:0]  reading;

  assign passed   = ~(q ^ {64{ph}});

  always_comb begin
    reading = 7'd64;
    for (int i = 63; i >= 0; i--)
      if (!passed[i]) reading = 7'(i);
  end

  // Alarm rule, (baseline2 << SEL) - 2 sumK >= TH << SEL, rewritten as
  // reading <= partial - history[0] (for K > 1), with partial = bound -
  // (history[1] to history[K-2]) kept as a register. The
  // sampler word then reaches the alarm through a tap mask and an OR tree.
  // It arrives late in the cycle at the slow corner, and an adder after the
  // decoder misses setup there.
  logic [2:0]         k_less_one;
  logic signed [11:0] limit;
  logic [63:0]        below;
  logic               decision;

  assign k_less_one = 3'((4'd1 << sel_held) - 4'd1);
  assign limit      = (k_less_one != 3'd0) ? partial - $signed({5'b0, history[0]}) : partial;

  always_comb begin
    for (int i = 0; i < 64; i++) below[i] = (limit >= $signed(12'(i)));
  end

  assign decision = (limit >= 12'sd64) || |(below & ~passed);

  // Sum of history[1] to history[K-2], kept as the history shifts. dropped
  // holds history[K-2], registered so that no mux sits in the adder's path.
  logic [9:0] older_next;

  always_comb begin
    if (k_less_one >= 3'd2)
      older_next = older + 10'(history[0]) - 10'(dropped);
    else
      older_next = '0;
  end

  // Next partial as a tree, bound - older and the window's change side by
  // side, then one subtraction, because the chain bound - older_next misses
  // setup at the slow corner
  logic signed [11:0] headroom;
  logic signed [7:0]  change;

  assign headroom = bound - $signed({2'b0, older});
  assign change   = (k_less_one >= 3'd2) ? $signed({1'b0, history[0]}) - $signed({1'b0, dropped}) : 8'sd0;

  // Baseline from the registered readings
  logic [9:0]         base_total;
  logic [7:0]         base_rounded;
  logic signed [11:0] base_margin;

  assign base_total   = base_sum + 10'(history[0]);
  assign base_rounded = 8'(base_total >> 2);
  assign base_margin  = ($signed({4'b0, base_rounded}) - $signed({8'b0, th_held})) <<< sel_held;

  always_ff @(posedge clk) begin
    if (!en) begin
      state     <= Wait;
      count     <= '0;
      sel_held  <= sel;
      th_held   <= th;
      primed    <= 1'b0;
      base_sum  <= BaseRounding;
      bound     <= '0;
      partial   <= '0;
      older     <= '0;
      dropped   <= '0;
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
        dropped <= (k_less_one >= 3'd2) ? history[k_less_one - 3'd2] : 7'd0;
        older   <= older_next;
        partial <= headroom - $signed({{4{change[7]}}, change});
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

        // Count eight in-range readings in a row, each one edge after it was
        // taken, from the registered reading, so that the late sampler word
        // meets no adder. A stalled or overflowing line starts the count over,
        // because a droop during wake-up would otherwise pull the baseline down
        // and blind the alarm. At the eighth, round the sum to half codes and
        // fold in the threshold.
        Base: begin
          primed <= 1'b1;
          if (primed) begin
            if (history[0] == 7'd0 || history[0] == 7'd64) begin
              count    <= '0;
              base_sum <= BaseRounding;
            end else if (count == 4'(BaseCycles - 1)) begin
              bound <= base_margin >>> 1;
              state <= Settle;
            end else begin
              count    <= count + 4'd1;
              base_sum <= base_total;
            end
          end
        end

        // Let partial take up the new bound
        Settle: state <= Run;

        // Decide every cycle
        Run: begin
          valid <= 1'b1;
          alarm <= decision;
        end

        default: state <= Wait;
      endcase
    end
  end

endmodule
