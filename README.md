# NILDA: duty-cycled 2.45 GHz low-noise amplifier on IHP SG13G2

NILDA is a hard-IP low-noise amplifier for the receiver of a low-power radio. It wakes from
power-down to within 1 dB of full gain in 90 to 201 ns, so the radio can sleep between packets
without losing the preamble, and its noise figure on the extracted core stays under 1.6 dB at
every corner. The first stage is an inductively degenerated cascode with an LC drain tank, and a
common-source stage with an L-C match drives the 50 ohm load. A replica bias mirror with
precharge switches, a power-down network and a small wake sequencer in SystemVerilog complete the
macro. It uses the kit's sg13_lv MOS, cap_cmim and rppd only, at 1.14 to 1.26 V and -40 to 85 C.
The core is drawn by a gdstk script, is clean in the kit's DRC, matches in LVS, and its
Magic-extracted netlist, with the wiring's resistance and capacitance, is what every bench
simulates.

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
that the loops bench can break it on the extracted core. While PRE is high, small transmission
gates beside G1 and G3, each 1 kohm (Rp1, Rp3) from its bias node, charge Cin and Cc; with PRE
low only an off switch's junction stays on the RF gate. Cvb, 3.4 pF on M2's gate strap, is the
cascode gate's RF bypass. The core is extracted with its wiring resistance as well as its
capacitance, so the layout is drawn for both: M1's gates contacted at both ends on strapped bars
fed from Cin over their whole length, RF nets on wide straps with via arrays, and the VDD and
VSS pins on the north edge beside the coil returns.

## 2. Results

### 2.1 The specification's rows

The table below gives every locked row from `signoff run signoff/nilda.toml` in the CI run of 2026-12-24 15:06 UTC (`.ci/run` on a clean clone of commit f6ae735 with an empty HOME),
which ended SIGNOFF PASS. The core is simulated as extracted by Magic with its wiring resistance
and capacitance (`parasitics = "rc"`, as the lock sets it) in every bench. The wake and function
rows also hold the kit's sg13g2 buffers of the sequencer, which have no layout, so the sign-off
labels those two rows schematic; their core is the same extraction. Power is locked at tt alone,
as the specification states it. The datasheet (doc/datasheet.md) gives more figures over the
corners.

| row | limit | worst | corner | range over the five corners | source |
|---|---|---|---|---|---|
| function, wake bench gain at tt | >= 12 dB | 21.95 dB | tt | | extraction, kit buffers schematic |
| function, every corner | >= 12 dB | 20.52 dB | ss_hot | 20.52 to 22.97 dB | extraction, kit buffers schematic |
| gain, S21 at 2.45 GHz | >= 12 dB | 20.64 dB | ss_hot | 20.64 to 23.02 dB | extraction |
| S11, 2.40 to 2.48 GHz | <= -8 dB | -10.80 dB | ss_hot | -13.34 to -10.80 dB | extraction |
| stability, least mu 0.1 to 10 GHz | > 1 | 1.0069 | ss_hot | 1.0069 to 1.0074 | extraction |
| replica loops, least phase margin, PRE low and high | >= 45 deg | 54.1 deg | ff_cold | 54.1 to 66.1 deg | extraction |
| NF at 2.45 GHz | <= 4.5 dB | 1.57 dB | ss_hot | 0.96 to 1.57 dB | extraction |
| wake-up to 1 dB of final | <= 1000 ns | 200.6 ns | ff_cold | 90.3 to 200.6 ns | extraction, kit buffers schematic |
| wake-up, stretch | <= 300 ns | 200.6 ns | ff_cold | met | extraction, kit buffers schematic |
| supply power enabled (tt) | <= 12 mW | 9.66 mW | tt | | extraction |
| power-down current, VDD + IREF | <= 5 uA | 0.63 uA | ff_hot | 0.0001 to 0.63 uA | extraction |
| gain, 10 mismatch samples (tt) | >= 12 dB | 21.48 dB | tt | 21.48 to 22.86 dB | extraction |
| NF, 10 mismatch samples (tt) | <= 4.5 dB | 1.29 dB | tt | 1.20 to 1.29 dB | extraction |
| model gain against the extraction | <= 0.5 dB | 0.007 dB | ff_cold | 0.005 to 0.007 dB | model and extraction |
| IIP3 on the model, stretch | >= -10 dBm | -9.18 dBm | ff_cold | -9.18 to -7.17 dBm | model |
| sequencer bench failures, unknowns (Icarus and d_cosim around the model) | 0, 0 | 0, 0 | | | Icarus, model |
| sequencer setup slack, slow and fast, 5% derate | >= 0 ns | 11.13 ns | slow | | routed netlist |
| sequencer hold slack, slow and fast, 5% derate | >= 0 ns | 0.10 ns | fast | | routed netlist |
| sequencer detailed-route violations | 0 | 0 | | | routed layout |

