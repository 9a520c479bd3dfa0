module lane_rx_word (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [7:0]  rx_q_i,
  output logic [15:0] word_o,
  output logic        word_valid_o
);

  logic        phase_q, phase_d;
  logic        word_valid_q, word_valid_d;
  logic [7:0]  low_byte_q, low_byte_d;
  logic [15:0] word_q, word_d;

  // 8:16, older byte in the low half
  // rx_q_i goes straight into the word, without a capture register of its own, to keep
  // the words dropped after a code change few
  // word_valid_o is high for one cycle in two, in the cycle after word_o changes
  always_comb begin
    phase_d      = !phase_q;
    word_valid_d = phase_q;
    low_byte_d   = low_byte_q;
    word_d       = word_q;
    if (phase_q) begin
      word_d = {rx_q_i, low_byte_q};
    end else begin
      low_byte_d = rx_q_i;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q      <= 1'b0;
      word_valid_q <= 1'b0;
      low_byte_q   <= '0;
      word_q       <= '0;
    end else begin
      phase_q      <= phase_d;
      word_valid_q <= word_valid_d;
      low_byte_q   <= low_byte_d;
      word_q       <= word_d;
    end
  end

  assign word_o       = word_q;
  assign word_valid_o = word_valid_q;

endmodule
