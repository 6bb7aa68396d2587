* Veetra output buffer alone: follower gain into the mixer load and sink current

.param vdd=1.8 vddd=1.8

Vdda vdda 0 {vdd}
Vbuffer vdda vdda_buffer 0

* tank sits at vdda through the transformer primary in the amplifier
Vtank tank 0 dc {vdd} ac 1

* sink bias from one finger like M4r at half of iref, about 1.0 mA in M4 at tt
Ibias vdda vbs 22.5u
Xdiode vbs vbs 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
+ nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 mult=1

xdut tank out vbs vdda_buffer 0 lna_buffer
Cload out 0 200f

.control
op
let sink = i(Vbuffer) * 1e3
echo "sink_ma = $&sink"
ac dec 50 1e6 200e9
let gain = db(v(out) / v(tank))
meas ac gain_db find gain at=2.44e9
meas ac gain_low find gain at=1e6
let edge = gain_low - 3
meas ac bandwidth_hz when gain=edge fall=1
let bandwidth = bandwidth_hz / 1e9
echo "bandwidth_ghz = $&bandwidth"
.endc
.end
