# NILDA datasheet: duty-cycled 2.45 GHz low-noise amplifier, IHP SG13G2

## 1. Description

NILDA is a hard-IP low-noise amplifier for the 2.40 to 2.48 GHz receiver of a low-power radio. It
wakes from power-down to within 1 dB of full gain in 90 to 201 ns, so that the radio can sleep
between packets and still catch the preamble. An inductively degenerated cascode stage with an LC
drain tank sets the noise figure (0.96 to 1.57 dB over the corners), and a common-source stage with
an L-C match drives 50 ohm. A replica bias mirror, precharge switches driven by the PRE pin, and a
power-down network that pulls every gate to a rail and cuts the reference current make up the
rest of the macro. A small wake sequencer (soft IP, SystemVerilog) runs in the radio's digital
domain and drives EN and PRE. The macro uses the kit's sg13_lv MOS, cap_cmim and rppd only.

Every figure below names its run and its source. "Extraction" is the Magic-extracted core with
its wiring resistance and capacitance (as the locked limits set it), with the coils' pi model and
the 150 fF pad estimate in the top cell; "model" is the Verilog-A model of section 8;
"schematic" is the hand-written netlist. The sign-off run is `signoff run signoff/nilda.toml`
inside the CI run of 2026-12-24 22:30 UTC (`.ci/run` on a clean clone of commit 2a1e0e2), which
ended SIGNOFF PASS; sections 1, 5 (but for 5.5 and 5.6, which name their runs), 8's per-corner
model figures where marked, 10 and 13 are from it.
Figures marked "earlier core" are from the capacitance-only sign-off of commit 5fd6786 (03:40 UTC)
or the runs named beside them, on the core before it was redrawn for its wiring resistance, and
were not run again: the two-tone table, the M1 model table of section 5.6, the curves of section 6
and the PRE-held-low wake.

## 2. Block diagram

The diagram shows the macro `nilda` between its board parts. The core `nilda_core` holds every
transistor, capacitor and resistor; the coils Ls, Ld and Lo sit in the top cell.

```
 board                   | nilda (VDD, VSS)                                            | board
 Vsrc-50R-Lg 6.8 nH Q 40 -+- RFIN -||- G1 -M1=M2- D1 -||- G3 -M3- D3 -||- RFOUT -+- RL 50R
                         |  pad   Cin  |   |  VCAS | Cc    |   |   |  Co   |      |
                         |  150 fF    Rb1  S1    Ld||Cd||Rd Rb3  VSS  Lo   Ro     |
                         |             |   Ls     VDD      |         VDD   VSS    |
 IREF (50 uA source) ----+-[ nilda_pd: EN buffers, pull-downs, VCAS header, IREF cut-off ]-- EN
                         |  [ nilda_bias: replicas of M1 and M3, followers, PRE switches ]-- PRE
 nilda_seq (VDDD domain, 40 MHz) -- kit sg13g2 buffers on VDDD --> EN, PRE
```

## 3. Pins

The macro's pins are listed below. The core `nilda_core` has seven more (S1, D1, D3 to the coils,
and X1, FG1, X3, FG3, joined in pairs in the top cell).

| pin | direction | description |
|---|---|---|
| RFIN | input | RF input, through the board's 6.8 nH Lg from a 50 ohm source |
| RFOUT | output | RF output into 50 ohm, AC-coupled on chip |
| EN | input | enable, VDDD logic levels; low is power-down |
| PRE | input | precharge pulse, VDDD logic levels, high only while EN is high |
| IREF | input | 50 uA reference current into the macro, cut off in power-down |
| VDD | supply | 1.14 to 1.26 V |
| VSS | supply | ground |

## 4. Operating conditions

The macro is specified over the ranges below; the five sign-off corners span them.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.14 | 1.20 | 1.26 | V |
| VDDD (EN, PRE levels) | 1.08 | 1.20 | 1.32 | V |
| junction temperature | -40 | 27 | 85 | C |
| IREF | | 50 | | uA |
| source and load impedance | | 50 | | ohm |
| Lg on the board (Q 40 at 2.45 GHz) | | 6.8 | | nH |
| sequencer clock | | 40 | | MHz |

