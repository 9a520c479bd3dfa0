module lane_tx import lane_pkg::*; (
  input  logic        clk_i,
  input  logic        rst_ni,
  // quasi-static levels from the clk_rx_i domain
  input  logic        tx_en_i,
  input  logic [1:0]  mode_i,
  input  logic [15:0] tx_word_i,
  output logic [7:0]  tx_d_o,
  output logic        tx_en_o
);

  logic       tx_en_sync;
  logic [1:0] mode_sync;

  lane_sync #(
    .Width(3)
  ) u_sync (
    .clk_i,
    .rst_ni,
    .d_i({tx_en_i, mode_i}),
    .q_o({tx_en_sync, mode_sync})
  );

  // word source
  logic [6:0]  prbs_q, prbs_d;
  logic [15:0] word;

  always_comb begin
    unique case (mode_sync)
      ModePrbs:    word = prbs7_word(prbs_q);
      ModeMarker:  word = MarkerWord;
      ModeMission: word = tx_word_i;
      default:     word = '0;
    endcase
  end

  // 16:8, low byte first
  // tx_word_i is taken on every other edge, so a word held for two edges is sent exactly once
  logic       high_half_q, high_half_d;
  logic [7:0] high_byte_q, high_byte_d;
  logic [7:0] byte_q, byte_d;
  logic [3:0] upper_q;

  always_comb begin
    high_half_d = !high_half_q;
    high_byte_d = high_byte_q;
    prbs_d      = prbs_q;
    if (!high_half_q) begin
      byte_d      = word[7:0];
      high_byte_d = word[15:8];
      prbs_d      = prbs7_state(prbs7_word(prbs_q));
    end else begin
      byte_d = high_byte_q;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      high_half_q <= 1'b0;
      high_byte_q <= '0;
      byte_q      <= '0;
      prbs_q      <= 7'h7F;
    end else begin
      high_half_q <= high_half_d;
      high_byte_q <= high_byte_d;
      byte_q      <= byte_d;
      prbs_q      <= prbs_d;
    end
  end

  // half-period launch
  // tx_serializer takes d0..d3 on the falling edge and d4..d7 on the next rising edge, so
  // d0..d3 leave on the rising edge and d4..d7 on the falling edge, and each half changes
  // half a period either side of the edge that takes it, with no minimum delay needed
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      upper_q <= '0;
    end else begin
      upper_q <= byte_q[7:4];
    end
  end

  assign tx_d_o  = {upper_q, byte_q[3:0]};
  assign tx_en_o = tx_en_sync;

endmodule
