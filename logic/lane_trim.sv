module lane_trim import lane_pkg::*; #(
  parameter int unsigned StartWords = 16,
  parameter int unsigned DropWords  = 3,
  parameter int unsigned CountWords = 8
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       run_i,
  input  logic       start_i,
  input  logic       word_valid_i,
  input  logic [7:0] bits_i,
  input  logic       load_i,
  input  logic [5:0] load_code_i,
  output logic [5:0] code_o,
  output logic       done_o,
  output logic       timeout_o
);

  localparam int unsigned Samples    = 8 * CountWords;
  localparam int unsigned Half       = Samples / 2;
  localparam int unsigned OnesWidth  = $clog2(Samples + 1);
  localparam int unsigned WaitLonger = (StartWords > DropWords) ? StartWords : DropWords;
  localparam int unsigned WaitMost   = (WaitLonger > CountWords) ? WaitLonger : CountWords;
  localparam int unsigned WaitWidth  = $clog2(WaitMost + 1);

  typedef enum logic [2:0] {
    TrimIdle,
    TrimWait,
    TrimCount,
    TrimSum,
    TrimDecide
  } trim_state_e;

  trim_state_e          state_q, state_d;
  logic [5:0]           code_q, code_d;
  logic [WaitWidth-1:0] words_q, words_d;
  logic [OnesWidth-1:0] ones_q, ones_d;
  logic [3:0]           word_ones_q;
  logic                 add_q, add_d;
  logic [OnesWidth-1:0] distance_q, distance_d;
  logic                 first_q, first_d;
  logic                 up_q, up_d;
  logic                 done_q, done_d;
  logic                 timeout_q, timeout_d;

  logic [3:0]           bit_ones;
  logic signed [5:0]    value;
  logic                 above, below;
  logic [OnesWidth-1:0] distance;
  logic                 at_end;

  always_comb begin
    bit_ones = '0;
    for (int i = 0; i < 8; i++) begin
      bit_ones = bit_ones + {3'b0, bits_i[i]};
    end
  end

  assign value    = trim_value(code_q);
  assign above    = ones_q > OnesWidth'(Half);
  assign below    = ones_q < OnesWidth'(Half);
  assign distance = above ? ones_q - OnesWidth'(Half) : OnesWidth'(Half) - ones_q;
  assign at_end   = up_q ? (value == 6'sd31) : (value == -6'sd31);

  // search from code 0 towards the side the first count points to
  // each code waits DropWords words for the change to reach the logic, then counts
  // CountWords words, and the crossing settles on whichever neighbour is nearer half
  always_comb begin
    state_d    = state_q;
    code_d     = code_q;
    words_d    = words_q;
    ones_d     = ones_q;
    distance_d = distance_q;
    first_d    = first_q;
    up_d       = up_q;
    done_d     = done_q;
    timeout_d  = timeout_q;
    add_d      = run_i && (state_q == TrimCount) && word_valid_i;

    // each word's ones are added a cycle after its strobe, to keep the adder off the word path
    if (add_q) begin
      ones_d = ones_q + OnesWidth'(word_ones_q);
    end

    if (!run_i) begin
      state_d = TrimIdle;
      if (load_i) begin
        code_d = load_code_i;
      end
    end else if (start_i) begin
      state_d   = TrimWait;
      code_d    = '0;
      words_d   = WaitWidth'(StartWords);
      first_d   = 1'b1;
      done_d    = 1'b0;
      timeout_d = 1'b0;
    end else begin
      unique case (state_q)
        TrimIdle: begin
          if (load_i) begin
            code_d = load_code_i;
          end
        end

        TrimWait: begin
          if (word_valid_i) begin
            if (words_q <= WaitWidth'(1)) begin
              state_d = TrimCount;
              words_d = WaitWidth'(CountWords);
              ones_d  = '0;
            end else begin
              words_d = words_q - WaitWidth'(1);
            end
          end
        end

        TrimCount: begin
          if (word_valid_i) begin
            if (words_q <= WaitWidth'(1)) begin
              state_d = TrimSum;
            end else begin
              words_d = words_q - WaitWidth'(1);
            end
          end
        end

        TrimSum: begin
          state_d = TrimDecide;
        end

        TrimDecide: begin
          state_d    = TrimWait;
          words_d    = WaitWidth'(DropWords);
          distance_d = distance;
          first_d    = 1'b0;
          if (first_q) begin
            up_d = above;
          end

          if (first_q && !above && !below) begin
            state_d = TrimIdle;
            done_d  = 1'b1;
          end else if (!first_q && (up_q ? !above : !below)) begin
            state_d = TrimIdle;
            done_d  = 1'b1;
            if (distance > distance_q) begin
              code_d = trim_code(up_q ? value - 6'sd1 : value + 6'sd1);
            end
          end else if (!first_q && at_end) begin
            state_d   = TrimIdle;
            done_d    = 1'b1;
            timeout_d = 1'b1;
          end else begin
            code_d = trim_code((first_q ? above : up_q) ? value + 6'sd1 : value - 6'sd1);
          end
        end

        default: begin
          state_d = TrimIdle;
        end
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= TrimIdle;
      word_ones_q <= '0;
      add_q       <= 1'b0;
      code_q      <= '0;
      words_q     <= '0;
      ones_q      <= '0;
      distance_q  <= '0;
      first_q     <= 1'b0;
      up_q        <= 1'b0;
      done_q      <= 1'b0;
      timeout_q   <= 1'b0;
    end else begin
      state_q     <= state_d;
      word_ones_q <= bit_ones;
      add_q       <= add_d;
      code_q      <= code_d;
      words_q     <= words_d;
      ones_q      <= ones_d;
      distance_q  <= distance_d;
      first_q     <= first_d;
      up_q        <= up_d;
      done_q      <= done_d;
      timeout_q   <= timeout_d;
    end
  end

  assign code_o    = code_q;
  assign done_o    = done_q;
  assign timeout_o = timeout_q;

endmodule
