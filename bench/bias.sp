NILDA bias switches and bias-node settling from power-down
* -----------------------------------------------------------------------------
* bias.sp   switch resistance and bias settling, no signal
* -----------------------------------------------------------------------------

.include ../netlist/nilda.sp
.include board.inc
.options method=gear reltol=1e-4

* supplies
Vdd     vdd     0      {vdd}
Xiref   vdd     iref   nilda_iref

* The DC values hold EN and PRE high for the operating point that gives the
* switch resistances; the transient starts in power-down.
Ven     ens     0      dc {vddd} pwl(0 0 100n 0 100.2n {vddd})
Ren     ens     en     100
Vpre    pres    0      dc {vddd} pwl(0 0 100n 0 100.2n {vddd} 300n {vddd} 300.2n 0)
Rpre    pres    pre    100

* quiet input and load
Rsrc    rfin_b  0      50
Xlg     rfin_b  rfin   nilda_lg
RL      rfout   0      50

Xdut    vdd 0 rfin rfout iref en pre   nilda

.control
set num_threads=1

* switch resistance with EN and PRE high, at zero VDS
op
let ron_pre1_ohm = 1/(@n.xdut.xcore.xbias.xms1n.nsg13_lv_nmos[gds] + @n.xdut.xcore.xbias.xms1p.nsg13_lv_pmos[gds])
let ron_pre3_ohm = 1/(@n.xdut.xcore.xbias.xms3n.nsg13_lv_nmos[gds] + @n.xdut.xcore.xbias.xms3p.nsg13_lv_pmos[gds])
let ron_cut_ohm  = 1/(@n.xdut.xcore.xpd.xmcn.nsg13_lv_nmos[gds] + @n.xdut.xcore.xpd.xmcp.nsg13_lv_pmos[gds])
let ron_vcas_ohm = 1/@n.xdut.xcore.xpd.xmh.nsg13_lv_pmos[gds]
echo "ron_pre1_ohm = $&ron_pre1_ohm"
echo "ron_pre3_ohm = $&ron_pre3_ohm"
echo "ron_cut_ohm = $&ron_cut_ohm"
echo "ron_vcas_ohm = $&ron_vcas_ohm"

* wake from power-down, baseband
save v(en) v(pre) v(xdut.xcore.vcas) v(xdut.xcore.vg1) v(xdut.xcore.g1) v(xdut.xcore.vg3) v(xdut.xcore.g3)
tran 0.1n 1.6u 0 0.2n
linearize v(en) v(pre) v(xdut.xcore.vcas) v(xdut.xcore.vg1) v(xdut.xcore.g1) v(xdut.xcore.vg3) v(xdut.xcore.g3)
wrdata bias.dat v(en) v(pre) v(xdut.xcore.vcas) v(xdut.xcore.vg1) v(xdut.xcore.g1) v(xdut.xcore.vg3) v(xdut.xcore.g3)
.endc

.end
