# NILDA datasheet: duty-cycled 2.45 GHz low-noise amplifier, IHP SG13G2

> **The low-gain mode.** Since the sign-off run named below, the macro has gained a second gain
> mode (the LOWGAIN pin and the gain-step network netlist/nilda_gain.sp, README 3.4). Its
> off branches load D1 and G1, so Cd (0.41 pF) and Cex (7 fF) were re-picked, and the RF band
> of the drawn core was raised (270 by 215 um). This datasheet's figures are still those of the
> runs each names, on the core before the gain step (section 14's are after it); against them the normal mode at tt reads
> 0.14 dB less S21, 0.03 dB more NF and about 1 dB less return loss on the RC extraction
> (doc/failures.md 48 and 49). README 3.1 gives every row from the CI run of the current
> design. The low-gain mode's own datasheet section, with its model, is not written yet.

## 1. Description

NILDA is a hard-IP low-noise amplifier for the 2.40 to 2.48 GHz receiver of a low-power radio. It
wakes from power-down to within 1 dB of full gain in 43 to 83 ns, so that the radio can sleep
between packets and still catch the preamble. An inductively degenerated cascode stage with an LC
drain tank sets the noise figure (1.07 to 1.65 dB over the corners), and a common-source stage with
an L-C match drives 50 ohm. A replica bias mirror, precharge switches driven by the PRE pin, and a
power-down network that pulls every gate to a rail and cuts the reference current make up the
rest of the macro. A small wake sequencer (soft IP, SystemVerilog) runs in the radio's digital
domain and drives EN and PRE. The macro uses the kit's sg13_lv MOS, cap_cmim and rppd only.
Its coils are the specification's model of a shielded spiral; each also exists as a drawn cell
(the kit's inductor2, and a dual-layer Lg on chip), and two variants of the macro built on them
are signed off side by side in section 14: with the board's Lg NF reads 1.10 to 1.79 dB, and
with the drawn Lg on chip 1.79 to 3.01 dB (runs of 2026-12-26, with the gain step).

Every figure below names its run and its source. "Extraction" is the Magic-extracted core with
its wiring resistance and capacitance (as the locked limits set it), with the coils' pi model and
the 150 fF pad estimate in the top cell; "model" is the Verilog-A model of section 8;
"schematic" is the hand-written netlist. The sign-off run is `signoff run signoff/nilda.toml`
inside the CI run of 2026-12-25 15:16 UTC (`.ci/run` on a clean clone of commit dbb7281), which ended SIGNOFF PASS on the macro, the core and both drawn-coil variants. Its figures read as in the CI run of 02:28 UTC (commit 07fa13e, the design that dbb7281 leaves unchanged) at the precision given here, but for those of the wake bench, whose deck changed for CI's time (section 13): the settled gain reads 0.01 to 0.03 dB lower. Sections 1, 5 (but for 5.5
and 5.6, which name their runs), 7, 8's per-corner figures, 10 and 11 are from it, and the curves
of section 6 marked so. Figures marked "earlier core" are from the capacitance-only sign-off of
commit 5fd6786 (2026-12-24 03:40 UTC) or the runs named beside them, on a core before it was
redrawn for its wiring resistance and before Cin and Lg were re-picked, and were not run again:
the two-tone table, the M1 model table of section 5.6 and the band and compression curves of
section 6.

## 2. Block diagram

The diagram shows the macro `nilda` between its board parts. The core `nilda_core` holds every
transistor, capacitor and resistor; the coils Ls, Ld and Lo sit in the top cell.

```
 board                   | nilda (VDD, VSS)                                            | board
 Vsrc-50R-Lg 8.2 nH Q 40 -+- RFIN -||- G1 -M1=M2- D1 -||- G3 -M3- D3 -||- RFOUT -+- RL 50R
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
| RFIN | input | RF input, through the board's 8.2 nH Lg from a 50 ohm source |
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
| Lg on the board (Q 40 at 2.45 GHz) | | 8.2 | | nH |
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
| gain S21 | 20.25 | 21.44 | 22.22 | dB | >= 12 | sp |
| S11, worst over 2.40 to 2.48 GHz | -14.51 | -13.61 | -12.17 | dB | <= -8 | sp |
| S22, worst over 2.40 to 2.48 GHz | -20.24 | -15.91 | -13.63 | dB | | sp |
| stability, least mu 0.1 to 10 GHz | 1.0037 | 1.0039 | 1.0041 | | > 1 | sp |
| noise figure | 1.07 | 1.36 | 1.65 | dB | <= 4.5 | noise |
| transducer gain in transient, -40 dBm tone | 20.11 | 21.35 | 22.18 | dB | >= 12 | wake |
| input P1dB | -17.83 | -17.04 | -16.40 | dBm | | model bench, extraction |

The least mu falls at 10 GHz at every corner, where the board's 8.2 nH Lg is nearly reactive;
from 0.5 GHz up it is the same 1.0037 to 1.0041. The input P1dB is read from the model bench's
compression run on the extracted macro (`p1db_dbm`, sign-off run). S21 is 0.02 to 0.05 dB lower
with PRE held high than with PRE low (a copy of each corner's sp deck with PRE tied to VDD, RC
extraction, 2026-12-25, on the design of commit 5e56273, which the sign-off run's commit leaves
unchanged), so the gain is near its final value while the precharge path is on.

Two-tone intermodulation was run at tt only, on the earlier core (`make model-curves` of
2026-12-24 04:17 UTC, the code of commit 67f2ad3; tones at 2.44 and 2.46 GHz). The worse of the
two third-order products gives the IIP3 below, on the extraction and on the model.

| input power per tone (dBm) | -35 | -30 | -25 | -20 |
|---|---|---|---|---|
| IM3, extraction (dBc) | -57.9 | -48.9 | -30.5 | -17.0 |
| IIP3, extraction (dBm) | -6.1 | -5.5 | -9.8 | -11.5 |
| IIP3, model (dBm) | -8.5 | -8.6 | -8.8 | -9.5 |

At tt the wiring's resistance costs 0.44 dB of S21 and 0.057 dB of NF against a capacitance-only
extraction of the same layout (`make wiring`, 2026-12-25, on the layout of commit 5e56273, which
`make gds` draws byte for byte at commit 07fa13e), against budgets of 0.3 and 0.1 dB. Section 5.5
gives the comparison, and the S21 budget is listed as not met in section 12.

### 5.2 Supply and bias

The supply figures below are from the supply bench of the sign-off run (extraction). Power is
enabled with no signal, VDD and the IREF pin together; power-down current is from both pins.

| parameter | tt | ss_hot | ss_cold | ff_cold | ff_hot | unit | limit |
|---|---|---|---|---|---|---|---|
| supply power, enabled | 9.32 | 8.27 | 7.63 | 10.20 | 11.10 | mW | <= 12 at tt |
| stage 1 current | 4.86 | 4.60 | 4.34 | 5.02 | 5.40 | mA | |
| stage 2 current | 2.65 | 2.41 | 2.12 | 2.81 | 3.14 | mA | |
| bias branch, IREF included | 0.26 | 0.24 | 0.24 | 0.27 | 0.27 | mA | |
| power-down current | 0.011 | 0.023 | 0.0001 | 0.004 | 0.63 | uA | <= 5 |
| replica headroom, VDD - X1 | 444 | 377 | 193 | 500 | 693 | mV | |
| replica headroom, VDD - X3 | 422 | 357 | 180 | 477 | 661 | mV | |

The stage currents are held by replicas of M1 and M3: stage 1 draws -13% to +8% of its 5.0 mA
budget and stage 2 -15% to +25% of its 2.5 mA. Against the design budget of 5.0 and 2.5 mA
within 15%, stage 2 is just outside it at ss_cold (2.12 against 2.125 mA) and 25% high at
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
20 ns before PRE falls. G1's settle time runs from EN's 50% crossing until G1's mean over each
tone period stays within 2 mV of its final value.

| parameter | tt | ss_hot | ss_cold | ff_cold | ff_hot | unit | limit |
|---|---|---|---|---|---|---|---|
| t_wake, 200 ns PRE pulse | 57.1 | 72.2 | 82.5 | 46.9 | 43.2 | ns | <= 1000, stretch <= 300; budget 100 |
| settled gain, -40 dBm tone | 21.35 | 20.11 | 21.14 | 22.18 | 21.26 | dB | >= 12 |
| release step at PRE's fall | 0.028 | 0.021 | 0.022 | 0.048 | 0.041 | dB | budget 0.3 |
| G1 within 2 mV of final | 74.9 | 98.6 | 113.6 | 60.3 | 58.6 | ns | |

The gain is within 1 dB while PRE is still high at every corner: the transmission gates sit
behind 10 kohm resistors and never on an RF gate (section 7), so the release step is 0.05 dB at
most. The same tt deck with the tone at 2.40 GHz, which no figure was fitted to, read 57.16 ns
and a release step of 0.032 dB (`signoff sim` at tt, 2026-12-25, on the design of commit
5e56273). The project's rows budget_wake and budget_release hold 100 ns and 0.3 dB at every
corner. G1 comes within 2 mV of final 13 to 31 ns after the gain is within 1 dB of final.

With a sequencer that never pulses PRE (`make wake-nopre`, 2026-12-25 02:27 UTC, commit 07fa13e,
RC extraction, a 1.7 us record) the macro woke in 81.6 ns at tt and 105.5 ns at ss_cold, with G1
within 2 mV of final after 121.0 and 152.4 ns, against the 1 us budget for a wake without the
pulse. The run prints the wake bench's rows too, and there the 100 ns budget_wake row, which is
set for the pulse, reads missed at ss_cold; the release row has no value, as no PRE fell. Each
such run took about an hour of CPU a corner with the deck of that time, which is why it stays out
of CI; it was not run again with the wake deck of section 13.

### 5.4 Bias loops and mismatch

The replica loops are feedback amplifiers, each broken with a Tian probe at its follower's gate on
the whole macro, with PRE low and with PRE high (loops bench of the CI run of 2026-12-25 07:33
UTC, commit a82129b, extraction: the deck's Ls moved from k 0.26 to the macro's 0.35 after the
sign-off run, doc/failures.md 40, which moved the stage 1 margins by up to 0.07 deg).

| parameter | min | typ | max | unit | limit |
|---|---|---|---|---|---|
| phase margin, stage 1 loop, PRE low | 72.3 | 72.7 | 82.8 | deg | >= 45; budget 60 |
| phase margin, stage 2 loop, PRE low | 71.6 | 71.8 | 74.4 | deg | >= 45; budget 60 |
| phase margin, stage 1 loop, PRE high | 71.4 | 71.6 | 79.1 | deg | >= 45; budget 60 |
| phase margin, stage 2 loop, PRE high | 65.6 | 66.3 | 72.3 | deg | >= 45; budget 60 |
| DC loop gain, stage 1 | 23.5 | 33.3 | 33.3 | dB | budget 20 |
| DC loop gain, stage 2 | 20.7 | 23.2 | 24.2 | dB | budget 20 |

Over 10 fixed-seed mismatch samples at tt (sign-off run, extraction) S21 is 20.89 to 22.30 dB and
the noise figure 1.31 to 1.39 dB.

### 5.5 The wiring's cost

`make wiring` runs the sp and noise benches at tt on the lock's resistance-and-capacitance
extraction and on a capacitance-only extraction of the same GDS (design/nilda_conly.toml, which
holds no row and includes no locked file). The run of 2026-12-25 on the layout of commit 5e56273
(the same GDS as the sign-off run's) read as below.

| figure at tt | RC (as signed off) | C only | RC - C | budget |
|---|---|---|---|---|
| S21 (dB) | 21.443 | 21.881 | -0.438 | 0.3 |
| NF (dB) | 1.363 | 1.306 | +0.057 | 0.1 |

NF is within its budget. S21 is not after three recorded attempts (doc/failures.md, 23): what is
left is spread over S1, D1, M1's bulk ties, VDD, X1 and D3, none over 0.12 dB alone, and it
stands in signoff/pending. The drawn gate resistance that the layout script computes is 0.80 ohm
for M1 (gates contacted at both ends) and 0.42 ohm for M3.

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
`make model-curves`, at tt. The S-parameter and wake pictures are drawn from the sign-off run's
folder (build/signoff/nilda of the CI run of 2026-12-25 02:28 UTC, commit 07fa13e).

S-parameters of the extracted macro on its board (sign-off run, extraction):

![S-parameters at tt](img/sparams_tt.png)

Gain and noise figure over 2.3 to 2.6 GHz, extraction against the model (`make model-curves` of
2026-12-24 04:17 UTC, earlier core, capacitance-only extraction):

![gain and NF at tt](img/band_tt.png)

Wake-up with a -40 dBm tone, with G1's period mean on the right axis (sign-off run, extraction
with the kit buffers as schematic):

![wake-up at tt](img/wake_tt.png)

Compression at 2.45 GHz, extraction against the model (`make model-curves` of 2026-12-24 04:17
UTC, earlier core, capacitance-only extraction):

![compression at tt](img/compression_tt.png)

## 7. Power-down and wake-up

With EN low, the power-down network pulls G1, G3, VG1, VG3, VCAS and the mirror's input to VSS and
opens the IREF transmission gate, so the macro draws only leakage from VDD and IREF. When EN rises,
the VCAS header turns on within 3 ns and the mirror starts. G1's node is small for the wake: Cin
is 1.44 pF, so with M1's gate and the Cex trim G1 carries about 1.9 pF, against 4.9 pF with the
earlier 4 pF Cin, and the board's Lg is 8.2 nH to keep the match. PRE, high for the first 200 ns,
closes transmission gates (one finger of 1 and 2 um, L 0.5 um; 4.9 kohm on at tt, 15.3 kohm at
ss_cold, `make ron` on the schematic) that, each behind a 10 kohm resistor, tie G1 to VG1 and G3
to VG3, in the order G1 - Rp1 - switch - VG1. Each RF gate's bias resistance falls from Rb's 10
kohm to 5.5 to 7.2 kohm, so Cin and Cc charge 1.4 to 1.8 times as fast, and as the RF gate sees
only the resistor, never a switch, the gain is within 0.05 dB of final while PRE is still high:
t_wake is 43 to 83 ns with the 200 ns pulse and the release step 0.05 dB at most (section 5.3).
With PRE low the off path costs 0.006 to 0.019 dB of NF and 0.04 to 0.07 dB of S21 (`make
pre-nf`, schematic, 2026-12-25, the design of commit 5e56273). A sequencer that never pulses PRE
still leaves a working amplifier, only slower (section 5.3).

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
| pre_cycles | 4 | 8 | 200 ns | t_wake is 43 to 83 ns with this pulse (section 5.3) |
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
model on its tt defaults (model/sequencer_bench.py, beside the model, 1.2 V). Six builds, pre_cycles/ready_cycles
8/40, 4/10, 15/63, 0/12, 9/0 and 2/1, each see seven wake requests (bench/sequencer_counts.sp): one
of 1.7 us, three shorter than the 8-cycle PRE pulse (40, 60 and 130 ns), one dropped after PRE and
before READY (400 ns), and two of 1.2 us, 106 ns apart. At vddd/2 on the buffered pins EN must
rise 2 to 3 clocks after each request and PRE with it for pre_cycles clocks, READY ready_cycles
clocks after EN, and all three must fall 2 to 3 clocks after the request ends, or with PRE if
that is later; every edge within 1 ns after a clock edge (the pins follow it by 0.13 to 0.29 ns).
In the CI run of 2026-12-25 02:28 UTC (`.ci/run` on a clean clone of commit 07fa13e) the Icarus
testbench reported no failed check and no unknown output after reset, and the d_cosim bench made
605 checks (100, 105, 90, 70, 120 and 120 over the six builds), none failed and none unknown.

READY against the gain runs in the model bench at every corner, on the card that bench has just
fitted there and with that corner's VDDD, temperature and kit buffers (bench/sequencer_gain.sp):
the default build, one 1.2 us wake request and a -40 dBm tone. READY must rise after the model's
gain is within 1 dB of final; the bench prints the pin checks, their failures and the margin from
the 1 dB point to READY (project rows ready_after_gain, margin above 0, and ready_bench, no
failures). The model's gain settles in one RC state, as the extraction's now does with the PRE
pulse (section 5.3); READY at 1000 ns follows the extraction's slowest t_wake of 83 ns by about
920 ns.

In the same CI run (model bench, the corner's fitted card, READY at 1000 ns after EN):

| parameter | tt | ss_hot | ss_cold | ff_cold | ff_hot | unit | limit |
|---|---|---|---|---|---|---|---|
| fitted tau | 26.2 | 33.5 | 38.5 | 21.5 | 19.9 | ns | |
| model gain within 1 dB of final, after EN | 58.3 | 74.4 | 85.3 | 47.7 | 44.3 | ns | |
| margin from there to READY | 941.7 | 925.5 | 914.6 | 952.3 | 955.7 | ns | > 0 |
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
bench in the CI run of 2026-12-25 02:28 UTC (`.ci/run` on a clean clone of commit 07fa13e), each corner's card in
build/signoff/nilda/spec/model/CORNER/model/nilda_model.inc.

| corner | gain_db (dB) | a3 (1/V2) | nf_db (dB) | tau (ns) | idd_on (mA) | idd_pd (nA) |
|---|---|---|---|---|---|---|
| tt      | 21.44 |  866 | 1.363 | 26.2 | 7.72 | 9.5 |
| ss_hot  | 20.25 |  651 | 1.649 | 33.5 | 7.21 | 18.9 |
| ss_cold | 21.28 |  771 | 1.076 | 38.5 | 6.65 | 0.11 |
| ff_cold | 22.22 | 1138 | 1.074 | 21.5 | 8.05 | 3.8 |
| ff_hot  | 21.30 |  938 | 1.626 | 19.9 | 8.76 | 566 |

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
| tt      | 21.427 | 21.443 | 21.439 | 21.439 | 0.016 | -7.47 | -17.04 | 58.3 | 57.1 |
| ss_hot  | 20.220 | 20.250 | 20.246 | 20.246 | 0.030 | -6.82 | -16.40 | 74.4 | 72.2 |
| ss_cold | 21.251 | 21.285 | 21.280 | 21.280 | 0.033 | -7.04 | -16.62 | 85.3 | 82.5 |
| ff_cold | 22.217 | 22.222 | 22.217 | 22.217 | 0.006 | -8.28 | -17.83 | 47.7 | 46.9 |
| ff_hot  | 21.296 | 21.297 | 21.292 | 21.292 | 0.004 | -7.90 | -17.46 | 44.3 | 43.2 |

The error is largest where the model's S21, fitted on the extraction's .sp run, stands above the
extraction's own transient gain: 0.004 to 0.033 dB over the corners, well inside the limit. With
the PRE pulse the extraction's gain no longer waits for PRE's fall, and the model's one RC state
reaches the 1 dB point 0.7 to 2.9 ns after the extraction at every corner.

The model's IIP3 meets the specification's stretch figure of -10 dBm at every corner. It follows
from a cubic that matches the transistors' 1 dB compression point; on the earlier core that put
it between the extraction's two-tone figures at low drive and at -25 dBm a tone (section 5.1,
earlier core), and the two-tone was not run again on this core. The band and compression
comparison of section 6 is from `make model-curves` on the earlier core: on this core's RC
extraction that run passed its 60-minute time-out in its two-tone deck and wrote nothing
(2026-12-25 03:13 UTC, commit 07fa13e; doc/failures.md, 31).
The model's gain and noise figure do not depend on frequency (section 6).

The model is used as below, with the card of the corner wanted.

```
.model nilda_model nilda gain_db=21.44 a3=866 nf_db=1.363 tau=26.2n idd_on=7.72m idd_pd=9.5n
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

The core's abstract measures 273.23 by 167.05 um, 45,643 um2 by the sign-off of the drawn core in
the sign-off run's CI run (coils and pad not included), with 1,370 fF of extracted wiring
capacitance. RFIN is on the west edge with Cin beside it, RFOUT on the east edge, the coil ports
S1, D1 and D3 and the VDD pin on TopMetal2 along the north edge over a TopMetal1 VSS bus that
carries the VSS pin, and the bias and power-down rows along the south edge with their pins at the
south-west corner. Cvb (3.4 pF, VCAS's bypass) covers M2 and the replicas. The replicas sit
beside their stage devices with a dummy finger each side, M1 has substrate ties on both sides,
the PMOS copies are interdigitated with end dummies, and a VSS ring of substrate ties surrounds
the core. `signoff run signoff/nilda_core.toml` passes the kit's DRC with zero errors and matches
in LVS. The picture below is drawn by `make layout-png` from the GDS that `make gds` writes at
commit 07fa13e (md5 equal to the CI run's GDS, 2026-12-25).

![layout of nilda_core](img/nilda_core_layout.png)

## 11. Views for integration

The following views are made from the sources by the Makefile.

| view | made by | where |
|---|---|---|
| GDS of the core | `make gds` | build/gds/nilda_core.gds |
| LEF abstract of the core (CLASS BLOCK, Magic's lef write) | `make lef` | build/lef/nilda_core.lef |
| S-parameters of the extracted macro on its board, 0.1 to 10 GHz, each corner | `make touchstone` | build/touchstone/nilda_CORNER.s2p |
| Verilog-A model and its fitted card for each corner | `make signoff` (model bench) | model/nilda.va, build/signoff/nilda/spec/model/CORNER/model/nilda_model.inc |
| netlists | | netlist/ |
| GDS of the drawn coils and of the variants' core | `make coils` | build/gds/coils/ |
| models of the drawn coils (the kit's inductor2 for the drawn geometries, the on-chip Lg) | `make coil-models` (committed) | netlist/coils/inductor2.sp, nilda_lg_spiral.sp |

The LEF abstract is CLASS BLOCK, SIZE 273.230 BY 167.050 um with ORIGIN -0.500 -0.500 (the
GDS's lower-left corner at 0.5, 0.5 um). Each port is a PIN on its own net's metal, and every
other shape is under an OBS on each layer from GatPoly to TopMetal2. The sign-off's lef check
holds it to the layout (sign-off run: size, each pin on its own net's metal, all metal under a
PIN or OBS; passed). The pins, in the GDS's um, are below; the coil ports take the coils' leads
in the top cell, and X1 with FG1 and X3 with FG3 are joined there.

| pin | USE | direction | layer | rectangle (x1, y1 to x2, y2) |
|---|---|---|---|---|
| RFIN | analog | input | Metal5 | 0.500, 106.550 to 58.200, 116.550 |
| RFOUT | analog | output | Metal5 | 239.430, 108.825 to 273.730, 115.950 |
| S1 | analog (to Ls) | inout | TopMetal2 | 67.000, 113.100 to 76.000, 167.550 |
| D1 | analog (to Ld) | inout | TopMetal2 | 78.500, 125.775 to 103.300, 167.550 |
| D3 | analog (to Lo) | inout | TopMetal2 | 207.620, 125.935 to 228.410, 167.550 |
| VDD | power | inout | TopMetal2 | 125.730, 102.650 to 140.230, 167.550 |
| VSS | ground | inout | Metal5 and TopMetal1 | 185.695, 122.550 to 203.955, 166.850 |
| X1 | analog | inout | Metal4 | 9.050, 0.845 to 9.350, 6.950 |
| X3 | analog | inout | Metal4 | 9.850, 0.845 to 10.150, 6.150 |
| PRE | signal | input | Metal4 | 15.450, 0.845 to 15.750, 28.300 |
| EN | signal | input | Metal4 | 16.250, 0.845 to 16.550, 27.500 |
| IREF | analog | input | Metal4 | 17.050, 0.845 to 17.350, 25.900 |
| FG1 | analog | inout | Metal4 | 17.850, 0.845 to 18.150, 9.350 |
| FG3 | analog | inout | Metal4 | 18.650, 0.845 to 18.950, 4.550 |

## 12. Not met and not built

The items below stand in signoff/pending, which CI prints, each under the key named. The
figures are from the sign-off run (extraction) unless another run is named. The design budgets
that are met are the project's own rows in signoff/nilda.toml (budget_*, README 3.1), so a later
change that breaks one fails CI.

- stage2_current_budget: stage 2 draws 2.12 mA at ss_cold and 3.14 mA at ff_hot, -15% and +25%
  of its 2.5 mA against a design budget of 15% that no locked row holds (stage 1 is -13% to
  +8%, within it). Three attempts are recorded in doc/failures.md (10).
- bias_current_budget: the bias branch, IREF included, draws 0.261 mA at tt and 0.272 mA at the
  fast corners against a 0.25 mA budget (0.244 and 0.240 mA at the slow corners). No attempt is
  recorded yet.
- mu_budget: the least mu from 0.5 to 10 GHz is 1.0037 to 1.0041, at 10 GHz, against a design
  budget of 1.05, because the board's 8.2 nH Lg is nearly reactive there. The locked row (mu
  above 1 from 0.1 to 10 GHz) is met. One attempt is recorded in doc/failures.md (3).
- wiring_budget: the wiring's resistance costs 0.44 dB of S21 at tt against a capacitance-only
  extraction of the same layout, against a 0.3 dB budget (NF 0.057 dB, within its 0.1 dB;
  section 5.5). Three attempts are recorded in doc/failures.md (23).
- nilda_lgs:lvs:nilda_lgs, nilda_lgs:pex:nilda_lgs and nilda_lgs:spec ('tool:'): the drawn
  on-chip Lg (section 14) is TopMetal2 over TopMetal1 in series, which no kit device describes.
  The sign-off's LVS refuses its schematic's model as ideal elements, Magic reads its winding as
  wire that shorts P and M, and an own extraction may hold only kit devices, resistors and
  capacitors; with no extraction, no bench of its own configuration runs. Its DRC passes, the
  variants simulate it from its model, and `layout/coils.py --check` compares its drawn metal
  with the model's segments.
- rule_script: the specification asks for an own script that measures the kit's LU.b and
  wide-metal spacing rules. It is not written. The sign-off's DRC runs the kit's decks, which
  hold these rules, but their wide-metal checks, run on a test cell, report a wide line beside
  a narrow one and not two wide lines side by side: the drawn Lg's
  2.5 um spaces went unreported until its windings were set 5 um apart (section 14.1;
  doc/failures.md 51). A one-off measurement of TM2.bR on the drawn cells (2026-12-26) found no
  other breach; Metal1 to Metal5 were not measured.

The wake and release budgets with the PRE pulse (100 ns, 0.3 dB), S21 at tt within 16 to 22 dB,
the stage 2 loop's margin with PRE high (65.6 deg at least against 60) and the NF cost of the
off precharge path (0.019 dB at most against 0.05 dB, `make pre-nf` on the schematic) are met;
the first four are rows of their own.

## 13. Run time

CI runs every configuration whole (README 2.2, 2.5). The macro's configuration runs in front; the
drawn core's, both drawn-coil variants' and the Lg cell's start beside it at `nice -n 19`. Every
deck that CI runs prints its own CPU seconds (`cpu_seconds`), the model bench those of its
simulations, and `make test` prints each bench's run-minutes, one thread a run, beside its budget
in bench/minutes.toml: 200 run-minutes in all, 22 of them held for the low-gain mode's sp, noise,
compression and DC-level benches.

In the CI run of 2026-12-25 15:16 UTC (`.ci/run` on a clean clone of commit dbb7281 with an
empty HOME, 8 cores) 394 unit tests passed on four workers; the macro's, the core's and both
variants' runs ended SIGNOFF PASS with every planted fault caught, and the Lg cell's SIGNOFF
OPEN on its three 'tool:' rows. The whole took 1,104 s: 53 s for the venv, the builds and the
unit tests, 864 s for the macro's benches and 181 s for its four faults, with the other four
configurations ended within that time. It printed 119.8 run-minutes: the macro 92.5 (wake 9.7
to 10.2 a corner, model 3.9 to 4.4, supply 0.9 to 2.5, sp 0.4 to 0.9 and its 10 mismatch
samples 6.1, loops 0.85 to 0.92, noise under 0.1 and its samples 0.45, the flow 1.3 and the rtl
bench 0.2 by their wall time), the core 4.8, the board-Lg variant 12.4 and the on-chip variant
10.1. The CI run of commit c0c5c54 (15:38 UTC, clean clone, empty HOME), with the budgets as
they now stand and otherwise documents only, took 1,133 s with the same verdicts and 122.4
run-minutes, none over its budget.

The clean-clone run of commit 652850b took 2,055 s and printed 238 run-minutes, counted then from
each run's start to the last write of its log, so that the runs that shared a core counted its
waits: its wake deck read 21 to 22 a corner while 16 ngspice processes shared the 8 cores. The
wake deck is now shorter by about 28% a corner: ngspice sets the truncation tolerance to 1 in a
deck with XSPICE devices, which held the step near 7 ps, and the deck now sets it to 3
(`xtrtol`) and raises the wake request at 20 ns rather than 100 ns. At tt and ss_cold this moves
the settled gain by 0.021 and 0.031 dB, t_wake by 0.010 and 0.003 ns and the release step by
0.0006 and 0.0015 dB (doc/failures.md, 42, with each deck tried). The supply deck's EN now rises
at 1 us rather than 4 us, with the same figures to four digits at tt, ss_cold and ff_hot but the
power-down current at ss_cold (0.117 nA, within 0.3%). Two runs on the way hung in the
sequencer's flow, where Yosys and yosys-abc deadlocked at one length of the run folder's path;
the flow now runs in a folder of fixed-length name under /tmp (doc/failures.md, 43).

Outside CI, on purpose: `make wake-nopre` (about an hour of CPU a corner with the deck before
xtrtol), `make coils-wake`, `make model-curves`, `make crossings`, `make ron`, `make pre-nf`
and `make wiring`, each recorded with its run where the documents quote it.

## 14. Drawn coils and the on-chip Lg (variants)

The macro of sections 1 to 13 is signed off with the specification's model of a shielded spiral
for Ls, Ld and Lo and with Lg on the board. Each of its coils also exists as a drawn cell, with a
model computed from the drawn geometry, and two variants of the macro use them: the drawn Ls, Ld
and Lo with the board's Lg, and the same with a drawn Lg on chip behind the RFIN pad. Both are
signed off in signoff/nilda_coils.toml on the specification's S21, S11, NF, stability, power
and power-down limits as the project's own rows, at every corner, with the variants' core
extracted with its wiring resistance. The figures of this section are from "the coils runs":
`signoff run signoff/nilda_coils.toml` (board Lg) and `signoff run signoff/nilda_coils.toml -D
lg=onchip`, both started 2026-12-26 15:21 UTC on the sources of commit 210dadb (the core with
the gain step, the Lg at TM2.bR's space), both SIGNOFF PASS, unless another run is named. Ls,
Ld and Lo and their models are unchanged since commit a6e9e1b; the Lg and its model since
commit 210dadb.

### 14.1 The coils

Ls, Ld and Lo are the kit's inductor2 PCell (octagonal TopMetal2 winding, TopMetal1 underpass,
no shield). The Lg is a dual-layer octagon drawn by layout/coils.py: TopMetal2 winds in, a
4 x 4 TopVia2 array drops at the centre, and TopMetal1 winds out under it in the same sense, so
that both leads leave at the outer edge. Each is a cell of its own with an open ring of
substrate ties. The figures are the model's (size/inductor.py: Greenhouse sum of Grover's
partial inductances over the drawn segments; sheet resistance of the kit's typical ITF with the
skin effect, current crowding of the inner turns after Kuhn and Ibrahim, and the TopVia2
groups; capacitance over the ITF's stack; the substrate at 50 ohm cm, from the kit's EM test
case of an octagonal coil; aluminium's temperature coefficient, as the ITF gives none), one-port
at 2.45 GHz with M and the substrate grounded, by the coil bench at tt (model, on the drawn
segments; size/tables/drawn_coils.txt gives the same from the model directly). Q at 85 C and
-40 C is from the same bench at ss_hot and ss_cold.

| coil | geometry | L at 2.45 GHz | Q (tt, 85 C, -40 C) | R DC / 2.45 GHz | self-resonance | cell |
|---|---|---|---|---|---|---|
| Ls | inductor2, w 10 um, s 2.1 um, d 146 um, 2 turns | 1.30 nH | 8.0, 7.1, 9.5 | 1.69 / 2.38 ohm | 32.5 GHz | 260 x 270 um |
| Ld | inductor2, w 6 um, s 2.1 um, d 112 um, 4 turns | 3.73 nH | 7.7, 6.8, 9.0 | 5.01 / 6.49 ohm | 15.1 GHz | 243 x 253 um |
| Lo | inductor2, w 8 um, s 2.1 um, d 134 um, 4 turns | 4.52 nH | 8.9, 8.1, 10.2 | 4.19 / 6.19 ohm | 12.3 GHz | 281 x 291 um |
| Lg | dual layer, w 7.8 um, s 5 um, 240 um outer, 2.5 turns a layer | 9.78 nH | 9.3, 8.4, 10.5 | 6.58 / 8.24 ohm | 6.7 GHz | 310 x 320 um |

The specified coil's one-port Q is 4.16 at 3.7 nH (section 5); the drawn coils read 7 to 10. The
Lg's self-resonance lies inside the stability sweep: a dual-layer winding of this inductance
cannot be put above 12 GHz (its two layers are 2.8 um apart), so the on-chip variant holds the
stability row through it. The Lg's inductance at 2.45 GHz (9.78 nH) is above its DC value
(8.43 nH) for the same reason. Its windings are 5 um apart: the kit's TM2.bR asks 5 um beside a
TopMetal2 line wider than 5 um over a parallel run of more than 50 um and waives it only under
an IND marker, which the Lg has not, and layout/coils.py refuses a Lg whose drawn pieces
(the diagonals are up to 7 nm wider than w) are wider than 5 um at a smaller space (doc/failures.md 51).

Each coil cell is clean in the kit's DRC. Ls, Ld and Lo match in the kit's LVS as
`XL1 P M VSS inductor2 w=... s=... d=... nr_r=...`, and their extraction is the project's own
(make coils): the model's instance with its winding's capacitance and substrate branch written
as the cell's wiring, since Magic extracts no inductance. The Lg has no device in the kit: its
LVS, its extraction and a bench of its own cell stand open as 'tool:' rows (section 12), the
variants simulate it from its schematic model, and `layout/coils.py --check` compares the drawn
metal and vias with the segments the model is computed from (XOR under 0.01% of each layer's
area, 16 of 16 vias; make coils at commit 210dadb).

### 14.2 Floorplan, routes and couplings

The picture below (`make coils-png`, commit 210dadb) shows the variants' floorplan: the
variants' core at the bottom, Lg, Ls, Ld and Lo from west to east above it, and each coil's
TopMetal2 routes, 10 um wide, from its leads to the core's ports. The routes are modelled, not
drawn as a cell: netlist/coils/routes.sp gives each its resistance, partial inductance, mutual
with its pair and capacitance (size/coil_netlists.py); Lo's P route crosses its M route once,
on TopMetal1, which is not modelled.

![floorplan of the drawn-coil variants](img/nilda_coils_floorplan.png)

| coil | routes (P, M) | route R at 2.45 GHz | route L, each |
|---|---|---|---|
| Ls | 71, 71 um | 0.08, 0.08 ohm | 0.04, 0.04 nH |
| Ld | 296, 296 um | 0.34, 0.34 ohm | 0.22, 0.22 nH |
| Lo | 448, 580 um | 0.51, 0.66 ohm | 0.38, 0.53 nH |
| Lg | none (pad at its lead), 352 um | 0.40 ohm | 0.27 nH |

The windings' couplings are computed from their drawn segments at their places and stand as K
lines in the variants' decks. Lo is 342 um from Ls and 613 um from the Lg.

| pair | winding distance | mutual | k |
|---|---|---|---|
| Ls-Ld | 81 um | -23.4 pH | -0.0116 |
| Ld-Lo | 88 um | -41.3 pH | -0.0111 |
| Ls-Lg | 80 um | -41.6 pH | -0.0133 |
| Ls-Lo | 342 um | -3.1 pH | -0.0014 |
| Ld-Lg | 352 um | -7.7 pH | -0.0015 |
| Lo-Lg | 613 um | -3.3 pH | -0.0006 |

At tt the couplings raise S21 by 0.22 dB (board Lg) and 0.43 dB (on-chip Lg), and S12 at
2.45 GHz reads -51.9 and -50.8 dB with them against -54.5 and -55.5 dB without (sp at tt on a
copy of commit bde0cb1 with the K lines removed, `signoff sim`, 2026-12-25 08:37 UTC; the
macro reads -53.9 dB).

### 14.3 The variants at every corner

The macro's column is `signoff sim signoff/nilda.toml sp noise supply` (2026-12-26 15:34 UTC,
the same sources, extraction; its figures are those of the CI run in README 3.1); the variants'
are the coils runs. Each variant has its own core: the macro's, with Cd 0.29 pF (0.41 pF), Rd
184 ohm (481 ohm) and Co 660 fF (875 fF) re-picked for the drawn Ld and Lo, and the stage 1
replica's Rsr at 93 ohm (167 ohm) for the drawn Ls's 1.85 ohm of DC resistance
(netlist/coils/nilda_tank.sp, nilda_stage2.sp and nilda_bias.sp; doc/failures.md 37, 41 and
48), 56,474 um2 drawn.

| figure | corner | macro (specified coils, board Lg) | drawn coils, board Lg | drawn coils, Lg on chip |
|---|---|---|---|---|
| S21 at 2.45 GHz | tt | 21.14 dB | 21.48 dB | 20.83 dB |
| | ss_hot | 20.02 dB | 20.09 dB | 19.40 dB |
| | ss_cold | 21.04 dB | 22.56 dB | 22.15 dB |
| | ff_cold | 21.90 dB | 22.56 dB | 22.01 dB |
| | ff_hot | 20.99 dB | 20.25 dB | 19.41 dB |
| S11, worst 2.40 to 2.48 GHz | tt | -12.66 dB | -13.13 dB | -16.43 dB |
| | ss_hot | -12.18 dB | -12.30 dB | -16.71 dB |
| | ss_cold | -12.65 dB | -13.11 dB | -18.14 dB |
| | ff_cold | -12.63 dB | -13.30 dB | -16.13 dB |
| | ff_hot | -11.97 dB | -12.12 dB | -14.88 dB |
| NF at 2.45 GHz | tt | 1.41 dB | 1.44 dB | 2.43 dB |
| | ss_hot | 1.70 dB | 1.79 dB | 2.99 dB |
| | ss_cold | 1.12 dB | 1.10 dB | 1.79 dB |
| | ff_cold | 1.11 dB | 1.10 dB | 1.82 dB |
| | ff_hot | 1.67 dB | 1.78 dB | 3.01 dB |
| least mu, 0.1 to 10 GHz | all | 1.0031 to 1.0036 | 1.0030 to 1.0034 | 1.0083 to 1.0084 |
| S22 at 2.45 GHz | all | -20.99 to -13.26 dB | -14.37 to -10.35 dB | -14.65 to -10.34 dB |
| stage 1 current | all | 4.33 to 5.39 mA | 4.67 to 5.61 mA | 4.67 to 5.61 mA |
| stage 2 current | all | 2.11 to 3.13 mA | 2.13 to 3.17 mA | 2.13 to 3.17 mA |
| supply power enabled | tt | 9.31 mW | 9.66 mW | 9.66 mW |
| power-down current | worst (ff_hot) | 0.66 uA | 0.66 uA | 0.66 uA |

Every row of the variants holds at every corner (limits: S21 at least 12 dB, S11 at most -8 dB,
NF at most 4.5 dB, mu above 1, 12 mW at tt, 5 uA), and so do the macro's design budgets that the
variants' benches print, which are rows of the variants too (budget_*: power, stage 1 current,
S21, S11 at tt, NF, headroom, power-down current). Stage 2's current and mu from 0.5 GHz miss
their budgets as the macro's do (section 12).

### 14.4 The on-chip Lg's noise cost

NF with the drawn Lg on chip less NF with the board's Lg (Q 40), both with the drawn Ls, Ld and
Lo, from the coils runs:

| corner | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| NF cost of the on-chip Lg | 0.98 dB | 1.20 dB | 0.70 dB | 0.72 dB | 1.24 dB |

The Lg's series resistance at 2.45 GHz (8.2 ohm in the model, 8.4 to 10.5 of Q over
temperature) and its route (0.4 ohm) sit in series with the 50 ohm source ahead of M1, and with
the pad at the source the series branch needs a larger Lg (9.8 nH) than the board's 8.2 nH.

### 14.5 Wake-up of the board-Lg variant

`make coils-wake` runs the wake bench once at tt around the drawn coils and their couplings with
the board's Lg (2026-12-25 08:37 UTC, commit bde0cb1; outside CI, about 14 CPU-minutes): EN to
within 1 dB of final gain in 55.6 ns (the macro: 57.1 ns), settled transducer gain 21.70 dB at
-40 dBm, G1 within 2 mV of final 76.2 ns after EN, and a step of 0.027 dB at PRE's fall. The
on-chip variant's wake-up was not run.

### 14.6 What the variants leave open

- The Lg's LVS, extraction and own bench ('tool:' rows nilda_lgs:lvs, :pex and :spec in
  signoff/pending); its geometry comparison stands in (14.1).
- The routes between the coils and the core are modelled, not drawn, and the floorplan is no
  signed-off cell; the couplings between the routes and the windings are not modelled.
- The on-chip variant's wake-up, and the variants' loops, bias and model benches, were not run.
