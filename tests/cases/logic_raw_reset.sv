module raw_reset_case (
  input  logic clk_tx_i,
  input  logic rst_tx_ni,
  input  logic clk_rx_i,
  input  logic rst_rx_ni,
  input  logic d_i,
  output logic q_tx_o,
  output logic q_rx_o
);

  logic rst_tx_n, rst_rx_n;
  logic tx_q, rx_q;

  lane_reset_sync u_reset_tx (
    .clk_i  (clk_tx_i),
    .rst_ni (rst_tx_ni),
    .rst_no (rst_tx_n)
  );

  lane_reset_sync u_reset_rx (
    .clk_i  (clk_tx_i),
    .rst_ni (rst_rx_ni),
    .rst_no (rst_rx_n)
  );

  // released on the transmit reset's synchroniser
  always_ff @(posedge clk_tx_i or negedge rst_tx_n) begin
    if (!rst_tx_n) begin
      tx_q <= 1'b0;
    end else begin
      tx_q <= d_i;
    end
  end

  // on the raw receive reset, bypassing its synchroniser
  always_ff @(posedge clk_rx_i or negedge rst_rx_ni) begin
    if (!rst_rx_ni) begin
      rx_q <= 1'b0;
    end else begin
      rx_q <= d_i ^ rst_rx_n;
    end
  end

  assign q_tx_o = tx_q;
  assign q_rx_o = rx_q;

endmodule
