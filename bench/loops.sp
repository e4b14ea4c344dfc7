NILDA replica bias loops: loop gain by Tian's double injection
* -----------------------------------------------------------------------------
* loops.sp   loop gain of both replica bias loops, whole macro
* -----------------------------------------------------------------------------
* The top cell's wiring is written out here, with a Tian probe in each join
* of a replica drain (X1, X3) and its follower's gate (FG1, FG3) where
* nilda.sp has a short. Each loop gets a voltage and then a current
* injection; the other loop stays closed, its probe at zero. Both loops are
* run twice: with PRE low, as the amplifier runs, and with PRE high, as in
* the precharge pulse after a wake, when the transmission gates join G1 and
* G3 to VG1 and VG3 through Rp1 and Rp3. The PRE-high runs write
* loopN_pre_*.dat.

* supply
Vdd     vdd   0     {vdd}

* precharge input: low in the first pass, vdd in the second
Vpre    pre   0     dc 0

* macro on its board, enabled
* dut begin
.include ../netlist/nilda.sp
.include board.inc
Xiref   vdd   iref  nilda_iref
Rsrc    in    0     50
Xlg     in    rfin  nilda_lg
RL      out   0     50
Xdut    vdd 0 rfin out iref vdd pre 0 s1 d1 d3 x1 fg1 x3 fg3   nilda_core
XWpad   rfin  0     cparasitic c=150f
XLs     s1    0     0     nilda_spiral  k=0.35
XLd     d1    vdd   0     nilda_spiral  k=1.0
XLo     d3    vdd   0     nilda_spiral  k=1.33
* dut end

* Tian probes: voltage in series from X to FG, current into FG
Vt1     fg1   x1    dc 0  ac 0
It1     0     fg1   dc 0  ac 0
Vt3     fg3   x3    dc 0  ac 0
It3     0     fg3   dc 0  ac 0

.control
set num_threads=1
save v(fg1) i(vt1) v(fg3) i(vt3)

* PRE low
* loop 1: voltage, then current injection
alter @vt1[acmag]=1
ac dec 50 1k 10g
wrdata loop1_v.dat real(v(fg1)) imag(v(fg1)) real(i(vt1)) imag(i(vt1))
alter @vt1[acmag]=0
alter @it1[acmag]=1
ac dec 50 1k 10g
wrdata loop1_i.dat real(v(fg1)) imag(v(fg1)) real(i(vt1)) imag(i(vt1))
alter @it1[acmag]=0

* loop 3: the same
alter @vt3[acmag]=1
ac dec 50 1k 10g
wrdata loop3_v.dat real(v(fg3)) imag(v(fg3)) real(i(vt3)) imag(i(vt3))
alter @vt3[acmag]=0
alter @it3[acmag]=1
ac dec 50 1k 10g
wrdata loop3_i.dat real(v(fg3)) imag(v(fg3)) real(i(vt3)) imag(i(vt3))
alter @it3[acmag]=0

* PRE high, tied to the supply; each ac finds its operating point again
let pre_high = @vdd[dc]
alter @vpre[dc] = pre_high
alter @vt1[acmag]=1
ac dec 50 1k 10g
wrdata loop1_pre_v.dat real(v(fg1)) imag(v(fg1)) real(i(vt1)) imag(i(vt1))
alter @vt1[acmag]=0
alter @it1[acmag]=1
ac dec 50 1k 10g
wrdata loop1_pre_i.dat real(v(fg1)) imag(v(fg1)) real(i(vt1)) imag(i(vt1))
alter @it1[acmag]=0

alter @vt3[acmag]=1
ac dec 50 1k 10g
wrdata loop3_pre_v.dat real(v(fg3)) imag(v(fg3)) real(i(vt3)) imag(i(vt3))
alter @vt3[acmag]=0
alter @it3[acmag]=1
ac dec 50 1k 10g
wrdata loop3_pre_i.dat real(v(fg3)) imag(v(fg3)) real(i(vt3)) imag(i(vt3))

* this run's CPU seconds (user and system) for CI's run-minute table
* (meas/cpu_table.py); $$ is ngspice's own process id
set run_pid = $$
echo "cpu_seconds = `ps h -o times -p $run_pid`"
.endc

.end
