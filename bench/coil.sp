NILDA drawn coils: one-port L, Q and self-resonance of each coil
* -----------------------------------------------------------------------------
* coil.sp   one-port of each drawn coil at 2.45 GHz, M and SUB at ground
* -----------------------------------------------------------------------------
* Y11 = I / V with a 1 V AC source on P: L = -1 / (w Im Y11),
* Q = -Im Y11 / Re Y11; the self-resonance is where Im Y11 rises through 0.

.include ../netlist/coils/nilda_ls.sp
.include ../netlist/coils/nilda_ld.sp
.include ../netlist/coils/nilda_lo.sp
.include ../netlist/coils/nilda_lgs.sp

Vls     pls   0   dc 0  ac 1
Xls     pls   0   0   nilda_ls
Vld     pld   0   dc 0  ac 1
Xld     pld   0   0   nilda_ld
Vlo     plo   0   dc 0  ac 1
Xlo     plo   0   0   nilda_lo
Vlg     plg   0   dc 0  ac 1
Xlg     plg   0   0   nilda_lgs

.control
set num_threads=1
let w0 = 2*pi*2.45e9
ac lin 1 2.45g 2.45g
let y_ls = -i(vls)
let ls_l_nh = -1e9/(w0*imag(y_ls))
let ls_q = -imag(y_ls)/real(y_ls)
echo "ls_l_nh = $&ls_l_nh"
echo "ls_q = $&ls_q"
let y_ld = -i(vld)
let ld_l_nh = -1e9/(w0*imag(y_ld))
let ld_q = -imag(y_ld)/real(y_ld)
echo "ld_l_nh = $&ld_l_nh"
echo "ld_q = $&ld_q"
let y_lo = -i(vlo)
let lo_l_nh = -1e9/(w0*imag(y_lo))
let lo_q = -imag(y_lo)/real(y_lo)
echo "lo_l_nh = $&lo_l_nh"
echo "lo_q = $&lo_q"
let y_lg = -i(vlg)
let lg_l_nh = -1e9/(w0*imag(y_lg))
let lg_q = -imag(y_lg)/real(y_lg)
echo "lg_l_nh = $&lg_l_nh"
echo "lg_q = $&lg_q"
* self-resonance
ac dec 400 2g 100g
let yim_ls = imag(-i(vls))
meas ac srf_ls when yim_ls=0 rise=1
let ls_srf_ghz = srf_ls/1e9
echo "ls_srf_ghz = $&ls_srf_ghz"
let yim_ld = imag(-i(vld))
meas ac srf_ld when yim_ld=0 rise=1
let ld_srf_ghz = srf_ld/1e9
echo "ld_srf_ghz = $&ld_srf_ghz"
let yim_lo = imag(-i(vlo))
meas ac srf_lo when yim_lo=0 rise=1
let lo_srf_ghz = srf_lo/1e9
echo "lo_srf_ghz = $&lo_srf_ghz"
let yim_lg = imag(-i(vlg))
meas ac srf_lg when yim_lg=0 rise=1
let lg_srf_ghz = srf_lg/1e9
echo "lg_srf_ghz = $&lg_srf_ghz"

* this run's CPU seconds (user and system) for CI's run-minute table
* (meas/cpu_table.py); $$ is ngspice's own process id
set run_pid = $$
echo "cpu_seconds = `ps h -o times -p $run_pid`"
.endc
.end
