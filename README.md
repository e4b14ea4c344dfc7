# NILDA: duty-cycled 2.45 GHz low-noise amplifier on IHP SG13G2

NILDA is a hard-IP low-noise amplifier for the receiver of a low-power radio. It wakes from
power-down to within 1 dB of full gain in 38 to 77 ns, so the radio can sleep between packets
without losing the preamble, and its noise figure on the extracted core stays under 1.8 dB at
every corner. The first stage is an inductively degenerated cascode with an LC drain tank, and a
common-source stage with an L-C match drives the 50 ohm load. A replica bias mirror with
precharge switches, a power-down network and a small wake sequencer in SystemVerilog complete the
macro. It uses the kit's sg13_lv MOS, cap_cmim and rppd only, at 1.14 to 1.26 V and -40 to 85 C.
The core is drawn by a gdstk script, is clean in the kit's DRC, matches in LVS, and its
Magic-extracted netlist is what every bench simulates.

## 1. Block diagram

```
 board                   | nilda (VDD, VSS)                                            | board
 Vsrc-50R-Lg 6.8 nH Q 40 -+- RFIN -||- G1 -M1=M2- D1 -||- G3 -M3- D3 -||- RFOUT -+- RL 50R
                         |  pad   Cin  |   |  VCAS | Cc    |   |   |  Co   |      |
                         |  150 fF    Rb1  S1    Ld||Cd||Rd Rb3  VSS  Lo   Ro     |
                         |             |   Ls     VDD      |         VDD   VSS    |
 IREF (kit PMOS source) -+-[ nilda_pd: EN buffers, pull-downs, VCAS header, IREF cut-off ]-- EN
                         |  [ nilda_bias: replicas of M1 and M3, followers, PRE switches ]-- PRE
                         |    X1 = FG1, X3 = FG3 (joined in the top cell)
 nilda_seq (VDDD domain, 40 MHz) -- kit sg13g2 buffers on VDDD --> EN, PRE
```

The coils Ls, Ld and Lo are the project's pi model of a shielded spiral (netlist/nilda_spiral.sp)
and sit in the top cell `nilda` beside the core `nilda_core`, which holds every transistor, MIM
and resistor. The pad estimate (150 fF) also sits in the top cell. Lg is a board part, one E12
value (6.8 nH) for all corners. Each replica loop closes through a long-L source follower whose
gate (FG1, FG3) is a port of the core, joined to the replica's drain (X1, X3) in the top cell, so
that the loops bench can break it on the extracted core. While PRE is high, transmission gates in
series with 3 kohm (Rp1, Rp3) charge Cin and Cc from the bias nodes without loading the RF gates.

## 2. Results

### 2.1 The specification's rows

The table below gives every locked row from `signoff run signoff/nilda.toml` (ngspice 45, run
2026-12-24 03:40 UTC, commit 5fd6786), in which every row was met; the model's rows are from the
model bench with its cubic fitted at 1 dB compression (04:20 UTC, the code of commit 67f2ad3).
The core is simulated as extracted by Magic (capacitance only) in every bench; the wake and
function rows also hold the kit's sg13g2 buffers of the sequencer, which signoff lists as
schematic. Power is locked at tt alone, as the specification states it. The datasheet
(doc/datasheet.md) gives every figure over the corners.

