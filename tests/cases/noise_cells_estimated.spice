* The cells of noise_cells.spice as their estimated netlists write them:
* terminals moved behind resistance estimates, and a wire resistor that is none
.subckt lna_stage rfin vg vcas tank src en vdda vssa
X0 d1_m1 vg_m1 src_m1 vssa_m1 sky130_fd_pr__nfet_01v8 ad=1.74 pd=11.16 as=1.74 ps=11.16 w=5 l=0.15
X1 src_m1 vg_m1 d1_m1 vssa_m1 sky130_fd_pr__nfet_01v8 ad=1.74 pd=11.16 as=1.74 ps=11.16 w=5 l=0.15
X2 tank_m2 vcas_m2 d1 vssa sky130_fd_pr__nfet_01v8 ad=1.74 pd=11.16 as=1.74 ps=11.16 w=5 l=0.15
X3 vdda tank vssa sky130_fd_pr__res_high_po w=5.73 l=6.1
X4 enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X5 vg rfin sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
C0 tank vssa 21.3f
Rw9 d1 d1_x 2
* m1 vg vg: gate poly and contacts
Rm1_vg vg vg_m1 8.24 tc1=0.000514
Rm1_src src src_m1 1.87 tc1=0.003161
Rm1_d1 d1 d1_m1 0.68 tc1=0.0002254
Rm1_vssa vssa vssa_m1 14.6 tc1=0.000525
Rm2_vcas vcas vcas_m2 48.6 tc1=0.000514
Rm2_tank tank tank_m2 4.05 tc1=0.0002254
.ends

.subckt lna_buffer tank out vbs vdda vssa
X0 vdda tank_m3 out vssa sky130_fd_pr__nfet_01v8
+ w=5 l=0.15
X1 out vbs vssa vssa sky130_fd_pr__nfet_01v8 w=1.72 l=1
Rm3_tank tank tank_m3 32.2 tc1=0.000514
.ends
