// Wilstack behavioural model

`include "constants.vams"
`include "disciplines.vams"

module wilstack(inp, inn, outp, outn, range, vdd, vddo, vss);
  inout inp, inn, outp, outn, range, vdd, vddo, vss;
  electrical inp, inn, outp, outn, range, vdd, vddo, vss;

  // states: coupling low-pass, then each range's pole pair
  electrical coupled, y_low, v_low, y_high, v_high;

  // per-range transconductance, differential current per differential input volt
  parameter real gm_low = 0.01 from (0:inf);
  parameter real gm_high = 0.03 from (0:inf);

  // per-range pole pair: natural frequency and Q
  parameter real f0_low = 3e9 from (0:inf);
  parameter real q_low = 0.6 from (0:inf);
  parameter real f0_high = 1e9 from (0:inf);
  parameter real q_high = 0.6 from (0:inf);

  // per-range compression: differential current that tanh approaches
  parameter real ilim_low = 0.024 from (0:inf);
  parameter real ilim_high = 0.024 from (0:inf);

  // coupling high-pass corner
  parameter real f_hp = 5e5 from (0:inf);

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

  real u, sel, w_hp, w_low, w_high, id;

  analog begin
    w_hp = 2 * `M_PI * f_hp;
    w_low = 2 * `M_PI * f0_low;
    w_high = 2 * `M_PI * f0_high;

    // range select, 1 in the high range
    sel = 0.5 * (1 + tanh((V(range, vss) - 0.5 * V(vdd, vss)) / vsel));

    // coupling high-pass: u = vin - lowpass(vin)
    I(coupled) <+ V(coupled) - V(inp, inn) + ddt(V(coupled)) / w_hp;
    u = V(inp, inn) - V(coupled);

    // pole pair, y'' + (w0/Q) y' + w0^2 y = w0^2 u
    I(y_low) <+ ddt(V(y_low)) / w_low - V(v_low);
    I(v_low) <+ ddt(V(v_low)) / w_low + V(v_low) / q_low + V(y_low) - u;
    I(y_high) <+ ddt(V(y_high)) / w_high - V(v_high);
    I(v_high) <+ ddt(V(v_high)) / w_high + V(v_high) / q_high + V(y_high) - u;

    // compression of each range's differential current
    id = polarity * ((1 - sel) * ilim_low * tanh(gm_low * V(y_low) / ilim_low)
                     + sel * ilim_high * tanh(gm_high * V(y_high) / ilim_high));

    // open-drain outputs: the load turns each sink's current into the swing
    I(outp, vss) <+ ibias + 0.5 * id + gout * V(outp, vss) + ddt(cout * V(outp, vss));
    I(outn, vss) <+ ibias - 0.5 * id + gout * V(outn, vss) + ddt(cout * V(outn, vss));

    // supply currents
    I(vdd, vss) <+ idd;
    I(vddo, vss) <+ iddo;
  end
endmodule
