NILDA S-parameters in band and over the stability sweep
* -----------------------------------------------------------------------------
* sp.sp   S-parameters in band and over the stability sweep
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

* The ports carry their own 50 ohm, so they are the only terminations:
* a source or load resistor beside them would count each twice.
Vport1  in    0     dc 0  ac 1  portnum 1  z0 50
Vport2  out   0     dc 0  ac 1  portnum 2  z0 50

* reference impedance for wrs2p
.csparam Rbase=50

.control
set num_threads=1

* band figures, 2.45 GHz is a point
sp lin 17 2.40g 2.48g
wrs2p band.s2p

* stability sweep, 5 MHz steps
sp lin 1981 0.1g 10g
wrs2p wide.s2p

* this run's CPU seconds (user and system) for CI's run-minute table
* (meas/cpu_table.py); $$ is ngspice's own process id
set run_pid = $$
echo "cpu_seconds = `ps h -o times -p $run_pid`"
.endc

.end
