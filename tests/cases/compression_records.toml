# Synthetic single-tone staircases for tests/test_compression.py. Each step
# drives out = offset + a1 x + a2 x^2 + a3 x^3, with x the available voltage
# (half the EMF) and a3 set by the intercept; no iip3_dbm means a3 = 0.

[cubic_20db]
tone_hz = 1e9
step_s = 6e-9
window_s = 5e-9
points_per_period = 25
levels_dbm = [-40, -30, -26, -22, -20, -18, -16, -14]
gain_db = 20
iip3_dbm = -10

# The bench's own timing, uneven steps, a second-order term and an offset
[cubic_12db]
tone_hz = 2.44e9
step_s = 30e-9
window_s = 25e-9
points_per_period = 41
levels_dbm = [-35, -20, -13, -10, -8.5, -6, -3]
gain_db = 12
iip3_dbm = 2
a2 = 3.0
offset_v = 0.95

[linear]
tone_hz = 1e9
step_s = 6e-9
window_s = 5e-9
points_per_period = 25
levels_dbm = [-40, -30, -26, -22, -18, -14, -10]
gain_db = 19

# cubic_20db with its fourth and fifth steps swapped
[swapped]
tone_hz = 1e9
step_s = 6e-9
window_s = 5e-9
points_per_period = 25
levels_dbm = [-40, -30, -26, -20, -22, -18, -16, -14]
gain_db = 20
iip3_dbm = -10

# cubic_20db whose gain dips 5 % at each step and recovers with a 3 ns time constant
[unsettled]
tone_hz = 1e9
step_s = 6e-9
window_s = 5e-9
points_per_period = 25
levels_dbm = [-40, -30, -26, -22, -20, -18, -16, -14]
gain_db = 20
iip3_dbm = -10
recovery_s = 3e-9
recovery_depth = 0.05
