NILDA bias-node settling from power-down
* -----------------------------------------------------------------------------
* bias.sp   bias-node settling from power-down, no signal
* -----------------------------------------------------------------------------
* Nets are probed by name, so the deck runs on the extracted core too; the
* switch resistances need device probes and are in ron.sp.

.include ../netlist/nilda.sp
.include board.inc
.options method=gear reltol=1e-4

* supplies
Vdd     vdd     0      {vdd}
Xiref   vdd     iref   nilda_iref

* power-down, then EN high at 100 ns with a 200 ns PRE pulse
Ven     ens     0      pwl(0 0 100n 0 100.2n {vddd})
Ren     ens     en     100
Vpre    pres    0      pwl(0 0 100n 0 100.2n {vddd} 300n {vddd} 300.2n 0)
Rpre    pres    pre    100

* quiet input and load
Rsrc    rfin_b  0      50
Xlg     rfin_b  rfin   nilda_lg
RL      rfout   0      50

Xdut    vdd 0 rfin rfout iref en pre 0   nilda

.control
set num_threads=1

* wake from power-down, baseband
save v(en) v(pre) v(xdut.xcore.vcas) v(xdut.xcore.vg1) v(xdut.xcore.g1) v(xdut.xcore.vg3) v(xdut.xcore.g3)
tran 0.1n 1.6u 0 0.2n
linearize v(en) v(pre) v(xdut.xcore.vcas) v(xdut.xcore.vg1) v(xdut.xcore.g1) v(xdut.xcore.vg3) v(xdut.xcore.g3)
wrdata bias.dat v(en) v(pre) v(xdut.xcore.vcas) v(xdut.xcore.vg1) v(xdut.xcore.g1) v(xdut.xcore.vg3) v(xdut.xcore.g3)

* this run's CPU seconds (user and system) for CI's run-minute table
* (meas/cpu_table.py); $$ is ngspice's own process id
set run_pid = $$
echo "cpu_seconds = `ps h -o times -p $run_pid`"
.endc

.end
