v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Veetra LNA output buffer} -480 -340 0 0 0.5 0.5 {}
T {Follower into the 200 fF mixer input.
Each gate is fed at one end, so 2.5 um
fingers keep the gate resistance, which
the noise figure sees, near 9 ohm (25 ohm
with 5 um fingers). gm about 16.5 mS at
1.0 mA gives about 8 GHz of bandwidth
into that load.} 160 -120 0 0 0.25 0.25 {}
T {Current sink, 46 fingers of 1.3 um at
L 1, the unit of M4r's stack: about
1.0 mA at tt and 1.06 mA at ff_hot,
inside the 1.1 mA budget. The follower
sets the intercept, which rises with
this current. Its area is small enough
that its drain adds little to out.
Match: A_VT 3.356 mV um for nfet_01v8,
times the model's geometry factor 1.27
at 1.3 x 1 um, gives 3.74 mV a finger
and 0.55 mV for the 46; at gm/I =
4.9 /V, 0.27 % of the buffer current.} 160 140 0 0 0.25 0.25 {}
N 20 -150 20 -130 {lab=vdda}
N -40 -100 -20 -100 {lab=tank}
N 20 -70 20 -50 {lab=out}
N 20 -100 50 -100 {lab=vssa}
N 20 110 20 130 {lab=out}
N -40 160 -20 160 {lab=vbs}
N 20 190 20 210 {lab=vssa}
N 20 160 50 160 {lab=vssa}
C {devices/ipin.sym} -420 -120 0 0 {name=p1 lab=tank sim_pinnumber=1}
C {devices/opin.sym} -440 -80 0 0 {name=p2 lab=out sim_pinnumber=2}
C {devices/ipin.sym} -420 -40 0 0 {name=p3 lab=vbs sim_pinnumber=3}
C {devices/iopin.sym} -440 0 0 0 {name=p4 lab=vdda sim_pinnumber=4}
C {devices/iopin.sym} -440 40 0 0 {name=p5 lab=vssa sim_pinnumber=5}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M3
W=160
L=0.15
nf=64
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l2 sig_type=std_logic lab=tank}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 50 -100 0 1 {name=l4 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M4
W=59.8
L=1
nf=46
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -40 160 0 0 {name=l6 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 20 210 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 50 160 0 1 {name=l8 sig_type=std_logic lab=vssa}
