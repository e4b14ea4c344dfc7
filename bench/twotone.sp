NILDA model two-tone intermodulation
* -----------------------------------------------------------------------------
* twotone.sp   two -30 dBm tones 20 MHz apart on the model
* -----------------------------------------------------------------------------

* supply
Vdd     vdd   0     {vdd}

* model, enabled
* dut begin
.include nilda_model.inc
Nnilda  in    out   vdd   vdd   0   nilda_model
* dut end

* two tones in series, each -30 dBm available from 50 ohm
Vlow    vs    mid   dc 0  sin(0 20m 2.44g)
Vhigh   mid   0     dc 0  sin(0 20m 2.46g)
Rs      vs    in    50
RL      out   0     50

.control
set num_threads=1
pre_osdi nilda.osdi

* The last 100 ns hold whole periods of both tones and both products.
tran 2p 150n 50n 2p
linearize v(vs) v(out)
wrdata twotone.dat v(vs) v(out)
.endc

.end
