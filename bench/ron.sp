NILDA switch resistances and replica currents, schematic only
* -----------------------------------------------------------------------------
* ron.sp   switch on-resistance and replica currents, enabled
* -----------------------------------------------------------------------------
* Device probes do not survive extraction, which renumbers the devices, so
* this deck runs on the schematic alone.

.include ../netlist/nilda.sp
.include board.inc
.options method=gear reltol=1e-4

* supplies
Vdd     vdd     0      {vdd}
Xiref   vdd     iref   nilda_iref

* EN and PRE high
Ven     en      0      {vddd}
Vpre    pre     0      {vddd}

* quiet input and load
Rsrc    rfin_b  0      50
Xlg     rfin_b  rfin   nilda_lg
RL      rfout   0      50

Xdut    vdd 0 rfin rfout iref en pre 0   nilda

.control
set num_threads=1

* switch resistance at zero VDS, PRE high
op
let ron_pre1_ohm = 1/(@n.xdut.xcore.xbias.xms1n.nsg13_lv_nmos[gds] + @n.xdut.xcore.xbias.xms1p.nsg13_lv_pmos[gds])
let ron_pre3_ohm = 1/(@n.xdut.xcore.xbias.xms3n.nsg13_lv_nmos[gds] + @n.xdut.xcore.xbias.xms3p.nsg13_lv_pmos[gds])
let ron_cut_ohm  = 1/(@n.xdut.xcore.xpd.xmcn.nsg13_lv_nmos[gds] + @n.xdut.xcore.xpd.xmcp.nsg13_lv_pmos[gds])
let ron_vcas_ohm = 1/@n.xdut.xcore.xpd.xmh.nsg13_lv_pmos[gds]
let drop_cut_mv  = 1e3*(v(iref) - v(xdut.xcore.irefin))
echo "ron_pre1_ohm = $&ron_pre1_ohm"
echo "ron_pre3_ohm = $&ron_pre3_ohm"
echo "ron_cut_ohm = $&ron_cut_ohm"
echo "ron_vcas_ohm = $&ron_vcas_ohm"
echo "drop_cut_mv = $&drop_cut_mv"

* replica and stage currents with PRE low, as the amplifier runs
alter vpre dc = 0
op
let i_rep1_ua    = 1e6*@n.xdut.xcore.xbias.xm1r.nsg13_lv_nmos[ids]
let i_rep3_ua    = 1e6*@n.xdut.xcore.xbias.xm3r.nsg13_lv_nmos[ids]
let i_m1_ma      = 1e3*@n.xdut.xcore.xs1.xm1.nsg13_lv_nmos[ids]
let i_m3_ma      = 1e3*@n.xdut.xcore.xs2.xm3.nsg13_lv_nmos[ids]
let ratio_m1     = 1e3*i_m1_ma/i_rep1_ua
let ratio_m3     = 1e3*i_m3_ma/i_rep3_ua
let head_x1_mv   = 1e3*(v(vdd) - v(xdut.x1))
let head_x3_mv   = 1e3*(v(vdd) - v(xdut.x3))
echo "i_rep1_ua = $&i_rep1_ua"
echo "i_rep3_ua = $&i_rep3_ua"
echo "i_m1_ma = $&i_m1_ma"
echo "i_m3_ma = $&i_m3_ma"
echo "ratio_m1 = $&ratio_m1"
echo "ratio_m3 = $&ratio_m3"
echo "head_x1_mv = $&head_x1_mv"
echo "head_x3_mv = $&head_x3_mv"
.endc

.end
