module lane_sweep import lane_pkg::*; #(
  parameter int unsigned StartWords = 16,
  parameter int unsigned DropWords  = 3,
  parameter int unsigned ScoreWords = 8
) (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              run_i,
  input  logic              start_i,
  input  logic              word_valid_i,
  input  logic [15:0]       word_i,
  input  logic              word_error_i,
  input  logic [3:0]        window_i,
  input  logic              arrived_i,
  input  logic              load_i,
  input  logic [6:0]        load_code_i,
  output logic [6:0]        code_o,
  output logic signed [5:0] shift_o,
  output logic [4:0]        margin_o,
  output logic              narrow_o,
  output logic              done_o,
  output logic              timeout_o
);

  localparam int unsigned WaitLonger = (StartWords > DropWords) ? StartWords : DropWords;
  localparam int unsigned WaitMost   = (WaitLonger > ScoreWords) ? WaitLonger : ScoreWords;
  localparam int unsigned WaitWidth  = $clog2(WaitMost + 1);

  typedef enum logic [2:0] {
    SweepIdle,
    SweepWalk,
    SweepDrop,
    SweepScore,
    SweepDecide,
    SweepPass,
    SweepCentre
  } sweep_state_e;

  // zero threshold, then both thresholds raised by h, then both lowered by h
  typedef enum logic [1:0] {
    PassZero,
    PassPlus,
    PassMinus
  } sweep_pass_e;

  sweep_state_e         state_q, state_d;
  sweep_pass_e          pass_q, pass_d;
  logic [6:0]           code_q, code_d;
  logic [6:0]           scored_q, scored_d;
  logic [WaitWidth-1:0] words_q, words_d;
  logic                 fail_q, fail_d;
  logic                 slip_q, slip_d;
  logic [6:0]           predict_q, predict_d;
  logic                 previous_pass_q, previous_pass_d;
  logic                 in_run_q, in_run_d;
  logic                 run_bounded_q, run_bounded_d;
  logic [6:0]           run_start_q, run_start_d;
  logic                 best_valid_q, best_valid_d;
  logic [6:0]           best_start_q, best_start_d;
  logic [7:0]           best_length_q, best_length_d;
  logic [127:0]         raised_q, raised_d;
  logic                 kept_q, kept_d;
  logic [4:0]           trial_q, trial_d;
  logic [4:0]           bit_q, bit_d;
  logic [4:0]           margin_q, margin_d;
  logic [6:0]           centre_q, centre_d;
  logic signed [5:0]    shift_q, shift_d;
  logic                 narrow_q, narrow_d;
  logic                 done_q, done_d;
  logic                 timeout_q, timeout_d;

  logic       pass, slip_edge, run_ends;
  logic [7:0] run_length;
  logic       wide;
  logic [6:0] best_centre;
  logic [4:0] margin_found;
  logic [6:0] centre_found;

  // the lowered pass counts a code only where it also passed raised, looked up while the
  // code is scored to keep the lookup off the run logic's cycle
  assign pass       = !fail_q && kept_q;
  assign slip_edge  = pass && previous_pass_q && slip_q;
  assign run_ends   = in_run_q && (!pass || slip_edge);
  assign run_length = {1'b0, scored_q} - {1'b0, run_start_q};

  assign wide         = best_valid_q && (best_length_q >= {4'b0, window_i});
  assign best_centre  = best_start_q + 7'((best_length_q - 8'd1) >> 1);
  assign margin_found = wide ? trial_q : margin_q;
  assign centre_found = wide ? best_centre : centre_q;

  // each code drops DropWords words after the line arrives, and the last of them seeds
  // the checker, so a seed without a one fails the code
  // a passing code is also compared with a generator seeded at the previous passing
  // code, and a one-bit slip between the two ends the run as a failing code would
  // only a run with a failing code or a slip on each side is centred, so the run open
  // at code 127 is never joined to code 0, and a zero-threshold sweep in which every
  // code passes without a slip ends in the time-out
  // the margin h is searched one bit at a time from the top, two sweeps a bit, and
  // kept where the run that passes at both +h and -h is at least window_i codes wide
  always_comb begin
    state_d         = state_q;
    pass_d          = pass_q;
    code_d          = code_q;
    scored_d        = scored_q;
    words_d         = words_q;
    fail_d          = fail_q;
    slip_d          = slip_q;
    predict_d       = predict_q;
    previous_pass_d = previous_pass_q;
    in_run_d        = in_run_q;
    run_bounded_d   = run_bounded_q;
    run_start_d     = run_start_q;
    best_valid_d    = best_valid_q;
    best_start_d    = best_start_q;
    best_length_d   = best_length_q;
    raised_d        = raised_q;
    kept_d          = kept_q;
    trial_d         = trial_q;
    bit_d           = bit_q;
    margin_d        = margin_q;
    centre_d        = centre_q;
    shift_d         = shift_q;
    narrow_d        = narrow_q;
    done_d          = done_q;
    timeout_d       = timeout_q;

    if (word_valid_i) begin
      predict_d = prbs7_state(prbs7_word(predict_q));
    end

    if (!run_i) begin
      state_d = SweepIdle;
      shift_d = '0;
      if (load_i) begin
        code_d = load_code_i;
      end
    end else if (start_i) begin
      state_d   = SweepWalk;
      pass_d    = PassZero;
      code_d    = '0;
      trial_d   = '0;
      bit_d     = 5'b10000;
      margin_d  = '0;
      shift_d   = '0;
      narrow_d  = 1'b0;
      done_d    = 1'b0;
      timeout_d = 1'b0;
    end else begin
      unique case (state_q)
        SweepIdle: begin
          if (load_i) begin
            code_d = load_code_i;
          end
        end

        // back to code 0 one code a word, then StartWords for the line and the trims
        SweepWalk: begin
          if (arrived_i) begin
            state_d         = SweepDrop;
            words_d         = WaitWidth'(StartWords);
            previous_pass_d = 1'b0;
            in_run_d        = 1'b0;
            best_valid_d    = 1'b0;
            best_start_d    = '0;
            best_length_d   = '0;
          end
        end

        SweepDrop: begin
          if (word_valid_i && arrived_i) begin
            if (words_q <= WaitWidth'(1)) begin
              state_d = SweepScore;
              words_d = WaitWidth'(ScoreWords);
              fail_d  = !(|word_i);
              slip_d  = 1'b0;
            end else begin
              words_d = words_q - WaitWidth'(1);
            end
          end
        end

        SweepScore: begin
          if (word_valid_i) begin
            fail_d = fail_q || word_error_i;
            slip_d = slip_q || (word_i != prbs7_word(predict_q));
            if (words_q <= WaitWidth'(1)) begin
              state_d  = SweepDecide;
              scored_d = code_q;
              kept_d   = (pass_q != PassMinus) || raised_q[code_q];
              if (code_q != 7'd127) begin
                code_d  = code_q + 7'd1;
                words_d = WaitWidth'(DropWords);
              end
            end else begin
              words_d = words_q - WaitWidth'(1);
            end
          end
        end

        // word_i still holds the last scored word here
        SweepDecide: begin
          if (!fail_q) begin
            predict_d = prbs7_state(word_i);
          end
          if (pass_q == PassPlus) begin
            raised_d[scored_q] = !fail_q;
          end

          if (run_ends && run_bounded_q && (!best_valid_q || run_length > best_length_q)) begin
            best_valid_d  = 1'b1;
            best_start_d  = run_start_q;
            best_length_d = run_length;
          end

          if (pass && (!in_run_q || slip_edge)) begin
            run_start_d   = scored_q;
            run_bounded_d = (scored_q != 7'd0);
          end
          in_run_d        = pass;
          previous_pass_d = pass;

          if (scored_q == 7'd127) begin
            state_d = SweepPass;
          end else begin
            state_d = SweepDrop;
          end
        end

        SweepPass: begin
          state_d = SweepWalk;
          code_d  = '0;
          unique case (pass_q)
            PassZero: begin
              if (best_valid_q) begin
                centre_d = best_centre;
                pass_d   = PassPlus;
                trial_d  = bit_q;
                shift_d  = $signed({1'b0, bit_q});
              end else begin
                state_d   = SweepIdle;
                code_d    = code_q;
                done_d    = 1'b1;
                timeout_d = 1'b1;
              end
            end

            PassPlus: begin
              pass_d  = PassMinus;
              shift_d = -$signed({1'b0, trial_q});
            end

            PassMinus: begin
              margin_d = margin_found;
              centre_d = centre_found;
              if (bit_q == 5'b00001) begin
                state_d  = SweepCentre;
                code_d   = centre_found;
                shift_d  = '0;
                narrow_d = (margin_found == '0);
              end else begin
                pass_d  = PassPlus;
                bit_d   = bit_q >> 1;
                trial_d = margin_found | (bit_q >> 1);
                shift_d = $signed({1'b0, margin_found | (bit_q >> 1)});
              end
            end

            default: begin
              state_d = SweepIdle;
              shift_d = '0;
            end
          endcase
        end

        SweepCentre: begin
          if (arrived_i) begin
            state_d = SweepIdle;
            done_d  = 1'b1;
          end
        end

        default: begin
          state_d = SweepIdle;
          shift_d = '0;
        end
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q         <= SweepIdle;
      pass_q          <= PassZero;
      code_q          <= '0;
      scored_q        <= '0;
      words_q         <= '0;
      fail_q          <= 1'b0;
      slip_q          <= 1'b0;
      predict_q       <= 7'h7F;
      previous_pass_q <= 1'b0;
      in_run_q        <= 1'b0;
      run_bounded_q   <= 1'b0;
      run_start_q     <= '0;
      best_valid_q    <= 1'b0;
      best_start_q    <= '0;
      best_length_q   <= '0;
      raised_q        <= '0;
      kept_q          <= 1'b0;
      trial_q         <= '0;
      bit_q           <= '0;
      margin_q        <= '0;
      centre_q        <= '0;
      shift_q         <= '0;
      narrow_q        <= 1'b0;
      done_q          <= 1'b0;
      timeout_q       <= 1'b0;
    end else begin
      state_q         <= state_d;
      pass_q          <= pass_d;
      code_q          <= code_d;
      scored_q        <= scored_d;
      words_q         <= words_d;
      fail_q          <= fail_d;
      slip_q          <= slip_d;
      predict_q       <= predict_d;
      previous_pass_q <= previous_pass_d;
      in_run_q        <= in_run_d;
      run_bounded_q   <= run_bounded_d;
      run_start_q     <= run_start_d;
      best_valid_q    <= best_valid_d;
      best_start_q    <= best_start_d;
      best_length_q   <= best_length_d;
      raised_q        <= raised_d;
      kept_q          <= kept_d;
      trial_q         <= trial_d;
      bit_q           <= bit_d;
      margin_q        <= margin_d;
      centre_q        <= centre_d;
      shift_q         <= shift_d;
      narrow_q        <= narrow_d;
      done_q          <= done_d;
      timeout_q       <= timeout_d;
    end
  end

  assign code_o    = code_q;
  assign shift_o   = shift_q;
  assign margin_o  = margin_q;
  assign narrow_o  = narrow_q;
  assign done_o    = done_q;
  assign timeout_o = timeout_q;

endmodule
