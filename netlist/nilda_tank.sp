* -----------------------------------------------------------------------------
* nilda_tank.sp   drain tank capacitor and de-Q resistor
* -----------------------------------------------------------------------------
* Sized from the one-port table of Ld (k 1.0: Leff above 3.7 nH, Q 4.16), not
* from 3.7 nH, so the tank lands on 2.45 GHz with M2's Cdb, Cc and Cgs3 beside it.

.subckt nilda_tank D1 VDD VSS
* Cd: 0.79 pF to VDD, the quiet return of Ld; gain peaks at 2.43 GHz
XCd     D1    VDD   cap_cmim  w=23u  l=23u

* Rd: 490 ohm across Ld (one-port Rp 256 ohm) holds S21 near 23 dB at
* ff_cold and widens the tank against corner detuning
XRd     D1    VDD   VSS  rppd  w=1u  l=1.6u
.ends nilda_tank
