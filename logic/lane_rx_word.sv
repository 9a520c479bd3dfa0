module lane_rx_word (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [7:0]  rx_q_i,
  output logic [15:0] word_o,
  output logic        word_valid_o
);

  logic        phase_q;
  logic        word_valid_q;
  logic [7:0]  low_byte_q;
  logic [15:0] word_q;

  // 8:16, older byte in the low half
  // rx_q_i goes straight into the word, without a capture register of its own, to keep
  // the words dropped after a code change few
  // word_valid_o is high for one cycle in two, in the cycle after word_o changes
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q      <= 1'b0;
      word_valid_q <= 1'b0;
      low_byte_q   <= '0;
      word_q       <= '0;
    end else begin
      phase_q      <= !phase_q;
      word_valid_q <= phase_q;
      if (phase_q) begin
        word_q <= {rx_q_i, low_byte_q};
      end else begin
        low_byte_q <= rx_q_i;
      end
    end
  end

  assign word_o       = word_q;
  assign word_valid_o = word_valid_q;

endmodule
