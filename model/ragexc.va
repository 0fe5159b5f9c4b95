// ragexc behavioural model: class-AB split, two output halves with their gates' recovery,
// output conductance, one pole
// Default parameters: the model bench's fit at tt, 1.62 V, half_n and half_p extracted
// (fit.json of `signoff sim signoff/ragexc.toml model --corner tt`).

`include "constants.vams"
`include "disciplines.vams"

module ragexc_model(xin, out, vmid, vdd, vss);
  inout xin, out, vmid, vdd, vss;
  electrical xin, out, vmid, vdd, vss;
  electrical gate_p, gate_n;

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

  // replica tracking: each half's mirror input drain follows OUT through its replica
  // loop, so it lags a moving OUT in proportion to dV(OUT)/dt. The output device then
  // sees another VDS than the input device, and the mirror's ratio moves by that lag
  // times its relative conductance, which grows by e every edge_width as the output
  // device's own VDS falls. track_* is that product per V/s of OUT, taken where the
  // output device has v_edge across it.
  parameter real track_p = 0 from [0:inf);
  parameter real track_n = 0 from [0:inf);
  parameter real edge_width = 0.1 from (0:inf);
  parameter real v_edge = 0.41 from (0:inf);

  // output conductance to mid-supply and the dominant pole
  parameter real gds = 2.5718e-07;
  parameter real pole = 2.1722e+06 from (0:inf);

  // crossover recovery: each half's mirror gate moves at most at its rates (in e-folds
  // of its current per second), rising and falling apart, so a half that has been idle
  // through the other half's peak lets go late and comes back late at the crossover
  parameter real rise_p = 2.7903e+06 from (0:inf);
  parameter real fall_p = 1.8769e+06 from (0:inf);
  parameter real rise_n = 6.6430e+09 from (0:inf);
  parameter real fall_n = 2.5110e+06 from (0:inf);
  parameter real i_floor = 1e-9 from (0:inf);

  // The gate nodes hold a logarithm, not a voltage: k_gate scales their equations to
  // currents of the size that the simulator's tolerances expect.
  parameter real k_gate = 1e-9 from (0:inf);

  // input node
  parameter real v_rest = 0.0016855;
  parameter real r_in = 211.71 from [0:inf);
  parameter real v_slope = 0.050376 from [0:inf);


  real i_in, spread, out_rate, share_p, share_n, i4, i2, i_p, i_n, quiet_p, quiet_n, tau, u_p, u_n, error_p, error_n, rate_p, rate_n;

  analog begin
    tau = 1 / (2 * `M_PI * pole);
    quiet_p = gain_p * (iq - sqrt(loss_p) * sqrt(iq)) / (1 + pow(iq / knee_p, order_p)) + offset;
    quiet_n = gain_n * (iq - sqrt(loss_n) * sqrt(iq)) / (1 + pow(iq / knee_n, order_n));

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

    // dominant pole and recovery: each half's gate as the log of its current, following
    // its target with the time constant tau, and at most at its rate. Both rates give
    // the same slope at zero error, so the switch between them is smooth.
    u_p = V(gate_p, vss);
    u_n = V(gate_n, vss);
    error_p = ln(max(i_p, i_floor) / quiet_p) - u_p;
    error_n = ln(max(i_n, i_floor) / quiet_n) - u_n;
    rate_p = (error_p > 0) ? rise_p : fall_p;
    rate_n = (error_n > 0) ? rise_n : fall_n;
    I(gate_p, vss) <+ k_gate * (ddt(u_p) - rate_p * tanh(error_p / (rate_p * tau)));
    I(gate_n, vss) <+ k_gate * (ddt(u_n) - rate_n * tanh(error_n / (rate_n * tau)));

    // mirror ratios against the lag of each half's input drain behind OUT
    out_rate = ddt(V(out, vss));
    share_p = 1 - track_p * exp((v_edge - V(vdd, out)) / edge_width) * out_rate;
    share_n = 1 + track_n * exp((v_edge - V(out, vss)) / edge_width) * out_rate;

    // P half sources from VDD, N half sinks to VSS
    I(vdd, out) <+ quiet_p * exp(u_p) * share_p;
    I(out, vss) <+ quiet_n * exp(u_n) * share_n;
    I(out, vmid) <+ gds * V(out, vmid);
  end
endmodule
