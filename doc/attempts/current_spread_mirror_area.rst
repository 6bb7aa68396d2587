Block currents under mismatch, attempt 1: the buffer chain's mirrors by area
============================================================================

The buffer's current spread by 12.4 % and the stage's by 7.1 % (sigma over
mean, 20 seeds at tt, ``signoff sim signoff/lna.toml supply --corner tt
--samples 20``) once M1 was re-sized to 120 fingers and its replica to two.
The seeds were split by device, each group's mismatch alone on the
amplifier's netlists before the re-size:

==================  ===========  ============
group               stage        buffer
==================  ===========  ============
all                 4.73 %       11.36 %
M9                  0            9.03 %
M1r (M1ra, M1rb)    5.05 %       4.99 %
reference source    1.47 %       1.45 %
M4r                 0            1.72 %
M9c, M7, M8         0            0.94, 0.91, 0.72 %
M2r, M1             0.73, 0.69   0.72, 0
==================  ===========  ============

Everything the buffer chain holds apart from M9 was sized by area with
Pelgrom's law: M7 and M8 as four 6 x 3 um LVT fingers each (W/L kept at 8 for
p's headroom at ss_cold), and M4r as a stack of five stages of six of M4's own
1.3 x 1 um fingers, which takes its share from 1.8 to 0.34 %. With the same 20
seeds the buffer now reads 9.5 % at tt and 8.6 % at ff_hot, the stage 6.8 and
6.1 %; the spreads that Pelgrom's law gives for these sizes fall only from
12.9 to 12.1 % for the buffer, so most of the seeds' improvement is their
draw. Kept, and not enough: M9 (9.4 %) and the replica (5.9 %) remain.
