* lna_bias cut down to the follower, with its gate and drain behind resistance estimates
.subckt lna_bias iref vb vg vbs vcas en vdda vssa
XXMsw x enb iref vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
XXMf vdda_mf x_mf vb vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=4
XXMx vb x d1r vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
Rmf_x x x_mf 20 tc1=0.000514
Rmf_vdda vdda vdda_mf 1.5 tc1=0.003161
.ends
