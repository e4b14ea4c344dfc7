# NILDA: duty-cycled 2.45 GHz low-noise amplifier on IHP SG13G2

NILDA is a hard-IP low-noise amplifier for the receiver of a low-power radio. It wakes from
power-down to within 1 dB of full gain in 44 to 87 ns, so the radio can sleep between packets
without losing the preamble, and its noise figure on the extracted core stays under 1.71 dB at
every corner. The first stage is an inductively degenerated cascode with an LC drain tank, and a
common-source stage with an L-C match drives the 50 ohm load. A replica bias mirror with
precharge switches, a power-down network and a small wake sequencer in SystemVerilog complete the
macro. It uses the kit's sg13_lv MOS, cap_cmim and rppd only, at 1.14 to 1.26 V and -40 to 85 C.
The core is drawn by a gdstk script, is clean in the kit's DRC, matches in LVS, and its
Magic-extracted netlist, with the wiring's resistance and capacitance, is what every bench
simulates. Its coils are signed off as the specification's model of a shielded spiral; each coil
also exists as a drawn cell with a model computed from its drawn geometry, and two variants of
the macro on the drawn coils, with the board's Lg and with a dual-layer Lg on chip, are signed
off beside it (section 3.2). A second gain mode, selected by the LOWGAIN pin, takes the gain
about 18 dB down and the input 1 dB compression point up to -8.5 dBm or more at every corner,
for the strongest packets a receiver must take (section 3.4).

To run what CI runs, type `make test` in the project's root, with the tools of section 2.1
installed. It runs the unit tests first, then the sign-off of the macro, of the drawn core, of
the two drawn-coil variants and of the on-chip Lg's cell. One
bench at one corner runs with `signoff sim signoff/nilda.toml sp --corner tt`, where any bench of
signoff/nilda.toml may stand in place of sp.

## 1. Block diagram

The diagram shows the macro `nilda` between its board parts and the sequencer that drives it.

```
 board                   | nilda (VDD, VSS)                                            | board
 Vsrc-50R-Lg 8.2 nH Q 40 -+- RFIN -||- G1 -M1=M2- D1 -||- G3 -M3- D3 -||- RFOUT -+- RL 50R
                         |  pad   Cin  |   |  VCAS | Cc    |   |   |  Co   |      |
                         |  150 fF    Rb1  S1    Ld||Cd||Rd Rb3  VSS  Lo   Ro     |
                         |             |   Ls     VDD      |         VDD   VSS    |
 IREF (kit PMOS source) -+-[ nilda_pd: EN buffers, pull-downs, VCAS header, IREF cut-off ]-- EN
                         |  [ nilda_pd: LOWGAIN inverters -> LGH, LGB                   ]-- LOWGAIN
                         |  [ nilda_bias: replicas of M1 and M3, followers, PRE switches ]-- PRE
                         |    X1 = FG1, X3 = FG3 (joined in the top cell)
                         |  [ nilda_gain: G1 -Cg-Rg-Mg(LGH)- S1;  D1 -Cq-Mq(LGB)- VDD   ]
 nilda_seq (VDDD domain, 40 MHz) -- kit sg13g2 buffers on VDDD --> EN, PRE
 radio's gain control (VDDD domain) ----------------------------------> LOWGAIN
```

| pin | domain | function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| RFIN | RF | input, through the board's 8.2 nH Lg from the 50 ohm source |
| RFOUT | RF | output into 50 ohm |
| IREF | bias | 50 uA reference current in |
| EN | VDDD | high: enabled; low: power-down |
| PRE | VDDD | precharge pulse after EN, from the sequencer |
| LOWGAIN | VDDD | low: the normal mode, every locked row; high: the low-gain mode. Static during a packet; it may change while EN is high or low |

The coils Ls, Ld and Lo are the project's pi model of a shielded spiral (netlist/nilda_spiral.sp)
and sit in the top cell `nilda` beside the core `nilda_core`, which holds every transistor, MIM
and resistor. (In the drawn-coil variants of section 3.2 they are drawn cells instead, and Lg
may sit on chip between the RFIN pad and Cin.) The pad estimate (150 fF) also sits in the top cell. Lg is a board part, one E12
value (8.2 nH) for all corners, with Cin at 1.44 pF so that G1's node (about 1.9 pF) settles
fast. The gain-step network `nilda_gain` holds two switched shunts, each behind a
capacitor so that no DC level moves with the mode: Cq and Mq from D1 to VDD, which cut
stage 1's gain and the swing after it, and Cg, Rg and Mg across M1's gate and source, which
take some of M1's drive. Each replica loop closes through a long-L source follower whose
gate (FG1, FG3) is a port of the core, joined to the replica's drain (X1, X3) in the top cell, so
that the loops bench can break it on the extracted core. While PRE is high, a transmission gate
behind a 10 kohm resistor (G1 - Rp1 - switch - VG1, and the same on G3) halves each RF gate's
bias resistance (5.5 to 7.2 kohm), so Cin and Cc charge 1.4 to 1.8 times as fast; the RF gate sees only the resistor,
never a switch, so the gain is within 0.05 dB of final while PRE is still high. Cvb, 3.4 pF on M2's gate strap, is the
cascode gate's RF bypass. The core is extracted with its wiring resistance as well as its
capacitance, so the layout is drawn for both: M1's gates contacted at both ends on strapped bars
fed from Cin over their whole length, RF nets on wide straps with via arrays, and the VDD and
VSS pins on the north edge beside the coil returns.

