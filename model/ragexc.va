// PLACEHOLDER for the behavioural model of ragexc, linear, so that the logic bench can run
// before the real model exists. It is to be replaced by the fitted model with the same
// module name, ports and parameter defaults near 10 A/A.

`include "disciplines.vams"
`include "constants.vams"

module ragexc_model(xin, out, vmid, vdd, vss);
  inout xin, out, vmid, vdd, vss;
  electrical xin, out, vmid, vdd, vss;
  electrical lag;

  parameter real gain = 10.0;
  parameter real r_in = 2e3 from (0:inf);
  parameter real r_out = 1e6 from (0:inf);
  parameter real f_pole = 1.7e6 from (0:inf);

  analog begin
    // input, at rest on VMID
    I(xin, vmid) <+ V(xin, vmid) / r_in;

    // input voltage through one pole, on an internal node with 1 S to ground
    I(lag) <+ V(lag) - V(xin, vmid);
    I(lag) <+ ddt(V(lag)) / (`M_TWO_PI * f_pole);

    // output current out of OUT, and the output conductance to VMID
    I(out, vmid) <+ -gain * V(lag) / r_in;
    I(out, vmid) <+ V(out, vmid) / r_out;
  end
endmodule
