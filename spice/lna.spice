* Veetra top level: transformer-feedback cascode LNA with bias, fast charge and output buffer

.subckt lna rfin out en fc iref vdda vssa
xcore rfin out en fc iref vdda vdda vdda vssa lna_core
.ends lna

* The three blocks keep their own supply nets down to the pin, so a bench can
* meter each block's current.
.subckt lna_core rfin out en fc iref vdda_stage vdda_bias vdda_buffer vssa
xstage rfin_stage vg vcas tank src en vdda_stage vssa lna_stage
xbias iref vb vg vbs vcas en vdda_bias vssa lna_bias
xfastcharge vb vg fc en vdda_bias vssa lna_fastcharge
xbuffer tank out vbs vdda_buffer vssa lna_buffer

* Inverting connection: the secondary's dot end (s1) is grounded, so the drain
* current induced in the source winding cancels the input capacitance.
xxfmr pri_supply tank_winding sec_return src_winding lna_xfmr

* Routes between the cells and to the transformer's terminals, estimated
* until the top level is drawn. The four winding ends run about 100 um on
* metal5, 20 um wide, to the stage's pads: 5 squares, 0.14 ohm at typical,
* written with the kit's metal5 sheet parameter so that it follows the res
* corner. rfin runs the same way from the pin to the stage's tab, vg from the
* bias and fast-charge cells to the stage, out from the buffer to the pin.
Rr_rfin rfin rfin_stage {5*rm5} tc1=3.5e-3
Rr_tank tank tank_winding {5*rm5} tc1=3.5e-3
Rr_src src src_winding {5*rm5} tc1=3.5e-3
Rr_return sec_return vssa {5*rm5} tc1=3.5e-3
Rr_supply pri_supply vdda_stage {5*rm5} tc1=3.5e-3
Cr_tank tank vssa 30f
Cr_src src vssa 20f
Cr_rfin rfin_stage vssa 20f
Cr_vg vg vssa 10f
Cr_out out vssa 10f
.ends lna_core