## 2. Use

### 2.1 Tools

The project needs ngspice 45 with the XSPICE code models and Icarus's ivlng, Icarus Verilog 13,
OpenVAF, OpenROAD and Yosys with OpenROAD-flow-scripts in $FLOW_HOME, KLayout with its Python,
Magic, Netgen, the IHP kit and `signoff`. `signoff` is installed on the project's machines and is
not part of this repository. It runs the benches at every corner, holds each figure to the
locked limits, and its last line gives the verdict. Only a run whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN, PARTIAL, FAIL and ERROR are not. The environment must name KLayout's
Python in PYTHON_EXE and the folder that holds ihp-sg13g2 in PDK_ROOT. `.ci/run`, `make gds` and
`make layout-png` stop with a one-line message when either is not set.

### 2.2 The whole CI

`.ci/run` is what CI runs. It checks the tools and the two variables, installs the Python
packages of requirements.txt in build/venv and calls `make test`. With the packages already
installed, `make test` alone does the same: the unit tests on four workers, then `signoff run`
whole on every configuration. The macro's (signoff/nilda.toml) runs in front; the drawn core's
(signoff/nilda_core.toml), the two drawn-coil variants' (signoff/nilda_coils.toml, board and
on-chip Lg) and the Lg cell's (signoff/nilda_lgs.toml) start beside it at the lowest priority
(`nice -n 19`), so that they fill the cores its runs leave idle and never slow its wake decks.
Their logs are printed once all have ended, then the run-minutes of every bench against its
budget (section 2.5), then the list in signoff/pending. Each `signoff run` writes its report and
every tool's log to build/signoff/NAME/ and takes minutes, so it is best started in the
background.

### 2.3 One bench at one corner

`signoff sim` runs one bench of a configuration by hand and prints every figure that the bench
prints, with the rows it holds. It is not a sign-off, and its output says so. For example, the
command below runs the S-parameter bench at tt on the extracted core, with its 10 mismatch
samples (`--samples 0` leaves them out), into build/try.

```
signoff sim signoff/nilda.toml sp --corner tt --out build/try
```

In the folder that this run made, spec/sp/tt/ holds the deck as simulated (run.sp), the
simulator's log (run.log), the post-processor's log (post.log) and the Touchstone files of the
bench (wide.s2p and band.s2p), and each mismatch sample has a folder of its own beside it
(spec/sp/tt_sample_1 and so on). spec/table.md gives the rows with their limits, worst figures
and status, and spec/values.csv every figure at each corner and sample. The bias bench, which no
row holds, runs the same way with `signoff sim signoff/nilda.toml bias --corner tt`.

### 2.4 Make targets

The Makefile's targets are listed below.

| command | what it does |
|---|---|
| `make gds` | draws the core into build/gds/nilda_core.gds (layout/nilda_core.py) |
| `make lef` | the core's LEF abstract from its GDS into build/lef/nilda_core.lef (layout/lef.tcl, Magic's lef write) |
| `make coils` | the drawn coil cells (layout/coils.py, table layout/coils.toml) and their geometry check, the variants' core, the coils' own extractions into build/coils, and a check that the committed coil netlists are current |
| `make coil-models` | writes the coil netlists again from the table: netlist/coils/inductor2.sp, nilda_lg_spiral.sp, routes.sp, couplings*.inc and size/tables/drawn_coils.txt (size/coil_netlists.py) |
| `make coil-decks` | writes the variants' sp and noise decks again from the macro's and bench/coils_dut.inc |
| `make coils-wake` | the wake bench once at tt on the board-Lg variant (outside CI) |
| `make coils-png` | the variants' floorplan picture (layout/floorplan.py) |
| `make sim` | runs every bench at the typical corner and prints its figures |
| `make wiring` | sp and noise at tt on the RC extraction and on a capacitance-only one of the same GDS, side by side |
| `make test` | the unit tests, then `signoff run` whole on every configuration, then each bench's run-minutes against its budget (what CI runs) |
| `make signoff` | the `signoff run`s alone |
| `make wake-nopre` | the wake bench at tt and ss_cold with a sequencer that never pulses PRE (outside CI) |
| `make lowgain-tran` | the low-gain mode's transient at every corner (signoff/nilda_lowgain.toml: a wake with LOWGAIN high, then a drop and a rise of LOWGAIN; about 130 run-minutes, outside CI) |
| `make pre-nf` | sp and noise on the schematic at the five corners with and without the precharge path, side by side (outside CI) |
| `make crossings`, `make ron` | the design-time runs of design/nilda_design.toml (doc/crossings.md) |
| `make flow` | the sequencer through the kit's stock OpenROAD flow (flow/run_flow.sh) into build/flow |
| `make model-curves` | the model against the extracted macro at tt: band, fine compression sweep, two-tone levels (20 to 30 minutes, outside CI) |
| `make touchstone` | the extracted macro's S-parameters at each corner into build/touchstone |
| `make plots`, `make layout-png` | the datasheet's curves and layout picture |
| `make tables` | regenerates the sizing tables in size/tables |

