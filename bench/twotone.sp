NILDA two-tone intermodulation
* -----------------------------------------------------------------------------
* twotone.sp   two -30 dBm tones 20 MHz apart
* -----------------------------------------------------------------------------

* supply
Vdd     vdd   0     {vdd}

* amplifier on its board, enabled, no precharge
* dut begin
.include ../netlist/nilda.sp
.include board.inc
Xiref   vdd   iref  nilda_iref
Xlg     in    rfin  nilda_lg
Xdut    vdd   0     rfin  out  iref  vdd  0  0  nilda
* dut end

* two tones in series, each -30 dBm available from 50 ohm
Vlow    vs    mid   dc 0  sin(0 20m 2.44g)
Vhigh   mid   0     dc 0  sin(0 20m 2.46g)
Rs      vs    in    50
RL      out   0     50

.control
set num_threads=1
* The last 100 ns hold whole periods of both tones and both products.
tran 2p 150n 50n 2p
linearize v(vs) v(out)
wrdata twotone.dat v(vs) v(out)
.endc

.end
