* -----------------------------------------------------------------------------
* nilda_tank.sp   drain tank capacitor and de-Q resistor
* -----------------------------------------------------------------------------

.subckt nilda_tank D1 VDD VSS
* Cd: 0.41 pF to VDD, the quiet return of Ld; set on the extracted core,
* whose D1 wiring (about 50 fF), coupling to M2's source and the gain step's
* off branch (Cq in series with about 0.2 pF at Q) add to the tank. Before
* the gain step it was 0.63 pF (20.5 um); 16.5 um gave the highest S21 at tt
* of 15.5, 16.5 and 17.5 um (RC extraction, doc/failures.md 48)
XCd     D1    VDD   cap_cmim  w=16.5u  l=16.5u

* Rd: 490 ohm across Ld (one-port Rp 256 ohm) holds S21 near 23 dB at
* ff_cold and widens the tank against corner detuning
XRd     D1    VDD   VSS  rppd  w=1u  l=1.6u
.ends nilda_tank
