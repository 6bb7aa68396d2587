Stage transconductance, attempt 2: M1 at the stage budget
=========================================================

The stage draws 2.75 mA at ff_hot against its budget of 2.8 mA. The cell
bench's reference finger at 11.67 uA, which puts M1 at the budget, read
36.6 mS at ff_hot against 35.6 mS. Under mismatch the stage already exceeds
2.8 mA in 5 of 20 seeds at ff_hot, so the nominal cannot move up. Not kept.

With all three attempts together (300 fingers at the budget current, with the
cascode gate 0.1 V higher) the row read 38.2 mS at ff_hot, still 2.8 mS short.
For 41 mS at the tank, M1 would need about 46.6 mS of its own at 2.8 mA,
16.6 mS a milliampere at 85 C, which no width of M1 gives at L = 0.15 um.
