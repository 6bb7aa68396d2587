3 dB pad, port 1 driven through 50 ohm
.include pad_3db.lib
Vemf emf 0 dc 0 ac 1
Rport1 emf p1 50
Xpad p1 p2 pad3db
Rport2 p2 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 0.1e9 10e9
wrdata pad_port1.txt v(emf) v(p1) v(p2)
.endc
.end
