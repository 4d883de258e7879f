Wilstack bias tree operating point

* supplies
vdd vdd 0 {vdd}
vddo vddo 0 {vddo}

* reference current with its source impedance
iref 0 iref 100u
riref iref 0 1meg
ciref iref 0 0.2p

xbias iref nbias ntail vcmref vlg vdd vddo 0 wilstack_bias

* consumer gates on nbias, about 1000 um at L = 0.5
cnbload nbias 0 2.8p

* sinks probed at 0.2 V and 0.9 V
xsink02 d02 nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.5 as=2.9 pd=11 ps=22
vd02 d02 0 0.2
xsink09 d09 nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.5 as=2.9 pd=11 ps=22
vd09 d09 0 0.9

* tail sink probed at 0.3 V
xtail dt ntail 0 0 sky130_fd_pr__nfet_01v8 w=1360 l=0.5 nf=68 ad=204 as=204 pd=1428 ps=1428
vdt dt 0 0.3

* lower gates on vlg through the follower block's 300 kohm
xrbp vlg lgp 0 sky130_fd_pr__res_high_po w=0.35 l=310
xrbn vlg lgn 0 sky130_fd_pr__res_high_po w=0.35 l=310
clgp lgp 0 1p
clgn lgn 0 1p

.control

* zero the well diodes' series resistance, as the fixture explains
altermod xbias.xdwr:diodeint rs=0
altermod xbias.xdnr:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
echo "bias_tb: operating point"
op
let i_vdd_ma = -i(vdd)*1e3
let i_vddo_ma = -i(vddo)*1e3
let vdd_minus_vcmref = v(vdd)-v(vcmref)
let i_sink02_ua = -i(vd02)*1e6
let i_sink09_ua = -i(vd09)*1e6
let i_tail_ma = -i(vdt)*1e3
let v_reptail = v(xbias.repts)
print v(nbias) v(iref) v(ntail) vdd_minus_vcmref v(vlg) v_reptail v(xbias.vcas)
print i_vdd_ma i_vddo_ma i_sink02_ua i_sink09_ua i_tail_ma
print @m.xbias.xmsh.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmr.msky130_fd_pr__nfet_01v8[id]
echo "bias_tb: done"
.endc
.end
