// Phase-domain PFD and TDC: the word of each reference edge from the divided phase of dco_divided.
`include "constants.vams"
`include "disciplines.vams"

// hold and held are state nodes. As internal nodes of OpenVAF they gave NaN in the operating point.
module tdc_phase(x, r, freq, tnoise, pfd_rst_n, en, q0, q1, q2, q3, q4, q5, q6, q7, q8, q9, done, up, err, hold, held);
  inout x, r, freq, tnoise, pfd_rst_n, en, q0, q1, q2, q3, q4, q5, q6, q7, q8, q9, done, up, err, hold, held;
  electrical x, r, freq, tnoise, pfd_rst_n, en, q0, q1, q2, q3, q4, q5, q6, q7, q8, q9, done, up, err, hold, held;

  // CODE EDGES: arbiter k reads 1 when t(div) - t(ref) exceeds ek, s
  parameter real e0 = -28e-12;
  parameter real e1 = -21e-12;
  parameter real e2 = -14e-12;
  parameter real e3 = -7e-12;
  parameter real e4 = 0;
  parameter real e5 = 7e-12;
  parameter real e6 = 14e-12;
  parameter real e7 = 21e-12;
  parameter real e8 = 28e-12;
  parameter real e9 = 35e-12;
  parameter real sharpness = 0.05e-12;  // width of an arbiter's threshold, s

  // DIVIDER, SAME AS dco_divided
  parameter real f_nominal = 3.2e9;
  parameter real ratio = 32;
  parameter real start = 0.5;
  parameter real delay = 0.0;

  // REFERENCE AND CAPTURE
  parameter real ref_first = 10e-9;     // first reference rising edge, s
  parameter real ref_period = 10e-9;
  parameter real done_limit = 4.5e-9;   // a later divided edge has not reached the end of the line at capture
  parameter real vhigh = 1.2;
  parameter real track = 1e-15;

  integer whole;
  real frequency, t_ns, s_pfd, s_en, ref_phase, div_phase, last, div_at_edge, k_ref, k_div, theta, released, word_time, level;

  // Smooth step over a few sharpness widths, clamped so that its derivative stays finite
  analog function real step;
    input value;
    real value;
    begin
      step = 0.5 * (1 + tanh(min(max(value / sharpness, -40), 40)));
    end
  endfunction

  analog begin
    t_ns = $abstime * 1e9;
    frequency = max(V(freq), 0.1);   // GHz, kept away from zero in the first Newton steps
    s_pfd = min(max(2 * V(pfd_rst_n) / vhigh - 0.5, 0), 1);
    s_en = min(max(2 * V(en) / vhigh - 0.5, 0), 1);

    // PHASES IN CYCLES, EDGES AT WHOLE NUMBERS
    ref_phase = (t_ns - ref_first * 1e9) / (ref_period * 1e9);
    div_phase = (t_ns - delay * 1e9 + V(x) - V(r)) * 1e-9 * f_nominal / ratio + start;

    // PFD STATE AT ITS RELEASE
    // hold follows the divided phase and held the time while the PFD is reset. The first
    // reference and divided edges after the release are the first pair it compares.
    I(hold) <+ 1e-12 * ddt(V(hold)) - 1e-12 / track * (div_phase - V(hold)) * (1 - s_pfd);
    I(held) <+ 1e-12 * ddt(V(held)) - 1e-12 / track * (t_ns - V(held)) * (1 - s_pfd);

    // OpenVAF has no floor or ceil, and an integer takes a real rounded to the nearest.
    whole = (ref_first * 1e9 - V(held)) / (ref_period * 1e9) - 0.5;
    k_ref = -whole;
    whole = -V(hold) - 0.5;
    k_div = -whole;

    // SAMPLE AT THE LAST REFERENCE EDGE
    // The codes change only at capture, so the divided phase at the edge follows from the
    // present phase and frequency.
    whole = ref_phase - 0.5;
    last = whole;
    word_time = t_ns - (ref_first * 1e9 + last * ref_period * 1e9);
    div_at_edge = div_phase - word_time * frequency / ratio;
    theta = (k_div + last - k_ref - div_at_edge) * ratio / frequency * 1e-9 + V(tnoise) * 1e-12;
    released = (last >= k_ref) ? 1 : 0;

    V(err) <+ theta * 1e12 * released;

    // ARBITERS, DONE AND UP
    level = vhigh * s_en * s_pfd * released;
    V(q0) <+ level * step(theta - e0);
    V(q1) <+ level * step(theta - e1);
    V(q2) <+ level * step(theta - e2);
    V(q3) <+ level * step(theta - e3);
    V(q4) <+ level * step(theta - e4);
    V(q5) <+ level * step(theta - e5);
    V(q6) <+ level * step(theta - e6);
    V(q7) <+ level * step(theta - e7);
    V(q8) <+ level * step(theta - e8);
    V(q9) <+ level * step(theta - e9);
    V(done) <+ level * step(done_limit - theta);
    V(up) <+ level * step(theta - done_limit);
  end
endmodule
