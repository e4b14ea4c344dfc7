NILDA wake-up from power-down with a -40 dBm tone
* -----------------------------------------------------------------------------
* wake.sp   wake-up from power-down, sequencer in d_cosim
* -----------------------------------------------------------------------------

.include ../netlist/nilda.sp
.include board.inc
.include $ROOT/bench/nilda_seq.inc
.options method=gear reltol=1e-4
* KLU: on the RC-extracted core it ran this deck at tt in 11.9 CPU-minutes
* against 34.3 with the sparse solver, with the same figures; the deck has
* no .noise, which KLU would break
.options klu
* xtrtol: with XSPICE devices in a deck (the sequencer's d_cosim and bridges)
* ngspice tightens the truncation tolerance trtol from 7 to 1, and the tone then
* held the step near 7 ps against the 10 ps limit. At trtol 3 the deck ran
* 580 s a corner against 790 to 830 s, the settled gain 0.021 (tt) and 0.031 dB
* (ss_cold) lower, t_wake and the release step within 0.01 ns and 0.002 dB
* (doc/failures.md, 42). At trtol 7 the gain moved 0.049 dB at ss_cold.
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
Xseq    vddd 0 clk rstn wake en pre ready   nilda_seq_drv

* -40 dBm available from 50 ohm: 6.325 mV open-circuit amplitude. The tone
* starts with the wake request, before EN can rise: with no tone through the
* operating point and reset the transient takes long steps there.
Vs      vs      0      dc 0 sin(0 6.325m 2.45g 20n)
Rs      vs      rfin_b 50
Xlg     rfin_b  rfin   nilda_lg
RL      rfout   0      50

Xdut    vdd 0 rfin rfout iref en pre 0   nilda

.control
set num_threads=1
save v(vs) v(rfout) v(en) v(pre) v(xdut.xcore.vcas) v(xdut.xcore.vg1) v(xdut.xcore.vg3) v(xdut.xcore.g1) v(xdut.xcore.g3)

* The record ends 445 ns after EN: PRE falls 200 ns after EN, the flat-tail
* rule then judges the gain in the two 100 ns windows from 245 to 445 ns after
* EN, and a slower wake fails. A 10 ps step limit is 41 points a period of
* the tone; the truncation error keeps it near 9 ps.
let t_end  = 0.525u
let t_tail = t_end - 100n
tran 10p $&t_end 0 10p

* bias nodes once settled
meas tran en_before_v avg v(en)               from=0        to=20n
meas tran vcas_v      avg v(xdut.xcore.vcas)  from=$&t_tail to=$&t_end
meas tran vg1_v       avg v(xdut.xcore.vg1)   from=$&t_tail to=$&t_end
meas tran vg3_v       avg v(xdut.xcore.vg3)   from=$&t_tail to=$&t_end
meas tran g1_v        avg v(xdut.xcore.g1)    from=$&t_tail to=$&t_end
meas tran g3_v        avg v(xdut.xcore.g3)    from=$&t_tail to=$&t_end
let en_before_mv = en_before_v*1e3
echo "en_before_mv = $&en_before_mv"
echo "vcas_final_v = $&vcas_v"
echo "vg1_final_v = $&vg1_v"
echo "vg3_final_v = $&vg3_v"

* record for meas.wake_post
linearize v(en) v(pre) v(vs) v(rfout) v(xdut.xcore.g1)
wrdata wake.dat v(en) v(vs) v(rfout)
wrdata pre.dat v(pre)
wrdata g1.dat v(xdut.xcore.g1)

* this run's CPU seconds (user and system) for CI's run-minute table
* (meas/cpu_table.py); $$ is ngspice's own process id
set run_pid = $$
echo "cpu_seconds = `ps h -o times -p $run_pid`"
.endc

.end