`signoff run signoff/nilda_core.toml` on the drawn core alone, in the same CI run, ended SIGNOFF
PASS: zero DRC errors in the kit's decks, LVS matched, and core_gain 20.64 to 23.02 dB over the
five corners. The planted faults are caught: the stage-1 replica left at its old finger width
fails the power row (14.90 mW at tt), the VCAS header wired to ENH instead of ENB fails the
power-down row (234.7 to 484.2 uA), the PRE counter slip fails the sequencer bench (150
failures), a via left out of the replica cascode's gate fails LVS, and Cvb drawn at the far end
of VCAS's route, 130 ohm from M2's gate, fails the S11 row (-7.05 to -6.76 dB), which LVS cannot
see.

### 2.2 The wiring's cost

`make wiring` runs the sp and noise benches at tt on the lock's resistance-and-capacitance
extraction and on a capacitance-only extraction of the same GDS (design/nilda_conly.toml, which
holds no row and includes no locked file), run at commit f6ae735's layout:

| figure at tt | RC (as signed off) | C only | RC - C | budget |
|---|---|---|---|---|
| S21 (dB) | 22.038 | 22.525 | -0.487 | 0.3 |
| S11 (dB) | -12.154 | -12.429 | +0.275 | |
| NF (dB) | 1.254 | 1.189 | +0.065 | 0.1 |

NF is within its budget. S21 is not after three recorded attempts (doc/failures.md, 23): what is
left is spread over S1, D1, M1's bulk ties, VDD, X1 and D3, none over 0.12 dB alone, and it
stands in signoff/pending. The drawn gate resistance that the layout script computes is 0.80 ohm
for M1 (gates contacted at both ends) and 0.42 ohm for M3; in the extraction Cin reaches M1's
gates through 0.62 ohm and M2's gate reaches Cvb through 0.64 ohm.

### 2.3 Bias and supply

The supply bench of the same CI run gives each stage's current and the replicas' headroom at
every corner (extraction). The budget is 5.0 and 2.5 mA within 15%, and a headroom VDD - X of
at least the PMOS copy's vdss plus 50 mV, about 170 mV at ss_cold.

| corner | stage 1 (mA) | stage 2 (mA) | bias incl. IREF (mA) | power (mW) | VDD - X1 (mV) | VDD - X3 (mV) | power-down (uA) |
|---|---|---|---|---|---|---|---|
| tt      | 5.14 | 2.65 | 0.26 | 9.66  | 444 | 422 | 0.011 |
| ss_hot  | 4.85 | 2.41 | 0.24 | 8.55  | 377 | 357 | 0.023 |
| ss_cold | 4.59 | 2.12 | 0.24 | 7.92  | 193 | 180 | 0.0001 |
| ff_cold | 5.33 | 2.81 | 0.27 | 10.59 | 500 | 477 | 0.004 |
| ff_hot  | 5.71 | 3.14 | 0.27 | 11.49 | 693 | 661 | 0.63 |

The headroom holds at ss_cold. Stage 1 is within 15% of its budget at every corner (-8% to
+14%); stage 2 is 26% high at ff_hot, where its replica runs 0.2 to 0.5 V below M3's drain
voltage (three attempts in doc/failures.md, 10). The bias bench has no row, so CI does not run
it; doc/crossings.md gives the replica currents and switch resistances at every corner from
`make crossings` and `make ron` on the schematic of an earlier commit, as that page names.

### 2.4 RF devices

M1 carries the kit's RF model (rfmode=1), which sign-off simulates finger by finger on the
extracted core. M2's gate is an AC ground, and on M3 the RF model moved S21 by 0.7 dB at tt, so
both keep the plain model. M1 is 50 fingers of 6 um: the RF model costs about 1.2 s of CPU a
finger for each 100 ns of the wake deck. The readings below were taken on the earlier core with
a capacitance-only extraction (`signoff sim ... sp noise --corner tt`, 2026-12-24, commit
2ea218a) and were not run again on the redrawn core.

| M1 written and simulated as | S21 (dB) | worst S11 in band (dB) | NF (dB) |
|---|---|---|---|
| schematic, one instance, plain model (`pre_layout=1`) | 22.84 | -16.0 | 1.30 |
| schematic, one instance, `rfmode=1` | 21.16 | -25.5 | 2.69 |
| extraction, plain model (`pre_layout=0`) | 21.68 | -11.3 | 1.57 |
| extraction, `rfmode=1` finger by finger | 22.62 | -15.8 | 1.45 |

The one-instance RF reading is pessimistic, because the model adds about 40 ohm of gate
resistance to each instance whatever its finger count.

### 2.5 Wake-up

