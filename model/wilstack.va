// Wilstack behavioural model

`include "constants.vams"
`include "disciplines.vams"

module wilstack(inp, inn, outp, outn, range, vdd, vddo, vss);
  inout inp, inn, outp, outn, range, vdd, vddo, vss;
  electrical inp, inn, outp, outn, range, vdd, vddo, vss;

  // states: each range's pair, the coupling low-pass, the follower and the stack
  electrical y_low, v_low, y_high, v_high, coupled, y_f, v_f, y_s, v_s;

  // input pair, per range: gain, pole pair, zero, output limit and its sharpness
  parameter real a_low = 0.7 from (0:inf);
  parameter real f0_low = 2e9 from (0:inf);
  parameter real q_low = 0.4 from (0:inf);
  parameter real fz_low = 1e9 from (0:inf);
  parameter real vlim_low = 0.5 from (0:inf);
  parameter real n_low = 2 from [1.5:inf);
  parameter real a_high = 2.1 from (0:inf);
  parameter real f0_high = 1e9 from (0:inf);
  parameter real q_high = 0.4 from (0:inf);
  parameter real fz_high = 4e8 from (0:inf);
  parameter real vlim_high = 0.5 from (0:inf);
  parameter real n_high = 2 from [1.5:inf);

  // followers with their coupling: gain, high-pass corner, pole pair and zero
  parameter real a_f = 0.9 from (0:inf);
  parameter real f_hp = 5e4 from (0:inf);
  parameter real f0_f = 5e9 from (0:inf);
  parameter real q_f = 0.5 from (0:inf);
  parameter real fz_f = 1e12 from (0:inf);

  // output stack: transconductance, pole pair, zero, current limit and its sharpness
  parameter real gm_s = 0.03 from (0:inf);
  parameter real f0_s = 1e10 from (0:inf);
  parameter real q_s = 0.4 from (0:inf);
  parameter real fz_s = 1e12 from (0:inf);
  parameter real ilim = 0.03 from (0:inf);
  parameter real n_s = 2 from [1.5:inf);

  // sign of the differential gain
  parameter real polarity = 1 from [-1:1] exclude 0;

  // output sinks, a side
  parameter real ibias = 0.012 from [0:inf);
  parameter real gout = 0 from [0:inf);
  parameter real cout = 0 from [0:inf);

  // supply currents
  parameter real idd = 0 from [0:inf);
  parameter real iddo = 0 from [0:inf);

  // range pin threshold width
  parameter real vsel = 0.02 from (0:inf);

  real sel, w_low, w_high, w_hp, w_f, w_s, pair_low, pair_high, x, c, g, id;

  // soft limiter, linear for small x, approaching +-limit, harder as n grows
  analog function real limiter;
    input x, limit, n;
    real x, limit, n;
    limiter = x / pow(1 + pow(abs(x / limit), n), 1 / n);
  endfunction

  analog begin
    w_low = 2 * `M_PI * f0_low;
    w_high = 2 * `M_PI * f0_high;
    w_hp = 2 * `M_PI * f_hp;
    w_f = 2 * `M_PI * f0_f;
    w_s = 2 * `M_PI * f0_s;

    // range select, 1 in the high range
    sel = 0.5 * (1 + tanh((V(range, vss) - 0.5 * V(vdd, vss)) / vsel));

    // pair pole pairs, y'' + (w0/Q) y' + w0^2 y = w0^2 u, with v = y'/w0
    I(y_low) <+ ddt(V(y_low)) / w_low - V(v_low);
    I(v_low) <+ ddt(V(v_low)) / w_low + V(v_low) / q_low + V(y_low) - V(inp, inn);
    I(y_high) <+ ddt(V(y_high)) / w_high - V(v_high);
    I(v_high) <+ ddt(V(v_high)) / w_high + V(v_high) / q_high + V(y_high) - V(inp, inn);

    // pair zero, gain and compression
    pair_low = limiter(a_low * (V(y_low) + w_low / (2 * `M_PI * fz_low) * V(v_low)), vlim_low, n_low);
    pair_high = limiter(a_high * (V(y_high) + w_high / (2 * `M_PI * fz_high) * V(v_high)), vlim_high, n_high);
    x = (1 - sel) * pair_low + sel * pair_high;

    // coupling high-pass: c = x - lowpass(x)
    I(coupled) <+ V(coupled) - x + ddt(V(coupled)) / w_hp;
    c = x - V(coupled);

    // follower pole pair and zero
    I(y_f) <+ ddt(V(y_f)) / w_f - V(v_f);
    I(v_f) <+ ddt(V(v_f)) / w_f + V(v_f) / q_f + V(y_f) - c;
    g = a_f * (V(y_f) + w_f / (2 * `M_PI * fz_f) * V(v_f));

    // stack pole pair and zero, then the limit of its differential current
    I(y_s) <+ ddt(V(y_s)) / w_s - V(v_s);
    I(v_s) <+ ddt(V(v_s)) / w_s + V(v_s) / q_s + V(y_s) - g;
    id = polarity * limiter(gm_s * (V(y_s) + w_s / (2 * `M_PI * fz_s) * V(v_s)), ilim, n_s);

    // open-drain outputs: the load turns each sink's current into the swing
    I(outp, vss) <+ ibias + 0.5 * id + gout * V(outp, vss) + ddt(cout * V(outp, vss));
    I(outn, vss) <+ ibias - 0.5 * id + gout * V(outn, vss) + ddt(cout * V(outn, vss));

    // supply currents
    I(vdd, vss) <+ idd;
    I(vddo, vss) <+ iddo;
  end
endmodule
