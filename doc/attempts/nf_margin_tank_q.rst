Noise margin, attempt 1: a higher tank Q
========================================

Rq and the windings carry about a quarter of the added noise at ss_hot, so a
longer Rq (less noise current, more tank impedance) with k lowered to keep
k·QL in range should lower the noise figure.

On the schematic, Rq of L 10 with k 0.219, Ct of 10.1 um and Cex of 13 um
read 4.26 dB at ss_hot against 4.43 dB, with ``signoff sim signoff/lna.toml
noise --corner ss_hot --schematic`` in a scratch copy. With the drawn stage,
the same direction (Rq of L 9.5 and Ct of 8.3 um, k 0.25) read 4.45 dB at
ss_hot, but Rollett K fell to 0.98 at ss_cold near 2.6 GHz and S11 at ss_cold
to -8.3 dB, both on the extracted netlist of a scratch copy. The higher tank Q
narrows the match and brings the in-band K below 1, so the attempt was not
kept.