### 2.5 CI's time and its budget

CI aims at 30 minutes on 8 cores. A run-minute is a minute of one thread: every deck that CI
runs prints its own CPU seconds at its end (`cpu_seconds`, which ngspice reads from `ps`), the
model bench those of its simulations, and the rtl and flow benches count by their wall time, so
a run's figure holds however many runs shared the cores and at whatever priority. After the
sign-off runs, `make test` prints each bench's run-minutes beside its budget from
bench/minutes.toml (meas/cpu_table.py). A figure over its budget is printed as OVER BUDGET and
fails nothing, since CPU time moves with the machine; a bench with no budget, a budgeted bench
that did not run, or a deck run without its CPU line fails. The planted faults' runs are not in
the table: they run after the macro's benches, two cores a fault, about 3 minutes.

The CI run of 2026-12-25 20:32 UTC (`.ci/run` on a clean clone of commit f45ff3d with an empty HOME, 8 cores) took 1,698 s with the low-gain mode's benches in, while `make lowgain-tran` ran beside it at
nice 19; the macro's, the core's and both variants' runs ended SIGNOFF PASS, the Lg cell's
SIGNOFF OPEN on its three 'tool:' rows, and every planted fault was caught (the macro's five, the
low-gain Cq slip among them, in 380 s, and the core's one). It printed 172.6 run-minutes against the
200 budgeted:

```
== nilda: run-minutes of each run, one thread a run (mismatch: all samples summed; w: a command by its wall time)
flow     tt 1.23 w  | 1.2 of 3
loops    ff_cold 1.17, ff_hot 1.27, ss_cold 1.67, ss_hot 1.07, tt 1.63  | 6.8 of 7
low_compression ff_cold 6.83, ff_hot 5.67, ss_cold 7.10, ss_hot 5.87, tt 6.20  | 31.7 of 41
low_dc   ff_cold 0.17, ff_hot 0.08, ss_cold 0.22, ss_hot 0.15, tt 0.25  | 0.9 of 1.5
low_noise ff_cold 0.03, ff_hot 0.05, ss_cold 0.05, ss_hot 0.05, tt 0.07  | 0.2 of 1
low_sp   ff_cold 0.27, ff_hot 0.32, ss_cold 0.28, ss_hot 0.32, tt 0.42  | 1.6 of 3
model    ff_cold 4.08, ff_hot 4.29, ss_cold 4.00, ss_hot 4.01, tt 4.59  | 21.0 of 24
noise    ff_cold 0.07, ff_hot 0.07, ss_cold 0.07, ss_hot 0.05, tt 0.10, tt mismatch (10) 0.73  | 1.1 of 1.5
rtl      tt 0.25 w  | 0.3 of 1
sp       ff_cold 0.52, ff_hot 0.60, ss_cold 0.57, ss_hot 0.52, tt 1.30, tt mismatch (10) 6.40  | 9.9 of 11
supply   ff_cold 0.95, ff_hot 0.87, ss_cold 1.63, ss_hot 1.48, tt 1.18  | 6.1 of 9
wake     ff_cold 10.68, ff_hot 10.43, ss_cold 10.95, ss_hot 11.05, tt 11.02  | 54.1 of 60
total    134.9 run-minutes of 163
== nilda_core: run-minutes of each run, one thread a run (mismatch: all samples summed; w: a command by its wall time)
sp       ff_cold 0.97, ff_hot 0.98, ss_cold 1.67, ss_hot 0.93, tt 0.97  | 5.5 of 6
total    5.5 run-minutes of 6
== nilda_coils-board: run-minutes of each run, one thread a run (mismatch: all samples summed; w: a command by its wall time)
coil     ff_cold 0.00, ff_hot 0.00, ss_cold 0.00, ss_hot 0.00, tt 0.00  | 0.0 of 0.5
noise    ff_cold 0.10, ff_hot 0.12, ss_cold 0.10, ss_hot 0.10, tt 0.10  | 0.5 of 1
sp       ff_cold 1.03, ff_hot 1.13, ss_cold 1.07, ss_hot 1.05, tt 1.03  | 5.3 of 5  OVER BUDGET
supply   ff_cold 1.67, ff_hot 1.58, ss_cold 1.80, ss_hot 1.78, tt 3.65  | 10.5 of 10  OVER BUDGET
total    16.3 run-minutes of 16.5
== nilda_coils-onchip: run-minutes of each run, one thread a run (mismatch: all samples summed; w: a command by its wall time)
coil     ff_cold 0.00, ff_hot 0.00, ss_cold 0.00, ss_hot 0.00, tt 0.00  | 0.0 of 0.5
noise    ff_cold 0.10, ff_hot 0.10, ss_cold 0.13, ss_hot 0.18, tt 0.08  | 0.6 of 1
sp       ff_cold 0.92, ff_hot 0.98, ss_cold 0.95, ss_hot 1.90, tt 1.73  | 6.5 of 5  OVER BUDGET
supply   ff_cold 1.83, ff_hot 1.63, ss_cold 1.82, ss_hot 1.75, tt 1.82  | 8.8 of 8  OVER BUDGET
total    15.9 run-minutes of 14.5  OVER BUDGET
== all 4 runs: 172.6 run-minutes of the 200 budgeted
```

The low-gain mode's compression deck is the largest of its benches: five levels of 30 ns at a
10 ps step, 5.7 to 7.6 CPU-minutes a corner. Its transient (a wake with LOWGAIN high, then a
drop and a rise of LOWGAIN) took 25.6 to 27.1 CPU-minutes a corner, 130.8 over the five corners,
which the budget cannot hold: it runs as `make lowgain-tran`, its results recorded in section
3.4. Figures marked OVER BUDGET are printed and fail nothing: the drawn core's and the variants'
runs run at nice 19 beside the macro's, and CPU time reads up to a third higher on a busy
machine. The earlier CI run of commit dbb7281 (2026-12-25 15:16 UTC, before the low-gain mode)
took 1,104 s and printed 119.8 run-minutes.

The wake deck was the longest run. ngspice tightens the truncation tolerance from 7 to 1 in a
deck with XSPICE devices (the sequencer in d_cosim), which held its step near 7 ps whatever the
step limit; `.options xtrtol=3` and a wake request at 20 ns in place of 100 ns cut its run by
about 28% and move the settled gain by 0.021 dB at tt and 0.031 dB at ss_cold, t_wake by 0.010
and 0.003 ns and the release step by 0.0006 and 0.0015 dB, within the 0.05 dB, 1 ns and 0.02 dB
allowed; a coarser step limit saved nothing (doc/failures.md, 42, with every run). The supply
deck's EN now rises at 1 us, not 4 us, as in the variants' deck: the same figures to four digits
at tt, ss_cold and ff_hot but the power-down current at ss_cold (0.117 nA, within 0.3%).

## 3. Results

### 3.1 The specification's rows

The table below gives every locked row, and the project's own rows marked as such, from `signoff run signoff/nilda.toml` in the CI run of
2026-12-25 20:32 UTC (`.ci/run` on a clean clone of commit f45ff3d with an empty HOME), which
ended SIGNOFF PASS on the macro, the core and both drawn-coil variants, with the low-gain mode
built (section 3.4); its gain-step devices cost the normal mode 0.30 dB of S21 and 0.05 dB of
NF at tt against the CI run of commit dbb7281, before it. The core is simulated as extracted by Magic with its wiring resistance and
capacitance (`parasitics = "rc"`, as the lock sets it) in every bench. Power is locked at tt
alone, as the specification states it. The source column names the netlist that the sign-off
simulated. The wake bench, which gives the function and wake-up rows, also holds the kit's
sg13g2 buffers of the sequencer, and as these have no layout the sign-off labels those rows
schematic, although the core in them is the same extraction.

| row | limit | worst | corner | range over the five corners | source |
|---|---|---|---|---|---|
| function, wake bench gain at tt | >= 12 dB | 21.04 dB | tt |  | extraction, kit buffers schematic |
| function, every corner | >= 12 dB | 19.89 dB | ss_hot | 19.89 to 21.84 dB | extraction, kit buffers schematic |
| gain, S21 at 2.45 GHz | >= 12 dB | 20.02 dB | ss_hot | 20.02 to 21.90 dB | extraction |
| S11, 2.40 to 2.48 GHz | <= -8 dB | -11.97 dB | ff_hot | -12.66 to -11.97 dB | extraction |
| stability, least mu 0.1 to 10 GHz | > 1 | 1.0031 | ss_hot | 1.0031 to 1.0036 | extraction |
| replica loops, least phase margin, PRE low and high | >= 45 deg | 65.5 deg | ff_cold | 65.5 to 72.5 deg | extraction |
| NF at 2.45 GHz | <= 4.5 dB | 1.70 dB | ss_hot | 1.11 to 1.70 dB | extraction |
| wake-up to 1 dB of final | <= 1000 ns | 86.9 ns | ss_cold | 43.9 to 86.9 ns | extraction, kit buffers schematic |
| wake-up, stretch | <= 300 ns | 86.9 ns | ss_cold | met | extraction, kit buffers schematic |
| supply power enabled (tt) | <= 12 mW | 9.31 mW | tt |  | extraction |
| power-down current, VDD + IREF | <= 5 uA | 0.6636 uA | ff_hot | 0.0003111 to 0.6636 uA | extraction |
| gain, 10 mismatch samples (tt) | >= 12 dB | 20.05 dB | tt | 20.05 to 21.61 dB | extraction |
| NF, 10 mismatch samples (tt) | <= 4.5 dB | 1.45 dB | tt | 1.37 to 1.45 dB | extraction |
| model gain against the extraction's transient gain at -40 dBm | <= 0.5 dB | 0.032 dB | ss_cold | 0.009 to 0.032 dB | model and extraction |
| IIP3 on the model, stretch | >= -10 dBm | -8.00 dBm | ff_cold | -8.00 to -6.70 dBm | model |
| sequencer bench failures, unknowns (Icarus and d_cosim around the model) | 0, 0 | 0, 0 | | | Icarus, model |
| sequencer setup slack, slow and fast, 5% derate | >= 0 ns | 11.13 ns | slow | | routed netlist |
| sequencer hold slack, slow and fast, 5% derate | >= 0 ns | 0.10 ns | fast | | routed netlist |
| sequencer detailed-route violations | 0 | 0 | | | routed layout |
| project row: READY after the model's gain is within 1 dB, margin | > 0 ns | 904.7 ns | ss_cold | 904.7 to 954.0 ns | model |
| project row: READY bench failures around the fitted model | 0 | 0 | | every corner | model |

The design budgets of the architecture that the benches print and that are met are the
project's own rows (budget_* in signoff/nilda.toml), so a later change that breaks one fails CI.
The figures below are from the same CI run. The budgets still missed (stage 2 current, bias
current, mu from 0.5 GHz, the wiring's cost in S21) stand in signoff/pending, which CI prints;
the datasheet's section 12 gives their figures. The wake with PRE held low, which CI does not
run, met its 1 us budget in `make wake-nopre` (2026-12-25 02:27 UTC, commit 07fa13e, RC
extraction): 81.6 ns at tt and 105.5 ns at ss_cold.

| project row | budget | worst | corner | range over the five corners | source |
|---|---|---|---|---|---|
| budget_power, supply power enabled (tt) | <= 10 mW | 9.31 mW | tt |  | extraction |
| budget_stage1_current | 4.25 to 5.75 mA | 4.33 mA | ss_cold | 4.33 to 5.39 mA | extraction |
| budget_gain_worst, S21 | >= 13.5 dB | 20.02 dB | ss_hot | 20.02 to 21.90 dB | extraction |
| budget_gain_ff_cold, S21 (ff_cold) | <= 24 dB | 21.90 dB | ff_cold |  | extraction |
| budget_gain_tt, S21 (tt) | 16 to 22 dB | 21.14 dB | tt |  | extraction |
| budget_s11_tt, worst S11 in band (tt) | <= -12 dB | -12.66 dB | tt |  | extraction |
| budget_nf_tt, NF (tt) | <= 3.5 dB | 1.41 dB | tt |  | extraction |
| budget_nf, NF | <= 4.2 dB | 1.70 dB | ss_hot | 1.11 to 1.70 dB | extraction |
| budget_loop1_pm, stage 1 loop, PRE low | >= 60 deg | 72.3 deg | ss_hot | 72.3 to 82.9 deg | extraction (the loops deck's Ls at k 0.35 since commit a82129b) |
| budget_loop3_pm, stage 2 loop, PRE low | >= 60 deg | 71.5 deg | ff_cold | 71.5 to 74.6 deg | extraction |
| budget_loop1_pre_pm, stage 1 loop, PRE high | >= 60 deg | 71.6 deg | ss_hot | 71.6 to 79.4 deg | extraction (the loops deck's Ls at k 0.35 since commit a82129b) |
| budget_loop3_pre_pm, stage 2 loop, PRE high | >= 60 deg | 65.5 deg | ff_cold | 65.5 to 72.5 deg | extraction |
| budget_loop1_gain, stage 1 loop DC gain | >= 20 dB | 23.5 dB | ff_hot | 23.5 to 33.3 dB | extraction |
| budget_loop3_gain, stage 2 loop DC gain | >= 20 dB | 20.5 dB | ss_cold | 20.5 to 24.2 dB | extraction |
| budget_headroom_x1, VDD - X1 | >= 170 mV | 193 mV | ss_cold | 193 to 693 mV | extraction |
| budget_headroom_x3, VDD - X3 | >= 170 mV | 180 mV | ss_cold | 180 to 661 mV | extraction |
| budget_pd_current, VDD + IREF | <= 2.5 uA | 0.6636 uA | ff_hot | 0.0003111 to 0.6636 uA | extraction |
| budget_wake, EN to 1 dB of final, 200 ns PRE pulse | <= 100 ns | 86.9 ns | ss_cold | 43.9 to 86.9 ns | extraction, kit buffers schematic |
| budget_release, gain step at PRE's fall | <= 0.3 dB | 0.069 dB | ss_cold | 0.041 to 0.069 dB | extraction, kit buffers schematic |
| budget_area, drawn core | <= 250,000 um2 | 57,696 um2 |  |  | layout |

`signoff run signoff/nilda_core.toml` on the drawn core alone, in the same CI run, ended SIGNOFF
PASS: zero DRC errors in the kit's decks, LVS matched, the LEF abstract of `make lef` held to the
layout by the lef check, and core_gain 20.02 to 21.90 dB over the five corners. The planted
faults are caught in this run; the figures quoted for them are from the CI run of commit
dbb7281, before the low-gain mode: the stage-1 replica left at its old finger width fails the power row (14.07 mW
at tt), the VCAS header wired to ENH instead of ENB fails the power-down row (234.8 to 484.4 uA),
the PRE counter slip fails the sequencer bench (149 failures), a via left out of the replica
cascode's gate fails LVS, and Cvb drawn at the far end of VCAS's route, 130 ohm from M2's gate,
fails the project's budget_s11_tt row (-8.61 dB at tt against -12 dB), which LVS cannot see; on
this match it leaves the locked S11 row met (doc/failures.md, 30).

### 3.2 The drawn coils and the on-chip Lg

Each coil also exists as a drawn cell: Ls, Ld and Lo as the kit's inductor2 (unshielded), and
Lg as a dual-layer octagon, TopMetal2 over TopMetal1 in series, drawn by layout/coils.py. Their
models are computed from the drawn segments by size/inductor.py (Greenhouse sum of Grover's
partial inductances, the ITF's sheet resistance with skin effect, current crowding and vias,
the stack's capacitance, the substrate branch), and the coil bench reads them at 2.45 GHz and
tt: Ls 1.30 nH, Q 8.0; Ld 3.73 nH, Q 7.7; Lo 4.52 nH, Q 8.9; Lg 9.78 nH, Q 9.3, self-resonance
6.7 GHz. The macro above keeps the specification's coil model (one-port Q 4.16 at 3.7 nH), as
the specification fixes it. Two variants of the macro on the drawn coils, with their routes to
the core and the couplings between the placed windings, are judged in signoff/nilda_coils.toml
on the specification's S21, S11, NF, stability, power and power-down limits as the project's
own rows, with the macro's met design budgets, each with the macro's core re-picked for the
drawn coils (Cd 0.29 pF with the gain step's off branch on D1, Rd 184 ohm, Co 660 fF, and the
stage 1 replica's Rsr at 93 ohm for the drawn Ls). The variants' figures below are from `signoff
run signoff/nilda_coils.toml` (board Lg) and with `-D lg=onchip`, both started 2026-12-26 15:21
UTC on the sources of commit 210dadb, both SIGNOFF PASS, the core extracted with its wiring
resistance; the macro's are those of section 3.1 (CI run of commit f45ff3d). The CI run of
2026-12-26 16:18 UTC (`.ci/run` on a clean clone of commit 0955e8e, empty HOME) read the same
figures at the precision quoted and ended SIGNOFF PASS on the macro, the core and both
variants, every planted fault caught; it took 2,030 s and printed 208.9 run-minutes, over the
30-minute aim and the 200 budgeted: its three longest decks, unchanged since commit f45ff3d,
read more CPU time than in that commit's run (wake 68.6 run-minutes against 54.1,
low_compression 43.7 against 31.7, model 25.0 against 21.0; an earlier run of the same decks at
15:40 UTC, commit 5d0735a, took 1,873 s). The datasheet's section 14 gives every corner.

| figure, range over the five corners | macro (specified coils, board Lg) | drawn coils, board Lg | drawn coils, Lg on chip |
|---|---|---|---|
| S21 at 2.45 GHz | 20.02 to 21.90 dB | 20.09 to 22.56 dB | 19.40 to 22.15 dB |
| S11, worst 2.40 to 2.48 GHz | -12.66 to -11.97 dB | -13.30 to -12.12 dB | -18.14 to -14.88 dB |
| NF at 2.45 GHz | 1.11 to 1.70 dB | 1.10 to 1.79 dB | 1.79 to 3.01 dB |
| least mu, 0.1 to 10 GHz | 1.0031 to 1.0036 | 1.0030 to 1.0034 | 1.0083 to 1.0084 |
| supply power at tt | 9.31 mW | 9.66 mW | 9.66 mW |

The on-chip Lg's noise cost, NF with it less NF with the board's Lg (Q 40), is 0.98 dB at tt,
1.20 at ss_hot, 0.70 at ss_cold, 0.72 at ff_cold and 1.24 dB at ff_hot. Its self-resonance lies
inside the stability sweep, and mu stays above 1 through it. The board-Lg variant wakes in 55.6
ns at tt (`make coils-wake`, 2026-12-25 08:37 UTC, commit bde0cb1, before the gain step). The
Lg's windings are 5 um apart, as the kit's TM2.bR asks beside TopMetal2 lines wider than 5 um
over runs of more than 50 um (the kit's deck waives the rule under an IND marker, which the Lg
has not), and layout/coils.py refuses a narrower space. The Lg's cell is clean in the kit's DRC
(`signoff run signoff/nilda_lgs.toml`, 2026-12-26 15:33 UTC, SIGNOFF OPEN), but the kit has no
device for a dual-layer winding: its LVS, extraction and own bench stand open as 'tool:' rows in
signoff/pending, and `layout/coils.py --check` compares its drawn metal with the model's
segments.

### 3.3 The datasheet

The datasheet (doc/datasheet.md) gives the rest of the figures, each with its run and source. It
holds the RF, supply, replica headroom, wake-up, loop and mismatch figures at every corner
(section 5), the wiring's cost against a capacitance-only extraction (5.5), the RF model of M1
(5.6), the typical curves (6), the sequencer and its bench (7 and 9), the behavioural model (8),
the layout (10), the views for integration with the LEF abstract's pins (11), what is not met
(12), the run time of CI (13) and the drawn coils with the variants at every corner (14).

The bias bench (bench/bias.sp with meas/bias_post.py) has no row of the specification, so
`signoff run`, and with it CI, never runs it. Its settling figures are quoted in doc/crossings.md
(section 3) only, from `make crossings` on the schematic, run 2026-12-24 01:14 UTC at commit
c86e77c.

### 3.4 The low-gain mode

LOWGAIN high selects a second gain mode for the strongest packets a receiver must take, up to
-10 dBm at the antenna, where the normal mode (P1dB near -17 dBm) would clip. Two switched shunts
of `nilda_gain`, each behind a capacitor so that no DC level moves with the mode, make the step:
Cq (3.5 pF) and Mq (160 um PMOS) short the drain tank at D1 to VDD, which cuts stage 1's gain and
the swing that M2 and stage 2 see, and Cg (0.2 pF), Rg (30 ohm) and Mg (24 um NMOS) across M1's
gate and source take about 1.8 dB of M1's drive, and with it M1's own compression at the slow
corners. The hand analysis, the first runs and each step on the way are in doc/design_review.rst
(L1 to L4) and doc/failures.md (44 to 50). The mode's rows are the project's own (low_* in
signoff/nilda.toml); the locked rows stay on the normal mode. The figures below are from
`signoff run signoff/nilda.toml` in the CI run of 2026-12-25 20:32 UTC (`.ci/run` on a clean clone of commit f45ff3d with an empty HOME, 8 cores), RC extraction:

| row | limit | worst | corner | range over the five corners |
|---|---|---|---|---|
| low_s21, S21 at 2.45 GHz | -2 to 8 dB (goal 2 to 6) | 2.09 dB | ss_hot | 2.09 to 4.61 dB |
| low_gain_step, S21 below the normal mode's | >= 14 dB | 17.07 dB | ff_hot | 17.07 to 18.39 dB |
| low_s11, worst 2.40 to 2.48 GHz | <= -8 dB (goal -10) | -12.66 dB | ss_hot | -17.91 to -12.66 dB |
| low_stability, least mu 0.1 to 10 GHz | > 1 | 1.0035 | ss_cold | 1.0035 to 1.0039 |
| low_p1db, input P1dB (30 ns levels) | >= -10 dBm (goal -5) | -8.52 dBm | ss_cold | -8.52 to -4.65 dBm |
| low_nf, NF at 2.45 GHz | <= 12 dB (goal 10) | 8.10 dB | ss_hot | 4.88 to 8.10 dB |
| low_power, power over the normal mode's | <= 1 | 1.00000 | tt | 1.00000 to 1.00000 |
| low_dc_g1, g3, vg1, vg3, DC levels against the normal mode | <= 10 mV | 2.4e-05 mV | | all four within 2.4e-05 mV |
| low_pd_current, LOWGAIN high at VDDD and at 1.08 V | <= 1 uA | 0.679 uA | ff_hot | 0.000674 to 0.679 uA |

The mode draws the normal mode's power: its operating points differ only by the LOWGAIN
inverters' leakage in their other state, 0.0005 to 0.0066 uW, which the six digits that the deck
prints the ratio with do not show. In the normal mode the added devices cost 0.30 dB of S21 and
0.048 dB of NF at tt, against the last figures of the core before the gain step (21.44 dB and
1.36 dB in the CI run of commit dbb7281), and S11 at tt moved from -13.61 to -12.66 dB. The
mode's plan allows 0.2 and 0.05 dB: NF is within it, S21 is not, and stands in signoff/pending
(lowgain_normal_cost) after the three attempts of doc/failures.md 48 to 50, the best of which,
before the gate-source shunt and the keepers, read 0.12 dB. Two figures that own rows guard moved the wrong way and stay within them: the wake with
the PRE pulse reads 43.9 to 86.9 ns (82.5 ns worst before, budget_wake at most 100) and the
release step 0.041 to 0.069 dB (0.048 dB before, budget_release at most 0.3). The planted fault that draws Cq at 1.35 pF in place of 3.5 pF,
which acts only with LOWGAIN high, was caught by the low_s21 row in the same run.

The mode's transient, one record a corner that wakes with LOWGAIN high, then drops LOWGAIN and
raises it again with a -20 dBm tone, took 25.6 to 27.1 CPU-minutes a corner, 130.8 run-minutes
over the five, which CI's budget cannot hold beside the macro's benches (section 2.5); it runs
as `make lowgain-tran` (signoff/nilda_lowgain.toml, the RC extraction, its own rows) and its
results are recorded here. The run of `make lowgain-tran` on the design of commit 377887c (2026-12-25 21:02 UTC, RC extraction, SIGNOFF PASS) read, over the five corners: the wake
with LOWGAIN high to the low gain within 1 dB 44.8 (ff_hot) to 87.9 (ss_cold) ns (at most 300, goal 100); LOWGAIN's
fall to the normal gain within 1 dB 6.3 (ff_cold) to 10.3 (ss_hot) ns, its rise back 3.2 (ff_cold) to 4.7 (ss_hot) ns (at most
100, goal 50); G1, G3, VG1 and VG3 at the same DC level before and after each change within
0.37 mV (at most 10). After a change to the normal mode, G3's period mean moves by up to
20 mV for a while, the -20 dBm tone's own rectification in M3's gate, which any change
of level brings in that mode, and comes back with Rb3's tau; the gain is within 1 dB long
before. CPU seconds a corner: tt 1549, ss_hot 1537, ss_cold 1623, ff_cold 1603, ff_hot 1536. A run at nice 19 beside two CI runs had not ended within the bench's earlier 60-minute time-out, now 90.

## 4. Sign-off

The sign-off holds each figure to the locked limits in signoff/nilda.limits.toml (the macro, kind
models, with the extracted core through its layout key) and signoff/nilda_core.limits.toml (the
drawn core, kind analog, with DRC, LVS, extraction and the LEF abstract). Two more
configurations are the project's own: signoff/nilda_coils.toml (kind analog) signs off the
drawn coil cells (DRC, LVS against the kit's inductor2, the project's own extraction) and the two
drawn-coil variants on the specification's limits as its own rows; signoff/nilda_lgs.toml holds
the on-chip Lg's cell to the kit's DRC; signoff/nilda_lowgain.toml holds the low-gain mode's
transient rows on the drawn core, run by `make lowgain-tran` outside CI. Rows and parts not met or not built yet stand in
signoff/pending, which CI prints. Every locked row is met; the macro's, the core's and both
variants' runs end SIGNOFF PASS, and the Lg cell's SIGNOFF OPEN. The list holds three 'tool:'
rows of the Lg's cell (its LVS, its extraction and its own bench: the kit has no device for a
dual-layer winding, section 3.2), and, under keys of the project's own that hold no check of
the sign-off: the own script for LU.b and the wide-metal spacing rules, which is not written
(the kit's decks that the sign-off runs hold these rules, but their wide-metal checks do not
report two wide lines side by side, which left the drawn Lg's first 2.5 um spaces unreported;
section 3.2); and the design
budgets that are missed (the stage 2 and bias currents, mu from 0.5 GHz and the wiring's cost
in S21, in the variants as in the macro), and the low-gain mode's cost in the normal mode's
S21 at tt (lowgain_normal_cost, section 3.4). The budgets that are met are the project's own budget_* rows
(section 3.1).

## 5. Files

The folders of the repository hold the following.

| folder | contents |
|---|---|
| netlist/ | one block a file: bias, stage1, tank, stage2, pd, gain, core, spiral, top; netlist/coils/ the drawn coils' cells, the variants' core, tank, output stage and top, and the generated coil models, routes and couplings |
| bench/ | ngspice decks sp, noise, wake, supply, bias, loops and the schematic-only ron; the low-gain mode's low_sp, low_noise, low_compression, low_dc and low_wake; the variants' decks (coils_*, coil); board parts; the sequencer's d_cosim driver and its decks around the model; minutes.toml, CI's run-minute budget |
| model/ | the Verilog-A model, the model bench that fits it at each corner and times READY against it, the sequencer's d_cosim bench around it, and its long curves |
| flow/ | the sequencer's ORFS configuration, SDC and flow script |
| layout/ | the gdstk script of the core, its KLayout PCell helper, its plot and the Magic script of its LEF abstract; the coils' table and script, and the variants' floorplan picture |
| rtl/ | the wake sequencer, its clock gate, its self-checking testbench and the script that runs it with the d_cosim bench |
| meas/ | measurement code used by the benches' post scripts, and the run-minute table against its budget |
| size/ | gm/ID, fT, Cgs and leakage tables, the coil one-port table, first sizes and Friis budget; the drawn coils' model (inductor.py) and netlist generator (coil_netlists.py) |
| design/ | the design-time configurations: the crossings, the schematic-only benches and the model curves |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet, design review table, design failures, crossings, plots |
