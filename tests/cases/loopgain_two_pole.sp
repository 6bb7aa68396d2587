* Known loop for the double-injection bench: integrator and a loading pole
*
* Gint and C1 integrate the gate voltage (R1 only fixes the operating point),
* Eout and Ro drive x, and Cin loads x_loop, so with Z1 = Ro and Z2 = 1/(s Cin)
* T(s) = gm R1 / ((1 + s R1 C1) (1 + s Ro Cin)).
* Both corners sit at 10 MHz (gm/C1 and 1/(Ro Cin)): fu = 7.86 MHz and PM = 51.8 deg.

.param gm=1m r1=1g c1=15.9155p ro=1k cin=15.9155p

Gint n1 0 x_loop 0 {gm}
R1 n1 0 {r1}
C1 n1 0 {c1}
Eout drive 0 n1 0 1
Ro drive x {ro}
Cin x_loop 0 {cin}

Vbrk x_loop x dc 0 ac 1
Ibrk 0 x dc 0 ac 0

.save v(x_loop) v(x) i(vbrk)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1k 10g
wrdata loopgain_voltage.txt v(x_loop) v(x)
alter @vbrk[acmag] = 0
alter @ibrk[acmag] = 1
ac dec 20 1k 10g
wrdata loopgain_current.txt i(vbrk)
.endc
.end
