* -----------------------------------------------------------------------------
* nilda_pd.sp   power-down network, enable buffers and VCAS header
* -----------------------------------------------------------------------------

.subckt nilda_pd EN ENB ENH LOWGAIN LGB LGH IREF IREFIN G1 G3 VG1 VG3 VCAS VDD VSS

* EN onto VDD, so no gate sees the VDDD level
XMi1p   ENB    EN     VDD  VDD  sg13_lv_pmos  w=2u   l=0.13u  ng=1
XMi1n   ENB    EN     VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMi2p   ENH    ENB    VDD  VDD  sg13_lv_pmos  w=4u   l=0.13u  ng=1
XMi2n   ENH    ENB    VSS  VSS  sg13_lv_nmos  w=2u   l=0.13u  ng=1

* LOWGAIN onto VDD in three inverters; LGH, high in the low-gain mode, drives
* the gate-source shunt's 40 um NMOS, and LGB, low in the low-gain mode, the
* 160 um gate of the tank shunt's PMOS (about 0.4 pF) in about 1 ns.
* Ml1 takes the VDDD level: with LOWGAIN high at 1.08 V against VDD 1.26 V
* its PMOS sits 0.18 V short of off, where a 4 um, 0.13 um PMOS leaked
* 0.64 uA at ff_hot (schematic), so it is narrow and long.
XMl1p   LGN    LOWGAIN VDD VDD  sg13_lv_pmos  w=0.5u l=1u    ng=1
XMl1n   LGN    LOWGAIN VSS VSS  sg13_lv_nmos  w=0.5u l=0.5u  ng=1
XMl2p   LGH    LGN    VDD  VDD  sg13_lv_pmos  w=2u   l=0.13u  ng=1
XMl2n   LGH    LGN    VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMl3p   LGB    LGH    VDD  VDD  sg13_lv_pmos  w=4u   l=0.13u  ng=1
XMl3n   LGB    LGH    VSS  VSS  sg13_lv_nmos  w=2u   l=0.13u  ng=1

* IREF cut-off at L = 0.5 um: near 0.5 V a short NMOS has no gate drive at
* ss_cold and a PMOS little
XMcn    IREF   ENH    IREFIN VSS  sg13_lv_nmos  w=4u   l=0.5u  ng=1
XMcp    IREF   ENB    IREFIN VDD  sg13_lv_pmos  w=8u   l=0.5u  ng=1

* Mh: Ron about 100 ohm into Cvb's 3.4 pF, VCAS up within 3 ns of EN
XMh     VCAS   ENB    VDD  VDD  sg13_lv_pmos  w=20u  l=0.13u  ng=4

* pull-downs, on only in power-down; 1 um each, as each only holds a node
XMdg1   G1     ENB    VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMdg3   G3     ENB    VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMdv1   VG1    ENB    VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMdv3   VG3    ENB    VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMdc    VCAS   ENB    VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMdr    IREFIN ENB    VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
.ends nilda_pd