The wake bench runs the whole macro with the sequencer in d_cosim and a -40 dBm tone. t = 0 is
EN's 50% crossing, and the 200 ns PRE pulse follows it. The figures are from the same CI run
(extraction; the kit buffers schematic). The release step is the settled gain less the gain in
the 20 ns before PRE falls.

| corner | t_wake (ns) | settled gain (dB) | release step (dB) |
|---|---|---|---|
| tt      | 199.7 | 21.95 | 0.73 |
| ss_hot  |  90.3 | 20.52 | 0.47 |
| ss_cold | 109.5 | 21.63 | 0.44 |
| ff_cold | 200.6 | 22.97 | 0.99 |
| ff_hot  | 200.4 | 21.99 | 0.85 |

Both wake rows are met, but the 100 ns budget for a wake with the PRE pulse is not: at tt and the
fast corners the gain stays 0.7 to 1.0 dB low while PRE is high, because the precharge switches
now sit on the RF gates (doc/failures.md, 24), and t_wake is PRE's fall. The budget stands in
signoff/pending. `make wake-nopre` (PRE held low) was run on the earlier core only (2026-12-24
01:49 UTC, commit d6b1c2f, capacitance-only extraction: 150.1 ns at tt, 195.1 ns at ss_cold) and
not on this one; each run takes about half an hour, which is why it stays out of CI.

![wake-up at tt](doc/img/wake_tt.png)
![S-parameters at tt](doc/img/sparams_tt.png)

The plots are made by `make plots` (doc/plots.py) from the run folder of `make signoff`; the
committed pictures are from the earlier capacitance-only sign-off run and were not redrawn.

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
= 40 ns, typed in), READY must rise after the model's gain is within 1 dB of final. The typed-in
tau no longer covers the slowest corner: on the redrawn core the model bench fits 48.9 ns at
ss_cold (CI run of 15:06 UTC). Running this check on each corner's fitted card is review finding
R11, still open. The gain gets there 88.8 ns after EN and READY 911 ns later. All
622 checks pass; the PRE counter slip fails 49 of them here, besides 101 in Icarus. The whole
bench takes 28 to 35 s of one core.

### 2.6 Layout

The core measures 274.2 by 168.0 um (45,643 um2 from LVS, coils out), with 1,385 fF of extracted
wiring capacitance (the drawn core's sign-off in the same CI run). RFIN is on the west edge with
Cin beside it, RFOUT on the east edge, and the coil ports S1, D1 and D3 and the VDD pin on
TopMetal2 along the north edge, over a TopMetal1 VSS bus that carries the VSS pin. Cvb covers M2
and the replicas. The bias and power-down rows run along the south edge with their pins at the
south-west corner. The replicas sit beside their stage devices with a dummy finger each side,
M1 has substrate ties on both sides, the PMOS copies are interdigitated with end dummies, and a
VSS ring of substrate ties surrounds the core.

![layout of nilda_core](doc/img/nilda_core_layout.png)

### 2.7 Run time

CI runs both configurations whole. `make test` prints the minutes of each run, one ngspice thread
a run, from its start to the last write of its log. In the CI run of 2026-12-24 15:06 UTC (`.ci/run` on a clean clone of commit f6ae735 with an empty HOME) the wake bench took 11.9
to 12.5 minutes a corner (KLU in the transient decks), the model bench 2.7 to 3.0, the flow 1.1
on two threads, the rtl bench 0.4 and every other bench under 1.8 a corner, mismatch samples
included: 88.2 run-minutes in all. 242 unit tests passed, both runs ended SIGNOFF PASS, and the
whole of `.ci/run` took 1,084 s. The commits after f6ae735 change only documents, comments and an unused import; the GDS is byte-identical.

## 3. Sign-off

`signoff` is a tool the project needs; it is installed on the project's machines and is not part of
this repository. It runs the benches at every corner and holds each figure to the locked limits in
signoff/nilda.limits.toml (the macro, kind models, with the extracted core through its layout key)
and signoff/nilda_core.limits.toml (the drawn core, kind analog, with DRC, LVS and extraction).
Only a run whose last line is SIGNOFF PASS is signed off. Rows and parts not met or not built yet
stand in signoff/pending, which CI prints. Every locked row is now met, and both runs end SIGNOFF
PASS. The list holds, under keys of the project's own that hold no check of the sign-off: the
on-chip Lg, which is later work; the own script for LU.b and the wide-metal spacing rules, which
is not written because the sign-off's DRC runs the kit's deck that holds exactly those rules;
and two budgets that are missed, the wiring's cost in S21 and the wake time with the PRE pulse.

## 4. Use

The commands are listed below.

| command | what it does |
|---|---|
| `make gds` | draws the core into build/gds/nilda_core.gds (layout/nilda_core.py) |
| `make sim` | runs every bench at the typical corner and prints its figures |
| `make wiring` | sp and noise at tt on the RC extraction and on a capacitance-only one of the same GDS, side by side |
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
