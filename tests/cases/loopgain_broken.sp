* A deck that ngspice must refuse: the subcircuit is never defined
Vin a 0 dc 1
Xmissing a 0 nosuchcell
.op
.end
