module quorx #(parameter string TABLE = "model/tables/tt.tbl") (
  input  logic       en,
  output logic       clk
  output logic       ready
);
endmodule
