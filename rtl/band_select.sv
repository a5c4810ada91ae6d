// Binary search of the VCO bank code, counting div_clk against ref_clk.
module band_select (
  input  logic        div_clk,  // VCO over 16
  input  logic        rst_n,
  input  logic        en,
  input  logic        ref_clk,  // 25 MHz, sampled as data
  input  logic        start,    // a rising edge, or a high level as reset ends, begins a search
  input  logic [10:0] target,   // wanted count in 128 ref_clk periods, held during a search
  output logic [3:0]  code,
  output logic        done      // code final; the receiver holds vctrl at 0.9 V until then
);

  localparam logic [7:0]  PERIODS = 8'd128;
  localparam logic [10:0] FULL = '1;
  localparam logic [3:0]  CENTRE = 4'b1000;

  // RESET SYNCHRONISER
  // en clears the search asynchronously with rst_n, because div_clk stops while en is low
  // and a window that spans the gap would miss its counts. Both release through this pair.
  logic       clear_n;
  logic [1:0] reset_pipe;
  logic       reset_n;

  assign clear_n = rst_n & en;

  always_ff @(posedge div_clk or negedge clear_n)
    if (!clear_n) reset_pipe <= '0;
    else          reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // INPUT SYNCHRONISERS AND EDGES
  // start and its last sample reset low, so a start held high begins a search again after
  // every reset or en toggle. During a search start is ignored, and after it done and code
  // hold until the next search begins.
  logic [2:0] ref_pipe;
  logic [2:0] start_pipe;
  logic       ref_edge;
  logic       start_edge;

  always_ff @(posedge div_clk or negedge reset_n)
    if (!reset_n) begin
      ref_pipe   <= '0;
      start_pipe <= '0;
    end else begin
      ref_pipe   <= {ref_pipe[1:0], ref_clk};
      start_pipe <= {start_pipe[1:0], start};
    end

  assign ref_edge   = ref_pipe[1] & ~ref_pipe[2];
  assign start_edge = start_pipe[1] & ~start_pipe[2];

  // COUNT WINDOW
  // The window opens on the second ref edge after the code is set, which gives the tail
  // and the tank one full ref period to settle, and closes 128 ref periods later.
  logic        busy;
  logic [7:0]  edges;
  logic [10:0] count;
  logic        window_open;
  logic        window_end;

  assign window_open = busy && ref_edge && edges == 8'd1;
  assign window_end  = busy && ref_edge && edges == PERIODS + 8'd1;

  always_ff @(posedge div_clk or negedge reset_n)
    if (!reset_n) begin
      edges <= '0;
      count <= '0;
    end else if (!busy || window_end) begin
      edges <= '0;
      count <= '0;
    end else begin
      if (ref_edge)
        edges <= edges + 8'd1;
      if (window_open)
        count <= 11'd1;
      else if (edges > 8'd1 && count != FULL)
        count <= count + 11'd1;
    end

  // SEARCH
  // Steps 0 to 3 try bits 3 to 0 and keep a bit while the VCO counts above target.
  // That ends on the highest code still above target, so step 4 counts its upper
  // neighbour and the nearer of the two counts wins. Where no bit was kept, code 0
  // itself was never counted, and step 4 counts it against the count of code 1.
  logic [2:0]  step;
  logic [3:0]  result;      // search result so far
  logic        kept;        // some bit kept, so count_low is valid
  logic [10:0] count_low;   // count at result
  logic [10:0] count_high;  // count at result plus one
  logic [3:0]  trial_bit;
  logic        above;
  logic [3:0]  next_result;
  logic [10:0] neighbour_low;
  logic [10:0] neighbour_high;
  logic [10:0] distance_low;
  logic [10:0] distance_high;

  assign trial_bit   = CENTRE >> step[1:0];
  assign above       = count > target;
  assign next_result = above ? code : code & ~trial_bit;

  assign neighbour_low  = kept ? count_low : count;
  assign neighbour_high = kept ? count : count_high;
  assign distance_low   = neighbour_low > target ? neighbour_low - target : target - neighbour_low;
  assign distance_high  = neighbour_high > target ? neighbour_high - target : target - neighbour_high;

  always_ff @(posedge div_clk or negedge reset_n)
    if (!reset_n) begin
      busy       <= 1'b0;
      done       <= 1'b0;
      step       <= '0;
      code       <= CENTRE;
      result     <= '0;
      kept       <= 1'b0;
      count_low  <= '0;
      count_high <= '0;
    end else if (!busy) begin
      if (start_edge) begin
        busy   <= 1'b1;
        done   <= 1'b0;
        step   <= '0;
        code   <= CENTRE;
        result <= '0;
        kept   <= 1'b0;
      end
    end else if (window_end) begin
      step <= step + 3'd1;

      if (step != 3'd4) begin
        result <= next_result;
        if (above) begin
          kept      <= 1'b1;
          count_low <= count;
        end else begin
          count_high <= count;
        end

        if (step != 3'd3)
          code <= next_result | (trial_bit >> 1);
        else if (next_result == 4'd15) begin
          busy <= 1'b0;
          done <= 1'b1;
        end else if (kept || above)
          code <= next_result + 4'd1;
        else
          code <= 4'd0;
      end else begin
        code <= distance_low <= distance_high ? result : result + 4'd1;
        busy <= 1'b0;
        done <= 1'b1;
      end
    end

endmodule
