# Follower coupling corner

The coupling network into the lower gates (C_c from each follower source, R_b from the replica's vlg) must put its corner at or below 0.5 MHz, where a PRBS7 run of seven equal bits droops by under 2%. With 7.2 pF of C_c and about 48 kohm of R_b, the follower testbench measured 0.37 MHz at tt but 0.58 MHz at ff_cold and 0.55 MHz at ff_hot, because R_b follows the low res corner. C_c is now 9.0 pF (67 x 67 um), which gives 0.37 MHz at tt, 0.47 MHz at ff_cold and 0.45 MHz at ff_hot. R_b was left alone, because a larger R_b would let the lower-gate keeper pull the running gate level further under vlg.

The corners are from benches/blocks/follower_tb.sp run through the block runner that `signoff sim` has since replaced at tt, ff_cold and ff_hot, on the schematic, on 2026-12-22.
