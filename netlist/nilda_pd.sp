* -----------------------------------------------------------------------------
* nilda_pd.sp   power-down network, enable buffers and VCAS header
* -----------------------------------------------------------------------------

.subckt nilda_pd EN ENB ENH IREF IREFIN G1 G3 VG1 VG3 VCAS VDD VSS

* EN onto VDD, so no gate sees the VDDD level
XMi1p   ENB    EN     VDD  VDD  sg13_lv_pmos  w=2u   l=0.13u  ng=1
XMi1n   ENB    EN     VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMi2p   ENH    ENB    VDD  VDD  sg13_lv_pmos  w=4u   l=0.13u  ng=1
XMi2n   ENH    ENB    VSS  VSS  sg13_lv_nmos  w=2u   l=0.13u  ng=1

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