| row | limit | worst | corner | range over the five corners | source |
|---|---|---|---|---|---|
| function, wake bench gain at tt | >= 12 dB | 22.58 dB | tt | | extraction |
| function, every corner | >= 12 dB | 21.35 dB | ss_hot | 21.35 to 23.48 dB | extraction |
| gain, S21 at 2.45 GHz | >= 12 dB | 21.43 dB | ss_hot | 21.43 to 23.49 dB | extraction |
| S11, 2.40 to 2.48 GHz | <= -8 dB | -14.43 dB | ss_hot | -16.34 to -14.43 dB | extraction |
| stability, least mu 0.1 to 10 GHz | > 1 | 1.0075 | ss_hot | 1.0075 to 1.0079 | extraction |
| replica loops, least phase margin | >= 45 deg | 70.0 deg | ff_cold | 70.0 to 71.9 deg | extraction |
| NF at 2.45 GHz | <= 4.5 dB | 1.73 dB | ss_hot | 1.14 to 1.73 dB | extraction |
| wake-up to 1 dB of final | <= 1000 ns | 77.2 ns | ss_cold | 37.8 to 77.2 ns | extraction |
| wake-up, stretch | <= 300 ns | 77.2 ns | ss_cold | met | extraction |
| supply power enabled (tt) | <= 12 mW | 9.87 mW | tt | | extraction |
| power-down current, VDD + IREF | <= 5 uA | 0.64 uA | ff_hot | 0.0001 to 0.64 uA | extraction |
| gain, 10 mismatch samples (tt) | >= 12 dB | 21.71 dB | tt | 21.71 to 23.41 dB | extraction |
| NF, 10 mismatch samples (tt) | <= 4.5 dB | 1.49 dB | tt | 1.41 to 1.49 dB | extraction |
| model gain against the extraction | <= 0.5 dB | 0.007 dB | ff_cold | 0.005 to 0.007 dB | model and extraction |
| IIP3 on the model, stretch | >= -10 dBm | -9.49 dBm | ff_cold | -9.49 to -7.74 dBm | model |
| sequencer bench failures, unknowns (Icarus and d_cosim around the model) | 0, 0 | 0, 0 | | | Icarus, model |
| sequencer setup slack, slow and fast, 5% derate | >= 0 ns | 11.13 ns | slow | | routed netlist |
| sequencer hold slack, slow and fast, 5% derate | >= 0 ns | 0.10 ns | fast | | routed netlist |
| sequencer detailed-route violations | 0 | 0 | | | routed layout |

`signoff run signoff/nilda_core.toml` on the drawn core alone ended SIGNOFF PASS:
zero DRC errors in the kit's decks, LVS matched, and core_gain 21.43 to 23.49 dB over the five
corners. The planted faults are caught: the stage-1 replica left at its old finger width fails
the power row (15.4 mW at tt), the VCAS header wired to ENH instead of ENB fails the power-down
row (398 uA at tt) and moves the model's idd_pd from 9.6 nA to 0.4 mA, the PRE counter slip fails
the sequencer bench, and a via left out of the replica cascode's gate fails LVS.

### 2.2 Bias and supply

The supply bench of the same sign-off run gives each stage's current and the replicas' headroom
at every corner (extraction). The budget is 5.0 and 2.5 mA within 15%, and a headroom VDD - X of
at least the PMOS copy's vdss plus 50 mV, about 170 mV at ss_cold.

| corner | stage 1 (mA) | stage 2 (mA) | bias incl. IREF (mA) | power (mW) | VDD - X1 (mV) | VDD - X3 (mV) | power-down (uA) |
|---|---|---|---|---|---|---|---|
| tt      | 5.29 | 2.67 | 0.26 | 9.87  | 446 | 423 | 0.011 |
| ss_hot  | 5.01 | 2.44 | 0.25 | 8.77  | 378 | 357 | 0.024 |
| ss_cold | 4.78 | 2.16 | 0.24 | 8.19  | 193 | 180 | 0.0001 |
| ff_cold | 5.50 | 2.83 | 0.27 | 10.84 | 501 | 478 | 0.004 |
| ff_hot  | 5.88 | 3.15 | 0.27 | 11.72 | 695 | 663 | 0.64 |

The headroom holds at ss_cold. The currents are within 15% except at ff_hot, where stage 1 is
18% and stage 2 26% high. Stage 2's replica runs 0.2 to 0.5 V below M3's drain voltage, and three
attempts to close that gap are recorded in doc/failures.md (10). The bias branch is 0.26 mA at tt
against a 0.25 mA budget, because M1's replica now carries 100 uA. Over 10 fixed-seed mismatch
samples at tt (`signoff sim signoff/nilda.toml supply --corner tt --samples 10`, extraction)
stage 1 draws 4.98 to 5.62 mA and stage 2 2.28 to 3.06 mA. doc/crossings.md gives the replica
currents and switch resistances at every corner, from the schematic.

### 2.3 RF devices

M1 carries the kit's RF model (rfmode=1), which sign-off simulates finger by finger on the
extracted core. M2's gate is an AC ground, and on M3 the RF model moved S21 by 0.7 dB at tt, so
both keep the plain model. M1 is 50 fingers of 6 um: the RF model costs about 1.2 s of CPU a
finger for each 100 ns of the wake deck, and 100 fingers had made a 0.7 us wake run 22.8 minutes
long at tt. The readings below are sp and noise runs at tt (`signoff sim ... sp noise --corner
tt`, 2026-12-24, commit 2ea218a).

