* Wilstack driver

.subckt wilstack inp inn outp outn range trim2 trim1 trim0 iref vdd vddo vss

* input pair and its common-mode loop
* The loop's amplifier output and the bleeder gates are separate ports, joined
* here, so that the stability testbench can break the loop at this wire.
xpair inp inn pd_p pd_n range trim2 trim1 trim0 cmfb cmfb nbias vcmref vdd vss wilstack_input_pair

* followers and coupling into the lower gates
xfollow pd_p pd_n lg_p lg_n vlg nbias vdd vss wilstack_follower

* stacked output legs
xstack lg_p lg_n outp outn ntail vddo vss wilstack_output_stack

* bias tree
xbias iref nbias ntail vcmref vlg vdd vddo vss wilstack_bias

.ends wilstack
