// cal_ctrl_top: cal_ctrl with one input vector and one output vector, for ngspice's d_cosim
// (simulation="ivlng", Icarus). The timescale sets the Icarus precision that ivlng steps in; at 1 ns it
// allows the sub-ns step-backs of ngspice after a rejected time step (1 ps stopped the chip bench at slow).
//   din  = {rst_n, clk, sign[4:0]}          (din[6] = rst_n ... din[0] = sign[0])
//   dout = {done, sel[4:0], trim[24:0]}     (dout[30] = done ... dout[0] = trim[0])
`timescale 1ns / 1ns

module cal_ctrl_top (
  input  logic [6:0]  din,
  output logic [30:0] dout
);

  cal_ctrl u_cal (
    .clk   (din[5]),
    .rst_n (din[6]),
    .sign  (din[4:0]),
    .trim  (dout[24:0]),
    .sel   (dout[29:25]),
    .done  (dout[30])
  );

endmodule
