Noise margin, attempt 1: more reference current
===============================================

M1's noise falls as its transconductance rises, and the replica bias now holds
the stage current within a few percent over the corners, so the reference can
be raised until the stage meets its 2.8 mA budget at ff_hot.

On the netlists with the resistance estimates and M1 still in 5 um fingers,
41 uA read 5.65 dB at ss_hot with the stage at 2.37 mA, and 47 uA read
5.34 dB with the stage at 2.71 mA (``signoff sim`` of the noise bench and an
operating-point deck in scratch copies of ``signoff/lna.toml``). 47 uA would
put the stage at about 2.95 mA at ff_hot, over its budget. The design keeps
45 uA, which holds ff_hot at 2.75 mA; with the other changes of this cut the
noise figure at ss_hot is 4.98 dB, short of the 4.5 dB margin.
