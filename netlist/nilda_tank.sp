* -----------------------------------------------------------------------------
* nilda_tank.sp   drain tank capacitor and de-Q resistor
* -----------------------------------------------------------------------------

.subckt nilda_tank D1 VDD VSS
* Cd: 0.63 pF to VDD, the quiet return of Ld; set on the extracted core,
* whose D1 wiring (about 50 fF) and coupling to M2's source add to the tank
XCd     D1    VDD   cap_cmim  w=20.5u  l=20.5u

* Rd: 490 ohm across Ld (one-port Rp 256 ohm) holds S21 near 23 dB at
* ff_cold and widens the tank against corner detuning
XRd     D1    VDD   VSS  rppd  w=1u  l=1.6u
.ends nilda_tank
