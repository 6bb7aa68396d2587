Input stability at low R, attempt 1: a damping branch on rfin
=============================================================

With the resistance estimates at their low-R values, the crossing of slow
transistors at -40 C with low R and C (ss_cold_rcl) reads a least Rollett K of
-7.7 at 8.3 GHz. The input is almost lossless there: |S11| reaches 1.003, and
the input impedance is -0.08 - j27.8 ohm. M1's source node is capacitive
above the secondary's self-resonance, so M1 shows a small negative resistance
at its gate. The sign-off's own corners, which run the high-R estimates, read
K of 2.1 or more; ss_cold with the low-R estimates reads 1.8, so it is the
low MIM capacitance of the crossing, with less gate-source capacitance,
together with low R that tips it.

A series RC from rfin to vssa adds conductance that grows with frequency.
These runs edited copies of the stability bench's run at ss_cold_rcl (from
``signoff sim build/crossings/lna_crossings_low.toml stability --corner
ss_cold_rcl``) and of the noise bench's run at ss_hot:

=============================================  ========  ==================
branch                                         K least   NF at ss_hot (dB)
=============================================  ========  ==================
none                                           -7.7      4.99
2 kohm, 6 fF (ideal)                           2.3       5.00
3 kohm, 5 fF (ideal)                           1.4       5.00
res_generic_po 0.33 x 20 um, 2 x 2 um MIM      2.9       5.02
=============================================  ========  ==================

The smallest MIM the kit draws is about 9.5 fF, and a shunt capacitance on
rfin costs about 1.4 mdB a femtofarad at ss_hot, so the branch that can be
drawn moves the noise figure over the specification's 5 dB. Not kept.
