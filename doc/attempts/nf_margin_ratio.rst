Noise margin, attempt 2: a smaller turns ratio
==============================================

A smaller secondary has less winding noise and degenerates M1 less, so the
stage has more gain ahead of the buffer.

On the schematic, a ratio of 0.55 with k 0.27 and Ct of 9.4 um read 4.34 dB
at ss_hot against 4.43 dB (``signoff sim signoff/lna.toml noise --corner
ss_hot --schematic`` in a scratch copy). The stage then drew 2.89 mA at
ff_hot, because the replica's degeneration resistor copies the 0.579 winding's
resistance and M1 was degenerated less than the bias assumes. With the drawn
stage the 6 ohm gate resistor that holds Rollett K above 1 adds about 0.2 dB
at ss_hot, more than this attempt gained, so it was not kept.
