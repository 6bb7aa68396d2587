* Veetra compression bench: 2.44 GHz tone stepped in level from the 50 ohm source, output record for P1dB

.include ../spice/lna.spice
.include ../spice/lna_xfmr.spice
.include iref_source.spice
.include common.spice
.include pins.spice

Ven en_drive 0 {vddd}
Vfc fc_drive 0 0

* EMF amplitude for an available power of p dBm from 50 ohm
.func emf(p) {sqrt(8 * 50 * pwr(10, (p - 30) / 10))}

* Staircase of levels, 30 ns a step. Each new level ramps in over 0.5 ns and
* settles for 4.5 ns, and the step's last 25 ns (61 periods) are measured. The
* first level is the small-signal reference.
Venvelope envelope 0 pwl(
+ 0n {emf(-40)} 30n {emf(-40)}
+ 30.5n {emf(-26)} 60n {emf(-26)}
+ 60.5n {emf(-24)} 90n {emf(-24)}
+ 90.5n {emf(-22)} 120n {emf(-22)}
+ 120.5n {emf(-20)} 150n {emf(-20)}
+ 150.5n {emf(-18)} 180n {emf(-18)}
+ 180.5n {emf(-16)} 210n {emf(-16)}
+ 210.5n {emf(-14)} 240n {emf(-14)}
+ 240.5n {emf(-12)} 270n {emf(-12)})
Bsource emf 0 v = v(envelope) * sin(2 * pi * 2.44e9 * time)
Rsource emf rfin 50
xdut rfin out en fc iref vdda 0 lna
Cload out 0 200f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(emf) v(out)
* The maximum step equals the print step. At tt, 10 ps reads P1dB 0.09 dB
* below a 5 ps step in half the time, and 20 ps reads it 0.3 dB below.
tran 10p 270n 0 10p
wrdata compression.txt v(emf) v(out)
.endc
.end
