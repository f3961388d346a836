// kaskade_ctrl with one input and one output vector for ngspice's d_cosim
`timescale 1ns / 1ps

module kaskade_ctrl_cosim (
    input  logic [7:0] din,
    output logic [9:0] dout
);

  // One vector each way, because Verilator's vlnggen reorders separate ports.
  kaskade_ctrl control (
      .CLK(din[7]),
      .RST_N(din[6]),
      .TRIM(din[5]),
      .TDIR(din[4]),
      .TRIM_CODE(din[3:0]),
      .RST1(dout[9]),
      .RST2(dout[8]),
      .TRIM_EN(dout[7]),
      .TRST(dout[6]),
      .DIR(dout[5]),
      .BYP(dout[4]),
      .CODE(dout[3:0])
  );

endmodule
