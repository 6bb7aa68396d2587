Stage transconductance, attempt 1: more fingers on M1
=====================================================

The stage row asks for 41 mS from vg to the tank at 2.44 GHz. At ff_hot the
cell bench reads 35.6 mS, with M1 at 2.82 mA and 40.6 mS of its own (14.4 mS
a milliampere at 85 C). The cascode passes 88 % of it at 2.44 GHz, because M1's
output conductance (2.4 mS) and the junctions at d1 take the rest.

Wider M1 at the same current moves it further towards weak inversion. With
the stage's extracted netlist given 60 more fingers (300) and the bench's
reference finger set to 9 uA, so that M1 still draws 2.7 mA, the row read
36.0 mS at ff_hot, and with 120 more (360) 36.2 mS. The gain in M1's own
transconductance is lost at d1, whose junctions grow with the fingers. In
the amplifier, 300 fingers raised the noise figure at ss_hot from 4.99 to
5.30 dB, since M2's share rose with the capacitance at d1, and no Cex size
between 5 and 11 um brought it back under 5 dB. Not kept.
