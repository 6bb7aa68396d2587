* Veetra wake bench: wake edge to output within 1 dB of its last 100 ns, sequencer co-simulated

.include ../spice/lna.spice
.include ../spice/lna_xfmr.spice
.include iref_source.spice
.include common.spice
.include seq_cosim.spice

* 32 MHz clock, power-on reset and the wake request, each through its driver's resistance
* Wake rises two clock edges after reset is released, about 18 ns ahead of the
* next edge as it was when it rose at 300 ns. Moving any of these edges can stop
* ngspice with a timestep too small (a wake at 81.25 ns did), so run every
* corner after a change.
Vclock clock_source 0 pulse(0 {vddd} 5n 1n 1n 14.625n 31.25n)
Rclock clock_source clk 100
Vreset reset_source 0 pwl(0 0 50n 0 51n {vddd})
Rreset reset_source rst_n 1k
Vwake wake_source 0 pwl(0 0 81n 0 82n {vddd})
Rwake wake_source wake 1k

* count strap = 0, the least allowed count, so this is the shortest fast charge
* any strap gives (the sequencer's floor of 8 cycles, 250 ns)
Rcount0 count0 0 10k
Rcount1 count1 0 10k
Rcount2 count2 0 10k
Rcount3 count3 0 10k

xsequencer clk rst_n wake count0 count1 count2 count3 en fc vddd 0 lna_seq_cosim

* -40 dBm available at 2.44 GHz from 50 ohm
Vsource emf 0 dc 0 sin(0 6.3246m 2.44g)
Rsource emf rfin 50
xdut rfin out en fc iref vdda 0 lna
Cload out 0 200f

.control
* XSPICE devices set trtol to 1; the default keeps the RF steps accurate enough and the run short
set xtrtol=7
set wr_singlescale
set wr_vecnames
* 20 ps steps, since 25 ps reads 0.1 dB more gain. The run ends 1.82 us after
* the wake edge, which covers a wake-up of 1.5 us and the 100 ns final window.
* out is still rising then, by about 0.02 dB per 100 ns at ss_cold, so a
* shorter run reads an earlier wake-up there and a settled final a later one
* (0.63 us at ss_cold in a 6 us run of this deck).
tran 20p 1.9u 0 20p
wrdata wake.txt v(wake) v(en) v(out)
.endc
.end
