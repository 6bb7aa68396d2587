v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Veetra LNA input stage} -480 -420 0 0 0.5 0.5 {}
T {DC block, six 28.5 um MIM units, 9.7 pF.
Its reactance adds to the input loop, so
it is large. Bottom plate on rfin: the
plate's substrate capacitance loads the
50 ohm side, not the gate.} -200 180 0 0 0.25 0.25 {}
T {Gate-source MIM, 0.5 pF. It makes up
the input capacitance that M1's narrower
width no longer gives, without M1's drain
junction on d1, and centres the match
between ss_cold and ff_hot.} 170 380 0 0 0.25 0.25 {}
T {Input device, 120 fingers of 2.5 um at
22.5 uA each. Half the width of a gm-first
design halves the drain junction and
overlap on d1, which set M2's noise, and
Cex takes over the input capacitance.
The replica in lna_bias is two fingers.} 380 180 0 0 0.25 0.25 {}
T {Cascode, LVT like M2r, whose diode
sets vcas, so d1 tracks d1r. 60
fingers of 2.5 um keep its gate
resistance near 7 ohm.} 500 -120 0 0 0.25 0.25 {}
T {Tank trim, 0.13 pF of about 0.85 pF.
The transformer, M2 drain, M3 gate and
wiring make up the rest.} 680 -240 0 0 0.25 0.25 {}
T {De-Q resistor across the tank.
Holds QL at about 3.5, so k*QL = 1.02
stays under n/0.6 = 1.06.} 1000 -240 0 0 0.25 0.25 {}
T {en receiver on vdda} -140 880 0 0 0.25 0.25 {}
T {vcas pull-down for power-down.
vcas comes from the bias replica.} 210 880 0 0 0.25 0.25 {}
T {vcas decoupling, three 22.5 um units,
3 pF. More slows the wake-up, since
iref alone charges it through Rcas.} 520 780 0 0 0.25 0.25 {}
N -150 50 -150 70 {lab=vg}
N -150 130 -150 150 {lab=rfin}
N 250 250 250 270 {lab=vg}
N 250 330 250 350 {lab=src}
N 420 50 420 70 {lab=d1}
N 360 100 380 100 {lab=vg}
N 420 130 420 150 {lab=src}
N 420 100 450 100 {lab=vssa}
N 420 -190 420 -170 {lab=tank}
N 360 -140 380 -140 {lab=vcas}
N 420 -110 420 -90 {lab=d1}
N 420 -140 450 -140 {lab=vssa}
N 720 -290 720 -270 {lab=tank}
N 720 -370 720 -350 {lab=vdda}
N 1060 -290 1060 -270 {lab=tank}
N 1060 -370 1060 -350 {lab=vdda}
N 1020 -320 1040 -320 {lab=vssa}
N -80 650 -80 670 {lab=enb}
N -140 620 -120 620 {lab=en}
N -80 570 -80 590 {lab=vdda}
N -80 620 -50 620 {lab=vdda}
N -80 750 -80 770 {lab=enb}
N -140 800 -120 800 {lab=en}
N -80 830 -80 850 {lab=vssa}
N -80 800 -50 800 {lab=vssa}
N 270 750 270 770 {lab=vcas}
N 210 800 230 800 {lab=enb}
N 270 830 270 850 {lab=vssa}
N 270 800 300 800 {lab=vssa}
N 560 660 560 680 {lab=vcas}
N 560 740 560 760 {lab=vssa}
C {devices/ipin.sym} -420 -200 0 0 {name=p1 lab=rfin sim_pinnumber=1}
C {devices/iopin.sym} -440 -160 0 0 {name=p2 lab=vg sim_pinnumber=2}
C {devices/ipin.sym} -420 -120 0 0 {name=p3 lab=vcas sim_pinnumber=3}
C {devices/iopin.sym} -440 -80 0 0 {name=p4 lab=tank sim_pinnumber=4}
C {devices/iopin.sym} -440 -40 0 0 {name=p5 lab=src sim_pinnumber=5}
C {devices/ipin.sym} -420 0 0 0 {name=p6 lab=en sim_pinnumber=6}
C {devices/iopin.sym} -440 40 0 0 {name=p7 lab=vdda sim_pinnumber=7}
C {devices/iopin.sym} -440 80 0 0 {name=p8 lab=vssa sim_pinnumber=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 100 0 0 {name=Cc model=cap_mim_m3_1 W=28.5 L=28.5 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} -150 50 0 1 {name=l1 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -150 150 0 1 {name=l2 sig_type=std_logic lab=rfin}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 300 0 0 {name=Cex model=cap_mim_m3_1 W=15.2 L=15.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 250 0 1 {name=l5 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 250 350 0 1 {name=l6 sig_type=std_logic lab=src}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M1
W=300
L=0.15
nf=120
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 50 0 1 {name=l7 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 360 100 0 0 {name=l8 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 420 150 0 1 {name=l9 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 450 100 0 1 {name=l10 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -140 0 0 {name=M2
W=150
L=0.15
nf=60
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l13 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 360 -140 0 0 {name=l14 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l15 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 450 -140 0 1 {name=l16 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -320 2 0 {name=Ct model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l17 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/res_high_po.sym} 1060 -320 0 0 {name=Rq
W=5.73
L=8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1060 -270 0 1 {name=l19 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 1060 -370 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1020 -320 0 0 {name=l21 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} -100 620 0 0 {name=Mi1p
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -80 670 0 1 {name=l24 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -140 620 0 0 {name=l25 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -80 570 0 1 {name=l26 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -50 620 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -100 800 0 0 {name=Mi1n
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -80 750 0 1 {name=l28 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -140 800 0 0 {name=l29 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -80 850 0 1 {name=l30 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -50 800 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 250 800 0 0 {name=Mcn
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 270 750 0 1 {name=l36 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 210 800 0 0 {name=l37 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 270 850 0 1 {name=l38 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 300 800 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 710 0 0 {name=Ccas model=cap_mim_m3_1 W=22.5 L=22.5 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 560 660 0 1 {name=l40 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 560 760 0 1 {name=l41 sig_type=std_logic lab=vssa}
T {Damping branch, about 22 fF and 700 ohm.
Above the secondary's self-resonance M1's
source is capacitive and the gate shows a
small negative resistance near 8 GHz at
low R and C. The branch lifts Re Z_in there
by about 0.4 ohm and costs 0.05 dB at
2.44 GHz.} -200 420 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 560 0 0 {name=Cd model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -150 530 0 1 {name=l42 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -150 590 0 1 {name=l43 sig_type=std_logic lab=damp}
C {sky130_fd_pr/res_generic_po.sym} -10 580 0 0 {name=Rd
W=0.33
L=4
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -10 550 0 1 {name=l44 sig_type=std_logic lab=damp}
C {devices/lab_pin.sym} -10 610 0 1 {name=l45 sig_type=std_logic lab=vssa}
