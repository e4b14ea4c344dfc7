# NILDA: duty-cycled 2.45 GHz low-noise amplifier on IHP SG13G2

NILDA is a hard-IP low-noise amplifier for the receiver of a low-power radio. It wakes from
power-down to full gain in about 200 ns, so the radio can sleep between packets without losing
the preamble, and its noise figure stays under 1.6 dB at every corner. The first stage is an
inductively degenerated cascode with an LC drain tank, and a common-source stage with an L-C
match drives the 50 ohm load. A replica bias mirror with precharge switches, a power-down network
and a small wake sequencer in SystemVerilog complete the macro. It uses the kit's sg13_lv MOS,
cap_cmim and rppd only, at 1.14 to 1.26 V and -40 to 85 C.

## 1. Block diagram

```
 board                   | nilda (VDD, VSS)                                            | board
 Vsrc-50R-Lg 6.8 nH Q 40 -+- RFIN -||- G1 -M1=M2- D1 -||- G3 -M3- D3 -||- RFOUT -+- RL 50R
                         |  pad   Cin  |   |  VCAS | Cc    |   |   |  Co   |      |
                         |  150 fF    Rb1  S1    Ld||Cd||Rd Rb3  VSS  Lo   Ro     |
                         |             |   Ls     VDD      |         VDD   VSS    |
 IREF (kit PMOS source) -+-[ nilda_pd: EN buffers, pull-downs, VCAS header, IREF cut-off ]-- EN
                         |  [ nilda_bias: replicas of M1 and M3, followers, PRE switches ]-- PRE
 nilda_seq (VDDD domain, 40 MHz) -- kit sg13g2 buffers on VDDD --> EN, PRE
```

The coils Ls, Ld and Lo are the project's pi model of a shielded spiral (netlist/nilda_spiral.sp)
and sit in the top cell `nilda` beside the core `nilda_core`, which holds every transistor, MIM
and resistor. Lg is a board part, one E12 value (6.8 nH) for all corners.

## 2. Results

The table below gives the specification's rows from `signoff run signoff/nilda.toml` (ngspice 45,
run 2026-12-23). Every figure comes from the schematic with estimated wire loads; the core is not
drawn yet, so no figure is from extraction. The worst corner is given with the range over the five
corners (tt, ss_hot, ss_cold, ff_cold, ff_hot).

| row | limit | worst | corner | range over corners | source |
|---|---|---|---|---|---|
| function (wake bench gain) | >= 12 dB | 19.9 dB | ss_hot | 19.9 to 23.2 dB | schematic |
| gain, S21 at 2.45 GHz | >= 12 dB | 20.0 dB | ss_hot | 20.0 to 23.2 dB | schematic |
| S11, 2.40 to 2.48 GHz | <= -8 dB | -13.3 dB | ss_hot | -15.5 to -13.3 dB | schematic |
| stability, least mu 0.1 to 10 GHz | > 1 | 1.0074 | ss_hot | 1.0074 to 1.0081 | schematic |
| NF at 2.45 GHz | <= 4.5 dB | 1.53 dB | ss_hot | 0.95 to 1.53 dB | schematic |
| wake-up to 1 dB of final | <= 1000 ns | 202.4 ns | ff_hot | 201.2 to 202.4 ns | schematic |
| wake-up, stretch | <= 300 ns | 202.4 ns | ff_hot | met | schematic |
| supply power enabled (tt) | <= 12 mW | 9.69 mW | tt | | schematic |
| power-down current, VDD + IREF | <= 5 uA | 0.49 uA | ff_hot | 0.0001 to 0.49 uA | schematic |
| gain, 10 mismatch samples (tt) | >= 12 dB | 21.3 dB | tt | 21.3 to 22.3 dB | schematic |
| NF, 10 mismatch samples (tt) | <= 4.5 dB | 1.26 dB | tt | 1.17 to 1.26 dB | schematic |
| sequencer bench failures, unknowns | 0, 0 | 0, 0 | | | Icarus |
| model gain error, IIP3 on the model | <= 0.5 dB, >= -10 dBm | not built | | | |
| sequencer setup, hold, route | >= 0, >= 0, 0 | not built | | | |

The least mu falls at 0.1 GHz, where the input and output networks are nearly lossless and mu'
tends to 1/|S11|. The bench reports the lesser of mu and mu' at each point; the load-side mu alone
is 1.10 there. The stage currents below, from `signoff sim signoff/nilda.toml supply` at each
corner (schematic), show how closely the replica mirror holds the budget of 5.0 and 2.5 mA.

| corner | stage 1 (mA) | stage 2 (mA) | bias incl. IREF (mA) | power (mW) | power-down (uA) |
|---|---|---|---|---|---|
| tt      | 5.15 | 2.71 | 0.21 | 9.69  | 0.009 |
| ss_hot  | 4.85 | 2.45 | 0.20 | 8.55  | 0.018 |
| ss_cold | 4.54 | 1.99 | 0.19 | 7.66  | 0.0001 |
| ff_cold | 5.36 | 2.92 | 0.22 | 10.72 | 0.004 |
| ff_hot  | 5.60 | 3.13 | 0.22 | 11.28 | 0.49 |

The wake-up curve and the S-parameters at tt (schematic, from the same run) are shown below. During
the 200 ns PRE pulse the gate of M1 sits on the bias node's bypass, so the gain reads about 5 dB
low; it steps to its final value within a few ns of PRE's fall. The gain is flat through most of
the pulse, and the bias nodes settle to within 2 mV of final 1 to 30 ns after PRE's fall (bias
bench, tt, ss_cold and ff_hot), so the wake-up time is set by the 200 ns PRE pulse that the
specification asks for.

![wake-up at tt](docs/img/wake_tt.png)
![S-parameters at tt](docs/img/sparams_tt.png)

The plots are made by `make plots` (docs/plots.py) from the run folder of `make signoff`.

## 3. Sign-off

`signoff` is a tool the project needs; it is installed on the project's machines and is not part of
this repository. It runs the benches at every corner and holds each figure to the locked limits in
signoff/nilda.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. Rows and parts
not met or not built yet stand in signoff/pending, which CI prints; while any stand there the run
ends SIGNOFF OPEN.

## 4. Use

The two commands are:

| command | what it does |
|---|---|
| `make sim` | runs every bench at the typical corner and prints its figures |
| `make test` | the unit tests of the measurement code, sizing scripts and sequencer, then `signoff run` whole (what CI runs) |

`.ci/run` installs the Python packages in build/venv and calls `make test`. It needs ngspice 45
with the XSPICE code models and Icarus's ivlng, Icarus Verilog 13, the IHP kit in $PDK_ROOT and
`signoff`. `make tables` regenerates the sizing tables in size/tables.

## 5. Files

| folder | contents |
|---|---|
| netlist/ | one block a file: bias, stage1, tank, stage2, pd, core, spiral, top |
| bench/ | ngspice decks sp, noise, wake, supply, bias; board parts; the sequencer's d_cosim driver |
| rtl/ | the wake sequencer, its clock gate and its self-checking testbench |
| meas/ | measurement code used by the benches' post scripts |
| size/ | gm/ID, fT, Cgs and leakage tables, the coil one-port table, first sizes and Friis budget |
| tests/ | unit tests, test cases and planted faults |
| docs/ | design review table, design failures, plots |
