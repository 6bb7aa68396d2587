* Veetra fast-charge switch alone: on-resistance from vb to vg through Rs

.param vdd=1.8 vddd=1.8

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* en and fc high through the sequencer's output buffers
Ven en_drive 0 {vddd}
Vfc fc_drive 0 {vddd}
xen_buffer en_drive 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xfc_buffer fc_drive 0 0 vddd vddd fc sky130_fd_sc_hd__buf_2

* vb at the bias level, vg stepped 5 mV either side of it
Vb vb 0 0.75
Vg vg 0 0.75
xdut vb vg fc en vdda 0 lna_fastcharge

.dc Vg 0.745 0.755 0.005
.meas dc i_low find i(Vg) at=0.745
.meas dc i_high find i(Vg) at=0.755
.meas dc r_on_kohm param='0.01 / (i_low - i_high) / 1e3'
.end
