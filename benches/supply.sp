* Veetra supply bench: power-down, active, power-down again

.include ../spice/lna.spice
.include ../spice/lna_xfmr.spice
.include iref_source.spice
.include common.spice
.include pins.spice

* The second power-down follows activity, where a floating gate would show
Ven en_drive 0 pwl(0 0 2u 0 2.001u {vddd} 6u {vddd} 6.001u 0)
Vfc fc_drive 0 0

* Each block's supply is metered on its own
Vstage vdda vdda_stage 0
Vbias vdda vdda_bias 0
Vbuffer vdda vdda_buffer 0

Rsource rfin 0 50
xdut rfin out en fc iref vdda_stage vdda_bias vdda_buffer 0 lna_core
Cload out 0 200f

.save i(Vdda) i(Vstage) i(Vbias) i(Vbuffer) v(vdda) v(iref) v(xdut.xbias.x) v(out)
.tran 2n 10u

.meas tran ipd_first avg i(Vdda) from=1.5u to=2u
.meas tran ipd_second avg i(Vdda) from=9.5u to=10u
.meas tran idd avg i(Vdda) from=5u to=6u
.meas tran stage avg i(Vstage) from=5u to=6u
.meas tran buffer avg i(Vbuffer) from=5u to=6u

* out in power-down: M3's gate is the tank, which the primary holds at vdda,
* so out rises toward vdda less a threshold with nothing to pull it down
.meas tran out_pd_v avg v(out) from=9.5u to=10u

* Room left for the reference source, and for it and the iref switch together
.meas tran source_headroom_v avg par('v(vdda)-v(iref)') from=5u to=6u
.meas tran iref_headroom_v avg par('v(vdda)-v(xdut.xbias.x)') from=5u to=6u

.meas tran idd_ma param='-idd*1e3'
.meas tran ipd_ua param='-min(ipd_first, ipd_second)*1e6'
.meas tran stage_ma param='stage*1e3'
.meas tran buffer_ma param='buffer*1e3'
.meas tran bias_ma param='-idd*1e3 - stage*1e3 - buffer*1e3'
.end