The corners are tt (1.20 V, 27 C), ss_hot (1.14 V, 85 C) and ss_cold (1.14 V, -40 C) with the
kit's worst-case passives, and ff_cold (1.26 V, -40 C) and ff_hot (1.26 V, 85 C) with its
best-case passives.

## 5. Electrical characteristics

### 5.1 RF

The RF figures below are over the five corners, at 2.45 GHz unless a range is given, from the
sign-off run (extraction). Min and max are the least and greatest corner, typ is tt.

| parameter | min | typ | max | unit | limit | bench |
|---|---|---|---|---|---|---|
| gain S21 | 20.64 | 22.04 | 23.02 | dB | >= 12 | sp |
| S11, worst over 2.40 to 2.48 GHz | -13.34 | -12.15 | -10.80 | dB | <= -8 | sp |
| S22, worst over 2.40 to 2.48 GHz | -20.42 | -16.03 | -13.73 | dB | | sp |
| stability, least mu 0.1 to 10 GHz | 1.0069 | 1.0071 | 1.0074 | | > 1 | sp |
| noise figure | 0.96 | 1.25 | 1.57 | dB | <= 4.5 | noise |
| transducer gain in transient, -40 dBm tone | 20.52 | 21.95 | 22.97 | dB | >= 12 | wake |
| input P1dB | -18.71 | -17.64 | -16.74 | dBm | | model bench, extraction |

The least mu falls at 0.1 GHz at every corner, where the input is nearly lossless behind the
board's Lg; from 0.5 GHz up it is 1.0071 to 1.0077. The input P1dB is read from the model
bench's compression run on the extracted macro (`p1db_dbm`, sign-off run).

Two-tone intermodulation was run at tt only, on the earlier core (`make model-curves` of
2026-12-24 04:17 UTC, the code of commit 67f2ad3; tones at 2.44 and 2.46 GHz). The worse of the
two third-order products gives the IIP3 below, on the extraction and on the model.

| input power per tone (dBm) | -35 | -30 | -25 | -20 |
|---|---|---|---|---|
| IM3, extraction (dBc) | -57.9 | -48.9 | -30.5 | -17.0 |
| IIP3, extraction (dBm) | -6.1 | -5.5 | -9.8 | -11.5 |
| IIP3, model (dBm) | -8.5 | -8.6 | -8.8 | -9.5 |

At tt the wiring's resistance costs 0.49 dB of S21 and 0.065 dB of NF against a capacitance-only
extraction of the same layout (`make wiring`, commit f6ae735's layout: 22.04 against 22.53 dB,
1.254 against 1.189 dB), against budgets of 0.3 and 0.1 dB. Section 5.5 gives the comparison,
and the S21 budget is listed as not met in section 12.

### 5.2 Supply and bias

The supply figures below are from the supply bench of the sign-off run (extraction). Power is
enabled with no signal, VDD and the IREF pin together; power-down current is from both pins.

| parameter | tt | ss_hot | ss_cold | ff_cold | ff_hot | unit | limit |
|---|---|---|---|---|---|---|---|
| supply power, enabled | 9.66 | 8.55 | 7.92 | 10.59 | 11.49 | mW | <= 12 at tt |
| stage 1 current | 5.14 | 4.85 | 4.59 | 5.33 | 5.71 | mA | |
| stage 2 current | 2.65 | 2.41 | 2.12 | 2.81 | 3.14 | mA | |
| bias branch, IREF included | 0.26 | 0.24 | 0.24 | 0.27 | 0.27 | mA | |
| power-down current | 0.011 | 0.023 | 0.0001 | 0.004 | 0.63 | uA | <= 5 |
| replica headroom, VDD - X1 | 444 | 377 | 193 | 500 | 693 | mV | |
| replica headroom, VDD - X3 | 422 | 357 | 180 | 477 | 661 | mV | |

