* Veetra top level: transformer-feedback cascode LNA with bias, fast charge and output buffer

.include lna_xfmr.spice

.subckt lna rfin out en fc iref vdda vssa
xcore rfin out en fc iref vdda vdda vdda vssa lna_core
.ends lna

* The three blocks keep their own supply nets down to the pin, so a bench can
* meter each block's current.
.subckt lna_core rfin out en fc iref vdda_stage vdda_bias vdda_buffer vssa
xstage rfin vg vcas tank src en vdda_stage vssa lna_stage
xbias iref vb vg vbs vcas en vdda_bias vssa lna_bias
xfastcharge vb vg fc en vdda_bias vssa lna_fastcharge
xbuffer tank out vbs vdda_buffer vssa lna_buffer

* Inverting connection: the secondary's dot end (s1) is grounded, so the drain
* current induced in the source winding cancels the input capacitance.
xxfmr vdda_stage tank vssa src lna_xfmr

* Routes between the cells and to the transformer's terminals, estimated as
* wire loads until the top level is drawn: tank and src run about 100 um on
* met4 and met3 to the windings' terminals, vg from the bias and fast-charge
* cells to the stage, out from the buffer to the pin.
Cr_tank tank vssa 30f
Cr_src src vssa 20f
Cr_vg vg vssa 10f
Cr_out out vssa 10f
.ends lna_core
