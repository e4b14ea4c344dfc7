# -----------------------------------------------------------------------------
# lef.tcl   LEF abstract of the drawn core, by Magic's lef write
# -----------------------------------------------------------------------------
# Run by `make lef` in build/lef with GDS and LEF in the environment. Each
# labelled port becomes a PIN on its own net's metal, with its direction and
# use for the integrator; -hide puts every other shape under one OBS a layer.

gds readonly true
gds read $env(GDS)
load nilda_core
select top cell
port makeall

# direction and use of each port
foreach {pin class use} {
    RFIN  input  analog
    RFOUT output analog
    IREF  input  analog
    EN    input  signal
    PRE   input  signal
    LOWGAIN input signal
    S1    inout  analog
    D1    inout  analog
    D3    inout  analog
    X1    inout  analog
    FG1   inout  analog
    X3    inout  analog
    FG3   inout  analog
    VDD   inout  power
    VSS   inout  ground
} {
    if {[port $pin index] < 0} { puts stderr "lef.tcl: no port $pin"; exit 1 }
    port $pin class $class
    port $pin use $use
}

lef write $env(LEF) -hide
quit -noprompt
