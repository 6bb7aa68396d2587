* Veetra stability bench: two ports, 50 ohm at the input and beside the 200 fF load

.include ../spice/lna.spice
.include ../spice/lna_xfmr.spice
.include iref_source.spice
.include common.spice
.include pins.spice

Ven en_drive 0 {vddd}
Vfc fc_drive 0 0

* One EMF, steered to either port, so both runs write v(emf)
.param drive1=1 drive2=0
Vemf emf 0 dc 0 ac 1
Eport1 emf1 0 emf 0 {drive1}
Eport2 emf2 0 emf 0 {drive2}
Rport1 emf1 p1 50
Rport2 emf2 p2 50
xdut p1 p2 en fc iref vdda 0 lna
Cload p2 0 200f

.control
set wr_singlescale
set wr_vecnames
ac dec 100 0.1e9 10e9
wrdata port1.txt v(emf) v(p1) v(p2)
alterparam drive1=0
alterparam drive2=1
reset
ac dec 100 0.1e9 10e9
wrdata port2.txt v(emf) v(p1) v(p2)
.endc
.end
