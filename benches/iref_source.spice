* Reference current for the benches: a pfet mirror as in the receiver. Only the
* output device sits on vdda, so the supply figures count iref and nothing else.

.subckt iref_source iref vdda vref
Iset gate 0 45u
XMref gate gate vref vref sky130_fd_pr__pfet_01v8 L=1 W=100 nf=4
XMout iref gate vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=100 nf=4
.ends iref_source
