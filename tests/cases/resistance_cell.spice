* A drawn cell as Magic extracts it: three fingers on gate net g with drain and
* source either way round, a small device on another gate, a gate resistor and two MIMs
.subckt cell in out d s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 d g s vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 in g sky130_fd_pr__res_generic_po w=13.25 l=1.65
X5 d vss sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X6 d s sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw0 d s 1.2e-14
Cw1 g vss 3e-15
.ends cell
