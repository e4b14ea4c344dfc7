Wake sequencer in d_cosim driving EN and PRE loads
* -----------------------------------------------------------------------------
* seq_cosim_demo.sp  Sequencer in d_cosim driving EN and PRE loads
* -----------------------------------------------------------------------------

* The temperature and vddd come from the corner, so the deck sets neither.
.lib cornerMOSlv.lib mos_tt
.include $ROOT/bench/nilda_seq.inc

* supply and logic inputs, 200 ps edges
* Reset is held low through the operating point and released at 50 ns.
Vddd    VDDD  0  {vddd}
Vclk    CLK   0  PULSE(0 {vddd} 5n 200p 200p 12.3n 25n)
Vrst    RSTN  0  PWL(0 0  50n 0  50.2n {vddd})
Vwake   WAKE  0  PWL(0 0  100n 0  100.2n {vddd}  1300n {vddd}  1300.2n 0)

* sequencer and the amplifier's pin loads
Xseq    VDDD 0 CLK RSTN WAKE EN PRE READY  nilda_seq_drv
Cen     EN   0  50f
Cpre    PRE  0  50f

.control
set num_threads=1
save v(EN) v(PRE) v(READY) v(VDDD)
tran 0.1n 1.5u

* edges at half of vddd
let half = 0.5 * v(VDDD)[0]
let low  = 0.1 * v(VDDD)[0]
let high = 0.9 * v(VDDD)[0]
meas tran en_before_v  max  v(EN)  from=0 to=100n
meas tran en_rise_s    when v(EN)=$&half    rise=1
meas tran pre_rise_s   when v(PRE)=$&half   rise=1
meas tran pre_fall_s   when v(PRE)=$&half   fall=1
meas tran ready_rise_s when v(READY)=$&half rise=1
meas tran en_fall_s    when v(EN)=$&half    fall=1
meas tran ready_fall_s when v(READY)=$&half fall=1
meas tran en_high_v    avg  v(EN)  from=400n to=1200n
meas tran pre_high_v   avg  v(PRE) from=200n to=300n
meas tran en_10_s      when v(EN)=$&low  rise=1
meas tran en_90_s      when v(EN)=$&high rise=1
meas tran pre_90_s     when v(PRE)=$&high fall=1
meas tran pre_10_s     when v(PRE)=$&low  fall=1

* figures
let en_edge_ns      = en_rise_s * 1e9
let pre_skew_ns     = (pre_rise_s - en_rise_s) * 1e9
let pre_width_ns    = (pre_fall_s - pre_rise_s) * 1e9
let ready_delay_ns  = (ready_rise_s - en_rise_s) * 1e9
let en_fall_ns      = en_fall_s * 1e9
let ready_skew_ns   = (ready_fall_s - en_fall_s) * 1e9
let en_rise_ps      = (en_90_s - en_10_s) * 1e12
let pre_fall_ps     = (pre_10_s - pre_90_s) * 1e12
print en_edge_ns pre_skew_ns pre_width_ns ready_delay_ns en_fall_ns ready_skew_ns
print en_rise_ps pre_fall_ps
.endc

.end
