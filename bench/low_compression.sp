NILDA low-gain mode: single-tone compression at 2.45 GHz
* -----------------------------------------------------------------------------
* low_compression.sp   stepped-amplitude single tone with LOWGAIN high
* -----------------------------------------------------------------------------

.options method=gear
* KLU, as the normal mode's deck (bench/compression.sp): 3.2 CPU-minutes
* against 5.9 without it on the RC-extracted core at tt, same figures
.options klu

* supplies: LOWGAIN high, from the radio's VDDD domain
Vdd     vdd   0     {vdd}
Vlg     lg    0     {vddd}

* amplifier on its board, enabled, no precharge, low-gain mode
* dut begin
.include ../netlist/nilda.sp
.include board.inc
Xiref   vdd   iref  nilda_iref
Xlg     in    rfin  nilda_lg
Xdut    vdd   0     rfin  out  iref  vdd  0  lg  nilda
* dut end

* levels
* Open-circuit amplitudes for -20 -14 -10 -6 -2 dBm available
* from 50 ohm, each held 30 ns with a 0.2 ns step between them. The mode's
* P1dB lies between -9 and -3 dBm, so the levels run past it; the first two
* set the small-signal gain that the compression is read against. A level
* must outlast the gate biases' settling: the tone's rectification moves G3's
* mean, which returns through Rb3 with a tau near 11 ns. With 10 ns levels P1dB
* read 1.9 dB low at ss_cold (-10.1 against -8.0 dBm with 60 ns levels), with
* 30 ns levels within 0.3 dB of it (schematic, doc/failures.md 47). The 10 ps
* step, as the wake deck's, reads the gain 0.05 dB below a 5 ps step. Five
* levels, for CI's time: seven took 9 to 17 CPU-minutes a corner.
Bsrc    vs    0     V = pwl(time,
+   0,       63.25m,  30n,    63.25m,
+   30.2n,   126.2m,  60n,    126.2m,
+   60.2n,   200m,  90n,    200m,
+   90.2n,   317m,  120n,    317m,
+   120.2n,  502.4m,  150n,    502.4m)
+   * sin(2 * pi * 2.45g * time)
Rs      vs    in    50
RL      out   0     50

.control
set num_threads=1
tran 10p 150n 0 10p
linearize v(vs) v(out)
wrdata compression.dat v(vs) v(out)

* this run's CPU seconds (user and system) for CI's run-minute table
* (meas/cpu_table.py); $$ is ngspice's own process id
set run_pid = $$
echo "cpu_seconds = `ps h -o times -p $run_pid`"
.endc

.end
