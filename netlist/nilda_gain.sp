* -----------------------------------------------------------------------------
* nilda_gain.sp   gain-step network: a switched RF shunt across the drain tank
* -----------------------------------------------------------------------------
* With LOWGAIN high (LGB low, LGH high) two shunts act. Cq and Mq short the
* tank at D1 to its AC ground, VDD: stage 1's voltage gain and the swing
* that stage 2 sees fall by about 16 dB. Cg, Rg and Mg across M1's gate and
* source take about 1.8 dB of M1's drive, and with it M1's own compression:
* the normal mode's compression is set by D1's swing and M3, but with the
* tank shorted M1's current compressed 0.9 dB at -10 dBm at ss_cold (RC
* extraction, review L1 in doc/design_review.rst). Cq and Cg block DC, so
* D1, M2 and every gate keep their DC levels in both modes (L2) and the mode
* draws the normal mode's power. With LOWGAIN low the branches are Q's
* capacitance (about 0.2 pF drawn) behind Cq on D1, which the tank takes as
* part of Cd (doc/failures.md 48), and Mg's off drain behind Cg on G1,
* which Cex, cut from 29 to 7 fF, makes room for.

.subckt nilda_gain D1 LGB VDD VSS G1 S1 LGH
* Cq: 3.5 pF, 19 ohm at 2.45 GHz, the DC block. With Mq's 7 ohm it sets the
* step, 15.8 to 16.8 dB, and the low-gain S21, 4.1 to 5.9 dB, over the
* corners (RC extraction); as large as the core's ground under the tank
* holds. Top plate on D1, bottom plate on Mq's drains
XCq     D1    Q     cap_cmim  w=51u    l=45.8u
* Mq: 16 fingers of 10 um, about 7 ohm on at |VGS| = VDD with source and
* bulk at VDD; off, its drain sits at VDD through its junction to the well.
* Its strips are drawn on Metal1 to Metal3 only, as each metal more adds to
* Q's capacitance to VDD, which loads the tank in the normal mode
XMq     Q     LGB   VDD  VDD  sg13_lv_pmos  w=160u  l=0.13u  ng=16
* Mkq: keeps Q at VDD while Mq is off, about 2 Mohm, far above Q's 0.2 pF at
* 2.45 GHz; without it Q floated at DC and the model bench's operating point
* at ss_cold (KLU) failed (doc/failures.md 50)
XMkq    Q     VSS   VDD  VDD  sg13_lv_pmos  w=0.15u l=10u   ng=1
* Cg: 0.2 pF from G1: as much of M1's drive as the normal mode allows. On the
* RC extraction 0.2 pF with a 24 um Mg cut the low-gain S21 by 1.8 dB at tt and
* moved P1dB at ss_cold from -10.04 to -8.39 dBm; 0.3 pF with 40 um, -7.69 dBm,
* cost the normal mode 0.26 dB of S21 and 0.06 dB of NF at tt (doc/failures.md
* 49). It also lowers the low-gain S11.
XCg     G1    GA    cap_cmim  w=11u    l=12.1u
* Rg: 30 ohm, the branch's loss; a 10 um wide rppd, its two ends 7 ohm
XRg     GA    GB    VSS  rppd  w=10u  l=0.9u
* Mg: 24 um on at VGS = VDD with its source on S1, near VSS: about 15 ohm;
* off, its drain's junction to the substrate behind Cg
XMg     GB    LGH   S1   VSS  sg13_lv_nmos  w=24u  l=0.13u  ng=6
* Mkg: keeps GB and GA at VSS while Mg is off, as Mkq keeps Q; its gate on
* LGB, so that it is off with Mg on and draws none of S1's current (tied to
* VDD, it drew 1e-5 of the mode's power at ff_cold, doc/failures.md 50)
XMkg    GB    LGB   VSS  VSS  sg13_lv_nmos  w=0.15u l=10u   ng=1
.ends nilda_gain
