* Matched 3 dB T pad for 50 ohm, voltage ratio 1/sqrt(2)
.subckt pad3db a b
Rseries1 a mid 8.578643763
Rshunt mid 0 141.4213562
Rseries2 mid b 8.578643763
.ends pad3db
