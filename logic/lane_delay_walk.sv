module lane_delay_walk (
  input  logic         clk_i,
  input  logic         rst_ni,
  input  logic         word_valid_i,
  input  logic [6:0]   target_i,
  output logic [6:0]   code_o,
  output logic         arrived_o,
  output logic [126:0] th_o
);

  logic [6:0]   code_q, code_d;
  logic [126:0] th_q, th_d;
  logic         up, down;

  // one code per word towards the target, because the line clocks the receive logic itself
  // line k is high while the code is above k, so a step shifts exactly one line in or out
  assign up   = word_valid_i && (target_i > code_q);
  assign down = word_valid_i && (target_i < code_q);

  always_comb begin
    code_d = code_q;
    th_d   = th_q;
    if (up) begin
      code_d = code_q + 7'd1;
      th_d   = {th_q[125:0], 1'b1};
    end else if (down) begin
      code_d = code_q - 7'd1;
      th_d   = {1'b0, th_q[126:1]};
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_q <= '0;
      th_q   <= '0;
    end else begin
      code_q <= code_d;
      th_q   <= th_d;
    end
  end

  assign code_o    = code_q;
  assign arrived_o = code_q == target_i;
  assign th_o      = th_q;

endmodule
