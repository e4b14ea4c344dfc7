NILDA model wake-up with a -40 dBm tone
* -----------------------------------------------------------------------------
* model_wake.sp   model wake-up from an EN edge through a kit buffer
* -----------------------------------------------------------------------------

.include sg13g2_stdcell.spice

* supplies
Vdd     vdd   0     {vdd}
Vddd    vddd  0     {vddd}

* EN at 100 ns from a kit buffer on VDDD
Ven     en_in   0   pwl(0 0 100n 0 100.2n {vddd})
Xben    en      en_in   vddd 0  sg13g2_buf_4

* model
* dut begin
.include nilda_model.inc
Nnilda  in    out   en    vdd   0   nilda_model
* dut end

* -40 dBm available from 50 ohm, steady before EN
Vs      vs    0     dc 0 sin(0 6.325m 2.45g 50n)
Rs      vs    in    50
RL      out   0     50

.control
set num_threads=1
pre_osdi nilda.osdi
tran 10p 0.6u 0 10p
linearize v(en) v(vs) v(out)
wrdata wake.dat v(en) v(vs) v(out)
.endc

.end
