3 dB pad between noiseless 50 ohm terminations at 290 K
.include pad_3db.lib
.temp 16.85
Vemf emf 0 dc 0 ac 1
Rsource emf rfin 50 noisy=0
Xpad rfin out pad3db
Rload out 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 5 2.40e9 2.48e9
wrdata pad_ac.txt v(emf) v(rfin) v(out)
noise v(out) Vemf lin 5 2.40e9 2.48e9
setplot noise1
wrdata pad_noise.txt onoise_spectrum
.endc
.end
