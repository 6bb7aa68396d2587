* lna_bias cut down to the devices on nets x and vb, with netlister quirks:
* doubled X prefixes, spaced parameters, a continuation line and a decoy cell

.subckt lna_bias iref vb vg vbs vcas en vdda vssa
XXMsw x enb iref vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
XXM2r x vcas d1r vssa sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1
XXM1r d1r vb vssa vssa sky130_fd_pr__nfet_01v8 L = 0.15 W = 5 nf = 1
XXMf vdda x vb vssa sky130_fd_pr__nfet_01v8_lvt
+ L=0.5 W=40 nf=4
XXMx vb x d1r vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XXRf vb vg vssa sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
XXMpx x enb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
Cw_x x vssa 5f
.ends

.subckt lna_decoy x vb vdda vssa
XXMf vdda x vb vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=4
.ends
