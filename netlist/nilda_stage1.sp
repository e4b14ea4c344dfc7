* -----------------------------------------------------------------------------
* nilda_stage1.sp   inductively degenerated cascode input stage
* -----------------------------------------------------------------------------

.subckt nilda_stage1 RFIN G1 VG1 VCAS S1 D1 VSS

* Cin: 4 pF moves the match by about 15%, taken into Lg
* bottom plate (Metal5, about 20 fF to substrate) on the pad side
XCin    G1    RFIN  cap_cmim  w=51.6u  l=51.6u
* Rb1: 10 kohm, tau with Cin and Cgs,eff about 45 ns
XRb1    G1    VG1   VSS  rppd  w=0.5u  l=19u

* Cex: 117 fF sets Qin' near 2.5 with Cgs1 of 350 fF
XCex    G1    S1    cap_cmim  w=8.8u   l=8.8u

* M1: 5 mA at 16.7 uA/um, gm 55 mS, fT 25 GHz
* 50 fingers of 6 um, as each RF-model (rfmode) finger of the extracted core
* costs about 1.2 s of CPU for 100 ns of the wake deck
XM1     X1    G1    S1   VSS  sg13_lv_nmos  w=300u  l=0.13u  ng=50 rfmode=1

* M2: 2/3 of M1's width, to keep Cdb off the tank; its gate is an AC ground,
* so the plain model serves
XM2     D1    VCAS  X1   VSS  sg13_lv_nmos  w=200u  l=0.13u  ng=50
* Cvb: VCAS's whole RF bypass, 3.4 pF (19 ohm at 2.45 GHz), on M2's gate
* strap, top plate on VSS. The cascode's gate impedance feeds back into the
* input, so VCAS needs a low RF impedance.
XCvb    VSS   VCAS  cap_cmim  w=80u  l=28.5u

.ends nilda_stage1
