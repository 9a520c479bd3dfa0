module lane_logic #(
  // counts in words of 8 ns
  // four dropped words let a delay code change take about 27 ns from the pins to rx_q_i
  // (a trim code about 23 ns, a cycle going to the register behind the margin's shift),
  // which covers the 8 to 20 ns of the transistor path
  parameter int unsigned StartWords      = 16,
  parameter int unsigned DropWords       = 4,
  parameter int unsigned CountWords      = 8,
  parameter int unsigned ScoreWords      = 8,
  parameter int unsigned MatchWords      = 4,
  // the sweep phase holds the zero-threshold sweep and two sweeps for each of the margin's
  // five bits, each walking back to code 0 and stepping one word a code, and the walk to
  // the centre
  parameter int unsigned Sweeps          = 11,
  parameter int unsigned TrimLimitWords  = 2 * (StartWords + 32 * (DropWords + CountWords)),
  parameter int unsigned SweepLimitWords = 2 * (Sweeps * (StartWords + 127 + 128 * (1 + DropWords + ScoreWords)) + 127),
  parameter int unsigned AlignLimitWords = 256
) (
  input  logic        clk_tx_i,
  input  logic        rst_tx_ni,
  output logic [7:0]  tx_d_o,
  output logic        tx_en_o,
  input  logic [15:0] tx_word_i,

  input  logic        clk_rx_i,
  input  logic        rst_rx_ni,
  input  logic [7:0]  rx_q_i,
  output logic [15:0] rx_word_o,
  output logic        rx_valid_o,
  output logic        rx_term_en_o,
  output logic [5:0]  trim_even_o,
  output logic [5:0]  trim_odd_o,
  output logic [126:0] dly_th_o,
  output logic [4:0]  duty_o,

  input  logic        reg_we_i,
  input  logic [3:0]  reg_addr_i,
  input  logic [15:0] reg_wdata_i,
  output logic [15:0] reg_rdata_o
);

  // resets, asserted at once and released on each domain's own clock
  logic rst_tx_n, rst_rx_n;

  lane_reset_sync u_reset_tx (
    .clk_i  (clk_tx_i),
    .rst_ni (rst_tx_ni),
    .rst_no (rst_tx_n)
  );

  lane_reset_sync u_reset_rx (
    .clk_i  (clk_rx_i),
    .rst_ni (rst_rx_ni),
    .rst_no (rst_rx_n)
  );

  // receive clock watchdog, counted on clk_tx_i
  logic rx_stopped;

  lane_rx_watchdog u_watchdog (
    .clk_tx_i,
    .rst_tx_ni (rst_tx_n),
    .clk_rx_i,
    .rst_rx_ni (rst_rx_n),
    .stopped_o (rx_stopped)
  );

  // transmit side
  // only tx_en and the mode cross from clk_rx_i, both levels held for many words
  logic       tx_en_request;
  logic [1:0] tx_mode;

  lane_tx u_tx (
    .clk_i    (clk_tx_i),
    .rst_ni   (rst_tx_n),
    .tx_en_i  (tx_en_request),
    .mode_i   (tx_mode),
    .tx_word_i,
    .tx_d_o,
    .tx_en_o
  );

  // receive words
  // the 125 MHz word clock is a divide-by-two enable (word_valid), so every block below
  // runs on clk_rx_i itself and each side of the logic has one clock
  logic [15:0] word;
  logic        word_valid;
  logic        word_error;

  lane_rx_word u_rx_word (
    .clk_i        (clk_rx_i),
    .rst_ni       (rst_rx_n),
    .rx_q_i,
    .word_o       (word),
    .word_valid_o (word_valid)
  );

  lane_prbs_check u_check (
    .clk_i        (clk_rx_i),
    .rst_ni       (rst_rx_n),
    .word_valid_i (word_valid),
    .word_i       (word),
    .error_o      (word_error)
  );

  // sequencer and registers
  logic       start, trim_run, sweep_run, align_run, mission;
  logic       trim_even_done, trim_even_timeout, trim_odd_done, trim_odd_timeout;
  logic       sweep_done, sweep_timeout, aligned;
  logic       trim_even_load, trim_odd_load, dly_load;
  logic [6:0] dly, dly_target;
  logic       dly_arrived;
  logic [5:0] trim_even, trim_odd;
  logic       trim_even_saturated, trim_odd_saturated;
  logic signed [5:0] trim_shift;
  logic [4:0] margin;
  logic       narrow;
  logic [3:0] window;

  lane_control #(
    .TrimLimitWords  (TrimLimitWords),
    .SweepLimitWords (SweepLimitWords),
    .AlignLimitWords (AlignLimitWords)
  ) u_control (
    .clk_i               (clk_rx_i),
    .rst_ni              (rst_rx_n),
    .reg_we_i,
    .reg_addr_i,
    .reg_wdata_i,
    .reg_rdata_o,
    .start_o             (start),
    .trim_run_o          (trim_run),
    .sweep_run_o         (sweep_run),
    .align_run_o         (align_run),
    .mission_o           (mission),
    .trim_even_done_i    (trim_even_done),
    .trim_even_timeout_i (trim_even_timeout),
    .trim_odd_done_i     (trim_odd_done),
    .trim_odd_timeout_i  (trim_odd_timeout),
    .sweep_done_i        (sweep_done),
    .sweep_timeout_i     (sweep_timeout),
    .aligned_i           (aligned),
    .margin_i            (margin),
    .narrow_i            (narrow),
    .saturated_i         (trim_even_saturated || trim_odd_saturated),
    .rx_stopped_i        (rx_stopped),
    .window_o            (window),
    .duty_o,
    .trim_even_i         (trim_even),
    .trim_odd_i          (trim_odd),
    .dly_i               (dly),
    .trim_even_load_o    (trim_even_load),
    .trim_odd_load_o     (trim_odd_load),
    .dly_load_o          (dly_load),
    .word_valid_i        (word_valid),
    .word_error_i        (word_error),
    .tx_en_o             (tx_en_request),
    .mode_o              (tx_mode),
    .term_en_o           (rx_term_en_o)
  );

  // slicer trims, both at once, even slicer on q0, q2, q4, q6
  logic [7:0] even_bits, odd_bits;

  always_comb begin
    for (int i = 0; i < 8; i++) begin
      even_bits[i] = word[2*i];
      odd_bits[i]  = word[2*i+1];
    end
  end

  lane_trim #(
    .StartWords (StartWords),
    .DropWords  (DropWords),
    .CountWords (CountWords)
  ) u_trim_even (
    .clk_i        (clk_rx_i),
    .rst_ni       (rst_rx_n),
    .run_i        (trim_run),
    .start_i      (start),
    .word_valid_i (word_valid),
    .bits_i       (even_bits),
    .load_i       (trim_even_load),
    .load_code_i  (reg_wdata_i[5:0]),
    .code_o       (trim_even),
    .done_o       (trim_even_done),
    .timeout_o    (trim_even_timeout)
  );

  lane_trim #(
    .StartWords (StartWords),
    .DropWords  (DropWords),
    .CountWords (CountWords)
  ) u_trim_odd (
    .clk_i        (clk_rx_i),
    .rst_ni       (rst_rx_n),
    .run_i        (trim_run),
    .start_i      (start),
    .word_valid_i (word_valid),
    .bits_i       (odd_bits),
    .load_i       (trim_odd_load),
    .load_code_i  (reg_wdata_i[5:0]),
    .code_o       (trim_odd),
    .done_o       (trim_odd_done),
    .timeout_o    (trim_odd_timeout)
  );

  // trimmed codes moved by the margin search, the trimmed ones kept in the trims
  lane_trim_shift u_shift_even (
    .clk_i       (clk_rx_i),
    .rst_ni      (rst_rx_n),
    .code_i      (trim_even),
    .shift_i     (trim_shift),
    .code_o      (trim_even_o),
    .saturated_o (trim_even_saturated)
  );

  lane_trim_shift u_shift_odd (
    .clk_i       (clk_rx_i),
    .rst_ni      (rst_rx_n),
    .code_i      (trim_odd),
    .shift_i     (trim_shift),
    .code_o      (trim_odd_o),
    .saturated_o (trim_odd_saturated)
  );

  // delay sweep and margin search
  lane_sweep #(
    .StartWords (StartWords),
    .DropWords  (DropWords),
    .ScoreWords (ScoreWords)
  ) u_sweep (
    .clk_i        (clk_rx_i),
    .rst_ni       (rst_rx_n),
    .run_i        (sweep_run),
    .start_i      (start),
    .word_valid_i (word_valid),
    .word_i       (word),
    .word_error_i (word_error),
    .window_i     (window),
    .arrived_i    (dly_arrived),
    .load_i       (dly_load),
    .load_code_i  (reg_wdata_i[6:0]),
    .code_o       (dly_target),
    .shift_o      (trim_shift),
    .margin_o     (margin),
    .narrow_o     (narrow),
    .done_o       (sweep_done),
    .timeout_o    (sweep_timeout)
  );

  // every change of the delay code, a register write included, walks one code a word
  lane_delay_walk u_delay_walk (
    .clk_i        (clk_rx_i),
    .rst_ni       (rst_rx_n),
    .word_valid_i (word_valid),
    .target_i     (dly_target),
    .code_o       (dly),
    .arrived_o    (dly_arrived),
    .th_o         (dly_th_o)
  );

  // word marker and mission words
  lane_align #(
    .MatchWords (MatchWords)
  ) u_align (
    .clk_i        (clk_rx_i),
    .rst_ni       (rst_rx_n),
    .run_i        (align_run),
    .start_i      (start),
    .mission_i    (mission),
    .word_valid_i (word_valid),
    .word_i       (word),
    .aligned_o    (aligned),
    .rx_word_o,
    .rx_valid_o
  );

endmodule
