// Bank select decoder of hp_frontend, the logic of cells/hp_ctrl.spice.
// SEL[3] closes the bank's base branch in the narrow range and SEL[2:0] add
// the coarse code's branches. EN low opens every branch.
module hp_ctrl (
  input  logic       EN,
  input  logic       RANGE,
  input  logic [2:0] CODE,
  output logic [3:0] SEL,
  output logic       EN_B
);

  logic narrow;

  assign narrow   = EN & RANGE;
  assign SEL[3]   = narrow;
  assign SEL[2:0] = {3{narrow}} & CODE;
  assign EN_B     = ~EN;

endmodule
