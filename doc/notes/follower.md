# Follower coupling corner

The coupling network into the lower gates (C_c from each follower source, R_b from the replica's vlg) must put its corner at or below 0.5 MHz, where a PRBS7 run of seven equal bits droops by under 2%. With 7.2 pF of C_c and about 48 kohm of R_b, the follower testbench measured 0.37 MHz at tt but 0.58 MHz at ff_cold and 0.55 MHz at ff_hot, because R_b follows the low res corner. C_c is now 9.0 pF (67 x 67 um), which gives 0.37 MHz at tt, 0.47 MHz at ff_cold and 0.45 MHz at ff_hot. R_b was left alone, because a larger R_b would let the lower-gate keeper pull the running gate level further under vlg.

The corners are from benches/blocks/follower_tb.sp run through the block runner that `signoff sim` has since replaced at tt, ff_cold and ff_hot, on the schematic, on 2026-12-22.

## Corner under 0.1 MHz

The ac testbench now holds the gain from 1 to 100 MHz within 0.1 dB of the 100 MHz gain, and the 0.37 MHz corner alone cost 0.33 dB at 1 MHz at ss_hot and more at ff_cold. R_b is now about 300 kohm (0.35 x 310 um), which puts the corner at 43 to 72 kHz over the four crossings and 44 to 72 kHz over the five corners, so the coupling costs at most 0.02 dB at 1 MHz and a PRBS7 run of seven equal bits droops by under 0.3%. The gate draws no current, so R_b drops nothing, and the lower-gate keeper that would have drawn current through it was removed (design note on the flat band).

The crossing figures are from the follower testbench in `make crossings` on 2026-12-23, and the corner figures are the model bench's fitted f_hp in CI's run of commit 82db06d.
