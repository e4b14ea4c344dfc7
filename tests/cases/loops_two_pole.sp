* -----------------------------------------------------------------------------
* loops_two_pole.sp   two known two-pole loops on the loops bench's nets
* -----------------------------------------------------------------------------
* Each loop: an inverting gm stage (first pole) and a non-inverting one
* into X (second pole). The gate side's 20 kohm and its capacitance load X
* once the probe closes the loop, so the second pole and A0 count them.
* The second stage's gm follows PRE (zero at the operating point, so only
* its scale enters the AC run): with PRE high loop 1 falls to 0.3 of its
* gain and loop 3 rises to 4 times its gain.

* loop 1: A0 = 100 x 10 = 1000, poles 10 kHz and 10 MHz; PRE high A0 = 300
G1a     n1    0     fg1   0     1m
R1a     n1    0     100k
C1a     n1    0     159.155p
B1b     0     x1    I = 1m * v(n1) * (1 - 0.7 * v(pre) / v(vdd))
R1x     x1    0     20k
C1x     x1    0     1p
R1g     fg1   0     20k
C1g     fg1   0     0.59155p

* loop 3: A0 = 10 x 10 = 100, poles 100 kHz and 20 MHz; PRE high A0 = 400
G3a     n3    0     fg3   0     1m
R3a     n3    0     10k
C3a     n3    0     159.155p
B3b     0     x3    I = 1m * v(n3) * (1 + 3 * v(pre) / v(vdd))
R3x     x3    0     20k
C3x     x3    0     0.5p
R3g     fg3   0     20k
C3g     fg3   0     0.29577p
