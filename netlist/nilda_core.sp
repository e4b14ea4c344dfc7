* -----------------------------------------------------------------------------
* nilda_core.sp   drawn core: every transistor, MIM and rppd
* -----------------------------------------------------------------------------

.include nilda_bias.sp
.include nilda_stage1.sp
.include nilda_tank.sp
.include nilda_stage2.sp
.include nilda_pd.sp
.include nilda_gain.sp

.subckt nilda_core VDD VSS RFIN RFOUT IREF EN PRE LOWGAIN S1 D1 D3 X1 FG1 X3 FG3
Xbias   IREFIN VG1 VG3 G1 G3 VCAS PRE ENH ENB X1 FG1 X3 FG3 VDD VSS  nilda_bias
Xs1     RFIN G1 VG1 VCAS S1 D1 VSS                           nilda_stage1
Xtank   D1 VDD VSS                                           nilda_tank
Xs2     D1 G3 VG3 D3 RFOUT VSS                               nilda_stage2
Xgain   D1 LGB VDD VSS G1 S1 LGH                             nilda_gain
Xpd     EN ENB ENH LOWGAIN LGB LGH IREF IREFIN G1 G3 VG1 VG3 VCAS VDD VSS  nilda_pd
.ends nilda_core