| M1 written and simulated as | S21 (dB) | worst S11 in band (dB) | NF (dB) |
|---|---|---|---|
| schematic, one instance, plain model (`pre_layout=1`) | 22.84 | -16.0 | 1.30 |
| schematic, one instance, `rfmode=1` | 21.16 | -25.5 | 2.69 |
| extraction, plain model (`pre_layout=0`) | 21.68 | -11.3 | 1.57 |
| extraction, `rfmode=1` finger by finger (as signed off) | 22.62 | -15.8 | 1.45 |

The one-instance RF reading is pessimistic, because the model adds about 40 ohm of gate
resistance to each instance whatever its finger count. Lg (6.8 nH) and the tank capacitor were
set on the first extraction, which had put the gain peak at 2.33 GHz; with Cd at 0.63 pF it is at
2.47 GHz and S21 is flat within 0.1 dB over the band.

### 2.4 Wake-up

The wake bench runs the whole macro with the sequencer in d_cosim and a -40 dBm tone. t = 0 is
EN's 50% crossing, and the 200 ns PRE pulse follows it. The figures are from the sign-off run
(extraction). The release step is the settled gain less the gain in the 20 ns before PRE falls.

| corner | t_wake (ns) | settled gain (dB) | release step (dB) |
|---|---|---|---|
| tt      | 49.9 | 22.58 | 0.002 |
| ss_hot  | 63.4 | 21.35 | 0.007 |
| ss_cold | 77.2 | 22.53 | 0.009 |
| ff_cold | 41.3 | 23.48 | 0.003 |
| ff_hot  | 37.8 | 22.44 | -0.005 |

The gain is within 1 dB of final while PRE is still high at every corner, against a budget of
100 ns. With a sequencer that never pulses PRE (`make wake-nopre`, the same deck with
pre_cycles = 0 and a 1.7 us record, run 2026-12-24 01:49 UTC at commit d6b1c2f, extraction) the
macro wakes in 150.1 ns at tt and 195.1 ns at ss_cold, against the 1 us row, settling to the same
gain (22.58 and 22.53 dB). Each of those runs took 28 to 29 minutes, which is why it stays out of
CI.

![wake-up at tt](doc/img/wake_tt.png)
![S-parameters at tt](doc/img/sparams_tt.png)

The plots are made by `make plots` (doc/plots.py) from the run folder of `make signoff`.

The sequencer's bench (`rtl/run_bench.sh`, the rtl rows) runs the Icarus testbench, then the
sequencer in d_cosim through the same bridges and kit buffers driving the amplifier's Verilog-A
model (meas/sequencer_bench.py, tt, 1.2 V). Six builds, pre_cycles/ready_cycles 8/40, 4/10,
15/63, 0/12, 9/0 and 2/1, each see seven wake requests (bench/sequencer_counts.sp): one of 1.7 us,
three shorter than the 8-cycle PRE pulse (40, 60 and 130 ns), one dropped after PRE and before
READY (400 ns), and two of 1.2 us, 106 ns apart. At vddd/2 on the buffered pins EN must rise 2 to
3 clocks after each request and PRE with it for pre_cycles clocks, READY ready_cycles clocks
after EN, and all three must fall 2 to 3 clocks after the request ends, or with PRE if that is
later; every edge within 1 ns after a clock edge (the pins follow it by 0.13 to 0.29 ns). With
the default counts and a -40 dBm tone (bench/sequencer_gain.sp, wake time constant tau_slowest
= 40 ns, above the model bench's slowest fit of 38.4 ns at ss_cold), READY must rise after the model's
gain is within 1 dB of final. The gain gets there 88.8 ns after EN and READY 911 ns later. All
622 checks pass; the PRE counter slip fails 49 of them here, besides 101 in Icarus. The whole
bench takes 28 to 35 s of one core.

### 2.5 Layout

The core measures 264.5 by 141.7 um (37,092 um2 from LVS, coils out), with 1,361 fF of extracted
wiring capacitance. RFIN is on the west edge with Cin beside it, RFOUT on the east edge, the coil
ports S1, D1 and D3 on TopMetal2 along the north edge, and the bias and power-down rows along the
south edge with their pins at the south-west corner. The replicas sit beside their stage devices
with a dummy finger each side, and the PMOS copies are interdigitated with end dummies. A VSS
ring of substrate ties surrounds the core.

![layout of nilda_core](doc/img/nilda_core_layout.png)

### 2.6 Run time

CI runs both configurations whole. `make test` prints the minutes of each run, one ngspice thread
a run, from its start to the last write of its log. In the CI run of 2026-12-24 04:29 UTC
(`.ci/run` on a clean clone of commit 5bf75fa with an empty HOME) the wake bench took 11.3 to
12.4 minutes a corner, the model bench 2.5 to 3.1, the flow 1.3 on two threads, the rtl bench
0.6 and every other bench under 0.9 a corner, mismatch samples included: 80 run-minutes in all.
The macro's run took 13.4 minutes of wall time on 8 cores (746 s for the rows, 59 s for the
faults), the drawn core's 27 s, and the whole of `.ci/run` 898 s. 226 unit tests passed, both
runs ended SIGNOFF PASS, and every figure of the rows, the model's included, was the same as in
the runs that the tables above name.

