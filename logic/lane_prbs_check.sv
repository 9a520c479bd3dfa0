module lane_prbs_check import lane_pkg::*; (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        word_valid_i,
  input  logic [15:0] word_i,
  output logic        error_o
);

  // last seven bits of the stream, bit 0 the newest
  logic [6:0]  history_q, history_d;
  logic [22:0] stream;
  logic [15:0] error_bits;

  // self-synchronising check, b[n] against b[n-6] ^ b[n-7]
  // seven zeros in a row are an error too, because an idle or dead line satisfies the recurrence
  always_comb begin
    for (int k = 0; k < 7; k++) begin
      stream[k] = history_q[6-k];
    end
    stream[22:7] = word_i;
    for (int i = 0; i < 16; i++) begin
      error_bits[i] = (stream[i+7] ^ stream[i+1] ^ stream[i]) | ~|stream[i+1 +: 7];
    end
  end

  assign history_d = word_valid_i ? prbs7_state(word_i) : history_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q <= '0;
    end else begin
      history_q <= history_d;
    end
  end

  assign error_o = |error_bits;

endmodule
