// Phase-domain DCO with its divider chain: the divided clock from f(coarse, fine, T).
`include "constants.vams"
`include "disciplines.vams"

module dco_divided(coarse, fine, temp, rst, fnoise, tnoise, x, r, freq, div);
  inout coarse, fine, temp, rst, fnoise, tnoise, x, r, freq, div;
  electrical coarse, fine, temp, rst, fnoise, tnoise, x, r, freq, div;

  // FIT: 1/f^2 in 1/GHz^2, dt = T - 27 C
  parameter real a0 = 0.0977;
  parameter real a1 = 0.0;
  parameter real a2 = 0.0;
  parameter real b0 = 0.0;
  parameter real b1 = 0.0;
  parameter real c0 = 0.0;
  parameter real c1 = 0.0;
  parameter real d0 = 0.0;
  parameter real e0 = 0.0;

  // DIVIDER AND OUTPUT
  parameter real f_nominal = 3.2e9;
  parameter real ratio = 32;
  parameter real start = 0.5;           // divided cycles at the reset release
  parameter real delay = 0.0;           // divider delay, s
  parameter real trap_step = 0.0;       // time step whose trapezoidal error the frequency copies, s
  parameter real vhigh = 1.2;
  parameter real width = 0.01;          // 2.2 width / (2 pi) of a divided cycle is the 10-90% edge
  parameter real level = 0.05;          // the edges cross where the sine passes this level
  parameter real track = 1e-15;         // time constant of the release phase tracker, s
  parameter real rout = 1e3;            // output resistance, ohm
  parameter real cout = 10e-15;         // output capacitance, F

  real dt, band, code, inverse, f, s_rst, t_ns, cycles, sine;

  analog begin
    // CODES IN VOLTS: 1 V = 100 coarse units or fine LSB, 1 V = 100 C
    band = V(coarse) * 100;
    code = V(fine) * 100;
    dt = V(temp) * 100 - 27;

    // FREQUENCY
    inverse = a0 + a1 * dt + a2 * dt * dt + (b0 + b1 * dt) * band + (c0 + c1 * dt) * code + d0 * code * code
              + e0 * band * code;
    f = 1e9 / sqrt(inverse);
    f = f * (1 - pow(2 * `M_PI * f * trap_step, 2) / 12) + V(fnoise) * 1e6;

    V(freq) <+ f * 1e-9;

    // EXCESS TIME IN NS, AHEAD OF A CLOCK AT f_nominal
    I(x) <+ 1e-12 * ddt(V(x)) - 1e-3 * (f - f_nominal) / f_nominal;

    // The tracker follows the DCO time while the divider is held and freezes at the release.
    // The reset reads as exactly 0 below a quarter of the supply, because a gate's low level of a
    // few microvolts still drives a 1 fs tracker with a time constant of nanoseconds.
    s_rst = min(max(2 * V(rst) / vhigh - 0.5, 0), 1);
    t_ns = $abstime * 1e9;
    I(r) <+ 1e-12 * ddt(V(r)) - 1e-12 / track * (t_ns + V(x) - V(r)) * s_rst;

    // DIVIDED CLOCK, rising where the phase crosses a whole cycle
    cycles = (t_ns - delay * 1e9 + V(x) - V(r)) * 1e-9 * f_nominal / ratio + start
             + V(tnoise) * 1e-12 * f_nominal / ratio;
    sine = sin(2 * `M_PI * cycles);
    // The output is a driven RC, so the step control of the simulator resolves every edge. The
    // edges sit a little above the zero of the sine, because a release at half a cycle (start 0.5)
    // otherwise lifts the output to half the supply for a few tens of picoseconds.
    I(div) <+ (V(div) - vhigh * 0.5 * (1 + tanh((sine - level) / width)) * (1 - s_rst)) / rout
              + ddt(cout * V(div));
  end
endmodule