## 3. Sign-off

`signoff` is a tool the project needs; it is installed on the project's machines and is not part of
this repository. It runs the benches at every corner and holds each figure to the locked limits in
signoff/nilda.limits.toml (the macro, kind models, with the extracted core through its layout key)
and signoff/nilda_core.limits.toml (the drawn core, kind analog, with DRC, LVS and extraction).
Only a run whose last line is SIGNOFF PASS is signed off. Rows and parts not met or not built yet
stand in signoff/pending, which CI prints. Every locked row is now met, and both runs end SIGNOFF
PASS. Two parts of the specification stand in the list under keys of the project's own, which
hold no check of the sign-off: the on-chip Lg, which is later work, and the own script for LU.b
and the wide-metal spacing rules, which is not written because the sign-off's DRC runs the kit's
deck that holds exactly those rules.

## 4. Use

The commands are listed below.

| command | what it does |
|---|---|
| `make gds` | draws the core into build/gds/nilda_core.gds (layout/nilda_core.py) |
| `make sim` | runs every bench at the typical corner and prints its figures |
| `make test` | the unit tests, then `signoff run` whole on both configurations, with each run's minutes (what CI runs) |
| `make signoff` | both `signoff run`s alone |
| `make wake-nopre` | the wake bench at tt and ss_cold with a sequencer that never pulses PRE (outside CI) |
| `make crossings`, `make ron` | the design-time runs of design/nilda_design.toml (doc/crossings.md) |
| `make flow` | the sequencer through the kit's stock OpenROAD flow (flow/run_flow.sh) into build/flow |
| `make model-curves` | the model against the extracted macro at tt: band, fine compression sweep, two-tone levels (20 to 30 minutes, outside CI) |
| `make touchstone` | the extracted macro's S-parameters at each corner into build/touchstone |
| `make plots`, `make layout-png` | the datasheet's curves and layout picture |
| `make tables` | regenerates the sizing tables in size/tables |

`.ci/run` installs the Python packages in build/venv and calls `make test`. It needs ngspice 45
with the XSPICE code models and Icarus's ivlng, Icarus Verilog 13, OpenVAF, OpenROAD and Yosys
with OpenROAD-flow-scripts in $FLOW_HOME, KLayout with its Python ($PYTHON_EXE), Magic, Netgen,
the IHP kit in $PDK_ROOT and `signoff`.

## 5. Files

| folder | contents |
|---|---|
| netlist/ | one block a file: bias, stage1, tank, stage2, pd, core, spiral, top |
| bench/ | ngspice decks sp, noise, wake, supply, bias, loops and the schematic-only ron; board parts; the sequencer's d_cosim driver and its decks around the model |
| model/ | the Verilog-A model, the model bench that fits it at each corner, and its long curves |
| flow/ | the sequencer's ORFS configuration, SDC and flow script |
| layout/ | the gdstk script of the core, its KLayout PCell helper and its plot |
| rtl/ | the wake sequencer, its clock gate, its self-checking testbench and the script that runs it with the d_cosim bench |
| meas/ | measurement code used by the benches' post scripts, the sequencer's d_cosim bench, and the run-time table |
| size/ | gm/ID, fT, Cgs and leakage tables, the coil one-port table, first sizes and Friis budget |
| design/ | the design-time configurations: the crossings, the schematic-only benches and the model curves |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet, design review table, design failures, crossings, plots |
