* -----------------------------------------------------------------------------
* nilda_tank.sp   drain tank of the drawn-coil variant: Cd and Rd re-picked
* -----------------------------------------------------------------------------
* The macro's tank (netlist/nilda_tank.sp) is set for the specification's
* shielded spiral, one-port Q 4.16 at 3.7 nH. The drawn Ld (inductor2, w 6,
* 4 turns) reads Q 7.7 and less capacitance to the substrate, and reaches D1
* and VDD over some 300 um of routes each (netlist/coils/routes.sp).

.subckt nilda_tank D1 VDD VSS
* Cd: 0.50 pF to VDD (0.63 pF in the macro) before the gain step: the drawn Ld's smaller oxide
* capacitance and its routes' inductance would put the tank's peak under
* 2.40 GHz; at 18.5 um S21 is flat across the band at tt (-0.1 dB)
* With the gain step's off branch on D1 it is 0.29 pF (14 um), 0.22 pF
* less, as the macro's Cd
XCd     D1    VDD   cap_cmim  w=14u    l=14u

* Rd: about 180 ohm across the drawn Ld (one-port Rp near 440 ohm) holds S21
* near 22 dB at tt and 23 dB at ff_cold, as the macro's 490 ohm does with
* the specified coil; its noise costs about 0.2 dB of NF at tt
XRd     D1    VDD   VSS  rppd  w=2u  l=1.15u
.ends nilda_tank
