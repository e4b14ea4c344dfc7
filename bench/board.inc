* -----------------------------------------------------------------------------
* board.inc   board parts and reference current source
* -----------------------------------------------------------------------------

* board gate coil, one E12 value for all corners, stated Q 40; 8.2 nH with
* the 1.44 pF Cin, for a small gate node and a fast wake
.param lg_nh = 8.2
.param f0    = 2.45g
.subckt nilda_lg A B
Lg      A  M  {lg_nh*1n}
Rg      M  B  {2*3.14159265*f0*lg_nh*1n/40}
.ends nilda_lg

* reference current: ideal 50 uA into a kit PMOS mirror, so the
* macro's cut-off can starve the output device in power-down
.subckt nilda_iref VDD OUT
Iref    D  0  50u
XMd     D  D  VDD VDD  sg13_lv_pmos w=8u l=2u ng=2
XMo     OUT D VDD VDD  sg13_lv_pmos w=8u l=2u ng=2
.ends nilda_iref