The stage currents are held by replicas of M1 and M3: stage 1 draws -8% to +14% of its 5.0 mA
budget and stage 2 -15% to +26% of its 2.5 mA. Against the design budget of 5.0 and 2.5 mA
within 15%, stage 2 is just outside it at ss_cold (2.12 against 2.125 mA) and 26% high at
ff_hot, because its replica runs 0.2 to 0.5 V below M3's drain voltage (three attempts in
doc/failures.md, 10; section 12). The replicas' headroom VDD - X must be at least the PMOS
copy's vdss plus 50 mV, about 170 mV at ss_cold; it is 180 mV at least, and the project's rows
budget_headroom_x1 and _x3 hold it at 170 mV at every corner. The sequencer's own VDDD current
is not part of the power-down figure (section 9).

The bias bench (bench/bias.sp with meas/bias_post.py), which measures each bias node's settling
after EN, has no row of the specification, so `signoff run`, and with it CI, never runs it. Its
figures, and the replica currents and switch resistances of the ron bench, are in
doc/crossings.md, from `make crossings` and `make ron` on the schematic of earlier commits, as
that page names.

### 5.3 Wake-up

The wake bench runs the whole macro with the sequencer in d_cosim, its outputs through kit
sg13g2_buf_4 cells on VDDD, and a -40 dBm tone at 2.45 GHz (sign-off run; the core is extracted,
the kit buffers are schematic). t_wake runs from EN's 50% crossing to the last exit of the gain
from within 1 dB of its settled value. The release step is the settled gain less the gain in the
20 ns before PRE falls.

| parameter | tt | ss_hot | ss_cold | ff_cold | ff_hot | unit | limit |
|---|---|---|---|---|---|---|---|
| t_wake, 200 ns PRE pulse | 199.7 | 90.3 | 109.5 | 200.6 | 200.4 | ns | <= 1000, stretch <= 300 |
| settled gain, -40 dBm tone | 21.95 | 20.52 | 21.63 | 22.97 | 21.99 | dB | >= 12 |
| release step at PRE's fall | 0.73 | 0.47 | 0.44 | 0.99 | 0.85 | dB | |

At tt and the fast corners the gain stays 0.7 to 1.0 dB low while PRE is high, because the
precharge switches sit on the RF gates, so t_wake is PRE's fall; the 100 ns design budget is not
met there (section 12). With a sequencer that never pulses PRE (`make wake-nopre`, earlier core,
2026-12-24 01:49 UTC, commit d6b1c2f, capacitance-only extraction) the macro woke in 150.1 ns at
tt and 195.1 ns at ss_cold. It was not run on the redrawn core. Each such run takes about half an
hour, which is why it stays out of CI.

### 5.4 Bias loops and mismatch

The replica loops are feedback amplifiers, each broken with a Tian probe at its follower's gate on
the whole macro, with PRE low and with PRE high (loops bench of the sign-off run, extraction).

| parameter | min | typ | max | unit | limit |
|---|---|---|---|---|---|
| phase margin, stage 1 loop, PRE low | 75.8 | 75.8 | 87.6 | deg | >= 45 |
| phase margin, stage 2 loop, PRE low | 71.5 | 71.7 | 74.3 | deg | >= 45 |
| phase margin, stage 1 loop, PRE high | 67.7 | 70.8 | 86.0 | deg | >= 45 |
| phase margin, stage 2 loop, PRE high | 54.1 | 56.3 | 66.1 | deg | >= 45 |

Over 10 fixed-seed mismatch samples at tt (sign-off run, extraction) S21 is 21.48 to 22.86 dB and
the noise figure 1.20 to 1.29 dB.

### 5.5 The wiring's cost

`make wiring` runs the sp and noise benches at tt on the lock's resistance-and-capacitance
extraction and on a capacitance-only extraction of the same GDS (design/nilda_conly.toml, which
holds no row and includes no locked file), run at commit f6ae735's layout. The table below
compares the two.

