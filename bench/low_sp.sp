NILDA low-gain mode: S-parameters in band, the step from the normal mode, and stability
* -----------------------------------------------------------------------------
* low_sp.sp   S-parameters with LOWGAIN high, then the band with it low
* -----------------------------------------------------------------------------

* supplies: LOWGAIN comes from the radio's VDDD domain
Vdd     vdd   0     {vdd}
Vlg     lg    0     {vddd}

* amplifier on its board, enabled, no precharge, low-gain mode
* dut begin
.include ../netlist/nilda.sp
.include board.inc
Xiref   vdd   iref  nilda_iref
Xlg     in    rfin  nilda_lg
Xdut    vdd   0     rfin  out  iref  vdd  0  lg  nilda
* dut end

* The ports carry their own 50 ohm, so they are the only terminations.
Vport1  in    0     dc 0  ac 1  portnum 1  z0 50
Vport2  out   0     dc 0  ac 1  portnum 2  z0 50

* reference impedance for wrs2p
.csparam Rbase=50

.control
set num_threads=1

* low-gain mode: band figures, 2.45 GHz is a point
sp lin 17 2.40g 2.48g
wrs2p band.s2p

* low-gain mode: stability sweep in 10 MHz steps (the locked row's sweep of
* the normal mode takes 5 MHz steps; mu here has no narrow feature to miss,
* as the shunt lowers every Q in the loop)
sp lin 991 0.1g 10g
wrs2p wide.s2p

* normal mode at the same corner, for the step: the band alone
alter vlg dc = 0
sp lin 17 2.40g 2.48g
wrs2p band_normal.s2p

* this run's CPU seconds (user and system) for CI's run-minute table
* (meas/cpu_table.py); $$ is ngspice's own process id
set run_pid = $$
echo "cpu_seconds = `ps h -o times -p $run_pid`"
.endc

.end
