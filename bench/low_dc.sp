NILDA low-gain mode: DC levels across a mode change, power and power-down current
* -----------------------------------------------------------------------------
* low_dc.sp   operating points in both modes, enabled and in power-down
* -----------------------------------------------------------------------------
* The gain step moves no gate: G1, G3, VG1 and VG3 must hold their DC levels
* within 10 mV across a mode change, so that no node re-settles through Rb1
* or Rb3 (45 to 54 ns a tau) without a precharge. Operating points, no
* signal: enabled in the normal and the low-gain mode, then in power-down with
* LOWGAIN high at the corner's VDDD and at 1.08 V, the slow VDDD, which at
* the fast corners leaves the LOWGAIN inverter's PMOS 0.18 V short of off.

.include ../netlist/nilda.sp
.include board.inc
.options method=gear reltol=1e-4

* supplies, the macro's pins measured apart
Vdd     vdd     0      {vdd}
Vmac    vdd     vmac   0
Xiref   vdd     irefs  nilda_iref
Viref   irefs   iref   0

* controls, set by alter between the operating points
Ven     en      0      {vddd}
Vpre    pre     0      0
Vlg     lg      0      0
* the corner's VDDD, read as a node, for alter
Vref    vddd    0      {vddd}

* quiet input and load
Xlg     rfin_b  rfin   nilda_lg
Rsrc    rfin_b  0      50
RL      rfout   0      50

Xdut    vmac 0 rfin rfout iref en pre lg   nilda

.control
set num_threads=1

* enabled, normal mode
op
let g1_n  = v(xdut.xcore.g1)
let g3_n  = v(xdut.xcore.g3)
let vg1_n = v(xdut.xcore.vg1)
let vg3_n = v(xdut.xcore.vg3)
let p_n   = v(vdd)*(i(vmac) + i(viref))
let vddd_v = v(vddd)

* enabled, low-gain mode
alter vlg dc = $&op1.vddd_v
op
let g1_l  = v(xdut.xcore.g1)
let g3_l  = v(xdut.xcore.g3)
let vg1_l = v(xdut.xcore.vg1)
let vg3_l = v(xdut.xcore.vg3)
let p_l   = v(vdd)*(i(vmac) + i(viref))

* power-down, LOWGAIN high at the corner's VDDD
alter ven dc = 0
op
let i_pd_v = i(vmac) + i(viref)

* power-down, LOWGAIN high at 1.08 V
alter vlg dc = 1.08
op
let i_pd_s = i(vmac) + i(viref)

* each operating point is a plot of its own: op1 to op4
let dg1_mv  = 1e3*abs(op2.g1_l - op1.g1_n)
let dg3_mv  = 1e3*abs(op2.g3_l - op1.g3_n)
let dvg1_mv = 1e3*abs(op2.vg1_l - op1.vg1_n)
let dvg3_mv = 1e3*abs(op2.vg3_l - op1.vg3_n)
let p_normal_mw  = 1e3*op1.p_n
let p_low_mw     = 1e3*op2.p_l
let power_ratio  = op2.p_l/op1.p_n
let power_delta_uw = 1e6*(op2.p_l - op1.p_n)
let i_pd_vddd_ua = 1e6*op3.i_pd_v
let i_pd_108_ua  = 1e6*op4.i_pd_s
let i_pd_ua      = i_pd_vddd_ua
if i_pd_108_ua > i_pd_vddd_ua
  let i_pd_ua = i_pd_108_ua
end
echo "dg1_mv = $&dg1_mv"
echo "dg3_mv = $&dg3_mv"
echo "dvg1_mv = $&dvg1_mv"
echo "dvg3_mv = $&dvg3_mv"
echo "p_normal_mw = $&p_normal_mw"
echo "p_low_mw = $&p_low_mw"
echo "power_ratio = $&power_ratio"
echo "power_delta_uw = $&power_delta_uw"
echo "i_pd_vddd_ua = $&i_pd_vddd_ua"
echo "i_pd_108_ua = $&i_pd_108_ua"
echo "i_pd_ua = $&i_pd_ua"

* this run's CPU seconds (user and system) for CI's run-minute table
* (meas/cpu_table.py); $$ is ngspice's own process id
set run_pid = $$
echo "cpu_seconds = `ps h -o times -p $run_pid`"
.endc
.end
