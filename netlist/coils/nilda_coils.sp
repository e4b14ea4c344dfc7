* -----------------------------------------------------------------------------
* nilda_coils.sp   the macro with its coils drawn: the drawn-coil variants
* -----------------------------------------------------------------------------
* The variant's core (its tank re-picked for the drawn Ld) and the drawn
* coils, each a cell of its own: Ls, Ld and Lo the kit's inductor2, and in
* nilda_coils_lg the dual-layer Lg as well. Each coil reaches the core's ports
* over its TopMetal2 routes as placed in the floorplan (layout/coils.toml;
* routes.sp, generated). The couplings between the windings are K lines in
* couplings.inc and couplings_lg.inc (generated), which a deck includes at
* its top level (bench/coils_dut.inc).

.include nilda_core.sp
.include nilda_ls.sp
.include nilda_ld.sp
.include nilda_lo.sp
.include nilda_lgs.sp
.include routes.sp

* board Lg: RFIN pad - core
.subckt nilda_coils VDD VSS RFIN RFOUT IREF EN PRE LOWGAIN
Xcore   VDD VSS RFIN RFOUT IREF EN PRE LOWGAIN S1 D1 D3 X1 X1 X3 X3   nilda_core
* pad, estimated as for the macro
XWpad   RFIN VSS cparasitic c=150f
* Ls: S1 to the VSS bus; Ld: D1 to VDD; Lo: D3 to VDD
XRs     S1  s1c  s1v  VSS  VSS  nilda_route_ls
XLs     s1c s1v  VSS        nilda_ls
XRd     D1  d1c  d1v  VDD  VSS  nilda_route_ld
XLd     d1c d1v  VSS        nilda_ld
XRo     D3  d3c  d3v  VDD  VSS  nilda_route_lo
XLo     d3c d3v  VSS        nilda_lo
.ends nilda_coils

* drawn Lg on chip: RFIN pad - Lg - its route - the core's RFIN (Cin)
.subckt nilda_coils_lg VDD VSS PAD RFOUT IREF EN PRE LOWGAIN
Xcore   VDD VSS RFIN RFOUT IREF EN PRE LOWGAIN S1 D1 D3 X1 X1 X3 X3   nilda_core
* pad, estimated as for the macro, at Lg's P lead
XWpad   PAD VSS cparasitic c=150f
XLg     PAD gm   VSS        nilda_lgs
XRg     gm  RFIN VSS        nilda_route_lgs
XRs     S1  s1c  s1v  VSS  VSS  nilda_route_ls
XLs     s1c s1v  VSS        nilda_ls
XRd     D1  d1c  d1v  VDD  VSS  nilda_route_ld
XLd     d1c d1v  VSS        nilda_ld
XRo     D3  d3c  d3v  VDD  VSS  nilda_route_lo
XLo     d3c d3v  VSS        nilda_lo
.ends nilda_coils_lg
