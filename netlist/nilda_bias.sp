* -----------------------------------------------------------------------------
* nilda_bias.sp   replica bias mirror with precharge and boost
* -----------------------------------------------------------------------------
* Each stage is copied by a one-finger replica at the stage's own current
* density and close to its own VDS. The loop around each replica closes
* through a long-L source follower, which also gives the fast pull-up a wake
* needs. G1 and G3 are ports for the PRE switches across Rb1 and Rb3. ENH and
* ENB are the enable and its inverse on VDD, made by the power-down network.
* Each replica drain (X1, X3) and its follower's gate (FG1, FG3) are separate
* ports, joined in the top cell, so that a loop-gain bench can break the loop
* on the extracted core.

.subckt nilda_bias IREFIN VG1 VG3 G1 G3 VCAS PRE ENH ENB X1 FG1 X3 FG3 VDD VSS

* reference input
* MNr: 50 uA from the IREF pin into a low node, so the pin keeps headroom
XMNr    IREFIN IREFIN VSS  VSS  sg13_lv_nmos  w=4u   l=1u   ng=1
XMNc    PB     IREFIN VSS  VSS  sg13_lv_nmos  w=4u   l=1u   ng=1

* PMOS copies into the replica branches
* 8 um fingers at 4 uA each, near weak inversion: vdss 0.12 V at ss_cold,
* so X1 and X3 keep 50 mV above it under a 1.14 V supply. MPa is twice
* MPd, as M1's replica takes 100 uA.
XMPd    PB     PB     VDD  VDD  sg13_lv_pmos  w=96u  l=1u   ng=12
XMPa    X1     PB     VDD  VDD  sg13_lv_pmos  w=192u l=1u   ng=24
XMPb    X3     PB     VDD  VDD  sg13_lv_pmos  w=96u  l=1u   ng=12

* stage 1 replica: one finger each of M2 and M1, the same widths, on VCAS,
* so 1/50 of stage 1
XM2r    X1     VCAS   Y1   VSS  sg13_lv_nmos  w=4u   l=0.13u  ng=1
XM1r    Y1     VG1    Z1   VSS  sg13_lv_nmos  w=6u   l=0.13u  ng=1
* Rsr: 50 x Ls's 3.3 ohm
XRsr    Z1     VSS    VSS  rppd  w=4u  l=2.3u

* stage 1 loop: follower and its sink
* MF1 wide, long and starved on 2 uA keeps its VGS near 0.28 V at ss_cold,
* so X1 stays under the PMOS copy's compliance; at ff_hot M2r may enter
* triode, which still leaves M1r's VDS near M1's
XMF1    VF     FG1    VG1  VSS  sg13_lv_nmos  w=160u l=2u   ng=16
XMS1    VG1    IREFIN VSS  VSS  sg13_lv_nmos  w=0.5u l=3u   ng=1
* Cx1: dominant pole of the loop
XCx1    X1     VSS    cap_cmim  w=18u  l=18u
* Cb1: RF bypass of VG1; 0.5 pF, as the bypass against 1/gm of the
* starved follower is the loops' second pole (1 pF left 60 deg of margin)
XCb1    VG1    VSS    cap_cmim  w=18u  l=18u

* stage 2 replica: two of M3's 1.2 um fingers at VDS = VG3 + VGS of its
* follower; the finger width must equal M3's, as a 2.4 um finger against
* 10 um ones read stage 2 50% high at ss_cold
XM3r    X3     VG3    VSS  VSS  sg13_lv_nmos  w=2.4u l=0.13u  ng=2
XMF3    VF     FG3    VG3  VSS  sg13_lv_nmos  w=160u l=2u   ng=16
XMS3    VG3    IREFIN VSS  VSS  sg13_lv_nmos  w=0.5u l=3u   ng=1
XCx3    X3     VSS    cap_cmim  w=18u  l=18u
* Cb3: as Cb1
XCb3    VG3    VSS    cap_cmim  w=18u  l=18u

* precharge paths across Rb1 and Rb3, in the order G - switch - Rp - VG:
* with PRE low the RF gate then sees only the off switch's junction
* transmission gates, L = 0.5 um for a low Vth: at ss_cold 1.14 V a
* 0.13 um NMOS has no gate drive at a 0.6 V node. Small, as their channel
* sits on the RF gate while PRE is high: at 10 and 20 um (about 100 fF) the
* gain read 2.4 to 4.4 dB low until PRE fell. Ron 2.4 kohm at tt, 7.8 at ss_cold
XMpi    PREB   PRE    VDD  VDD  sg13_lv_pmos  w=2u   l=0.13u  ng=1
XMni    PREB   PRE    VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMs1n   G1     PRE    P1   VSS  sg13_lv_nmos  w=2u   l=0.5u  ng=1
XMs1p   G1     PREB   P1   VDD  sg13_lv_pmos  w=4u   l=0.5u  ng=1
XMs3n   G3     PRE    P3   VSS  sg13_lv_nmos  w=2u   l=0.5u  ng=1
XMs3p   G3     PREB   P3   VDD  sg13_lv_pmos  w=4u   l=0.5u  ng=1
* Rp1, Rp3: 1 kohm, with the switch about 3.4 kohm at tt: keeps the bypass
* of VG1 and VG3 off the RF gates while PRE is high, yet charges Cin and Cc
* three times faster than Rb at tt (about as fast as Rb at ss_cold)
XRp1    P1     VG1    VSS  rppd  w=0.5u  l=1.9u
XRp3    P3     VG3    VSS  rppd  w=0.5u  l=1.9u

* power-down of the inner nodes
* MFh: the long-L followers leak about 20 nA/um at ff_hot with VGS = 0, so
* their drains are cut from VDD in power-down
XMFh    VF     ENB    VDD  VDD  sg13_lv_pmos  w=8u   l=0.13u  ng=2
XMpx1   X1     ENB    VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMpx3   X3     ENB    VSS  VSS  sg13_lv_nmos  w=1u   l=0.13u  ng=1
XMub    PB     ENH    VDD  VDD  sg13_lv_pmos  w=1u   l=0.13u  ng=1
.ends nilda_bias
