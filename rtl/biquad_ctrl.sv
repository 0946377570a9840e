module biquad_ctrl (
  input  logic       wr,
  input  logic       rst_n,
  input  logic [4:0] f0_code,
  input  logic [1:0] q_code,
  input  logic       power_down,
  input  logic       all_pass,
  output logic [4:0] f,
  output logic [3:1] t,
  output logic       pd,
  output logic       ap_on
);

  // q dac thermometer: q = 0 turns on all three legs, q = 3 none
  logic [3:1] t_next;

  always_comb
    case (q_code)
      2'd0:    t_next = 3'b111;
      2'd1:    t_next = 3'b011;
      2'd2:    t_next = 3'b001;
      default: t_next = 3'b000;
    endcase

  // wr is the only clock, so the dacs never see a half-written code.
  // ap_on is registered as all_pass and not power_down, the same as the product of the two
  // registered bits, so the all-pass switches never see a glitch when both bits change at once.
  always_ff @(posedge wr or negedge rst_n)
    if (!rst_n) begin
      f <= 5'd16;
      t <= 3'b011;
      pd <= 1'b0;
      ap_on <= 1'b0;
    end else begin
      f <= f0_code;
      t <= t_next;
      pd <= power_down;
      ap_on <= all_pass && !power_down;
    end

endmodule
