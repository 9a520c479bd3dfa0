module lane_trim_shift import lane_pkg::*; (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [5:0]       code_i,
  input  logic signed [5:0] shift_i,
  output logic [5:0]       code_o,
  output logic             saturated_o
);

  logic [5:0]        code_q, code_d;
  logic              saturated_q, saturated_d;
  logic signed [5:0] value;
  logic signed [6:0] sum;

  assign value = trim_value(code_i);
  assign sum   = $signed({value[5], value}) + $signed({shift_i[5], shift_i});

  // the threshold stops at either end of the trim range while the margin search goes on
  always_comb begin
    saturated_d = 1'b0;
    if (shift_i == 6'sd0) begin
      code_d = code_i;
    end else if (sum > 7'sd31) begin
      code_d      = trim_code(6'sd31);
      saturated_d = 1'b1;
    end else if (sum < -7'sd31) begin
      code_d      = trim_code(-6'sd31);
      saturated_d = 1'b1;
    end else begin
      code_d = trim_code(sum[5:0]);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_q      <= '0;
      saturated_q <= 1'b0;
    end else begin
      code_q      <= code_d;
      saturated_q <= saturated_d;
    end
  end

  assign code_o      = code_q;
  assign saturated_o = saturated_q;

endmodule