| figure at tt | RC (as signed off) | C only | RC - C | budget |
|---|---|---|---|---|
| S21 (dB) | 22.038 | 22.525 | -0.487 | 0.3 |
| S11 (dB) | -12.154 | -12.429 | +0.275 | |
| NF (dB) | 1.254 | 1.189 | +0.065 | 0.1 |

NF is within its budget. S21 is not after three recorded attempts (doc/failures.md, 23): what is
left is spread over S1, D1, M1's bulk ties, VDD, X1 and D3, none over 0.12 dB alone, and it
stands in signoff/pending. The drawn gate resistance that the layout script computes is 0.80 ohm
for M1 (gates contacted at both ends) and 0.42 ohm for M3. In the extraction Cin reaches M1's
gates through 0.62 ohm and M2's gate reaches Cvb through 0.64 ohm.

### 5.6 RF model of M1

M1 carries the kit's RF model (rfmode=1), which sign-off simulates finger by finger on the
extracted core. M2's gate is an AC ground, and on M3 the RF model moved S21 by 0.7 dB at tt, so
both keep the plain model. M1 is 50 fingers of 6 um, and the RF model costs about 1.2 s of CPU a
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

## 6. Typical curves

The curves are made by `make plots` (doc/plots.py) from the sign-off run's folder and the run of
`make model-curves`, at tt. The committed S-parameter and wake pictures are from the earlier
core's capacitance-only sign-off run and were not redrawn on the redrawn core.

