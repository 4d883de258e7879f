# Behavioural model

The Verilog-A model (model/wilstack.va) stands in for the driver in records too long for the transistors, such as the long PRBS eyes. It has the driver's ports except the trim pins, because it describes a part already trimmed at test. `make model` compiles it with OpenVAF into build/model/wilstack.osdi, and a deck loads it with `pre_osdi` in a `.control` block and instantiates it as an N device on a `.model` card of the module `wilstack`.

The model is a chain of the driver's own blocks: the input pair of each range, the followers with their coupling into the lower gates, and the output stack. Each block's parameters come from a run of that block alone at the corner, and the assembled model is then judged against a separate AC run of the whole driver, whose response it never sees while it is fitted.

## Equations

Each block has a gain, a pole pair with natural frequency f0 and quality factor Q, and one real zero fz:

    y'' + (ω0/Q) y' + ω0² y = ω0² u,   out = A (y + y'/ωz)

For Q below 0.5 the pair is two real poles, and a zero at 1 THz stands for none. The pair of each range feeds a soft limiter, and the range pin selects one pair's output through a tanh step at vdd/2, 20 mV wide:

    lim(x; L, n) = x / (1 + |x/L|^n)^(1/n)
    p = (1 - sel) lim(p_low; V_lim,low, n_low) + sel lim(p_high; V_lim,high, n_high)

The limiter is linear for small x and approaches ±L, and its sharpness n runs from a softer knee than tanh (1.5) to nearly a hard clip (8). The followers' coupling into the lower gates is a high-pass with a zero at DC and a pole at f_hp, followed by the followers' own pole pair and zero. The stack's pole pair and zero then drive its differential current through a limiter of its own:

    c = H_hp(s) p,   H_hp(s) = s / (s + 2π f_hp)
    g = A_f H_f(s) c
    i_d = polarity · lim(g_m,s H_s(s) g; I_lim, n_s)
    i(outp) = I_bias + i_d/2 + g_out v(outp) + C_out dv(outp)/dt
    i(outn) = I_bias - i_d/2 + g_out v(outn) + C_out dv(outn)/dt

The load (50 Ω a side to vddo with 0.5 pF in the testbenches) turns the sink currents into the swing, so the model works in the same fixture as the transistors and follows another load as the driver would, to first order. The core and output rails draw the constant currents idd and iddo. The model is continuous-time only. It uses no cross, timer, transition, idtmod or absdelay, which OpenVAF compiles wrongly.

## Parameters

| Parameter | Unit | Meaning |
|---|---|---|
| a_low, a_high | V/V | gain of the input pair in each range, from the pins to the pair's outputs |
| f0_low, q_low, fz_low, f0_high, q_high, fz_high | Hz, -, Hz | pole pair and zero of the pair in each range |
| vlim_low, n_low, vlim_high, n_high | V, - | limit and sharpness of the pair's output in each range |
| a_f | V/V | gain of the followers with their coupling, from the pair's outputs to the lower gates |
| f_hp | Hz | coupling high-pass corner |
| f0_f, q_f, fz_f | Hz, -, Hz | pole pair and zero of the followers |
| gm_s | S | differential transconductance of the output stack from its lower gates |
| f0_s, q_s, fz_s | Hz, -, Hz | pole pair and zero of the stack |
| ilim, n_s | A, - | limit and sharpness of the stack's differential current |
| polarity | | sign of the gain, +1 or -1 |
| ibias, gout, cout | A, S, F | each sink's standing current, output conductance and capacitance |
| idd, iddo | A | supply currents beside the load current |
| vsel | V | width of the range pin's step |

## Fit at each corner

The model bench (`model`, scripts/model_bench.py with the decks in benches/model/) runs once per corner on the same netlists as every other row, the drawn blocks extracted. Each block runs in its own deck, fed through its real source and loaded by its next stage:

| Deck | Block and its surroundings | What it gives |
|---|---|---|
| stack.sp | output stack and bias tree, lower gates driven from 40 Ω through C_c with R_b to vlg, the standard line load | g_m,s and its shape (gain over the loaded output impedance), g_out and C_out from that impedance, I_bias, iddo, the lower gates' capacitance, and seven drive steps at 200 MHz for I_lim and n_s |
| follower.sp | followers into the stack and bias tree, gates driven from 400 Ω at the pair's level, vdd - 0.42 V | A_f, f_hp and the followers' shape, from the follower gates to the lower gates |
| pair.sp | input pair, common-mode loop and bias tree, driven from the fixture's 50 Ω and pads, loaded by the followers, whose outputs carry the lower-gate capacitance of stack.sp | each range's gain and shape from the pins to the pair's outputs, idd, and four or five input steps a range at 200 MHz for its limit and sharpness |
| transistors_ac.sp | the whole driver | the trim code that test would pick (benches/trim_search.inc) and each range's response, the run the model is judged against |

