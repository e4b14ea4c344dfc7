NILDA single-tone compression at 2.45 GHz
* -----------------------------------------------------------------------------
* compression.sp   stepped-amplitude single tone, eight levels of 10 ns
* -----------------------------------------------------------------------------

.options method=gear
* KLU: the model bench, which runs this deck on the RC-extracted core, took
* 3.2 minutes at tt against 5.9 without it, with the same figures
.options klu

* supply
Vdd     vdd   0     {vdd}

* amplifier on its board, enabled, no precharge
* dut begin
.include ../netlist/nilda.sp
.include board.inc
Xiref   vdd   iref  nilda_iref
Xlg     in    rfin  nilda_lg
Xdut    vdd   0     rfin  out  iref  vdd  0  0  nilda
* dut end

* levels
* Open-circuit amplitudes for -40 -34 -28 -24 -21 -18 -15 -12 dBm available
* from 50 ohm, each held 10 ns with a 0.2 ns step between them.
Bsrc    vs    0     V = pwl(time,
+   0,       6.325m,  10n,    6.325m,
+   10.2n,   12.62m,  20n,    12.62m,
+   20.2n,   25.18m,  30n,    25.18m,
+   30.2n,   39.91m,  40n,    39.91m,
+   40.2n,   56.37m,  50n,    56.37m,
+   50.2n,   79.62m,  60n,    79.62m,
+   60.2n,   112.5m,  70n,    112.5m,
+   70.2n,   158.9m,  80n,    158.9m)
+   * sin(2 * pi * 2.45g * time)
Rs      vs    in    50
RL      out   0     50

.control
set num_threads=1
tran 5p 80n 0 5p
linearize v(vs) v(out)
wrdata compression.dat v(vs) v(out)
.endc

.end
