NILDA sequencer counts on the amplifier model
* -----------------------------------------------------------------------------
* sequencer_counts.sp   Sequencer counts over a schedule of wake requests
* -----------------------------------------------------------------------------

* Logic simulation has no analog corner: the buffers run at tt, 27 C, 1.2 V.
* model.sequencer_bench runs this deck once for each compiled pre_cycles and
* ready_cycles, with the include below pointed at that build.
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd  = 1.2
.param vddd = 1.2
.include $ROOT/bench/nilda_seq.inc

* supplies
Vdd     vdd     0      {vdd}
Vddd    vddd    0      {vddd}

* sequencer: 40 MHz clock, reset held through the operating point
Vclk    clk     0      pulse(0 {vddd} 5n 200p 200p 12.3n 25n)
Vrst    rstn    0      pwl(0 0 50n 0 50.2n {vddd})
Xseq    vddd 0 clk rstn wake en pre ready   nilda_seq_drv

* wake requests, 200 ps edges
* Each request rises 2 to 21 ns before a clock edge, and only once the sequence
* before it has ended, even one stretched to a 15-cycle PRE pulse.
*   case            start     width
*   long             100 ns   1700 ns   READY at every count up to 63
*   short           2303 ns     40 ns   under two clocks
*   short           2811 ns     60 ns
*   short           3317 ns    130 ns   five clocks
*   dropped         3909 ns    400 ns   after PRE, before READY at 40
*   back to back    4821 ns   1200 ns   then 106 ns low
*                   6127 ns   1200 ns
Vwake   wake    0      pwl(0 0
+ 100n  0  100.2n  {vddd}  1800n  {vddd}  1800.2n  0
+ 2303n 0  2303.2n {vddd}  2343n  {vddd}  2343.2n  0
+ 2811n 0  2811.2n {vddd}  2871n  {vddd}  2871.2n  0
+ 3317n 0  3317.2n {vddd}  3447n  {vddd}  3447.2n  0
+ 3909n 0  3909.2n {vddd}  4309n  {vddd}  4309.2n  0
+ 4821n 0  4821.2n {vddd}  6021n  {vddd}  6021.2n  0
+ 6127n 0  6127.2n {vddd}  7327n  {vddd}  7327.2n  0)

* pin loads
Cen     en      0      50f
Cpre    pre     0      50f

* model, tone off
* The counts need no tone, and one would hold the step near 20 ps for 7.5 us.
.model nilda_model nilda
Nnilda  in      out    en    vdd   0   nilda_model
Rs      in      0      50
RL      out     0      50

.control
set num_threads=1
pre_osdi nilda.osdi
save v(clk) v(wake) v(en) v(pre) v(ready)

* A 1 ns step moves the pin edges by 0.05 ns against a 0.1 ns step.
tran 1n 7.5u

* record for meas.sequencer
wrdata logic.dat v(clk) v(wake) v(en) v(pre) v(ready)
.endc

.end
