NILDA drawn-coil variant: power-down current, then enabled power
* -----------------------------------------------------------------------------
* coils_supply.sp   supply figures of the drawn-coil variant, no signal
* -----------------------------------------------------------------------------
* The sequence of bench/supply.sp, shortened to halve the run: EN low 1 us,
* then high with the PRE pulse; power-down read from 0.5 to 1 us, enabled from
* 2 to 3 us. With supply.sp's timing (EN at 4 us) every figure read the same to
* four digits at tt, ff_hot and ss_cold (signoff sim, 2026-12-25 09:30 UTC), but
* the power-down current at ss_cold, 0.116 nA, within 0.2%.
* Each stage's current is read in its coil's P route (netlist/coils/routes.sp):
* stage 1's flows from S1 into Ls's route, stage 2's from Lo's route into D3,
* so its sign turns.

.include ../netlist/coils/nilda_coils.sp
.include board.inc
.options method=gear reltol=1e-4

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

* quiet input and load; the on-chip Lg variant has its pad at the source
RL      rfout   0      50
.if (lg_onchip == 1)
Rsrc    rfin    0      50
Xdut    vmac 0 rfin rfout iref en pre 0   nilda_coils_lg
.else
Xlg     rfin_b  rfin   nilda_lg
Rsrc    rfin_b  0      50
Xdut    vmac 0 rfin rfout iref en pre 0   nilda_coils
.endif

.control
set num_threads=1
save v(vdd) v(xdut.x1) v(xdut.x3) i(vmac) i(viref) @l.xdut.xrs.lp[i] @l.xdut.xro.lp[i]
tran 1n 3u 0 2n

* power-down: the last half microsecond before EN
meas tran i_vdd_pd  avg i(vmac)     from=0.5u to=1u
meas tran i_iref_pd avg i(viref)    from=0.5u to=1u
* enabled: the last microsecond
meas tran v_sup     avg v(vdd)      from=2u   to=3u
meas tran i_vdd_on  avg i(vmac)     from=2u   to=3u
meas tran i_iref_on avg i(viref)    from=2u   to=3u
meas tran v_x1      avg v(xdut.x1)  from=2u   to=3u
meas tran v_x3      avg v(xdut.x3)  from=2u   to=3u
meas tran i_st1_on  avg @l.xdut.xrs.lp[i]  from=2u   to=3u
meas tran i_st2_on  avg @l.xdut.xro.lp[i]  from=2u   to=3u

let i_pd_ua   = 1e6*(i_vdd_pd + i_iref_pd)
let p_on_mw   = 1e3*v_sup*(i_vdd_on + i_iref_on)
let headroom_x1_mv = 1e3*(v_sup - v_x1)
let headroom_x3_mv = 1e3*(v_sup - v_x3)
let i_stage1_ma = 1e3*i_st1_on
let i_stage2_ma = -1e3*i_st2_on
let i_bias_ma   = 1e3*(i_vdd_on + i_iref_on - i_st1_on + i_st2_on)
echo "i_pd_ua = $&i_pd_ua"
echo "p_on_mw = $&p_on_mw"
echo "headroom_x1_mv = $&headroom_x1_mv"
echo "headroom_x3_mv = $&headroom_x3_mv"
echo "i_stage1_ma = $&i_stage1_ma"
echo "i_stage2_ma = $&i_stage2_ma"
echo "i_bias_ma = $&i_bias_ma"

* this run's CPU seconds (user and system) for CI's run-minute table
* (meas/cpu_table.py); $$ is ngspice's own process id
set run_pid = $$
echo "cpu_seconds = `ps h -o times -p $run_pid`"
.endc
.end
