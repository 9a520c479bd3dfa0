module lane_sweep import lane_pkg::*; #(
  parameter int unsigned StartWords = 16,
  parameter int unsigned DropWords  = 3,
  parameter int unsigned ScoreWords = 8
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        run_i,
  input  logic        start_i,
  input  logic        word_valid_i,
  input  logic [15:0] word_i,
  input  logic        word_error_i,
  input  logic        load_i,
  input  logic [6:0]  load_code_i,
  output logic [6:0]  code_o,
  output logic        step_o,
  output logic        done_o,
  output logic        timeout_o
);

  localparam int unsigned WaitLonger = (StartWords > DropWords) ? StartWords : DropWords;
  localparam int unsigned WaitMost   = (WaitLonger > ScoreWords) ? WaitLonger : ScoreWords;
  localparam int unsigned WaitWidth  = $clog2(WaitMost + 1);

  typedef enum logic [2:0] {
    SweepIdle,
    SweepDrop,
    SweepScore,
    SweepDecide,
    SweepCentre
  } sweep_state_e;

  sweep_state_e         state_q, state_d;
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
  logic                 done_q, done_d;
  logic                 step_ready_q;
  logic                 timeout_q, timeout_d;

  logic       pass, slip_edge, run_ends;
  logic [7:0] run_length;

  assign pass       = !fail_q;
  assign slip_edge  = pass && previous_pass_q && slip_q;
  assign run_ends   = in_run_q && (!pass || slip_edge);
  assign run_length = {1'b0, scored_q} - {1'b0, run_start_q};

  // each code drops DropWords words after its change, and the last of them seeds the
  // checker, so a seed without a one fails the code
  // a passing code is also compared with a generator seeded at the previous passing
  // code, and a one-bit slip between the two ends the run as a failing code would
  // only a run with a failing code or a slip on each side is centred, so the run open
  // at code 127 is never joined to code 0, and a sweep in which every code passes
  // without a slip ends in the time-out
  always_comb begin
    state_d         = state_q;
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
    done_d          = done_q;
    timeout_d       = timeout_q;

    if (word_valid_i) begin
      predict_d = prbs7_state(prbs7_word(predict_q));
    end

    if (!run_i) begin
      state_d = SweepIdle;
      if (load_i) begin
        code_d = load_code_i;
      end
    end else if (start_i) begin
      state_d         = SweepDrop;
      code_d          = '0;
      words_d         = WaitWidth'(StartWords);
      previous_pass_d = 1'b0;
      in_run_d        = 1'b0;
      best_valid_d    = 1'b0;
      best_start_d    = '0;
      best_length_d   = '0;
      done_d          = 1'b0;
      timeout_d       = 1'b0;
    end else begin
      case (state_q)
        SweepDrop: begin
          if (word_valid_i) begin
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
              if (code_q != 7'd127) begin
                code_d  = code_q + 7'd1;
                words_d = WaitWidth'(DropWords);
              end
            end else begin
              words_d = words_q - WaitWidth'(1);
            end
          end
        end

        // the next code went out with the last scored word, a cycle ahead of this
        // decision, to give the analog path more of the dropped words
        // word_i still holds the last scored word here
        SweepDecide: begin
          if (pass) begin
            predict_d = prbs7_state(word_i);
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
            state_d = SweepCentre;
          end else begin
            state_d = SweepDrop;
          end
        end

        SweepCentre: begin
          state_d = SweepIdle;
          done_d  = 1'b1;
          if (best_valid_q) begin
            code_d = best_start_q + 7'((best_length_q - 8'd1) >> 1);
          end else begin
            timeout_d = 1'b1;
          end
        end

        default: begin
          if (load_i) begin
            code_d = load_code_i;
          end
        end
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q         <= SweepIdle;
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
      done_q          <= 1'b0;
      timeout_q       <= 1'b0;
      step_ready_q    <= 1'b0;
    end else begin
      state_q         <= state_d;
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
      done_q          <= done_d;
      timeout_q       <= timeout_d;
      step_ready_q    <= run_i && (state_d == SweepScore) && (words_d <= WaitWidth'(1)) &&
                         (code_d != 7'd127);
    end
  end

  assign code_o      = code_q;
  assign step_o      = step_ready_q && word_valid_i;
  assign done_o      = done_q;
  assign timeout_o   = timeout_q;

endmodule
