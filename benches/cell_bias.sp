* Veetra bias cell alone: headroom left for the reference source at 45 uA

.param vdd=1.8 vddd=1.8

Vdda vdda 0 {vdd}
Ven en 0 {vddd}

* Ideal reference into iref, metered by Vsense
Iref vdda iref_source 45u
Vsense iref_source iref 0

* Gate lines and vcas loaded as in the amplifier
xdut iref vb vg vbs vcas en vdda 0 lna_bias
Cvg vg 0 7p
Cvbs vbs 0 0.6p
Cvcas vcas 0 2p

.save v(vdda) v(iref) v(vb) v(vg) v(vbs) v(vcas) v(xdut.x) i(Vsense)
.tran 10n 5u

.meas tran source_headroom_v avg par('v(vdda)-v(iref)') from=4u to=5u
.meas tran vb_v avg v(vb) from=4u to=5u
.meas tran x_v avg v(xdut.x) from=4u to=5u
.meas tran vcas_v avg v(vcas) from=4u to=5u
.meas tran vg_v avg v(vg) from=4u to=5u
.meas tran vbs_v avg v(vbs) from=4u to=5u
.meas tran replica_ua avg par('i(Vsense)*1e6') from=4u to=5u
.end
