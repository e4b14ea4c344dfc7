NILDA noise figure at 2.45 GHz
* -----------------------------------------------------------------------------
* noise.sp   noise figure with a 50 ohm source at 290 K
* -----------------------------------------------------------------------------

* KLU breaks .noise, so keep the sparse solver
.options sparse

* supply
Vdd     vdd   0     {vdd}

* The source resistor is noiseless and meas.noise_post adds its share at
* 290 K. ngspice 45 gives a resistor with an instance temp of 16.85 the noise
* of 290 K plus tnom in Celsius (317 K), at any circuit temperature.
Vsrc    src   0     dc 0  ac 1
Rsrc    src   in    50    noisy=0

* amplifier on its board, enabled, no precharge
* dut begin
.include ../netlist/nilda.sp
.include board.inc
Xiref   vdd   iref  nilda_iref
Xlg     in    rfin  nilda_lg
Xdut    vdd   0     rfin  out  iref  vdd  0  0  nilda
* dut end

* load
RL      out   0     50    noisy=0

.control
set num_threads=1
noise v(out) vsrc lin 5 2.43g 2.47g
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum

* this run's CPU seconds (user and system) for CI's run-minute table
* (meas/cpu_table.py); $$ is ngspice's own process id
set run_pid = $$
echo "cpu_seconds = `ps h -o times -p $run_pid`"
.endc

.end
