// Binary search of the VCO bank code, counting div_clk against ref_clk.
module band_select (
  input  logic        div_clk,  // VCO over 16
  input  logic        rst_n,
  input  logic        en,
  input  logic        ref_clk,  // 25 MHz, sampled as data
  input  logic        start,    // a level, held high until done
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

  // INPUT SYNCHRONISERS
  // start is a level. A search begins while start is high and not yet answered, and
  // answered resets low and clears whenever start is low, so a start held high searches
  // again after every reset or en toggle. done and code hold until the next search begins.
  logic [2:0] ref_pipe;
  logic [1:0] start_pipe;
  logic       ref_edge;
  logic       start_high;

  always_ff @(posedge div_clk or negedge reset_n)
    if (!reset_n) begin
      ref_pipe   <= '0;
      start_pipe <= '0;
    end else begin
      ref_pipe   <= {ref_pipe[1:0], ref_clk};
      start_pipe <= {start_pipe[1:0], start};
    end

  assign ref_edge   = ref_pipe[1] & ~ref_pipe[2];
  assign start_high = start_pipe[1];

  // COUNT WINDOW
  // The window opens on the second ref edge after the code is set, which gives the tail
  // and the tank one full ref period to settle, and closes 128 ref periods later.
  logic        busy;
  logic [3:0]  phase;       // 0 counting, 1 to 8 deciding on the last window
  logic [7:0]  edges;
  logic [10:0] count;
  logic        at_first;    // edges is 1
  logic        at_last;     // edges is 129
  logic        window_open;
  logic        window_end;

  // The edge count is compared a cycle ahead, which is safe because ref edges lie four
  // div_clk cycles apart or more, and it keeps the compare off the window's fan-out.
  always_ff @(posedge div_clk or negedge reset_n)
    if (!reset_n) begin
      at_first <= 1'b0;
      at_last  <= 1'b0;
    end else begin
      at_first <= edges == 8'd1;
      at_last  <= edges == PERIODS + 8'd1;
    end

  assign window_open = busy && ref_edge && at_first;
  assign window_end  = busy && ref_edge && at_last;

  always_ff @(posedge div_clk or negedge reset_n)
    if (!reset_n) begin
      edges <= '0;
      count <= '0;
    end else if (!busy || window_end || phase != 4'd0) begin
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

  // DECISION PIPELINE
  // A window's count is judged over eight div_clk cycles, with every subtraction taken in
  // 4-bit slices, because a carry chain of more than about five bits misses a 5 ns cycle at
  // the slow corner. The next window cannot open before the decision, since edges holds at 0.
  logic [10:0] sample;         // count of the last window
  logic        kept;           // some bit kept, so count_low is valid
  logic [10:0] count_low;      // count at result
  logic [10:0] count_high;     // count at result plus one
  logic [10:0] stored;         // the neighbour counted earlier
  logic [11:0] over;           // sample minus target, borrow on top
  logic [11:0] under;          // target minus sample
  logic [11:0] stored_over;
  logic [11:0] stored_under;
  logic        above;          // sample above target
  logic [10:0] distance;       // sample to target
  logic [10:0] distance_kept;  // stored neighbour to target
  logic [10:0] lower_distance;
  logic [10:0] upper_distance;
  logic [11:0] versus;         // upper minus lower distance
  logic [4:0]  over_top;
  logic [4:0]  under_top;
  logic [4:0]  stored_over_top;
  logic [4:0]  stored_under_top;
  logic [4:0]  versus_top;

  function automatic logic [4:0] slice(input logic [3:0] left, input logic [3:0] right,
                                       input logic borrow);
    return {1'b0, left} - {1'b0, right} - 5'(borrow);
  endfunction

  assign lower_distance = kept ? distance_kept : distance;
  assign upper_distance = kept ? distance : distance_kept;

  assign over_top         = slice({1'b0, sample[10:8]}, {1'b0, target[10:8]}, over[11]);
  assign under_top        = slice({1'b0, target[10:8]}, {1'b0, sample[10:8]}, under[11]);
  assign stored_over_top  = slice({1'b0, stored[10:8]}, {1'b0, target[10:8]}, stored_over[11]);
  assign stored_under_top = slice({1'b0, target[10:8]}, {1'b0, stored[10:8]}, stored_under[11]);
  assign versus_top       = slice({1'b0, upper_distance[10:8]}, {1'b0, lower_distance[10:8]},
                                  versus[11]);

  always_ff @(posedge div_clk or negedge reset_n)
    if (!reset_n) begin
      sample        <= '0;
      stored        <= '0;
      over          <= '0;
      under         <= '0;
      stored_over   <= '0;
      stored_under  <= '0;
      above         <= 1'b0;
      distance      <= '0;
      distance_kept <= '0;
      versus        <= '0;
    end else begin
      if (window_end) begin
        sample <= count;
        stored <= kept ? count_low : count_high;
      end

      case (phase)
        4'd1: begin
          {over[11], over[3:0]}                 <= slice(sample[3:0], target[3:0], 1'b0);
          {under[11], under[3:0]}               <= slice(target[3:0], sample[3:0], 1'b0);
          {stored_over[11], stored_over[3:0]}   <= slice(stored[3:0], target[3:0], 1'b0);
          {stored_under[11], stored_under[3:0]} <= slice(target[3:0], stored[3:0], 1'b0);
        end
        4'd2: begin
          {over[11], over[7:4]}                 <= slice(sample[7:4], target[7:4], over[11]);
          {under[11], under[7:4]}               <= slice(target[7:4], sample[7:4], under[11]);
          {stored_over[11], stored_over[7:4]}   <= slice(stored[7:4], target[7:4], stored_over[11]);
          {stored_under[11], stored_under[7:4]} <= slice(target[7:4], stored[7:4], stored_under[11]);
        end
        4'd3: begin
          {over[11], over[10:8]}                 <= {over_top[4], over_top[2:0]};
          {under[11], under[10:8]}               <= {under_top[4], under_top[2:0]};
          {stored_over[11], stored_over[10:8]}   <= {stored_over_top[4], stored_over_top[2:0]};
          {stored_under[11], stored_under[10:8]} <= {stored_under_top[4], stored_under_top[2:0]};
        end
        4'd4: begin
          above         <= under[11];
          distance      <= over[11] ? under[10:0] : over[10:0];
          distance_kept <= stored_over[11] ? stored_under[10:0] : stored_over[10:0];
        end
        4'd5: {versus[11], versus[3:0]} <= slice(upper_distance[3:0], lower_distance[3:0], 1'b0);
        4'd6: {versus[11], versus[7:4]} <= slice(upper_distance[7:4], lower_distance[7:4], versus[11]);
        4'd7: {versus[11], versus[10:8]} <= {versus_top[4], versus_top[2:0]};
        default: ;
      endcase
    end

  // the lower code wins when its distance is not the greater one
  logic lower_wins;
  assign lower_wins = !versus[11];

  // SEARCH
  // Steps 0 to 3 try bits 3 to 0 and keep a bit while the VCO counts above target.
  // That ends on the highest code still above target, so step 4 counts its upper
  // neighbour and the nearer of the two counts wins. Where no bit was kept, code 0
  // itself was never counted, and step 4 counts it against the count of code 1.
  logic [2:0]  step;
  logic [3:0]  result;      // search result so far
  logic [3:0]  trial_bit;
  logic [3:0]  next_result;
  logic        answered;    // this high level of start has begun its search
  logic        renewed;     // start fell and rose again during the search

  // A level raised again during a search is served by a fresh search that follows at
  // once, so done stays low at the end rather than pulse high for a cycle.
  assign renewed = start_high & ~answered;

  assign trial_bit   = CENTRE >> step[1:0];
  assign next_result = above ? code : code & ~trial_bit;

  always_ff @(posedge div_clk or negedge reset_n)
    if (!reset_n) begin
      busy       <= 1'b0;
      phase      <= '0;
      done       <= 1'b0;
      step       <= '0;
      code       <= CENTRE;
      result     <= '0;
      kept       <= 1'b0;
      count_low  <= '0;
      count_high <= '0;
      answered   <= 1'b0;
    end else if (!busy) begin
      if (!start_high)
        answered <= 1'b0;
      else if (!answered) begin
        answered <= 1'b1;
        busy     <= 1'b1;
        phase    <= '0;
        done     <= 1'b0;
        step     <= '0;
        code     <= CENTRE;
        result   <= '0;
        kept     <= 1'b0;
      end
    end else begin
      if (!start_high)
        answered <= 1'b0;

      // window_end never meets phase 8, because edges holds at 0 while a decision runs,
      // so the two stay apart to keep the slow window compare off the search registers
      if (window_end)
        phase <= 4'd1;
      else if (phase != 4'd0)
        phase <= phase == 4'd8 ? 4'd0 : phase + 4'd1;

      if (phase == 4'd8) begin
        step <= step + 3'd1;

        if (step != 3'd4) begin
          result <= next_result;
          if (above) begin
            kept      <= 1'b1;
            count_low <= sample;
          end else begin
            count_high <= sample;
          end

          if (step != 3'd3)
            code <= next_result | (trial_bit >> 1);
          else if (next_result == 4'd15) begin
            busy <= 1'b0;
            done <= !renewed;
          end else if (kept || above)
            code <= next_result + 4'd1;
          else
            code <= 4'd0;
        end else begin
          code <= lower_wins ? result : result + 4'd1;
          busy <= 1'b0;
          done <= !renewed;
        end
      end
    end

endmodule
