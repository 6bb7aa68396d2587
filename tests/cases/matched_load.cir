50 ohm source into a 50 ohm load
Vemf emf 0 dc 0 ac 1
Rsource emf rfin 50
Vsense rfin out dc 0
Rload out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 56 0.5e9 6e9
wrdata matched_ac.txt v(emf) v(rfin) v(out)
.endc
.end
