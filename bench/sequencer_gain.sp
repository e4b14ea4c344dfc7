NILDA sequencer READY against the model's gain
* -----------------------------------------------------------------------------
* sequencer_gain.sp   READY against the model's settling gain
* -----------------------------------------------------------------------------

* The model bench runs this deck at each corner, under that corner's header,
* with the default counts (8 and 40) and the card it fitted there.
.include $ROOT/bench/nilda_seq.inc

* supplies
Vdd     vdd     0      {vdd}
Vddd    vddd    0      {vddd}

* sequencer: 40 MHz clock, reset held through the operating point
Vclk    clk     0      pulse(0 {vddd} 5n 200p 200p 12.3n 25n)
Vrst    rstn    0      pwl(0 0 50n 0 50.2n {vddd})
Vwake   wake    0      pwl(0 0 100n 0 100.2n {vddd})
Xseq    vddd 0 clk rstn wake en pre ready   nilda_seq_drv

* pin loads
Cen     en      0      50f
Cpre    pre     0      50f

* model, fitted at this corner
.include nilda_model.inc
Nnilda  in      out    en    vdd   0   nilda_model

* -40 dBm available from 50 ohm, from the wake request on
Vs      vs      0      dc 0 sin(0 6.325m 2.45g 100n)
Rs      vs      in     50
RL      out     0      50

.control
set num_threads=1
pre_osdi nilda.osdi
save v(clk) v(wake) v(en) v(pre) v(ready) v(vs) v(out)

* The record ends about 100 ns after READY.
* A 10 ps step is 41 points a period of the tone. At 20 ps the linearised
* record lost up to 1 % of the tone's amplitude where the solver's own steps
* were coarse, so the ideal source read 1 % uneven at ff_hot and ss_hot.
tran 10p 1.25u 0 10p

* records for meas.sequencer and meas.wake
wrdata logic.dat v(clk) v(wake) v(en) v(pre) v(ready)
linearize v(en) v(vs) v(out)
wrdata wake.dat v(en) v(vs) v(out)
.endc

.end
