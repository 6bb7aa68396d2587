* Supplies and reference shared by the benches

.param vdd=1.8 vddd=1.8

Vdda vdda 0 {vdd}
Vref vref 0 {vdd}
Vddd vddd 0 {vddd}
xiref iref vdda vref iref_source