The pair runs at the trim code that the whole driver's search finds, since the code is a setting of the part, not a parameter of the model. Each block's shape is fitted in dB from 20 MHz to where the block has fallen by 6 dB, or to 10 GHz (about three times the fastest range's bandwidth), by a grid search and a Nelder-Mead simplex of fixed length, and its gain is set on its own value at 100 MHz. Each limiter's L and n are fitted to its block's compression steps. model_ac.sp then runs the assembled card in AC, and the bench prints both bandwidths, taken as the ac testbench takes them (against the highest gain from 1 MHz up), their difference as bw_err_low_pct and bw_err_high_pct, the shape error beside them (shape_err_low_db and shape_err_high_db, rms dB from 10 kHz to twice the bandwidth), every fitted parameter and the model's own 1 dB compression at 200 MHz (p1db_low_vpp, p1db_high_vpp).

Over a band that shows only one of a block's poles, a pole pair with a zero near its second pole fits as well as the true pair, so the fitted f0, Q and zero of one block can jump between corners (the low range's pair at ss_cold reads 21.9 GHz with a zero at 62.6 GHz). Only the shape over the band is determined, and that is what the shape errors measure.

The product of the three blocks' measured responses lies within 0.043 dB of the whole driver's up to twice its bandwidth, and its bandwidth within 0.35%, at every corner (computed from the block and whole-driver sweeps that the model bench wrote in CI's run of commit f20ad69). The decks therefore load each block as the driver does, and the model's error comes from its fits.

## Results

From CI's run of commit f20ad69 (.ci/run on a clean clone with an empty HOME), with the output stack and the input pair extracted:

| Corner | Transistors, low (MHz) | Model, low (MHz) | Error, low (%) | Transistors, high (MHz) | Model, high (MHz) | Error, high (%) | Shape error, low / high (dB rms) |
|---|---|---|---|---|---|---|---|
| tt | 2701 | 2666 | 1.32 | 1652 | 1643 | 0.55 | 0.019 / 0.018 |
| ss_cold | 2393 | 2388 | 0.20 | 1505 | 1502 | 0.20 | 0.043 / 0.028 |
| ss_hot | 2211 | 2199 | 0.56 | 1339 | 1340 | 0.08 | 0.025 / 0.034 |
| ff_cold | 3109 | 3112 | 0.09 | 2066 | 2067 | 0.08 | 0.008 / 0.015 |
| ff_hot | 2694 | 2688 | 0.24 | 1755 | 1767 | 0.67 | 0.021 / 0.020 |

Every model row holds with at most 1.32% against the 10% limit. The transistors' bandwidths are the ac rows' figures, since the whole-driver run takes the same code and sweep. The gain at 100 MHz agrees within 0.012 dB at tt (-0.077 against -0.066 dB in the low range, 9.419 against 9.430 dB in the high range).

The model's 1 dB compression in the high range at 200 MHz is 1.867, 1.430, 1.443, 2.041 and 1.625 Vpp at tt, ss_cold, ss_hot, ff_cold and ff_hot, 4 to 6% over the p1db row's 1.796, 1.376, 1.360, 1.951 and 1.568 Vpp. Each limiter follows its own block's steps within 0.05 dB rms at every corner (the low range's pair at ss_cold sits on the sharpness bound of 8), so most of the difference comes from the blocks interacting at large signal, which the chain of separate limiters leaves out. The bench took 73 to 85 s a corner on one core in that run.

The planted range-pin fault moves the model: with the range switch held off, the pair's fitted high-range gain a_high falls from 2.093 to 0.857 at tt, the low range's value, and the high range reads 1.66 dB on the transistors and 1.64 dB on the model (`signoff sim signoff/wilstack.toml model --corner tt` on a copy with tests/faults/range_pin_resistor_to_vss.patch applied, commit eb19424).

## Failures met

The failures below, up to the last paragraph, belong to the earlier model, which was fitted to the whole driver's response. Its first fit took the pole pair from a linear least-squares fit of 1/|H|² - 1 = a f² + b f⁴ in hertz. The f⁴ column was so much larger than the f² column that the solver dropped it, and every pair came out at Q = 0.707. The fit was moved to GHz.

That fit, even scaled, found b below zero for the high range, because the range falls more slowly than any pair of poles between 2 and 5 GHz. A grid search over f0 and Q in dB then ran to the lowest Q of the grid, pushing the second pole toward THz. Q got a floor of 0.2, which the block fits keep.

A pair fitted to the shape alone gave 3771 MHz in the low range against the transistors' 3368 MHz (12%), since the two poles cannot follow the zero that makes the range peak. The pair was then held to the transistors' -3 dB point, and Q fitted to the shape.

At ff_cold the low range reaches 3981 MHz, beyond the 3885 MHz pole of its own loaded output, which only a peaked pair can match. The fit stopped at the first Q it tried, and the search for f0, bracketed at 50 times the target, missed the root because the model's bandwidth falls back to the load pole as f0 grows. The fit was made to pass over a Q that could not reach the bandwidth and take the lowest f0 that did.

Because that pole pair was placed on the transistors' -3 dB point, the model rows compared that point with itself and read 1e-6 to 2e-4 %. The model now takes every parameter from block runs. A first cut fitted each block's shape up to where it had fallen by 12 dB, or to the sweep's end at 20 GHz, and the blocks' further poles between 10 and 20 GHz pulled the low range's pair away from its band: the assembled model read 6.7% under the transistors in the low range at tt. Stopping the band at -6 dB or 10 GHz brought it to 1.0% (prototype fits in Python on hand runs of the block decks at tt, before commit eb19424). A tanh on each block's compression, in place of the limiter with its sharpness, put the model's 1 dB point at 1.48 Vpp, 18% under the transistors' 1.80 Vpp at tt (`signoff sim` of the model bench at tt before commit eb19424), because a tanh is too soft for the stack and too hard for the low range's pair.
