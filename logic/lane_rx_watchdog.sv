module lane_rx_watchdog #(
  // transmit cycles without a change, about eight missed changes of the toggle
  parameter int unsigned LimitCycles = 16
) (
  input  logic clk_tx_i,
  input  logic rst_tx_ni,
  input  logic clk_rx_i,
  input  logic rst_rx_ni,
  output logic stopped_o
);

  localparam int unsigned CountWidth = $clog2(LimitCycles + 1);

  // receive toggle
  // the bit crossing over changes every other receive cycle, so at the same clock rate
  // each level is sampled twice and no change is lost to a sample near its edge
  logic [1:0] divider_q, divider_d;

  assign divider_d = divider_q + 2'd1;

  always_ff @(posedge clk_rx_i or negedge rst_rx_ni) begin
    if (!rst_rx_ni) begin
      divider_q <= '0;
    end else begin
      divider_q <= divider_d;
    end
  end

  // transmit side
  logic                  toggle_sync;
  logic                  toggle_seen_q;
  logic                  changed;
  logic [CountWidth-1:0] count_q, count_d;
  logic                  stopped_q, stopped_d;

  lane_sync #(
    .Width(1)
  ) u_sync (
    .clk_i  (clk_tx_i),
    .rst_ni (rst_tx_ni),
    .d_i    (divider_q[1]),
    .q_o    (toggle_sync)
  );

  assign changed = toggle_sync != toggle_seen_q;

  always_comb begin
    count_d   = count_q;
    stopped_d = stopped_q;
    if (changed) begin
      count_d   = '0;
      stopped_d = 1'b0;
    end else if (count_q >= CountWidth'(LimitCycles)) begin
      stopped_d = 1'b1;
    end else begin
      count_d = count_q + CountWidth'(1);
    end
  end

  always_ff @(posedge clk_tx_i or negedge rst_tx_ni) begin
    if (!rst_tx_ni) begin
      toggle_seen_q <= 1'b0;
      count_q       <= '0;
      stopped_q     <= 1'b0;
    end else begin
      toggle_seen_q <= toggle_sync;
      count_q       <= count_d;
      stopped_q     <= stopped_d;
    end
  end

  // read without clk_rx_i, so it comes straight from a transmit flop
  // the divider also stands still while the receive side is held in reset, which sets it too
  assign stopped_o = stopped_q;

endmodule
