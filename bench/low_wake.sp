NILDA low-gain mode: wake with LOWGAIN high, then a mode change each way
* -----------------------------------------------------------------------------
* low_wake.sp   wake-up with LOWGAIN high, LOWGAIN low, LOWGAIN high again
* -----------------------------------------------------------------------------
* One record a corner: the wake deck's sequencer and timing (bench/wake.sp)
* with LOWGAIN high from the start and a -20 dBm tone; LOWGAIN falls 445 ns
* after EN (the wake's two 100 ns tail windows end there) and rises 220 ns
* later, and the record ends 220 ns after that, so that each segment ends in
* two flat 100 ns windows. G1, G3, VG1 and VG3 are written for their DC levels
* across the changes. About twice the wake deck's length, so it runs outside
* CI (make lowgain-tran, signoff/nilda_lowgain.toml).

.include ../netlist/nilda.sp
.include board.inc
.include $ROOT/bench/nilda_seq.inc
.options method=gear reltol=1e-4
* KLU and xtrtol 3 as in bench/wake.sp (doc/failures.md, 42)
.options klu
.options xtrtol=3

* supplies
Vdd     vdd     0      {vdd}
Vddd    vddd    0      {vddd}
Xiref   vdd     iref   nilda_iref

* sequencer: 40 MHz clock, reset held through the operating point. The wake
* request at 20 ns meets the clock's edges at 30 and 55 ns in the two
* synchronising flops, so EN rises near 80 ns. The earlier 100 ns lead-in
* (EN near 155 ns) read the same gain, t_wake within 0.03 ns and the release
* step within 0.001 dB (doc/failures.md, 42).
Vclk    clk     0      pulse(0 {vddd} 5n 200p 200p 12.3n 25n)
Vrst    rstn    0      pwl(0 0 10n 0 10.2n {vddd})
Vwake   wake    0      pwl(0 0 20n 0 20.2n {vddd})
* LOWGAIN, from the radio's VDDD domain: high, low at 525 ns, high at 745 ns
Vlg     lg      0      pwl(0 {vddd} 525n {vddd} 525.2n 0 745n 0 745.2n {vddd})
Xseq    vddd 0 clk rstn wake en pre ready   nilda_seq_drv

* -20 dBm available from 50 ohm: 63.25 mV open-circuit amplitude, where the
* normal mode compresses by about 0.2 dB. The tone starts with the wake request.
Vs      vs      0      dc 0 sin(0 63.25m 2.45g 20n)
Rs      vs      rfin_b 50
Xlg     rfin_b  rfin   nilda_lg
RL      rfout   0      50

Xdut    vdd 0 rfin rfout iref en pre lg   nilda

.control
set num_threads=1
save v(vs) v(rfout) v(en) v(pre) v(lg) v(xdut.xcore.vg1) v(xdut.xcore.vg3) v(xdut.xcore.g1) v(xdut.xcore.g3)

* EN near 80 ns; the record ends 220 ns after LOWGAIN's second change
let t_end = 0.965u
tran 10p $&t_end 0 10p

* record for meas.low_wake_post
linearize v(en) v(pre) v(lg) v(vs) v(rfout) v(xdut.xcore.g1) v(xdut.xcore.g3) v(xdut.xcore.vg1) v(xdut.xcore.vg3)
wrdata wake.dat v(en) v(vs) v(rfout)
wrdata lowgain.dat v(lg)
wrdata gates.dat v(xdut.xcore.g1) v(xdut.xcore.g3) v(xdut.xcore.vg1) v(xdut.xcore.vg3)

* this run's CPU seconds (user and system) for the run-minute table
* (meas/cpu_table.py); $$ is ngspice's own process id
set run_pid = $$
echo "cpu_seconds = `ps h -o times -p $run_pid`"
.endc

.end
