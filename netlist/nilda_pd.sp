* -----------------------------------------------------------------------------
* nilda_pd.sp   power-down network, enable buffers and VCAS header
* -----------------------------------------------------------------------------
* EN arrives from the VDDD domain; it is buffered onto VDD so that no gate in
* the macro sees the VDDD level. ENH is EN on VDD, ENB its inverse.

.subckt nilda_pd EN ENB ENH IREF IREFIN G1 G3 VG1 VG3 VCAS VDD VSS

* enable buffers on VDD
XMi1p   ENB    EN     VDD  VDD  sg13_lv_pmos  w=2u   l=0.13u  ng=1
XMi1n   ENB    EN     VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMi2p   ENH    ENB    VDD  VDD  sg13_lv_pmos  w=4u   l=0.13u  ng=1
XMi2n   ENH    ENB    VSS  VSS  sg13_lv_nmos  w=2u   l=0.13u  ng=1

* IREF cut-off
* transmission gate at L = 0.5 um: the node sits near 0.5 V, where a short
* NMOS has no gate drive at ss_cold and a PMOS little
XMcn    IREF   ENH    IREFIN VSS  sg13_lv_nmos  w=4u   l=0.5u  ng=1
XMcp    IREF   ENB    IREFIN VDD  sg13_lv_pmos  w=8u   l=0.5u  ng=1

* VCAS header; VCAS's RF bypass is Cvb on M2's gate, in stage 1
* Ron about 100 ohm against Cvb's 3.4 pF: VCAS is up within 3 ns of EN
XMh     VCAS   ENB    VDD  VDD  sg13_lv_pmos  w=20u  l=0.13u  ng=4

* pull-downs, on only in power-down
XMdg1   G1     ENB    VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMdg3   G3     ENB    VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMdv1   VG1    ENB    VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMdv3   VG3    ENB    VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMdc    VCAS   ENB    VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMdr    IREFIN ENB    VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
.ends nilda_pd
