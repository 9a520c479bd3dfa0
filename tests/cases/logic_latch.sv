module latch_case (
  input  logic       enable_i,
  input  logic [3:0] data_i,
  output logic [3:0] data_o
);

  always_latch begin
    if (enable_i) begin
      data_o = data_i;
    end
  end

endmodule
