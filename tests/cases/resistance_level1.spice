* Three level-1 fingers on gate net g, for an operating point with a source estimate
.subckt pair d g s vss
M0 d g s vss nfet w=5u l=1u
M1 s g d vss nfet w=5u l=1u
M2 d g s vss nfet w=5u l=1u
.ends pair
