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
  logic [6:0]  prbs_q;
  logic [15:0] word;

  always_comb begin
    case (mode_sync)
      ModePrbs:    word = prbs7_word(prbs_q);
      ModeMarker:  word = MarkerWord;
      ModeMission: word = tx_word_i;
      default:     word = '0;
    endcase
  end

  // 16:8, low byte first
  // tx_word_i is taken on every other edge, so a word held for two edges is sent exactly once
  // tx_d_o changes just after the rising edge on which tx_serializer takes d4..d7, so the
  // flow must hold these outputs for the serializer's 0.5 ns after the clock
  logic       high_half_q;
  logic [7:0] high_byte_q;
  logic [7:0] tx_d_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      high_half_q <= 1'b0;
      high_byte_q <= '0;
      tx_d_q      <= '0;
      prbs_q      <= 7'h7F;
    end else begin
      high_half_q <= !high_half_q;
      if (!high_half_q) begin
        tx_d_q      <= word[7:0];
        high_byte_q <= word[15:8];
        prbs_q      <= prbs7_state(prbs7_word(prbs_q));
      end else begin
        tx_d_q <= high_byte_q;
      end
    end
  end

  assign tx_d_o  = tx_d_q;
  assign tx_en_o = tx_en_sync;

endmodule