S-parameters of the extracted macro on its board (earlier core's sign-off run, extraction):

![S-parameters at tt](img/sparams_tt.png)

Gain and noise figure over 2.3 to 2.6 GHz, extraction against the model (`make model-curves`):

![gain and NF at tt](img/band_tt.png)

Wake-up with a -40 dBm tone (earlier core's sign-off run, extraction with the kit buffers as
schematic):

![wake-up at tt](img/wake_tt.png)

Compression at 2.45 GHz, extraction against the model (`make model-curves`):

![compression at tt](img/compression_tt.png)

## 7. Power-down and wake-up

With EN low, the power-down network pulls G1, G3, VG1, VG3, VCAS and the mirror's input to VSS and
opens the IREF transmission gate, so the macro draws only leakage from VDD and IREF. When EN rises,
the VCAS header turns on within 3 ns and the mirror starts. PRE, high for the first 200 ns, closes
transmission gates (L 0.5 um, 2.4 kohm on at tt) that with a 1 kohm resistor each tie G1 to VG1
and G3 to VG3, so Cin and Cc charge from the replica followers much faster than through the bias
resistors. The switches load the RF gates while PRE is high, so the gain stays 0.44 to 0.99 dB
low until PRE falls, and t_wake is 90 to 201 ns with the 200 ns pulse (section 5.3). A sequencer
that never pulses PRE still leaves a working amplifier, only slower.

The sequencer `nilda_seq` synchronises the asynchronous wake request with two flops, then raises
EN and PRE on one clock edge, drops PRE after pre_cycles clocks and raises READY after
ready_cycles clocks. Wake low drops all three at once, except that a wake shorter than the PRE
pulse still gives one whole pulse. Its ports are listed below.

| port | direction | width | description |
|---|---|---|---|
| clk | input | 1 | 40 MHz clock, free running |
| rst_n | input | 1 | asynchronous reset, low active |
| wake | input | 1 | wake request, asynchronous |
| pre_cycles | input | 4 | PRE pulse length in clocks; 0 never pulses PRE |
| ready_cycles | input | 6 | EN to READY in clocks |
| en, pre | output | 1 | to the macro's EN and PRE through VDDD buffers |
| ready | output | 1 | gain settled, to the radio |

The two counts are static register fields of the radio, with the defaults below.

| field | bits | default | at 40 MHz | note |
|---|---|---|---|---|
| pre_cycles | 4 | 8 | 200 ns | t_wake is 90 to 201 ns with this pulse (section 5.3) |
| ready_cycles | 6 | 40 | 1000 ns | the wake-up row's limit; READY follows the 1 dB point |

The timing below was measured on the buffered pins at vddd/2 in the sequencer's d_cosim bench
around the model (rtl bench of the sign-off run, tt, 1.2 V).

| event | delay | tolerance |
|---|---|---|
| wake rising to EN and PRE rising | 2 to 3 clocks | edge within 1 ns after a clock edge |
| EN rising to PRE falling | pre_cycles clocks | |
| EN rising to READY rising | ready_cycles clocks | |
| wake falling to EN, PRE and READY falling | 2 to 3 clocks, or with PRE's end if later | |
| clock edge to pin edge | 0.13 to 0.29 ns | |

The sequencer's bench (`rtl/run_bench.sh`, the rtl rows) runs the Icarus testbench, then the
sequencer in d_cosim through the same bridges and kit buffers driving the amplifier's Verilog-A
model on its tt defaults (model/sequencer_bench.py, 1.2 V). Six builds, pre_cycles/ready_cycles
8/40, 4/10, 15/63, 0/12, 9/0 and 2/1, each see seven wake requests (bench/sequencer_counts.sp): one
of 1.7 us, three shorter than the 8-cycle PRE pulse (40, 60 and 130 ns), one dropped after PRE and
before READY (400 ns), and two of 1.2 us, 106 ns apart. At vddd/2 on the buffered pins EN must
rise 2 to 3 clocks after each request and PRE with it for pre_cycles clocks, READY ready_cycles
clocks after EN, and all three must fall 2 to 3 clocks after the request ends, or with PRE if
that is later; every edge within 1 ns after a clock edge (the pins follow it by 0.13 to 0.29 ns).
In the CI run of 2026-12-24 22:30 UTC (`.ci/run` on a clean clone of commit 2a1e0e2) the Icarus
testbench reported no failed check and no unknown output after reset, and the d_cosim bench made
605 checks (100, 105, 90, 70, 120 and 120 over the six builds), none failed and none unknown.

READY against the gain runs in the model bench at every corner, on the card that bench has just
fitted there and with that corner's VDDD, temperature and kit buffers (bench/sequencer_gain.sp):
the default build, one 1.2 us wake request and a -40 dBm tone. READY must rise after the model's
gain is within 1 dB of final; the bench prints the pin checks, their failures and the margin from
the 1 dB point to READY (project rows ready_after_gain, margin above 0, and ready_bench, no
failures). The model's gain settles in one RC state, so it does not hold the gain low while PRE is
high as the extraction does (section 5.3); READY at 1000 ns still follows the extraction's slowest
t_wake of 201 ns by about 800 ns.

In the same CI run (model bench, the corner's fitted card, READY at 1000 ns after EN):

| parameter | tt | ss_hot | ss_cold | ff_cold | ff_hot | unit | limit |
|---|---|---|---|---|---|---|---|
| fitted tau | 24.0 | 38.7 | 48.9 | 17.7 | 17.6 | ns | |
| model gain within 1 dB of final, after EN | 53.4 | 85.9 | 108.4 | 39.4 | 39.0 | ns | |
| margin from there to READY | 946.6 | 914.0 | 891.5 | 960.5 | 960.9 | ns | > 0 |
| pin checks, failed | 17, 0 | 17, 0 | 17, 0 | 17, 0 | 17, 0 | | 0 failed |

## 8. Behavioural model

`model/nilda.va` is a Verilog-A model for OpenVAF of the macro with its board Lg. Its ports are
(rfin, rfout, en, vdd, vss): rfin is the board side of Lg. It holds a 50 ohm input and output, a
voltage gain a1 that sets S21, an input-referred white noise source that sets the noise figure, a
cubic a1 x - a3 x^3 held at its peak beyond it, one RC state (tau) that the gain follows after EN
crosses VDD/2, and a VDD current that follows the same state from idd_pd to idd_on. It does not
model the band shape, S11, S22, S12 or the IREF pin.

The model bench (`python3 -m model.bench`, one command a corner) fits the parameters on the
extracted macro at each corner: gain from .sp and noise figure from .noise at 2.45 GHz, a3 where an
eight-level single-tone transient (-40 to -12 dBm, 10 ns a level) is 1 dB compressed, tau from a
baseband transient without a tone (the time the supply current takes to come within 10.9% of its
step, over 2.216), and the two currents from the same run. The parameters below are from the model
bench in the CI run of 2026-12-24 22:30 UTC (`.ci/run` on a clean clone of commit 2a1e0e2), each corner's card in
build/signoff/nilda/spec/model/CORNER/model/nilda_model.inc.

| corner | gain_db (dB) | a3 (1/V2) | nf_db (dB) | tau (ns) | idd_on (mA) | idd_pd (nA) |
|---|---|---|---|---|---|---|
| tt      | 22.04 | 1065 | 1.254 | 24.0 | 8.00 | 9.5 |
| ss_hot  | 20.64 |  737 | 1.569 | 38.7 | 7.46 | 18.9 |
| ss_cold | 21.76 |  898 | 1.008 | 48.9 | 6.90 | 0.11 |
| ff_cold | 23.02 | 1526 | 0.957 | 17.7 | 8.36 | 3.8 |
| ff_hot  | 22.04 | 1236 | 1.465 | 17.6 | 9.07 | 567 |

The same bench then runs the model at that corner through the sp and noise decks, a wake deck with
a -40 dBm tone, the compression deck and a two-tone deck (-30 dBm a tone at 2.44 and 2.46 GHz),
and holds it to a transistor figure that set none of its parameters: the extraction's gain at the
lowest level of the compression transient (-40 dBm, settled part of its 10 ns level). The gain
error is the worst of the model's S21, its settled wake gain and its own gain at that level, each
against that figure; the limit is 0.5 dB. The fitted gain_db is from the extraction's S21, so
where the two transistor figures part, the row reads their difference. The extraction's wake
times are from the sign-off run's wake bench.

From the same run (gains in dB at 2.45 GHz; "level" is the settled part of the -40 dBm level of
the compression transient):

| corner | extraction, level | model S21 | model wake | model level | gain error | model IIP3 (dBm) | extraction P1dB (dBm) | model t_wake (ns) | extraction t_wake (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt      | 22.016 | 22.039 | 22.033 | 22.033 | 0.023 | -8.08 | -17.64 | 53.4 | 199.7 |
| ss_hot  | 20.604 | 20.638 | 20.634 | 20.634 | 0.035 | -7.17 | -16.74 | 85.9 | 90.3 |
| ss_cold | 21.719 | 21.757 | 21.752 | 21.752 | 0.038 | -7.47 | -17.04 | 108.4 | 109.5 |
| ff_cold | 23.007 | 23.022 | 23.015 | 23.015 | 0.015 | -9.18 | -18.71 | 39.4 | 200.6 |
| ff_hot  | 22.026 | 22.036 | 22.030 | 22.029 | 0.010 | -8.75 | -18.29 | 39.0 | 200.4 |

The error is largest where the model's S21, fitted on the extraction's .sp run, stands above the
extraction's own transient gain: 0.015 to 0.038 dB over the corners, well inside the limit.

The model's IIP3 meets the specification's stretch figure of -10 dBm at every corner. It follows
from a cubic that matches the transistors' 1 dB compression point, so it lies between the
extraction's two-tone figures at low drive (-5.5 to -6.1 dBm) and at -25 dBm a tone (-9.8 dBm)
of section 5.1. Its compression follows the extraction within 0.83 dB from -40 to -6 dBm, and
its P1dB at tt is -18.14 dBm against -18.09 dBm (`make model-curves` of 2026-12-24 04:17 UTC on
the earlier core, not rerun on the redrawn core). The model's wake-up
follows one RC state and does not hold the gain low while PRE is high, so at tt and the fast
corners it reaches the 1 dB point well before the extraction, which waits for PRE's fall
(section 5.3); a radio timing READY on the model must keep the 200 ns pulse in mind. The model's
gain and noise figure do not depend on frequency: over 2.3 to 2.6 GHz the extraction's S21 falls up to 0.67 dB
below the model's and its noise figure stays within 0.08 dB of it (same run, tt).

The model is used as below, with the card of the corner wanted.

```
.model nilda_model nilda gain_db=22.04 a3=1065 nf_db=1.254 tau=24.0n idd_on=8.00m idd_pd=9.5n
Nlna    rfin  rfout  en  vdd  0  nilda_model
.control
pre_osdi nilda.osdi
.endc
```

## 9. Wake sequencer (soft IP)

The sequencer is synthesised into the radio's always-on VDDD domain and is not part of the macro.
It was placed and routed by the kit's stock OpenROAD flow at 40 MHz (flow bench of the sign-off
run, `flow/run_flow.sh`), timed one corner at a time on the routed design with a 5% derate.

| parameter | value | unit | limit |
|---|---|---|---|
| cells (fillers not counted) | 128 | | |
| cell area | 1711 | um2 | |
| core area of the trial block | 9435 | um2 | |
| worst setup slack, slow (1.08 V, 125 C) and fast (1.32 V, -40 C) | 11.13 | ns | >= 0 |
| worst hold slack, slow and fast | 0.10 | ns | >= 0 |
| detailed-route violations | 0 | | 0 |
| idle VDDD power at 40 MHz, typical Liberty | 6.4 | uW | |

The constraints (flow/nilda_seq.sdc) assume the integration below, which the radio must keep:
wake is asynchronous and reaches only the synchroniser; rst_n is released while wake is low;
pre_cycles and ready_cycles come from a register on clk (5 ns input delay) and change only while
the sequencer is idle; and each output settles into 0.1 pF at least 5 ns before the next clock
edge.

Idle, only the synchroniser's two flops and the clock gate's latch see the clock, so the figure
is theirs. It is reported here and not in the macro's power-down current, which is VDD and IREF
only. The clock net's own charge belongs to the radio's clock driver and is not in it.

## 10. Layout

The core measures 274.2 by 168.0 um, 45,643 um2 by the sign-off of the drawn core in the same CI
run (coils and pad not included), with 1,385 fF of extracted wiring capacitance. RFIN is on the
west edge with Cin beside it, RFOUT on the east edge, the coil ports S1, D1 and D3 and the VDD
pin on TopMetal2 along the north edge over a TopMetal1 VSS bus that carries the VSS pin, and the
bias and power-down rows along the south edge with their pins at the south-west corner. Cvb
(3.4 pF, VCAS's bypass) covers M2 and the replicas. The replicas sit beside their stage devices
with a dummy finger each side, M1 has substrate ties on both sides, the PMOS copies are
interdigitated with end dummies, and a VSS ring of substrate ties surrounds the core.
`signoff run signoff/nilda_core.toml` passes the kit's DRC with zero errors and matches in LVS.
The picture below is drawn by `make layout-png` from the GDS of commit f6ae735, byte-identical
to the GDS that `make gds` writes at commit 2a1e0e2 (md5 compared on both, 2026-12-24).

![layout of nilda_core](img/nilda_core_layout.png)

## 11. Views for integration

The following views are made from the sources by the Makefile.

| view | made by | where |
|---|---|---|
| GDS of the core | `make gds` | build/gds/nilda_core.gds |
| S-parameters of the extracted macro on its board, 0.1 to 10 GHz, each corner | `make touchstone` | build/touchstone/nilda_CORNER.s2p |
| Verilog-A model and its fitted card for each corner | `make signoff` (model bench) | model/nilda.va, build/signoff/nilda/spec/model/CORNER/model/nilda_model.inc |
| netlists | | netlist/ |

## 12. Not met and not built

The items below stand in signoff/pending, which CI prints, each under the key named. The
figures are from the sign-off run (extraction) unless another run is named. The design budgets
that are met are the project's own rows in signoff/nilda.toml (budget_*, README 3.1), so a later
change that breaks one fails CI.

- stage2_current_budget: stage 2 draws 2.12 mA at ss_cold and 3.14 mA at ff_hot, -15% and +26%
  of its 2.5 mA against a design budget of 15% that no locked row holds (stage 1 is -8% to
  +14%, within it). Three attempts are recorded in doc/failures.md (10).
- bias_current_budget: the bias branch, IREF included, draws 0.261 mA at tt and 0.272 mA at the
  fast corners against a 0.25 mA budget.
- gain_tt_budget: S21 at tt is 22.04 dB against the 16 to 22 dB design target there; the 13.5
  dB worst-corner and 24 dB ff_cold budgets are met.
- mu_budget: the least mu from 0.5 to 10 GHz is 1.0071 to 1.0077, at 10 GHz, against a design
  budget of 1.05, because the board's Lg is nearly reactive there. The locked row (mu above 1
  from 0.1 to 10 GHz) is met.
- loop3_pre_pm_budget: with PRE high the stage 2 replica loop has 54.1 to 66.1 deg of phase
  margin, under the 60 deg budget at tt, ss_hot, ff_cold and ff_hot (71.5 to 74.3 deg with PRE
  low). The locked 45 deg row is met.
- wiring_budget: the wiring's resistance costs 0.49 dB of S21 at tt against a capacitance-only
  extraction of the same layout, against a 0.3 dB budget (NF 0.065 dB, within its 0.1 dB). Three
  attempts are recorded in doc/failures.md (23).
- wake_budget and release_budget: with the 200 ns PRE pulse t_wake is 199.7 to 200.6 ns at tt
  and the fast corners against a 100 ns design budget, and the gain steps by 0.44 to 0.99 dB at
  PRE's fall against 0.3 dB, because the precharge switches beside the RF gates hold the gain
  0.7 to 1.0 dB low while PRE is high (doc/failures.md, 24). The locked wake rows (1000 ns,
  stretch 300 ns) are met.
- wake_nopre_budget: the wake with PRE held low (at most 1 us) was last run on the earlier,
  capacitance-only core (150.1 ns at tt, 195.1 ns at ss_cold, section 5.3), not on this one.
- pre_low_nf_budget: the NF cost of the off precharge switches with PRE low (at most 0.05 dB)
  has not been measured on its own.
- onchip_lg: Lg is a board part. An on-chip Lg drawn as a dual-layer spiral, with its noise
  cost, is later work.
- rule_script: the specification asks for an own script that measures the kit's LU.b and
  wide-metal spacing rules. It is not written, because the sign-off's DRC runs the kit's deck,
  which holds exactly those rules, and the project writes no check that its sign-off makes.

## 13. Run time

CI runs both configurations whole. `make test` prints the minutes of each run, one ngspice thread
a run, from its start to the last write of its log. In the CI run of 2026-12-24 22:30 UTC
(`.ci/run` on a clean clone of commit 2a1e0e2 with an empty HOME) the wake bench took 10.4 to
11.1 minutes a corner (KLU in the transient decks), the model bench 2.6 to 2.8, the flow 1.0 on
two threads, the rtl bench 0.2 and every other bench 2.2 or less a corner, mismatch samples
included: 80.1 run-minutes for the macro and 0.7 for the drawn core. 257 unit tests passed, both
runs ended SIGNOFF PASS, and the whole of `.ci/run` took 934 s. Commit 93afa7e, after it, adds
the project's budget rows, two netlist comments and the fault patches' context to match; its CI
run of 2026-12-24 22:52 UTC took 888 s and 76.3 run-minutes, 257 unit tests passed, both runs
ended SIGNOFF PASS, and every locked row read the same to the digits quoted in this datasheet.
The commits after 93afa7e change only documents.
