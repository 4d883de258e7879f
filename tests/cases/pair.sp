* Two-MOS case for the peak-stress scan
.model nlocal nmos level=1
.model dlocal d
Vsup vddo 0 3.3
xa da ga sa 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mb db gb sb bb nlocal w=1u l=0.15u
dw bb vddo dlocal
.control
listing e > expanded.lst
quit
.endc
.end
