* A deck that runs but asks for a vector it does not have
Vin a 0 dc 0 ac 1
Rload a 0 1k

.control
set wr_singlescale
set wr_vecnames
ac dec 5 1k 1meg
wrdata loopgain_voltage.txt v(a) v(nosuch)
.endc
.end
