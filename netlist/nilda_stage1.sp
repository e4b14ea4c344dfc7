* -----------------------------------------------------------------------------
* nilda_stage1.sp   inductively degenerated cascode input stage
* -----------------------------------------------------------------------------

.subckt nilda_stage1 RFIN G1 VG1 VCAS S1 D1 VSS

* Cin: 1.44 pF, small for the wake: G1's node (Cin + Cgs1 + Cex, about
* 1.9 pF) settles with tau near 19 ns through Rb1 alone. Its 45 ohm at
* 2.45 GHz, taken into the board's 8.2 nH Lg, centres the match between the
* ss and ff corners (cap corners move it by 10%).
* bottom plate (Metal5) on the pad side
XCin    G1    RFIN  cap_cmim  w=31u  l=31u
* Rb1: 10 kohm; at 1 Mohm the match moved and NF rose 0.12 dB (doc/failures.md, 25)
XRb1    G1    VG1   VSS  rppd  w=0.5u  l=19u

* Cex: 7 fF beside Cgs1's 350 fF; a larger Cex lowers wT Ls and so the
* match's real part, which the pad halves. It was 29 fF until the gain step's
* off branch (Cg behind Mg's drain, on G1) came to load G1 as well; at 7 fF
* the normal mode costs 0.14 dB of S21 and 0.028 dB of NF at tt against the
* core before the gain step (RC extraction, doc/failures.md 49)
XCex    G1    S1    cap_cmim  w=2.2u   l=2.2u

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
