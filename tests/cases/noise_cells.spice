* Two cells as an extracted netlist writes them: renumbered devices on the port nets
.subckt lna_stage rfin vg vcas tank src en vdda vssa
X0 d1 vg src vssa sky130_fd_pr__nfet_01v8 ad=1.74 pd=11.16 as=1.74 ps=11.16 w=5 l=0.15
X1 src vg d1 vssa sky130_fd_pr__nfet_01v8 ad=1.74 pd=11.16 as=1.74 ps=11.16 w=5 l=0.15
X2 tank vcas d1 vssa sky130_fd_pr__nfet_01v8 ad=1.74 pd=11.16 as=1.74 ps=11.16 w=5 l=0.15
X3 vdda tank vssa sky130_fd_pr__res_high_po w=5.73 l=6.1
X4 enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X5 vg rfin sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
C0 tank vssa 21.3f
.ends

.subckt lna_buffer tank out vbs vdda vssa
X0 vdda tank out vssa sky130_fd_pr__nfet_01v8
+ w=5 l=0.15
X1 out vbs vssa vssa sky130_fd_pr__nfet_01v8 w=1.72 l=1
.ends
