* Veetra two-tone bench: 2.44 and 2.45 GHz from the 50 ohm source, output record for IIP3

.include ../spice/lna.spice
.include ../spice/lna_xfmr.spice
.include iref_source.spice
.include common.spice
.include pins.spice

* Available power of each tone from 50 ohm, in dBm
.param pin_dbm=-36

Ven en_drive 0 {vddd}
Vfc fc_drive 0 0

Vlower emf upper_tone dc 0 sin(0 {sqrt(8 * 50 * pwr(10, (pin_dbm - 30) / 10))} 2.44g)
Vupper upper_tone 0 dc 0 sin(0 {sqrt(8 * 50 * pwr(10, (pin_dbm - 30) / 10))} 2.45g)
Rsource emf rfin 50
xdut rfin out en fc iref vdda 0 lna
Cload out 0 200f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(emf) v(out)
* At the default reltol of 1e-3 the solver's own error sits only 24 dB under IM3
* at -41 dBm; at 1e-5 it sits 65 dB under
option reltol=1e-5 vntol=1e-9
* The maximum step equals the print step, so the record holds the solver's own
* points on a uniform grid. At -41 dBm, 5 ps reads IIP3 0.02 dB from 2.5 ps and
* 10 ps reads it 0.09 dB off.
* 200 ns to settle, then 200 ns (two beat periods) for the spectrum. At ss_cold
* and -26 dBm, ending the window at 400 rather than 700 ns moves IIP3 by under
* 0.001 dB and leaves the floor 73 dB under IM3.
tran 5p 400n 190n 5p
wrdata two_tone.txt v(emf) v(out)
.endc
.end
