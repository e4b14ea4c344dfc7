* -----------------------------------------------------------------------------
* coils_dut.inc   the drawn-coil variant on its board, for bench/coils_*.sp
* -----------------------------------------------------------------------------
* lg_onchip (bench/coils_board.inc or coils_onchip.inc, by the configuration's
* variable lg) picks the board's Lg or the drawn one. The couplings between
* coils stand at the deck's top level: ngspice resolves a K line between
* inductors of two subcircuits only there, by their full names under xdut.
* dut begin
.include ../netlist/coils/nilda_coils.sp
.include board.inc
Xiref   vdd   iref  nilda_iref
.if (lg_onchip == 1)
Xdut    vdd   0     in    out  iref  vdd  0  0  nilda_coils_lg
.include ../netlist/coils/couplings_lg.inc
.else
Xlg     in    rfin  nilda_lg
Xdut    vdd   0     rfin  out  iref  vdd  0  0  nilda_coils
.include ../netlist/coils/couplings.inc
.endif
* dut end
