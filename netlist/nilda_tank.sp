* -----------------------------------------------------------------------------
* nilda_tank.sp   drain tank capacitor for Ld
* -----------------------------------------------------------------------------
* Sized from the one-port table of Ld (k 1.0: Leff above 3.7 nH, Q 4.16), not
* from 3.7 nH, so the tank lands on 2.45 GHz with M2's Cdb, Cc and Cgs3 beside it.

.subckt nilda_tank D1 VDD VSS
* Cd: 1.02 pF to VDD, the quiet return of Ld
XCd     D1    VDD   cap_cmim  w=26u  l=26u
.ends nilda_tank
