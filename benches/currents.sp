* Veetra block currents at the operating point, 45 uA into iref

.include ../spice/lna.spice
.include ../spice/lna_xfmr.spice

Vdda vdda 0 {vdd}
Ven en 0 {vddd}
Vfc fc 0 0

* Each block's supply metered on its own, the reference ideal
Vstage vdda vdda_stage 0
Vbias vdda vdda_bias 0
Vbuffer vdda vdda_buffer 0
Iref vdda iref 45u

Rsource rfin 0 50
xdut rfin out en fc iref vdda_stage vdda_bias vdda_buffer 0 lna_core
Cload out 0 200f

.control
set num_threads=1
op
let stage_ma = i(Vstage) * 1e3
let buffer_ma = i(Vbuffer) * 1e3
let bias_ma = (i(Vbias) + 45e-6) * 1e3
let d1_above_d1r_mv = (v(xdut.xstage.d1) - v(xdut.xbias.d1r)) * 1e3
print stage_ma buffer_ma bias_ma d1_above_d1r_mv
.endc
.end
