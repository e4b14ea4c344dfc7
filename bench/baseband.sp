NILDA bias wake-up after EN, no tone
* -----------------------------------------------------------------------------
* baseband.sp   supply current after EN and a 200 ns PRE pulse
* -----------------------------------------------------------------------------

.include sg13g2_stdcell.spice
.options method=gear
* KLU: the model bench, which runs this deck on the RC-extracted core, took
* 3.2 minutes at tt against 5.9 without it, with the same figures
.options klu

* supplies
* The reference mirror has its own supply, so Vdd carries the macro alone.
Vdd     vdd   0     {vdd}
Vddr    vddr  0     {vdd}
Vddd    vddd  0     {vddd}

* amplifier on its board, terminated, no tone
* dut begin
.include ../netlist/nilda.sp
.include board.inc
Xiref   vddr  iref  nilda_iref
Xlg     in    rfin  nilda_lg
Xdut    vdd   0     rfin  out  iref  en  pre  0  nilda
* dut end
Rs      in    0     50
RL      out   0     50

* EN at 20 ns and PRE for the default 8 cycles of 25 ns, from kit buffers
Ven     en_in   0   pwl(0 0 20n 0 20.2n {vddd})
Vpre    pre_in  0   pwl(0 0 20n 0 20.2n {vddd} 220n {vddd} 220.2n 0)
Xben    en      en_in   vddd 0  sg13g2_buf_4
Xbpre   pre     pre_in  vddd 0  sg13g2_buf_4

.control
set num_threads=1
tran 0.1n 0.8u 0 1n
wrdata baseband.dat i(vdd) v(en)
.endc

.end
