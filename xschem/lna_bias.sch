v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Veetra LNA bias} -480 -420 0 0 0.5 0.5 {}
T {en receiver on vdda} -140 340 0 0 0.25 0.25 {}
T {iref switch, HVT, 24 um wide. It opens
in power-down, so the reference source
draws nothing; wide, so it drops little
of the source's compliance.} 200 -180 0 0 0.25 0.25 {}
T {Replica stack at a ratio of 60. M1r is
M1ra and M1rb, each one 2.5 um M1 finger
at M1's 22.5 uA over its own degeneration
unit, so it sees M1's source drop and the
copy holds over corners. M2r is half an
M2 finger and LVT like M2. As a diode it
sets x, and the cascode gates take vcas
from x, so d1 follows d1r.} -160 380 0 0 0.25 0.25 {}
T {Follower closing the diode loop. LVT,
80 um wide and L 0.35 for the source's
compliance at ss_cold, where M1r's
density puts vb higher.} 560 -20 0 0 0.25 0.25 {}
T {Follower load, a few uA. Its current
need not match anything. Narrow, so the
follower runs low and leaves headroom.} 700 170 0 0 0.25 0.25 {}
T {Gate line filter, about 40 kohm.
About 280 ns with the 7 pF gate node.} 900 -20 0 0 0.25 0.25 {}
T {Buffer bias. M9 is drawn as M1ra, one
finger over one unit, so it runs at half M1r. M9c
is LVT like M2r, so d9 tracks d1r. M9's
current goes through the LVT mirror,
long so that the unequal drain voltages
of M7 and M8 matter little, into the
diode stack M4r.
M9's match: A_VT 3.356 mV um for nfet_01v8,
times the model's geometry factor 1.73 at
2.5 x 0.15 um, gives 5.81 / sqrt(0.375) =
9.5 mV, and at gm/I = 10.3 /V, 9.8 % of the
buffer current. Only an M1 finger at M1's
density tracks the replica over the corners
(an L 1 M9 gave 1.25 mA at ss_cold), so its
area is its 22.5 uA over that density. M1r's
two fingers (6.7 mV) move vb, and M9 with it,
by 6.9 %. M9c: 5.456 / sqrt(0.19) = 12.6 mV,
at 0.06 %/mV through M9's drain, 0.7 %.} 1260 180 0 0 0.25 0.25 {}
T {Matching: sigma of Vt = A_VT / sqrt(W L) for one device,
and sigma of I/I = gm/I x sigma of Vt.
M7 and M8: four 6 x 3 um LVT fingers each, W/L 8 as
before, so p keeps its headroom at ss_cold. The kit's
A_VT for pfet_01v8_lvt is 10.89 mV um: 10.89 / sqrt(72)
= 1.28 mV a device, and at gm/I = 5.6 /V, 0.72 % of the
buffer current each (1.1 % with 4 x 2 um fingers).
M8's fingers are 6.15 um, which brings the buffer back
to 0.99 mA with the M4r stack.} 1260 -520 0 0 0.25 0.25 {}
T {M4r: five stages in series, each six fingers
of M4's 1.3 x 1 um unit. A_VT 3.356 mV um times
the geometry factor 1.27 at 1.3 x 1 um gives
3.74 mV a finger, 0.68 mV for the 30. At gm/I =
4.9 /V that is 0.34 % of the buffer current (one
finger gave 1.8 %). L 1 keeps the copy steady
against out's level.} 1800 220 0 0 0.25 0.25 {}
T {vbs filter, about 20 kohm and 1.8 pF.
Keeps the mirror noise off M4.} 1860 120 0 0 0.25 0.25 {}
T {Power-down. Every gate line and the follower gate go to ground,
and the pfet mirror turns off.} 260 620 0 0 0.25 0.25 {}
N -80 110 -80 130 {lab=enb}
N -140 80 -120 80 {lab=en}
N -80 30 -80 50 {lab=vdda}
N -80 80 -50 80 {lab=vdda}
N -80 210 -80 230 {lab=enb}
N -140 260 -120 260 {lab=en}
N -80 290 -80 310 {lab=vssa}
N -80 260 -50 260 {lab=vssa}
N 270 -230 270 -210 {lab=x}
N 210 -260 230 -260 {lab=enb}
N 270 -310 270 -290 {lab=iref}
N 270 -260 300 -260 {lab=vdda}
N 270 -30 270 -10 {lab=x}
N 210 20 230 20 {lab=x}
N 270 50 270 70 {lab=d1r}
N 270 20 300 20 {lab=vssa}
N 270 150 270 170 {lab=d1r}
N 210 200 230 200 {lab=vb}
N 270 230 270 250 {lab=s1ra}
N 270 200 300 200 {lab=vssa}
N 620 -150 620 -130 {lab=vdda}
N 560 -100 580 -100 {lab=x}
N 620 -70 620 -50 {lab=vb}
N 620 -100 650 -100 {lab=vssa}
N 620 150 620 170 {lab=vb}
N 560 200 580 200 {lab=vb}
N 620 230 620 250 {lab=vssa}
N 620 200 650 200 {lab=vssa}
N 960 -70 960 -50 {lab=vb}
N 960 -150 960 -130 {lab=vg}
N 920 -100 940 -100 {lab=vssa}
N 1320 -230 1320 -210 {lab=p}
N 1260 -260 1280 -260 {lab=p}
N 1320 -310 1320 -290 {lab=vdda}
N 1320 -260 1350 -260 {lab=vdda}
N 1620 -230 1620 -210 {lab=bsd}
N 1560 -260 1580 -260 {lab=p}
N 1620 -310 1620 -290 {lab=vdda}
N 1620 -260 1650 -260 {lab=vdda}
N 1320 -30 1320 -10 {lab=d9}
N 1740 -30 1740 -10 {lab=bsd}
N 1680 20 1700 20 {lab=bsd}
N 1740 50 1740 70 {lab=ladder4}
N 1740 20 1770 20 {lab=vssa}
N 1740 70 1740 90 {lab=ladder4}
N 1680 120 1700 120 {lab=bsd}
N 1740 150 1740 170 {lab=ladder3}
N 1740 120 1770 120 {lab=vssa}
N 1740 170 1740 190 {lab=ladder3}
N 1680 220 1700 220 {lab=bsd}
N 1740 250 1740 270 {lab=ladder2}
N 1740 220 1770 220 {lab=vssa}
N 1740 270 1740 290 {lab=ladder2}
N 1680 320 1700 320 {lab=bsd}
N 1740 350 1740 370 {lab=ladder1}
N 1740 320 1770 320 {lab=vssa}
N 1740 370 1740 390 {lab=ladder1}
N 1680 420 1700 420 {lab=bsd}
N 1740 450 1740 470 {lab=vssa}
N 1740 420 1770 420 {lab=vssa}
N 1320 -170 1320 -150 {lab=p}
N 1260 -120 1280 -120 {lab=vcas}
N 1320 -90 1320 -70 {lab=d9}
N 1320 -120 1350 -120 {lab=vssa}
N 1260 20 1280 20 {lab=vb}
N 1320 50 1320 70 {lab=s9}
N 1320 20 1350 20 {lab=vssa}
N 1900 -70 1900 -50 {lab=bsd}
N 1900 -150 1900 -130 {lab=vbs}
N 1860 -100 1880 -100 {lab=vssa}
N 2080 -10 2080 10 {lab=vbs}
N 2080 70 2080 90 {lab=vssa}
N 1320 550 1320 570 {lab=p}
N 1260 520 1280 520 {lab=en}
N 1320 470 1320 490 {lab=vdda}
N 1320 520 1350 520 {lab=vdda}
N 320 470 320 490 {lab=x}
N 260 520 280 520 {lab=enb}
N 320 550 320 570 {lab=vssa}
N 320 520 350 520 {lab=vssa}
N 620 470 620 490 {lab=vb}
N 560 520 580 520 {lab=enb}
N 620 550 620 570 {lab=vssa}
N 620 520 650 520 {lab=vssa}
N 920 470 920 490 {lab=vg}
N 860 520 880 520 {lab=enb}
N 920 550 920 570 {lab=vssa}
N 920 520 950 520 {lab=vssa}
N 1620 470 1620 490 {lab=vbs}
N 1560 520 1580 520 {lab=enb}
N 1620 550 1620 570 {lab=vssa}
N 1620 520 1650 520 {lab=vssa}
N 270 330 270 350 {lab=d1r}
N 210 380 230 380 {lab=vb}
N 270 410 270 430 {lab=s1rb}
N 270 380 300 380 {lab=vssa}
N 960 150 960 170 {lab=x}
N 960 230 960 250 {lab=vcas}
N 920 200 940 200 {lab=vssa}
C {devices/ipin.sym} -420 -200 0 0 {name=p1 lab=iref sim_pinnumber=1}
C {devices/opin.sym} -440 -160 0 0 {name=p2 lab=vb sim_pinnumber=2}
C {devices/opin.sym} -440 -120 0 0 {name=p3 lab=vg sim_pinnumber=3}
C {devices/opin.sym} -440 -80 0 0 {name=p4 lab=vbs sim_pinnumber=4}
C {devices/opin.sym} -440 -40 0 0 {name=p5 lab=vcas sim_pinnumber=5}
C {devices/ipin.sym} -420 0 0 0 {name=p6 lab=en sim_pinnumber=6}
C {devices/iopin.sym} -440 40 0 0 {name=p7 lab=vdda sim_pinnumber=7}
C {devices/iopin.sym} -440 80 0 0 {name=p8 lab=vssa sim_pinnumber=8}
C {sky130_fd_pr/pfet_01v8.sym} -100 80 0 0 {name=Mi1p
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
C {devices/lab_pin.sym} -80 130 0 1 {name=l1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -140 80 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -80 30 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -50 80 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -100 260 0 0 {name=Mi1n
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
C {devices/lab_pin.sym} -80 210 0 1 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -140 260 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -80 310 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -50 260 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 250 -260 0 0 {name=Msw
W=24
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 270 -210 0 1 {name=l9 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 210 -260 0 0 {name=l10 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 270 -310 0 1 {name=l11 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 300 -260 0 1 {name=l12 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 20 0 0 {name=M2r
W=2.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l13 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 210 20 0 0 {name=l14 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 270 70 0 1 {name=l15 sig_type=std_logic lab=d1r}
C {devices/lab_pin.sym} 300 20 0 1 {name=l16 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 250 200 0 0 {name=M1ra
W=2.5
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
C {devices/lab_pin.sym} 270 150 0 1 {name=l17 sig_type=std_logic lab=d1r}
C {devices/lab_pin.sym} 210 200 0 0 {name=l18 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 270 250 0 1 {name=l19 sig_type=std_logic lab=s1ra}
C {devices/lab_pin.sym} 300 200 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=Mf
W=80
L=0.35
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l22 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l23 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 650 -100 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=Mfl
W=0.42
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
C {devices/lab_pin.sym} 620 150 0 1 {name=l25 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 560 200 0 0 {name=l26 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 620 250 0 1 {name=l27 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 650 200 0 1 {name=l28 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 -100 0 0 {name=Rf
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 -50 0 1 {name=l29 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 960 -150 0 1 {name=l30 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l31 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -260 0 0 {name=M7
W=24
L=3
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1320 -210 0 1 {name=l36 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1260 -260 0 0 {name=l37 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1320 -310 0 1 {name=l38 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1350 -260 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -260 0 0 {name=M8
W=24.6
L=3
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -210 0 1 {name=l40 sig_type=std_logic lab=bsd}
C {devices/lab_pin.sym} 1560 -260 0 0 {name=l41 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1620 -310 0 1 {name=l42 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1650 -260 0 1 {name=l43 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1300 20 0 0 {name=M9
W=2.5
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
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l44 sig_type=std_logic lab=d9}
C {devices/lab_pin.sym} 1260 20 0 0 {name=l45 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l46 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} 1350 20 0 1 {name=l47 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -120 0 0 {name=M9c
W=1.25
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l96 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1260 -120 0 0 {name=l97 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l98 sig_type=std_logic lab=d9}
C {devices/lab_pin.sym} 1350 -120 0 1 {name=l99 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1720 20 0 0 {name=M4r5
W=7.8
L=1
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 120 0 0 {name=M4r4
W=7.8
L=1
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 220 0 0 {name=M4r3
W=7.8
L=1
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 320 0 0 {name=M4r2
W=7.8
L=1
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 420 0 0 {name=M4r1
W=7.8
L=1
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1740 -30 0 1 {name=l120 sig_type=std_logic lab=bsd}
C {devices/lab_pin.sym} 1680 20 0 0 {name=l121 sig_type=std_logic lab=bsd}
C {devices/lab_pin.sym} 1770 20 0 1 {name=l122 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1740 70 0 1 {name=l123 sig_type=std_logic lab=ladder4}
C {devices/lab_pin.sym} 1680 120 0 0 {name=l124 sig_type=std_logic lab=bsd}
C {devices/lab_pin.sym} 1770 120 0 1 {name=l125 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1740 170 0 1 {name=l126 sig_type=std_logic lab=ladder3}
C {devices/lab_pin.sym} 1680 220 0 0 {name=l127 sig_type=std_logic lab=bsd}
C {devices/lab_pin.sym} 1770 220 0 1 {name=l128 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1740 270 0 1 {name=l129 sig_type=std_logic lab=ladder2}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l130 sig_type=std_logic lab=bsd}
C {devices/lab_pin.sym} 1770 320 0 1 {name=l131 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1740 370 0 1 {name=l132 sig_type=std_logic lab=ladder1}
C {devices/lab_pin.sym} 1680 420 0 0 {name=l133 sig_type=std_logic lab=bsd}
C {devices/lab_pin.sym} 1770 420 0 1 {name=l134 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1740 470 0 1 {name=l135 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -100 0 0 {name=Rbs
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1900 -50 0 1 {name=l52 sig_type=std_logic lab=bsd}
C {devices/lab_pin.sym} 1900 -150 0 1 {name=l53 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 1860 -100 0 0 {name=l54 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 40 0 0 {name=Cbs model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -10 0 1 {name=l55 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 2080 90 0 1 {name=l56 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1300 520 0 0 {name=Mpp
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l57 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l58 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l59 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1350 520 0 1 {name=l60 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=Mpx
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
C {devices/lab_pin.sym} 320 470 0 1 {name=l61 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 260 520 0 0 {name=l62 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 320 570 0 1 {name=l63 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 350 520 0 1 {name=l64 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=Mpb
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
C {devices/lab_pin.sym} 620 470 0 1 {name=l65 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 560 520 0 0 {name=l66 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 570 0 1 {name=l67 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 650 520 0 1 {name=l68 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=Mpg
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
C {devices/lab_pin.sym} 920 470 0 1 {name=l69 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 860 520 0 0 {name=l70 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 920 570 0 1 {name=l71 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 950 520 0 1 {name=l72 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=Mps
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
C {devices/lab_pin.sym} 1620 470 0 1 {name=l73 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 1560 520 0 0 {name=l74 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l75 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1650 520 0 1 {name=l76 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_generic_po.sym} 420 200 0 0 {name=Rd1ra
W=2
L=20
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 170 0 1 {name=l90 sig_type=std_logic lab=s1ra}
C {devices/lab_pin.sym} 420 230 0 1 {name=l91 sig_type=std_logic lab=vssa}
T {Degeneration units, about 480 ohm (10 squares).
Each is 120 times the source winding's DC
resistance with its routes and M1's own source
resistance, and two serve M1r.
One unit for each device holds M9's resistor
at exactly twice M1r's at every corner. Series
strips did not, since the kit's resistor heads
and body move apart over the corners.} 440 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_generic_po.sym} 1420 120 0 0 {name=Rd9
W=2
L=20
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l92 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l93 sig_type=std_logic lab=vssa}

C {sky130_fd_pr/nfet_01v8.sym} 250 380 0 0 {name=M1rb
W=2.5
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
C {devices/lab_pin.sym} 270 330 0 1 {name=l100 sig_type=std_logic lab=d1r}
C {devices/lab_pin.sym} 210 380 0 0 {name=l101 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 270 430 0 1 {name=l102 sig_type=std_logic lab=s1rb}
C {devices/lab_pin.sym} 300 380 0 1 {name=l103 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_generic_po.sym} 420 300 0 0 {name=Rd1rb
W=2
L=20
model=res_generic_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 270 0 1 {name=l104 sig_type=std_logic lab=s1rb}
C {devices/lab_pin.sym} 420 330 0 1 {name=l105 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 200 0 0 {name=Rcas
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 150 0 1 {name=l106 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 960 250 0 1 {name=l107 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 920 200 0 0 {name=l108 sig_type=std_logic lab=vssa}
T {Rcas, about 18 kohm, keeps the cascode
decoupling in lna_stage off the loop
node x. In power-down vcas follows x
to ground through it.} 900 280 0 0 0.25 0.25 {}
