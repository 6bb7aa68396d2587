* Veetra noise bench with the windings' metal tc: noise figure at 2.44 GHz from .noise, source at 290 K

.include ../spice/lna.spice
.include ../spice/lna_xfmr_tc.spice
.include iref_source.spice
.include common.spice
.include pins.spice

Ven en_drive 0 {vddd}
Vfc fc_drive 0 0

* The source resistor is noiseless here: its noise is added at 290 K in the
* measurement, whatever the corner's temperature.
Vsource emf 0 dc 0 ac 1
Rsource emf rfin 50 noisy=0
xdut rfin out en fc iref vdda 0 lna
Cload out 0 200f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 2.44e9 2.44e9
wrdata noise_ac.txt v(emf) v(out)
noise v(out) Vsource lin 1 2.44e9 2.44e9 1
setplot noise1
wrdata noise_devices.txt all
wrdata noise.txt onoise_spectrum
.endc
.end
