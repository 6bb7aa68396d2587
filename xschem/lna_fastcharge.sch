v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Veetra LNA fast charge switch} -480 -380 0 0 0.5 0.5 {}
T {fc and en NAND on vdda. The switch
closes only while the amplifier is on.} 20 320 0 0 0.25 0.25 {}
T {fcb inverter} 520 140 0 0 0.25 0.25 {}
T {Transmission gate across Rf. vb sits mid-rail,
so at ss_cold standard-threshold halves are both
nearly off (11.5 kohm). LVT halves, 4 um and
8 um, keep it under 5 kohm there. The charge
they inject into the 7 pF gate node is
estimated by hand near 0.3 mV.} 860 140 0 0 0.25 0.25 {}
T {About 2.8 kohm in series. With the gate node it
puts a zero near 8 MHz in the replica loop, which
a wide switch alone would lose (41 deg at ff_cold).} 1320 -60 0 0 0.25 0.25 {}
N -60 -130 -60 -110 {lab=fcb}
N -120 -160 -100 -160 {lab=fc}
N -60 -210 -60 -190 {lab=vdda}
N -60 -160 -30 -160 {lab=vdda}
N 240 -130 240 -110 {lab=fcb}
N 180 -160 200 -160 {lab=en}
N 240 -210 240 -190 {lab=vdda}
N 240 -160 270 -160 {lab=vdda}
N 90 10 90 30 {lab=fcb}
N 30 60 50 60 {lab=fc}
N 90 90 90 110 {lab=na}
N 90 60 120 60 {lab=vssa}
N 90 190 90 210 {lab=na}
N 30 240 50 240 {lab=en}
N 90 270 90 290 {lab=vssa}
N 90 240 120 240 {lab=vssa}
N 580 -130 580 -110 {lab=fci}
N 520 -160 540 -160 {lab=fcb}
N 580 -210 580 -190 {lab=vdda}
N 580 -160 610 -160 {lab=vdda}
N 580 10 580 30 {lab=fci}
N 520 60 540 60 {lab=fcb}
N 580 90 580 110 {lab=vssa}
N 580 60 610 60 {lab=vssa}
N 920 -130 920 -110 {lab=vbr}
N 860 -160 880 -160 {lab=fcb}
N 920 -210 920 -190 {lab=vg}
N 920 -160 950 -160 {lab=vdda}
N 920 10 920 30 {lab=vbr}
N 860 60 880 60 {lab=fci}
N 920 90 920 110 {lab=vg}
N 920 60 950 60 {lab=vssa}
N 1160 -90 1160 -70 {lab=vb}
N 1160 -10 1160 10 {lab=vbr}
N 1120 -40 1140 -40 {lab=vssa}
C {devices/iopin.sym} -440 -160 0 0 {name=p1 lab=vb sim_pinnumber=1}
C {devices/iopin.sym} -440 -120 0 0 {name=p2 lab=vg sim_pinnumber=2}
C {devices/ipin.sym} -420 -80 0 0 {name=p3 lab=fc sim_pinnumber=3}
C {devices/ipin.sym} -420 -40 0 0 {name=p4 lab=en sim_pinnumber=4}
C {devices/iopin.sym} -440 0 0 0 {name=p5 lab=vdda sim_pinnumber=5}
C {devices/iopin.sym} -440 40 0 0 {name=p6 lab=vssa sim_pinnumber=6}
C {sky130_fd_pr/pfet_01v8.sym} -80 -160 0 0 {name=Ma1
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
C {devices/lab_pin.sym} -60 -110 0 1 {name=l1 sig_type=std_logic lab=fcb}
C {devices/lab_pin.sym} -120 -160 0 0 {name=l2 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} -60 -210 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -30 -160 0 1 {name=l4 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 220 -160 0 0 {name=Ma2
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
C {devices/lab_pin.sym} 240 -110 0 1 {name=l5 sig_type=std_logic lab=fcb}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 240 -210 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 270 -160 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 70 60 0 0 {name=Ma3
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
C {devices/lab_pin.sym} 90 10 0 1 {name=l9 sig_type=std_logic lab=fcb}
C {devices/lab_pin.sym} 30 60 0 0 {name=l10 sig_type=std_logic lab=fc}
C {devices/lab_pin.sym} 90 110 0 1 {name=l11 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 120 60 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 70 240 0 0 {name=Ma4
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
C {devices/lab_pin.sym} 90 190 0 1 {name=l13 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 30 240 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 90 290 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 120 240 0 1 {name=l16 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 560 -160 0 0 {name=Mb1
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
C {devices/lab_pin.sym} 580 -110 0 1 {name=l17 sig_type=std_logic lab=fci}
C {devices/lab_pin.sym} 520 -160 0 0 {name=l18 sig_type=std_logic lab=fcb}
C {devices/lab_pin.sym} 580 -210 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 610 -160 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 560 60 0 0 {name=Mb2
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
C {devices/lab_pin.sym} 580 10 0 1 {name=l21 sig_type=std_logic lab=fci}
C {devices/lab_pin.sym} 520 60 0 0 {name=l22 sig_type=std_logic lab=fcb}
C {devices/lab_pin.sym} 580 110 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 610 60 0 1 {name=l24 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -160 0 0 {name=Msp
W=8
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 -110 0 1 {name=l25 sig_type=std_logic lab=vbr}
C {devices/lab_pin.sym} 860 -160 0 0 {name=l26 sig_type=std_logic lab=fcb}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l27 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 950 -160 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 60 0 0 {name=Msn
W=4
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
C {devices/lab_pin.sym} 920 10 0 1 {name=l29 sig_type=std_logic lab=vbr}
C {devices/lab_pin.sym} 860 60 0 0 {name=l30 sig_type=std_logic lab=fci}
C {devices/lab_pin.sym} 920 110 0 1 {name=l31 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 950 60 0 1 {name=l32 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 -40 0 0 {name=Rs
L=2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 -90 0 1 {name=l40 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1160 10 0 1 {name=l41 sig_type=std_logic lab=vbr}
C {devices/lab_pin.sym} 1120 -40 0 0 {name=l42 sig_type=std_logic lab=vssa}
