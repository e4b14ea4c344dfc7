* -----------------------------------------------------------------------------
* nilda_stage1.sp   inductively degenerated cascode input stage
* -----------------------------------------------------------------------------
* Ls (S1 to VSS) and Ld (D1 to VDD) sit in the top cell; Lg is on the board.

.subckt nilda_stage1 RFIN G1 VG1 VCAS S1 D1 VSS

* input coupling and bias feed
* Cin: 4 pF in series with Cgs,eff moves the match by about 15%, taken into Lg
* bottom plate (Metal5, about 20 fF to substrate) on the pad side
XCin    G1    RFIN  cap_cmim  w=51.6u  l=51.6u
* Rb1: 10 kohm, tau with Cin and Cgs,eff about 45 ns; 1 Mohm here moved
* the match and read 0.12 dB worse NF, so nothing is gained by going higher
XRb1    G1    VG1   VSS  rppd  w=0.5u  l=19u

* extra gate-source capacitance
* Cex: 117 fF sets Qin' near 2.5 with Cgs1 of 350 fF
XCex    G1    S1    cap_cmim  w=8.8u   l=8.8u

* input device
* M1: 5 mA at 16.7 uA/um, gm 55 mS, fT 25 GHz. The RF model (rfmode) is
* simulated finger by finger on the extracted core and costs about 1.2 s of
* CPU a finger for 100 ns of the wake deck, so 50 fingers of 6 um rather
* than 100 of 3 um; the replica is one such finger at 100 uA
XM1     X1    G1    S1   VSS  sg13_lv_nmos  w=300u  l=0.13u  ng=50 rfmode=1

* cascode
* M2: 50 fingers of 4 um, 2/3 of M1 to keep Cdb off the tank; gate on
* VCAS (VDD), an AC ground, so the plain model serves
XM2     D1    VCAS  X1   VSS  sg13_lv_nmos  w=200u  l=0.13u  ng=50
* Cvb: VCAS's whole RF bypass, on M2's gate strap (0.6 ohm away), top
* plate on VSS. 3.4 pF, 19 ohm at 2.45 GHz: 1 pF here read 1.1 dB less S21
* at tt, as the cascode's gate impedance feeds back into the input
XCvb    VSS   VCAS  cap_cmim  w=80u  l=28.5u

.ends nilda_stage1
