* -----------------------------------------------------------------------------
* nilda.sp   top cell: drawn core and its three coils
* -----------------------------------------------------------------------------

.include nilda_spiral.sp
.include nilda_core.sp

.subckt nilda VDD VSS RFIN RFOUT IREF EN PRE LOWGAIN
* X1 and X3 join their followers' gates here, so the loops bench can break them
Xcore   VDD VSS RFIN RFOUT IREF EN PRE LOWGAIN S1 D1 D3 X1 X1 X3 X3   nilda_core

* pad, estimated until drawn
XWpad   RFIN VSS cparasitic c=150f

* coils, k as a share of the 3.7 nH reference spiral
* Ls 1.3 nH: wT Ls near 60 ohm at G1, which the 150 fF pad and the 8.2 nH
* Lg bring to about 32 ohm at RFIN (S11 -12 to -14.5 dB over the corners)
XLs     S1  VSS VSS  nilda_spiral  k=0.35
* Ld 3.7 nH, k 1: one-port Q 4.16, SRF near 15.7 GHz
XLd     D1  VDD VSS  nilda_spiral  k=1.0
* Lo 4.9 nH, k 1.33: SRF near 11.8 GHz, above the mu sweep
XLo     D3  VDD VSS  nilda_spiral  k=1.33
.ends nilda
