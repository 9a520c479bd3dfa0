module lane_delay_decoder (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [6:0]  code_i,
  input  logic        step_i,
  output logic [6:0]  row_o,
  output logic [14:0] fine_o
);

  logic [6:0]  row_d, row_q;
  logic [14:0] fine_d, fine_q;

  // thermometer, row h while code[6:4] > h and fine l while code[3:0] > l
  // a sweep step shifts the lines in the same edge as the code register, so the step
  // reaches the delay line a cycle sooner; any other change follows the code a cycle later
  always_comb begin
    if (step_i) begin
      if (fine_q[14]) begin
        row_d  = {row_q[5:0], 1'b1};
        fine_d = '0;
      end else begin
        row_d  = row_q;
        fine_d = {fine_q[13:0], 1'b1};
      end
    end else begin
      for (int h = 0; h < 7; h++) begin
        row_d[h] = code_i[6:4] > 3'(h);
      end
      for (int l = 0; l < 15; l++) begin
        fine_d[l] = code_i[3:0] > 4'(l);
      end
    end
  end

  // registered, so the lines never carry a decoder glitch
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      row_q  <= '0;
      fine_q <= '0;
    end else begin
      row_q  <= row_d;
      fine_q <= fine_d;
    end
  end

  assign row_o  = row_q;
  assign fine_o = fine_q;

endmodule
