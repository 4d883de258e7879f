* Wilstack driver

.subckt wilstack inp inn outp outn range trim2 trim1 trim0 iref vdd vddo vss

* input pair
xpair inp inn pd_p pd_n rangeg trimg2 trimg1 trimg0 cmfb nbias vdd vss wilstack_input_pair

* common-mode loop and pin dividers
* The stability testbench breaks the loop on the wire cmfb between these two.
xloop pd_p pd_n cmfb vcmref nbias range trim2 trim1 trim0 rangeg trimg2 trimg1 trimg0 vdd vss wilstack_cm_loop

* followers and coupling into the lower gates
xfollow pd_p pd_n lg_p lg_n vlg nbias vdd vss wilstack_follower

* stacked output legs
xstack lg_p lg_n outp outn ntail vddo vss wilstack_output_stack

* bias tree
xbias iref nbias ntail vcmref vlg vdd vddo vss wilstack_bias

.ends wilstack
