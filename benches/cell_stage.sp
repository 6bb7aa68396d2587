* Veetra input stage alone: transconductance and node capacitances at 2.44 GHz

.param vdd=1.8 vddd=1.8

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ven en 0 {vddd}

* One 2.5 um finger at 22.5 uA, so the 120 fingers of M1 copy about 2.7 mA
Iref vdda vcas 22.5u
XMref bias bias 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116
Rbias bias vg 100k

* vcas as the bias cell makes it: an LVT diode at M2's density over the
* bias finger, so d1 sits near M1's gate voltage
XMcas vcas vcas bias 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.223 nrs=0.223
Ccas_pin vcas 0 1p

* Signal onto vg. rfin follows vg, so Cc carries no current and stays out
* of the vg capacitance.
Vsig sig 0 dc 0 ac 1
Csig sig vg 1u
Erfin rfin 0 vg 0 1

* tank held at vdda, its current metered
Vtank vdda tank dc 0 ac 0

xdut rfin vg vcas tank 0 en vdda 0 lna_stage

.control
let w = 2 * pi * 2.44e9
ac lin 1 2.44e9 2.44e9
let gm_ms = 1e3 * abs(i(Vtank)) / abs(v(vg))
let vg_ff = 1e15 * imag(-i(Vsig) / v(vg)) / w
print gm_ms vg_ff

* Second run: the signal on tank alone
alter @Vsig[acmag] = 0
alter @Vtank[acmag] = 1
ac lin 1 2.44e9 2.44e9
let tank_ff = 1e15 * imag(i(Vtank) / (v(tank) - v(vdda))) / w
print tank_ff
.endc
.end
