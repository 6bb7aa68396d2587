* Veetra ac bench: gain, S11 and input resistance, 50 ohm source, 200 fF load

.include ../spice/lna.spice
.include ../spice/lna_xfmr.spice
.include iref_source.spice
.include common.spice
.include pins.spice

Ven en_drive 0 {vddd}
Vfc fc_drive 0 0

Vsource emf 0 dc 0 ac 1
Rsource emf rfin 50
xdut rfin out en fc iref vdda 0 lna
Cload out 0 200f

.control
set wr_singlescale
set wr_vecnames
ac lin 551 0.5e9 6e9
wrdata ac.txt v(emf) v(rfin) v(out)
.endc
.end
