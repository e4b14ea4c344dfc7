* -----------------------------------------------------------------------------
* nilda_bias.sp   replica bias mirror with precharge and boost
* -----------------------------------------------------------------------------

.subckt nilda_bias IREFIN VG1 VG3 G1 G3 VCAS PRE ENH ENB X1 FG1 X3 FG3 VDD VSS

* MNr, MNc: 50 uA from IREF into a low node, for the pin's headroom
XMNr    IREFIN IREFIN VSS  VSS  sg13_lv_nmos  w=4u   l=1u   ng=1
XMNc    PB     IREFIN VSS  VSS  sg13_lv_nmos  w=4u   l=1u   ng=1

* PMOS copies: 8 um fingers at 4 uA, near weak inversion
* vdss 0.12 V at ss_cold: X1 and X3 keep 50 mV above it at 1.14 V
* MPa twice MPd, as M1's replica takes 100 uA
XMPd    PB     PB     VDD  VDD  sg13_lv_pmos  w=96u  l=1u   ng=12
XMPa    X1     PB     VDD  VDD  sg13_lv_pmos  w=192u l=1u   ng=24
XMPb    X3     PB     VDD  VDD  sg13_lv_pmos  w=96u  l=1u   ng=12

* M2r, M1r: one finger each of M2 and M1, 1/50 of stage 1
XM2r    X1     VCAS   Y1   VSS  sg13_lv_nmos  w=4u   l=0.13u  ng=1
XM1r    Y1     VG1    Z1   VSS  sg13_lv_nmos  w=6u   l=0.13u  ng=1
* Rsr: 50 x Ls's 3.3 ohm
XRsr    Z1     VSS    VSS  rppd  w=4u  l=2.3u

* MF1: wide, long, on 2 uA, for VGS near 0.28 V at ss_cold
* That keeps X1 inside the PMOS copy's compliance; at ff_hot M2r may enter
* triode, which still leaves M1r's VDS near M1's.
XMF1    VF     FG1    VG1  VSS  sg13_lv_nmos  w=160u l=2u   ng=16
* MS1: the follower's 2 uA sink, W/L 1/24 of MNr's on its 50 uA
XMS1    VG1    IREFIN VSS  VSS  sg13_lv_nmos  w=0.5u l=3u   ng=1
* Cx1: dominant pole of the loop
XCx1    X1     VSS    cap_cmim  w=18u  l=18u
* Cb1: VG1's RF bypass, 0.5 pF: with the follower's 1/gm it sets the
* loop's second pole
XCb1    VG1    VSS    cap_cmim  w=18u  l=18u

* M3r: two of M3's 1.2 um fingers, at VDS = VG3 + the follower's VGS
* Its finger width must equal M3's: a narrower finger has another threshold.
XM3r    X3     VG3    VSS  VSS  sg13_lv_nmos  w=2.4u l=0.13u  ng=2
* MF3, MS3, Cx3: as MF1, MS1, Cx1
XMF3    VF     FG3    VG3  VSS  sg13_lv_nmos  w=160u l=2u   ng=16
XMS3    VG3    IREFIN VSS  VSS  sg13_lv_nmos  w=0.5u l=3u   ng=1
XCx3    X3     VSS    cap_cmim  w=18u  l=18u
* Cb3: as Cb1
XCb3    VG3    VSS    cap_cmim  w=18u  l=18u

* PRE inverter
XMpi    PREB   PRE    VDD  VDD  sg13_lv_pmos  w=2u   l=0.13u  ng=1
XMni    PREB   PRE    VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
* precharge switches: G - switch - Rp - VG, so with PRE low the RF gate
* sees only an off junction. L = 0.5 um for a low Vth: at ss_cold 1.14 V a
* 0.13 um NMOS has no gate drive at a 0.6 V node. Small, as their channel
* loads the RF gate while PRE is high. Ron 2.4 kohm at tt, 7.8 at ss_cold
XMs1n   G1     PRE    P1   VSS  sg13_lv_nmos  w=2u   l=0.5u  ng=1
XMs1p   G1     PREB   P1   VDD  sg13_lv_pmos  w=4u   l=0.5u  ng=1
XMs3n   G3     PRE    P3   VSS  sg13_lv_nmos  w=2u   l=0.5u  ng=1
XMs3p   G3     PREB   P3   VDD  sg13_lv_pmos  w=4u   l=0.5u  ng=1
* Rp1, Rp3: 1 kohm, 3.4 kohm with the switch at tt: keeps the VG bypass off
* the RF gate, yet charges Cin and Cc three times faster than Rb at tt
XRp1    P1     VG1    VSS  rppd  w=0.5u  l=1.9u
XRp3    P3     VG3    VSS  rppd  w=0.5u  l=1.9u

* MFh: the long-L followers leak about 20 nA/um at ff_hot with VGS = 0, so
* their drains are cut from VDD in power-down
XMFh    VF     ENB    VDD  VDD  sg13_lv_pmos  w=8u   l=0.13u  ng=2
* X1 and X3 low, PB high in power-down
XMpx1   X1     ENB    VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMpx3   X3     ENB    VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMub    PB     ENH    VDD  VDD  sg13_lv_pmos  w=1u   l=0.13u  ng=1
.ends nilda_bias
