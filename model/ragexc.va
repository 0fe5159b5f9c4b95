// ragexc behavioural model: class-AB split, two output halves, output conductance, one pole
// Default parameters: the model bench's fit at tt, 1.62 V, half_n and half_p extracted
// (fit.json of `signoff sim signoff/ragexc.toml model --corner tt`).

`include "constants.vams"
`include "disciplines.vams"

module ragexc_model(xin, out, vmid, vdd, vss);
  inout xin, out, vmid, vdd, vss;
  electrical xin, out, vmid, vdd, vss;
  electrical lag_p, lag_n;

  // class-AB split and the two halves
  parameter real iq = 1.0894e-05 from (0:inf);
  parameter real gain_p = 10.028 from (0:inf);
  parameter real gain_n = 10.012 from (0:inf);
  parameter real loss_p = 4.5455e-09 from [0:inf);
  parameter real loss_n = 3.4133e-09 from [0:inf);
  parameter real knee_p = 0.0023721 from (0:inf);
  parameter real knee_n = 0.0018207 from (0:inf);
  parameter real order_p = 4.1025 from [1:inf);
  parameter real order_n = 7.1793 from [1:inf);
  parameter real offset = 5.5309e-07;

  // output conductance to mid-supply and the dominant pole
  parameter real gds = 2.5718e-07;
  parameter real pole = 2.1722e+06 from (0:inf);

  // input node
  parameter real v_rest = 0.0016855;
  parameter real r_in = 211.71 from [0:inf);
  parameter real v_slope = 0.050376 from [0:inf);

  parameter real r_lag = 1e3 from (0:inf);

  real i_in, spread, i4, i2, i_p, i_n, c_lag;

  analog begin
    c_lag = 1 / (2 * `M_PI * pole * r_lag);

    // input: XIN against VMID, current into XIN
    V(xin, vmid) <+ v_rest + r_in * I(xin, vmid) + v_slope * asinh(I(xin, vmid) / (2 * iq));
    i_in = I(xin, vmid);

    // translinear split: I4 * I2 = iq^2, I4 - I2 = i_in
    spread = sqrt(i_in * i_in + 4 * iq * iq);
    i4 = (spread + i_in) / 2;
    i2 = (spread - i_in) / 2;

    // each half: its own gain, a loss that grows as the square spread of its current
    // (the crossover's bend), and its own compression at large current
    i_p = gain_p * (i4 - sqrt(loss_p) * sqrt(i4)) / (1 + pow(i4 / knee_p, order_p)) + offset;
    i_n = gain_n * (i2 - sqrt(loss_n) * sqrt(i2)) / (1 + pow(i2 / knee_n, order_n));

    // dominant pole, one RC per half with the same time constant
    I(lag_p, vss) <+ V(lag_p, vss) / r_lag - i_p;
    I(lag_p, vss) <+ ddt(c_lag * V(lag_p, vss));
    I(lag_n, vss) <+ V(lag_n, vss) / r_lag - i_n;
    I(lag_n, vss) <+ ddt(c_lag * V(lag_n, vss));

    // P half sources from VDD, N half sinks to VSS
    I(vdd, out) <+ V(lag_p, vss) / r_lag;
    I(out, vss) <+ V(lag_n, vss) / r_lag;
    I(out, vmid) <+ gds * V(out, vmid);
  end
endmodule
