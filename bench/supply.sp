NILDA supply bench: power-down current, then enabled power
* -----------------------------------------------------------------------------
* supply.sp   power-down current and enabled power, no signal
* -----------------------------------------------------------------------------
* EN low 1 us, then high with the PRE pulse; power-down read from 0.5 to 1 us,
* enabled from 2 to 3 us. With EN at 4 us every figure read the same to four
* digits at tt, ss_cold and ff_hot but the power-down current at ss_cold,
* 0.117 nA, within 0.3%, in about 60% of the time (doc/failures.md, 42).

.include ../netlist/nilda.sp
.include board.inc
.options method=gear reltol=1e-4
* No KLU: with it the operating point on the RC-extracted core, EN low, met a
* singular matrix, and the run went past 12 minutes against 2 without it

* supplies, the macro's pins measured apart
Vdd     vdd     0      {vdd}
Vmac    vdd     vmac   0
Xiref   vdd     irefs  nilda_iref
Viref   irefs   iref   0

* EN low for 1 us, then high; PRE pulse on the rising edge
Ven     ens     0      pwl(0 0 1u 0 1.0002u {vddd})
Ren     ens     en     100
Vpre    pres    0      pwl(0 0 1u 0 1.0002u {vddd} 1.2u {vddd} 1.2002u 0)
Rpre    pres    pre    100

* quiet input and load
Xlg     rfin_b  rfin   nilda_lg
Rsrc    rfin_b  0      50
RL      rfout   0      50

Xdut    vmac 0 rfin rfout iref en pre 0   nilda

.control
set num_threads=1
save v(vdd) v(xdut.x1) v(xdut.x3) i(vmac) i(viref) @l.xdut.xls.ls[i] @l.xdut.xlo.ls[i]
tran 1n 3u 0 2n

* power-down: the last half microsecond before EN
* Stage 1's current is Ls's (S1 to VSS); Ld shares it with Rd. Stage 2's is
* Lo's, which runs from D3 to VDD, so the sign turns.
meas tran i_vdd_pd  avg i(vmac)             from=0.5u to=1u
meas tran i_iref_pd avg i(viref)            from=0.5u to=1u
meas tran i_st1_pd  avg @l.xdut.xls.ls[i]   from=0.5u to=1u
meas tran i_st2_pd  avg @l.xdut.xlo.ls[i]   from=0.5u to=1u

* enabled: the last microsecond
meas tran v_sup     avg v(vdd)              from=2u   to=3u
meas tran i_vdd_on  avg i(vmac)             from=2u   to=3u
meas tran i_iref_on avg i(viref)            from=2u   to=3u
meas tran i_st1_on  avg @l.xdut.xls.ls[i]   from=2u   to=3u
meas tran i_st2_on  avg @l.xdut.xlo.ls[i]   from=2u   to=3u
meas tran v_x1      avg v(xdut.x1)          from=2u   to=3u
meas tran v_x3      avg v(xdut.x3)          from=2u   to=3u

let i_pd_ua   = 1e6*(i_vdd_pd + i_iref_pd)
let p_on_mw   = 1e3*v_sup*(i_vdd_on + i_iref_on)
let i_stage1_ma = 1e3*i_st1_on
let i_stage2_ma = -1e3*i_st2_on
let i_bias_ma   = 1e3*(i_vdd_on + i_iref_on - i_st1_on + i_st2_on)
let leak_stage1_ua = 1e6*i_st1_pd
let leak_stage2_ua = -1e6*i_st2_pd
let leak_bias_ua   = 1e6*(i_vdd_pd + i_iref_pd - i_st1_pd + i_st2_pd)
let leak_iref_ua   = 1e6*i_iref_pd
let headroom_x1_mv = 1e3*(v_sup - v_x1)
let headroom_x3_mv = 1e3*(v_sup - v_x3)
echo "i_pd_ua = $&i_pd_ua"
echo "p_on_mw = $&p_on_mw"
echo "i_stage1_ma = $&i_stage1_ma"
echo "i_stage2_ma = $&i_stage2_ma"
echo "i_bias_ma = $&i_bias_ma"
echo "leak_stage1_ua = $&leak_stage1_ua"
echo "leak_stage2_ua = $&leak_stage2_ua"
echo "leak_bias_ua = $&leak_bias_ua"
echo "leak_iref_ua = $&leak_iref_ua"
echo "headroom_x1_mv = $&headroom_x1_mv"
echo "headroom_x3_mv = $&headroom_x3_mv"

* this run's CPU seconds (user and system) for CI's run-minute table
* (meas/cpu_table.py); $$ is ngspice's own process id
set run_pid = $$
echo "cpu_seconds = `ps h -o times -p $run_pid`"
.endc
.end
