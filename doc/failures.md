# NILDA design failures

Each entry is a failure met while the first cut was built, with its cause and its fix. Figures
come from ngspice runs of the schematic at the corner named.

## 1. Replica loop out of headroom at ss_cold

The first bias mirror fed stage 1 with 3.34 mA and stage 2 with 1.24 mA at ss_cold, against
5.0 and 2.5 mA (supply bench). Each replica loop closes through a source follower, and the
follower (W 20 um, L 1 um, 11 uA, body effect included) needed 0.39 V of VGS. That put X1 and X3
at 1.04 and 1.07 V under a 1.14 V supply, leaving the PMOS copies 0.07 to 0.1 V, so they fell into
triode. The followers are now 80/2 um and run on 6 uA from a mirrored sink, and the PMOS copies
are 48/1 um, near weak inversion. Stage currents at ss_cold became 4.54 and 1.99 mA.

## 2. Long-L followers leaking in power-down

With the wider followers, the power-down current at ff_hot rose to 2.89 uA, of which 2.65 uA was
the bias block. The long-L NMOS has a low threshold and leaks about 20 nA/um at VGS = 0 and 85 C
(size/tables/leakage.txt). A PMOS switch (MFh) now cuts the followers' drains from VDD in
power-down. The power-down current at ff_hot fell to 0.49 uA.

## 3. Stability factor at 1.0005 at 0.1 GHz

The wide sweep read mu at 1.0005 at its lowest point. Far below the band the output network is
lossless, and mu tends to 1/|S22|. A 1 kohm rppd from RFOUT to VSS (Ro, which also gives the pin a
DC path) brings the load-side mu to 1.10 for 0.14 dB of gain at tt. The figure the sp bench reports
is the lesser of mu and mu', and mu' tends to 1/|S11| at the same frequency. It reads 1.007 to
1.008 at every corner, held above 1 by the loss of Rb1 and the bias network.

## 4. Two device names equal but for case

ngspice stopped with an unresolved model line because the bias block held XMPb (PMOS copy into X3)
and XMpb (power-down pull-up of PB). SPICE names are case-insensitive. The pull-up is now XMub.

## 5. Tank tuned to 2.2 GHz

With Cd at 1.02 pF the gain peaked at 2.2 to 2.28 GHz and S21 at 2.45 GHz sat 1.5 dB below its
peak. Cd had been set from the k = 1 coil before the cascode's Cdb, Cc with Cgs3 and the wire
loads were added. Cd is now 0.79 pF, and the gain peaks at 2.43 GHz. A 490 ohm rppd across the tank
(Rd) then holds S21 near 23 dB at ff_cold.

## 6. Source resistor noise at the wrong temperature

ngspice 45 gives a resistor with the instance parameter temp=16.85 the noise of 290 K plus tnom in
Celsius, 317 K, at any circuit temperature. Through that deck the matched 6.02 dB pad read NF 6.23,
6.81 and 5.45 dB at 27, 85 and -40 C instead of 6.13, 6.73 and 5.33 dB. An offset of dtemp silenced
the resistor. The noise bench now makes the source resistor noiseless, and meas.noise_post adds its
share at exactly 290 K. The pad's known answers hold within 0.002 dB.

## 7. Sequencer testbench faults

Four faults were met in the sequencer's testbench and its co-simulation:
- Reset never fired, because a declaration initialiser (rst_n = 0) gives no edge at time 0. The
  bench now drives reset from X inside its initial block.
- `$isunknown` flagged outputs that were plainly 0 or 1 under Icarus 13. The check is now a
  reduction XOR compared with X.
- A missing compiled sequencer is only a warning in plain ngspice, which then runs with EN stuck
  low. The test fails on that warning, and signoff fails the run itself.
- ngspice lowercases the d_cosim path, so a plain run must use a path with no capital letters.

## 8. Precharge that slowed the wake-up

In the first circuit the PRE transmission gates tied G1 and G3 straight to the RF-bypassed bias
nodes VG1 and VG3. For the whole 200 ns pulse the bypass shunted the gates, the gain read about
5 dB low, and the wake-up took 202 ns at every corner, while the same circuit with PRE held low
woke in 146 ns at tt (schematic). A 3 kohm rppd now sits in series with each gate (Rp1, Rp3). The
RF path hardly feels 3 kohm beside Rb's 10 kohm, and it still charges Cin and Cc four times
faster than Rb alone. The wake bench at tt on the schematic then read 57 ns, with the gain inside
1 dB while PRE is high and a release step of 0.18 dB.

## 9. Replica finger narrower than the stage's

With M3 redrawn as 12 fingers of 10 um and its replica kept as one 2.4 um finger, stage 2 drew
3.4 mA at ss_cold against 2.3 mA expected from the 1/50 ratio (operating point), about 50% high.
The narrow finger's threshold differs from the wide one's. The replica is now two fingers of
1.2 um, the width of every M3 finger, and the ratio holds within 1% at equal VDS.

## 10. Stage-2 replica at a lower VDS than M3

The headroom repair lowered X3, so M3's replica runs at 0.78 V while M3's drain sits at VDD
(tt, schematic). M3 then drew 16% more than 44 times its replica, and 2.45 to 3.58 mA over the
corners with a 1/50 ratio (supply bench). A longer L for M3 and its replica (0.18 and 0.25 um)
moved ff_hot only from 3.58 to 3.50 and 3.40 mA, so it was not kept. The ratio is now 1/44,
which centres tt near 2.6 mA. With the attempt of the first circuit (wider, shorter PMOS
copies, reverted) that makes three. The spread that remains comes from the VDS gap, which grows
from 0.2 V at ss_cold to 0.5 V at ff_hot, and the 15% current budget is recorded as missed at
ff_hot: 3.15 mA on the extracted core.

## 11. Loop margin set by the bias-node bypass

The loops bench read 59.9 deg for the stage-2 loop at tt and 59.8 deg at ff_cold, against a 60
deg design target. The second pole was the 1 pF bypass of VG3 against 1/gm of the starved
follower, only about 4 times above the dominant one at X3 (a larger Cx3 did not help). Halving
both bypasses (Cb1, Cb3 to 0.5 pF) moved the margin to 71 deg at tt and ff_cold, for 0.01 dB of
NF at tt.

## 12. Tank tuned low on the extracted core

On the first extraction of the drawn core the stage-1 gain peaked at 2.33 GHz (sp bench, tt),
because the drawn D1 wiring, M2's drain and Cc's plates add about 0.15 pF that the schematic
without wire loads did not have. Cd went from 23 to 20.5 um square (0.79 to 0.63 pF), and the
peak moved to about 2.45 GHz.

## 13. Wake run too long with 100 RF fingers

On the first extracted core M1 was 100 fingers of 3 um, each simulated with the RF model, and the
wake bench (tone from t = 0, record to 0.7 us) took 22.8 minutes of one core at tt. A 250 ns slice
took 494 s with the RF model and 203 s with the plain one, so the RF fingers cost about 1.2 s
each for every 100 ns. M1 and M2 are now 50 fingers (6 and 4 um), with a one-finger replica of
the same width at 100 uA, the tone starts with the wake request and the record ends at 0.6 us.
The wake run then took 9.8 minutes at tt.

## 14. Run time from ngspice's own accounting

`rusage totanalysis` in a deck printed the analysis time when ngspice ran by hand, but nothing in
the sign-off's run logs, even when redirected to a file. The run-time table now takes each run's
time from its command file to the last write of its log, one ngspice thread a run.

## 15. Sequencer clock tree awake in idle

The first pass of the sequencer through ORFS read 21.2 uW idle at 40 MHz (typical Liberty). Idle,
the clock reaches only the synchroniser's two flops, the gate's latch and its AND gate, yet 15 uW
of it was clock buffers: CTS took the AND gate for a macro, gave it and the three other sinks two
trees of their own, and balanced them with two delay buffers, eight sg13g2_buf_4 and a dummy load
in all. CTS now builds a tree for the gated clock only (-clk_nets in CTS_ARGS), and hold repair
puts three delay cells on paths that are still in idle. The idle figure fell to 6.4 uW, the
two flops and the latch, and hold at the fast corner is 0.10 ns.

## 16. Sequencer bench around the model

Two faults were met in the d_cosim bench of the sequencer around the amplifier's model:
- With READY's reset taken out of the sequencer, the Icarus bench counts unknowns, but the d_cosim
  runs read READY at 0 V from the start: the output Icarus held unknown reached the bridges as 0,
  not at out_undef. The d_cosim bench therefore counts as unknown only a pin held between 10% and
  90% of vddd, and the Icarus reset test stays the check on unknown outputs.
- Each count run first took 10.8 s, because ngspice caps the step at the print step: tran 0.1n
  over 7.5 us made 78,000 points. With tran 1n a run takes 2.2 s, and the pin edges move by
  0.05 ns.

## 17. Model fit read the power-down current at EN's edge

The first model bench printed idd_pd 0 at every corner. It took the supply current at the last
sample before EN's 50% crossing, where the enable buffers on VDD already draw a 0.2 mA spike
(negative, and clipped to 0). The fit now averages the current up to 2 ns before the edge, and
reads 9.6 nA at tt and 0.57 uA at ff_hot, in line with the supply bench's VDD share. A reading below
zero now fails the fit instead of being clipped.

## 18. Two layout builds at once

With a second fault that rebuilds the layout, the sign-off ran two `make gds` at once, and one
stopped in the kit's PCell library with "No such file or directory" on a fixed file name in the
system's temporary folder. The library writes and deletes such files there as it loads. Each build
now runs the PCells with a temporary folder of its own, and two builds side by side give the same
GDS.

## 19. Model compression against the transistors

The cubic was first fitted where the transistors' gain is 0.2 dB down (-20.8 dBm at tt), as the
plan had it. The transistors compress faster than a cubic past that point, so the model's P1dB
read -14.0 dBm against -18.1 dBm on the extraction (`make model-curves` at tt), and its gain was
4.7 dB high at -6 dBm. Two-tone on the extraction read IIP3 -6.1, -5.5, -9.8 and -11.5 dBm at
-35, -30, -25 and -20 dBm a tone, against -4.3 dBm on that model. The cubic is now fitted at the
1 dB point, with the compression levels moved to -40 to -12 dBm to bracket it at every corner: the
clamped cubic then follows the extraction within 0.83 dB from -40 to -6 dBm (`make model-curves`
of 04:17 UTC), and its IIP3 (-8.6 dBm at tt) lies between the transistors' figures at low and at
high drive.

## 20. Signed off on a capacitance-only extraction

Both configurations ended SIGNOFF PASS while Magic extracted the core's wiring capacitance alone.
On the resistance-and-capacitance extraction of the same GDS (`parasitics = "rc"`, now in the
locked limits) the old core read S11 -7.86 dB at ss_hot against the -8 dB row, S21 16.9 to
20.0 dB against 21.4 to 23.5 dB, and NF 2.17 dB at tt against 1.45 dB (`make wiring` at tt gave
18.62 against 22.62 dB and 2.17 against 1.45 dB). The causes, net by net, from an effective-
resistance reading of the extracted netlist and tt sp and noise runs with one net's wiring
resistance set to nearly zero:
- VCAS: M2's gate reached its only bypass, Ccas in the far corner, through 237 ohm. The
  cascode's gate was no RF ground, which spoiled the match.
- VDD: Cd's return reached the VDD pin in the south-west corner through ohms of thin metal;
  zeroing VDD's wiring alone put S21 up 3.3 dB.
- G1: the 0.26 um Metal1 gate bar of 50 fingers, fed from its west end, read 8.05 ohm from Cin
  to the gates (NF 0.2 dB); G3's bar 7.3 ohm.
- Z1: the replica's source route to Rsr in the switch row read 159 ohm, and Rsr's VSS end 31.7
  ohm more, so the replica was degenerated twice as much as M1 and stage 1 ran high.
- VSS: M3's sources reached the VSS pin on the west ring through 2.96 ohm.

The fix is in the layout script: M1's gates are contacted at both ends on strapped bars fed from
Cin's TopMetal1 over their whole length, M3's bar sits on a Metal1 to Metal5 strap fed from Cc,
Cvb bypasses VCAS on M2's gate strap, Rsr stands beside M1r, the VDD pin is on the north edge at
Cd's return and the VSS pin on a TopMetal1 bus over M3's source strap. The figures after the fix
are in the README and the datasheet.

## 21. A 1 pF VCAS bypass was too small

The first local bypass on M2's gate strap was 1 pF (26 by 26 um), with Ccas still in the far
corner. On the RC extraction at tt it read S21 21.10 dB and NF 1.38 dB, 1.1 dB and 0.17 dB
from the same layout with its wiring resistance set to nearly zero, and the VCAS net was the
largest share. Cvb of 2, 3 and 5 pF in that netlist read S21 21.48, 21.64 and 21.79 dB: 1 pF is
65 ohm at 2.45 GHz, and the cascode's gate impedance feeds back into the input. Ccas, behind
223 ohm, was no use as a bypass, so it was removed and Cvb made VCAS's whole bypass at 3.4 pF
(80 by 28.5 um over M2 and the replicas), 0.64 ohm from M2's gates.

## 22. KLU on the supply deck

With `.options klu` the supply deck's operating point failed on a singular matrix at a VSS
piece of the RC extraction and the run went on for 12 minutes against 2 without it. The supply
deck keeps the default sparse solver; the wake, baseband and compression decks use KLU, which
read the same figures to the printed digit at tt (wake: 52.249 ns, 18.585 dB on the old core)
and ran 2.9 times faster.

## 23. The wiring budget for S21

The budget at tt is at most 0.3 dB of S21 and 0.1 dB of NF against the capacitance-only
extraction of the same GDS (`make wiring`). Three attempts, each read at tt:
1. Cvb of 1 pF on M2's gate strap, straps on G1, G3, S1, D1, D3, Rsr beside M1r, north VDD and
   VSS pins: S21 1.1 dB and NF 0.17 dB from the zero-resistance reading of the same netlist.
2. Cvb 3.4 pF and Ccas removed, substrate ties on both sides of M1 with the low tie bar stacked
   to a TopMetal2 VSS strap, Z1 on a full via column: S21 -0.586 dB, NF +0.096 dB
   (`make wiring`, RC against C only).
3. D1's TopMetal2 over the whole width of M2, S1's led west: S21 -0.553 dB, NF +0.096 dB.
With the smaller precharge switches of (24) the final layout reads S21 -0.487 dB and NF
+0.065 dB (`make wiring`). NF is within its budget; S21 is not, and stands in signoff/pending
with that figure. What
is left is spread over many nets: with one net's wiring set to nearly zero at a time, S1 gave
0.11 dB, D1 0.12 dB (before attempt 3), M1's bulk 0.06 dB, VDD 0.06 dB, X1 and D3 0.04 dB each.
M1's bulk reads 1.2 ohm to the VSS pin through Magic's tie network even with ties on both sides.

## 24. The precharge switch on the RF gate held the gain low

With the precharge path reordered to G1 - transmission gate - Rp1 - VG1, the switches of 10 and
20 um (two fingers each, L 0.5 um) sat on G1 and G3 directly. While PRE was high their channels,
about 100 fF, loaded the RF gates: in the wake bench of the CI run on the RC extraction the gain
read 2.4 to 4.4 dB below its settled value until PRE fell, so t_wake was 200 to 203 ns at every
corner (the stretch row still met), and the model bench's transient tail was not flat at two
corners, so the model_gain row had no value there. The switches are now 2 and 4 um (one finger),
about a fifth of the channel, with Rp1 and Rp3 cut from 3 to 1 kohm so that the path stays near
3 kohm at tt (ron bench on the schematic: 2.38 kohm for the switch at tt, 7.80 kohm at ss_cold).
With PRE low the smaller junctions also took 0.06 dB of NF off G1 at tt (`make wiring`).

## 25. A larger gate bias resistor

With Rb1 at 1 Mohm in place of 10 kohm the input match moved, and NF read 0.12 dB worse (noise
bench at tt on the schematic of the time; the run's date and commit were not recorded, and it was
not repeated on the extracted core). Nothing is gained by going higher, so Rb1 stays at 10 kohm, a
time constant of about 45 ns with Cin and Cgs,eff.

## 26. The READY deck's record was too coarse for the source check

In the CI run of commit e377f1b the ready_after_gain and ready_bench rows had no value at ff_hot:
meas/wake.py refused the record because the ideal source's envelope after EN moved by 1.00 % of
its median, at the edge of the 1 % it allows (ss_hot read the same, tt 0.64 %, ff_cold 0.81 %,
ss_cold 0.31 %). bench/sequencer_gain.sp wrote its record at a 20 ps step, 20 points a period of
the 2.45 GHz tone; linear interpolation between those points reads the tone's peaks low, and
by more where the solver had taken its own steps coarser than 20 ps, so the envelope of an ideal
source looked uneven. The 20 ps step had been compared with a 10 ps run at tt only. The deck now
records at 10 ps (41 points a period), as the wake and model wake decks already did. On a copy
of the fixed deck the model bench at ff_hot (`signoff sim signoff/nilda.toml model --corner
ff_hot`) read the source envelope within 0.11 % of its median and READY 960.9 ns after the
gain, met. The wake bench's records of the CI run of 2a1e0e2, at 10 ps, read the source within
0.09 % at every corner.

## 27. The precharge path on the RF gate gave back the wake-up

With each transmission gate on its RF gate (G1 - gate - Rp1 - VG1, Rp1 1 kohm, the order of the
third round), the switch's channel and junctions loaded G1 and G3 for the whole PRE pulse. In
the CI run of commit 651b202 the gain read 0.7 to 1.0 dB low until PRE fell at tt and the fast
corners, so t_wake was PRE's fall (199.7 to 200.6 ns; 90.3 and 109.5 ns at ss_hot and ss_cold)
with release steps of 0.44 to 0.99 dB. No locked row failed, as the wake rows allow 1000 and 300
ns. The sp bench with PRE held high, on the core of commit 432d7d5 (the same circuit), read S21
0.46 to 0.93 dB below PRE low (a copy of each corner's sp deck with PRE tied to VDD,
2026-12-25). A second cause was the gate
node: Cin of 4 pF made G1's node about 4.9 pF, a tau of 45 to 54 ns through Rb1 alone, so no
resistive path could meet both the 100 ns wake and a 0.3 dB release at ss_cold.

Fix, in that order: Cin 1.44 pF with the board's Lg at 8.2 nH (entry 28 for the match), which
brings G1's node near 1.9 pF; then the path reordered to G1 - Rp1 - switch - VG1 with Rp1 and
Rp3 at 10 kohm, so the RF gate sees the resistor alone and never a switch. On the RC extraction
the PRE-high loss fell to 0.016 to 0.040 dB, and the wake bench (`signoff sim
signoff/nilda.toml wake` at each corner, 2026-12-25, with the 2 and 4 um switches) read t_wake
54.5 ns at tt, 76.8 ns at ss_cold and 45.6 ns at ff_cold. The switches were then halved (entry
29); the figures of the design as committed are in the README and the datasheet.

## 28. The smaller Cin halved the match's real part

The first try, Cin 1 pF with Lg 10 nH, read S11 -6.0 to -8.8 dB on the RC extraction (sp at the
five corners, 2026-12-25): the input was 22 ohm more inductive than the series sum predicts and
its real part 24 to 27 ohm. Two causes. Cin's reactance reaches RFIN transformed by the pad's
150 fF shunt, so 1 pF took 27 ohm off the reactance at RFIN, not 49; it pairs with 8.2 nH. And a
more capacitive branch behind the pad makes the pad's shunt halve the real part (a gate branch of
60 - j182 ohm reads 29.5 - j131 ohm at RFIN). With Cin 1 pF and 8.2 nH S11 was -10.0 to -10.9 dB.
Raising Ls from k 0.26 to 0.35 and 0.45 added only 3 to 6 ohm and cost 1 to 2 dB of S21 and up to
0.3 dB of NF at k 0.45; cutting Cex from 117 fF to 58 and 29 fF added 1 to 2 ohm and took about
0.1 dB off NF at tt (Cin was moved between those runs too). The design keeps k 0.35, Cex 29 fF
and Cin 1.44 pF (31 um square), which centres the reactance between the ss and ff corners: S11
-12.2 to -14.5 dB, S21 20.2 to 22.2 dB, NF 1.07 to 1.65 dB. With Cex at 58 fF S11 at tt was
0.7 dB better and NF 0.04 dB worse.

## 29. The precharge path cost NF with PRE low

With Rp1 between G1 and the off switch, the path is a shunt of Rp1 into the switch's few fF,
whose loss goes as R/(R^2 + X^2): raising Rp1 to 20 kohm did not lower it (schematic, sp and
noise with and without the path at tt, ss_hot and ff_cold), and with the 2 and 4 um switches it
cost 0.047 dB of NF at ss_hot against the 0.05 dB budget (`make pre-nf`, schematic). Rp1 at 5
kohm cost less with PRE low but lost 0.27 dB with PRE high at ff_cold. Switches of 1 and 2 um
halve the capacitance: the cost is now 0.006 to 0.019 dB of NF and 0.04 to 0.07 dB of S21, and
the PRE-high loss 0.020 to 0.047 dB on the RC extraction.

## 30. A planted fault that the new match hid from the locked row

The fault that draws Cvb at the far end of VCAS's route read S11 -6.8 to -7.1 dB on the old
match and failed the locked -8 dB row. With the new match's margin it reads -8.06 to -8.84 dB
(sp on a patched copy, 2026-12-25), which the locked row passes by 0.06 dB at ff_hot. It fails the project's S11 row
at tt (at most -12 dB), which now names it; nothing in the design was changed to catch it.

## 31. The model curves were set to a capacitance-only extraction

design/nilda_curves.toml, the configuration of `make model-curves`, named the core's GDS but no
parasitics key, so its bench would have simulated the sign-off's default, a capacitance-only
extraction, after the locked limits had moved the macro's sign-off to resistance and
capacitance; the datasheet's band and compression curves would have been drawn against a core
that no row judges. It had not been run since that change. Its library now sets
`parasitics = "rc"`, as the locked limits do.
With it set, `make model-curves` (2026-12-25 03:13 UTC, commit 07fa13e) ran past its bench's
60-minute time-out in the two-tone deck (440 ns with a 5 ps step on the RC extraction), and
nothing was written, so the band and compression curves of the datasheet stay from the earlier
core. The two-tone deck's solver, record and step are to be chosen again for the RC extraction.

## 32. The first coil geometries were far from their inductances, and one could not be drawn

The first table of drawn coils (Ls w 8 um, d 60 um, 2 turns; Ld w 5, d 100, 4 turns; Lo w 5,
d 110, 4 turns) came from an estimate, not from the drawn segments. The kit's inductor2 PCell
silently draws a d under its least (75.31 um for w 8, s 2.1, 2 turns) at that least, off the
5 nm grid: that Ls failed the kit's DRC (off-grid TopMetal2 and blocking layers, edges not at
45 degrees), and the kit's LVS read it as d 75.332, s 2.097 against 60 and 2.1. On the segments
of size/inductor.py the three read 0.65, 3.3 and 3.7 nH at 2.45 GHz against 1.3, 3.7 and 4.9 nH,
and Ld's Q was 6.0, not the 7.6 to 10.6 estimated (its 2x2 TopVia2 groups are 2.2 of its
6.45 ohm). layout/coils.py now refuses a d under the PCell's least, and the table was chosen
from the model (size/tables/drawn_coils.txt): Ls w 10, d 146, 2 turns; Ld w 6, d 112, 4 turns;
Lo w 8, d 134, 4 turns.

## 33. A coil cell's own extraction held too little capacitance

Magic extracts no inductance, so each inductor2 cell is signed off on the project's own
extraction. With the model's instance and its leads alone it held 2 fF, under half of the 32.5 fF
that Magic finds between Ld's winding and the substrate, and the sign-off refused it. The model
of the kit's inductor2 (netlist/coils/inductor2.sp) takes shunt = 0 to leave out the winding's
capacitance and substrate branch, and the own extraction (size/coil_netlists.py
--extractions) writes them as the cell's wiring beside an instance with shunt = 0. A unit test
shows the extraction and the schematic give the same one-port within 0.1%.

## 34. Couplings written inside the variant's top cell were not found

K lines between the drawn coils inside the subcircuit nilda_coils named the inductors as
l.xls.xl1.l0; ngspice expanded that to l.xdut.l.xls.xl1.l0 and stopped ("coupling to
non-existent inductor"). Between inductors of two subcircuits ngspice resolves a K line only at
a deck's top level, by the full name. The couplings are now generated files
(netlist/coils/couplings.inc, couplings_lg.inc) that the variant's decks include at their top
level, under xdut.

## 35. The variants' decks chose their Lg with .if, which ngspice reads late

The variants' decks pick the board's Lg or the drawn one with `.if (lg_onchip == 1)`. ngspice
expands every subcircuit instance before it evaluates .if, so the board variant stopped on the
undefined nilda_coils_lg of the branch it did not take. Both top cells are now defined in
netlist/coils/nilda_coils.sp for both variants.

## 36. The on-chip Lg has no extraction that the sign-off accepts

The dual-layer Lg is TopMetal2 over TopMetal1 in series, which no kit device describes. As a cell
of the variants' configuration its LVS refused the schematic's model ("ideal elements"), Magic
read its winding as wire ("the ports P and M are shorted"), and an own extraction may hold only
kit devices, resistors and capacitors, so it could hold no inductance; with the cell's extraction
failing, no bench of the variant ran. The Lg is now simulated from its schematic model, computed
from the drawn segments, and its cell has a configuration of its own (signoff/nilda_lgs.toml)
whose DRC passes and whose LVS, extraction and bench stand open as 'tool:' rows in
signoff/pending; layout/coils.py --check compares the drawn metal and vias with those segments.

## 37. With the drawn coils the macro's tank and output match were off

The drawn Ld and Lo are of higher Q than the specified coil and have less capacitance to the
substrate, and each reaches the core over 300 to 580 um of routes. On the variant's first run
(the macro's Cd 0.63 pF, Rd 490 ohm and Co 875 fF, Lo 4.9 nH) S21 read 25.4 dB at tt, 4 dB over
the macro, and S22 -7.6 dB; with Rd lowered, the tank's peak lay under 2.40 GHz for Cd of 19.5 to
21.5 um (S21 falling 0.2 to 0.6 dB across the band). Sweeps at tt (sp, a copy of the tree each, 2026-12-25 06:50 to 07:00 UTC) set Cd at 18.5 um (0.50 pF, S21 flat
across the band), Rd at w 2, l 1.15 um (about 180 ohm) for S21 near 22 dB, and Co at 21 um
(660 fF) with Lo at d 134 um (4.5 nH) for S22 of -14 to -17 dB over the band. The lower Rd is
noisier: NF at tt went from 1.15 to 1.36 dB (board Lg).

## 38. The on-chip Lg's first size did not match the input

With the pad at the source side of an on-chip Lg, the series branch must carry more reactance
than the board's Lg behind the pad. The first drawn Lg (w 8, s 2.5, d_out 200 um, 2.5 turns a
layer, 7.5 nH at 2.45 GHz) read S11 -7.8 dB at tt, over the -8 dB limit. A sweep (2026-12-25 06:47 UTC) of d_out (170
to 260 um) and w (8 and 10 um) at tt set w 10, d_out 240 um: 9.8 nH and Q 9.1 at 2.45 GHz,
self-resonance 6.1 GHz, S11 -13.6 dB at tt. The NF with it is 0.75 to 1.26 dB above the board
Lg's.

## 39. The first floorplan's routes crossed on TopMetal2

In the first floorplan picture (layout/floorplan.py), Ld's leads came down across the tracks of
Lo's routes, and Lo's across Ld's: shorts, had the routes been drawn. Ld's tracks now lie above
Lo's, and Ld's P track above its M track. Lo's leads and ports lie in opposite orders, so its P
route crosses its M route once on its way onto D3; that crossing is to be made on TopMetal1 and
is not modelled.

## 40. The loops bench kept an old Ls

bench/loops.sp, which builds the macro from the core and the coil model itself so that it can
break the replica loops, still placed Ls at k 0.26 after the match had moved it to k 0.35 in
netlist/nilda.sp (a review read of the decks while the coils were drawn). Ls carries stage 1's
DC current, so the deck's bias point was 1 ohm off the macro's. It now places k 0.35; at ff_cold
the least phase margin reads 65.57 deg as before (`signoff sim signoff/nilda.toml loops`,
2026-12-25 07:30 UTC), and size/coils.py's table gained the k 0.35 line.

## 41. The variants' stage 1 replica still copied the specified Ls

Read again at review, the variants drew 10.16 mW at tt against the macro's 9.32 mW and its 10 mW
budget. Once the variants' supply deck read each stage's current in its coil's route, stage 1
read 5.54 mA against the macro's 4.86 mA, stage 2 and the bias the same as the macro's: the
stage 1 replica's degeneration Rsr (167 ohm, 50 times 3.3 ohm) copies the specified Ls's DC
resistance, and the drawn Ls with its routes has 1.85 ohm, so M1 ran 14% over 50 times its
replica. The variants' bias (netlist/coils/nilda_bias.sp) sets Rsr at 93 ohm (rppd w 4, l 1.17
um): stage 1 4.68 to 5.62 mA over the corners, 9.67 mW at tt, and the macro's met budgets became
rows of the variants (signoff run of signoff/nilda_coils.toml, 2026-12-25 08:27 UTC). The
macro's own Rsr still copies 3.3 ohm, Ls's DC resistance before the match moved it to k 0.35
(4.4 ohm); its stage 1 current is within its budget, and it is not re-picked here.


## 42. CI over its 30 minutes: the wake deck's step was set by XSPICE, not by the tone

A clean-clone CI run of 652850b took 2,055 s on 8 cores, over the 30-minute aim; the macro's wake
deck alone was 21 to 22 run-minutes a corner, the longest single run and most of the total. The
deck allowed a 10 ps step, but its log says why that limit did not bind: "Reducing trtol to 1 for
xspice 'A' devices". ngspice tightens the truncation tolerance from 7 to 1 in any deck with
XSPICE devices (the sequencer's d_cosim and its bridges), and with the tone on, the step held near
7 ps (72,726 accepted and 20,603 rejected points in a 525 ns record at tt). So a coarser step
limit bought nothing, and only the lead-in and the tolerance could shorten the run.

Runs of the wake bench in copies of the tree (`signoff sim signoff/nilda.toml wake --samples 0`,
RC extraction, 2026-12-25 13:25 to 14:14 UTC, up to eight runs side by side on the 8 cores, commit
652850b with the deck edited as named; times from the command file to the log's last write):

| deck | tt: gain, t_wake, release, time | ss_cold: gain, t_wake, release, time |
|---|---|---|
| as committed (wake at 100 ns, 0.6 us, 10 ps) | 21.373 dB, 57.053 ns, 0.0285 dB, 832 s | 21.171 dB, 82.466 ns, 0.0234 dB, 833 s |
| wake request at 20 ns, 0.525 us | 21.373, 57.076, 0.0288, 788 s | 21.172, 82.474, 0.0234, 815 s |
| the same, 20 ps step limit | 21.358, 57.007, 0.0288, 828 s | 21.154, 82.386, 0.0204, 842 s |
| the same, 25 ps step limit | 21.357, 57.005, 0.0286, 793 s | 21.154, 82.406, 0.0210, 839 s |
| 20 ns, 10 ps, trtol 20 (`.options trtol`) | 21.373, 57.076, 0.0288, 786 s | 21.171, 82.458, 0.0234, 789 s |
| 20 ns, 10 ps, xtrtol 7 | 21.340, 57.067, 0.0284, 512 s | 21.122, 82.471, 0.0214, 514 s |
| 20 ns, 20 ps, xtrtol 7 | no figures: Icarus stopped on "time reversal" at 280 ns | the same |
| 20 ns, 10 ps, xtrtol 7, trapezoidal | 21.436, 57.088, 0.0288, 484 s | no figures: timestep too small at 92.5 ns |
| **20 ns, 10 ps, xtrtol 3 (chosen)** | **21.352, 57.063, 0.0279, 576 s** | **21.140, 82.469, 0.0219, 585 s** |

`.options trtol` changes nothing, since ngspice overrides it for XSPICE devices; `xtrtol` sets
the value used with them. The chosen deck moves the settled gain by 0.021 dB at tt and 0.031 dB
at ss_cold, t_wake by 0.010 and 0.003 ns and the release step by 0.0006 and 0.0015 dB, within
the 0.05 dB, 1 ns and 0.02 dB allowed, and runs about 28% shorter. xtrtol 7 was shorter still,
but its gain moved 0.049 dB at ss_cold, too near the 0.05 dB line. The trapezoidal rule read
the gain 0.06 dB higher, within 0.01 dB of the sp bench's S21 at tt (21.445 dB): the gear rule's
damping at these steps reads the settled gain 0.07 to 0.1 dB low. That bias stays, for the
gear rule is the one that runs at every corner. The lead-in alone changed the figures by at
most 0.03 ns and 0.001 dB.

The supply deck held EN low for 4 us and read the enabled current from 5 to 6 us. With EN at
1 us, the power-down current read from 0.5 to 1 us and the enabled current from 2 to 3 us, as
the drawn-coil variants' supply deck already did, every figure reads the same to four digits at
tt, ss_cold and ff_hot (`signoff sim signoff/nilda.toml supply`, 2026-12-25 13:48 to 14:02 UTC)
but the power-down current at ss_cold, 0.11683 against 0.11647 nA (0.3%), and the power-down
leakages at ss_cold, each under 1 pA apart; the runs took 134, 71 and 59 s against 212, 115 and
102 s.

## 43. The sequencer's flow hung in synthesis

In two clean-clone CI runs (2026-12-25 14:30 and 14:52 UTC, commits 52656ed and e07374a) the
flow bench stopped in Yosys's first ABC mapping: yosys waited on yosys-abc's output pipe and
yosys-abc waited in readline on its input, both at no CPU, until the yosys-abc process was ended
by hand; the flow then failed and its three rows had no value. Yosys keeps one yosys-abc
process for its mappings and talks to it through pipes, and whether the pair deadlocks depends
on the length of the paths that yosys-abc is handed and echoes: the flow script set TMPDIR to a
folder inside the run folder, and with that folder 46 characters long
(/work/ciN/build/signoff/nilda/spec/flow/tt/tmp) the flow hung in each of four runs, while at 47
and at 13 characters it passed in six. The first attempt, running the flow under
`stdbuf -o0` so that yosys-abc's output was unbuffered (its environment carried it), hung the
same way: the fault is not in yosys-abc's output buffer. flow/run_flow.sh now runs the flow in a
folder of mktemp's fixed-length name under /tmp (/tmp/nilda_flow.XXXXXX), which holds TMPDIR and
a link to the run folder that ORFS is given as its work folder, so every path the tools see has
the same length wherever the project lies; it is removed when the script ends. At the lengths
that hung, the flow now passes, with the same figures to the last digit (three runs side by
side, about 15:13 UTC). A hang that still happened would end at the bench's time-out and fail the
flow rows, not pass.

## 44. A gate-source shunt for the low-gain mode cost too much NF

The first candidate for the low-gain mode followed the plan's reading of the review (L1): a
switched branch from G1 to S1 (a DC block, a resistor and an NMOS switch to S1) that takes
M1's gate drive, with a PMOS shunt across the drain tank for the rest of the step. With the
branch alone (30 ohm, 2 pF, a 40 um switch) S21 fell only 7.2 dB at tt, of which 1.4 dB was
the input's mismatch (S11 -5.7 dB), and NF rose from 2.8 to 11.0 dB (schematic, `signoff sim
--schematic`, 2026-12-25 near 16:55 UTC): the resistor across the gate-source absorbs the
input power at a low impedance, so the source's share of the noise at M1's gate falls by the
same ratio as the drive, and M1's own noise is then compared with a far smaller thermal floor.
The probe that decided the topology (doc/design_review.rst, L1): in the normal mode M1's
fundamental drain current at -10 dBm is 5.4 to 5.9 mA peak, within 0.5 dB of linear, because
its mean current rises with the drive (from 5 to 8 to 11 mA at 0 dBm) rather than clipping at
its 5 mA bias; the normal mode compresses at D1, whose swing reaches 0.72 to 0.74 V, and at
G3 (0.58 to 0.64 V). Fix: no branch at the input. The step is a shunt across the tank alone
(netlist/nilda_gain.sp), which cuts D1's swing with the gain, and M1 keeps its full drive and
its noise match: NF 5.5 to 7.6 dB in the low-gain mode, P1dB -8.2 to -4.4 dBm (schematic,
near 17:28 UTC). On the extraction M1's own compression came back at ss_cold, and a much
weaker gate-source branch returned beside the tank shunt (49).

## 45. A DC-coupled tank shunt drew power and spread over the corners

The tank shunt was first Rq (4 ohm) and Mq (PMOS, 120 um) from D1 straight to VDD. Two faults
(schematic, 17:00 to 17:15 UTC): the shunt carried 1.8 mA of stage 1's current past Ld, which
raised D1 by 23 mV and, through M2, stage 1's current by 3 uA, so the low-gain mode drew
1.0004 and 1.0005 times the normal mode's power at tt and ff_hot against "no more than"; and
Mq's on-resistance, which moves with the corner, spread the low-gain S21 over 2.1 dB (3.6 dB at
ss_hot, 1.5 dB at ff_cold; 3.1 dB with Mq alone). Fix: Cq, 5 pF (13 ohm at 2.45 GHz), in
series. No DC flows through the shunt, so D1 and every bias keep their levels (power ratio
1.00000 at every corner, gates within 1e-7 mV, bench/low_dc.sp), and the partly capacitive
shunt holds the low-gain S21 to 3.8 to 4.7 dB over the five corners (schematic). Cq then
shrank to 3.5 pF, with Rq left out, to fit the core (48).

## 46. The LOWGAIN inverter leaked in power-down

LOWGAIN comes from the radio's VDDD domain, at 1.08 V at the slow corners' VDDD, while VDD may be
1.26 V. The first buffer, one inverter of 4 and 2 um at 0.13 um, then had its PMOS 0.18 V short
of off: with LOWGAIN high in power-down at ff_hot the macro drew 1.29 uA against 0.65 uA with
LOWGAIN at the corner's VDDD, over the mode's 1 uA limit (bench/low_dc.sp, schematic, near
17:15 UTC). Fix: three inverters, the first a narrow, long PMOS (0.5 by 1 um) and NMOS (0.5 by
0.5 um) that only drives the second's gate: 0.673 uA at ff_hot with LOWGAIN at 1.08 V, 0.662
uA at 1.32 V (near 17:18 UTC).

## 47. The stepped compression deck read the low-gain P1dB low

The normal mode's compression deck holds each level 10 ns. Read the same way, the low-gain mode's
P1dB at ss_cold was -10.10 dBm, on the mode's limit, and lowering the mode's gain by up to 3 dB
(a wider Rq or Mq, a larger Cq) did not move it (-9.99 to -10.17 dBm). The output stage
compressed by 0.65 dB more than its input at only 0.09 V on G3: the tone's rectification in M3's
nonlinear gate capacitance pulls G3's mean down (7 mV at -10 dBm), and it comes back through Rb3
with a tau near 11 ns, longer than a level. With 60 ns levels P1dB read -8.04 dBm, with 30 ns
levels -8.31 (5 ps step) and -8.17 dBm (10 ps step) (schematic, 17:20 to 17:28 UTC). Fix: the
low-gain deck (bench/low_compression.sp) holds seven levels of 30 ns each at a 10 ps step. The
normal mode's deck, which the model bench fits its cubic on, keeps its 10 ns levels; its P1dB
may read low for the same reason, which the two-tone work on the model is to look at.

## 48. The gain step's branch did not fit, and detuned the tank when it did

Two faults on the way from the schematic to the drawn core (2026-12-25, 17:35 to 18:00 UTC).
First, a 5 pF Cq (58 um square) fitted nowhere near D1 in the core's outline: the ground
under Cd and Cc held 50 by 22 um. The RF band was raised by 46 um (layout/nilda_core.py,
Y_BAND 120.2 against 73.95), so the core is 270 by 214 um against 274 by 168 um, and Cq was cut
to 3.5 pF (51 by 45.8 um) with Rq left out and Mq widened to 160 um, which read the low-gain
S21 at 3.1 to 5.1 dB over the corners on the schematic, as 5 pF with Rq had. The drawn coils
were moved north by as much (layout/coils.toml) and their routes regenerated (make
coil-models): each route is within 0.1 um of its old length. Second, on the RC extraction the
normal mode's S21 at tt read 19.51 dB against 21.44 dB before the gain step: Q, behind Cq,
carried 210 fF, 165 fF of it to VDD through the sidewalls of Mq's finger strips, stacked
Metal1 to Metal5 for a low on-resistance, and Cq in series with it put about 0.2 pF on D1,
which detuned the tank. A copy with Cq cut to 2 um read 21.41 dB, so the raised band cost
0.03 dB. Fix: Mq's strips on Metal1 to Metal3 only, and Cd retuned on the extraction to 0.41
pF (16.5 um; 15.5 and 17.5 um read 21.30 and 21.13 dB): S21 21.32 dB and NF 1.377 dB at tt,
0.12 dB and 0.017 dB from the last figures before the gain step (21.44 and 1.36 dB, CI run of
dbb7281). The drawn-coil variant's Cd was cut by the same 0.22 pF, to 0.29 pF.

## 49. The low-gain P1dB at ss_cold on the extraction

With the tank shunt alone the low-gain mode's P1dB on the RC extraction read -10.04 dBm at
ss_cold (-9.12 at ss_hot, -5.7 at the fast corners; `signoff sim` of the seven-level deck,
2026-12-25 18:33 UTC), on the wrong side of the -10 dBm limit, against -7.5 dBm on the
schematic. A probe run at ss_cold (node amplitudes over whole periods, 30 ns levels) read, at
-10 dBm: D1 compressed 0.70 dB, G3 0.67 dB, the output 0.99 dB, and S1, whose swing is M1's
current through Ls, 0.90 dB, while G1 expanded 0.31 dB: M1's current itself compresses at
the slow cold corner, which the review's L1 had foreseen. A wider Mq (240 um), which lowers the
gain further, detuned the tank more (S21 21.01 dB at tt in the normal mode) and was dropped.
Fix: a weak gate-source shunt beside the tank shunt, Cg 0.2 pF, Rg 30 ohm and Mg 24 um from G1
to S1, switched by LGH, which takes about 1.8 dB of M1's drive: P1dB -8.39 dBm at ss_cold on
the extraction. Its off branch loads G1, so Cex was cut from 29 to 7 fF: the normal mode at tt
then reads S21 21.30 dB and NF 1.389 dB, 0.14 and 0.028 dB from before the gain step. Tried on
the way (RC extraction, tt, 18:55 to 19:10 UTC): 0.3 pF with a 40 um Mg, P1dB -7.69 dBm at
ss_cold, cost the normal mode 0.43 dB of S21 and 0.09 dB of NF with Cex at 29 fF and 0.26 and
0.06 dB with Cex at 7 fF; 0.2 pF with Cex at 29 fF, 0.31 and 0.06 dB. The deck's levels were
cut from seven to five (-20 to -2 dBm), as seven took 9 to 17 CPU-minutes a corner.


## 50. Floating nodes behind the shunts' capacitors

The CI run of commit 708033b (2026-12-25 19:24 UTC, clean clone) failed the model bench at
ss_cold: its baseband deck, which runs with KLU, stopped with "Transient op failed, timestep
too small" at its operating point, and the loops and noise benches at ss_cold needed ngspice's
transient fallback. With their switches off, Q (between Cq and Mq) and GA and GB (between Cg,
Rg and Mg) had no DC path but their junctions' leakage, which at -40 C is near nothing. Fix:
two keepers of 0.15 by 10 um, Mkq from Q to VDD and Mkg from GB to VSS, each about 2 Mohm,
first both on in both modes. The model bench then ran at ss_cold (20:00 UTC). In the low-gain mode Mkg
carries S1's 20 mV to VSS, and the mode draws 0.03 uW more than the normal mode at ss_cold
(bench/low_dc.sp, power_delta_uw), a ratio of 1.000004. The CI run of commit e32bb38 (20:01 UTC) then read a ratio of 1.00001 at ff_cold, over its row; with Mkg's gate on LGB, so that it is off in the low-gain mode, the mode draws 0.0005 to 0.0066 uW more than the normal mode, the three inverters' leakage in their other state (20:33 UTC).

## 51. The drawn Lg's windings broke TM2.bR

The drawn Lg (w 10 um, s 2.5 um, 240 um outer, 2.5 turns a layer) had 11 parallel runs 2.5 um
apart, flats and diagonals, where the kit's TM2.bR asks 5 um beside a TopMetal2 line wider than
5 um over a run of more than 50 um. The sign-off's DRC passed it: the kit's deck waives the
rule under an IND marker, which the Lg has not (its LVS deck would read an IND-marked winding as
one turn), and its check reports a wide line beside a narrow one but not two wide lines side by
side (a test cell, run_drc.py --table=topmetal2, 2026-12-26). Fix: s 5 um, with w cut to 7.8 um
to keep the same outer size and inductance; the wider space also lowers the winding's proximity
loss. By the model (size/inductor.py, at tt): 9.78 nH at 2.45 GHz against 9.83, Q 9.28 against
9.08, self-resonance 6.66 against 6.10 GHz; w 10 at s 5 would have read 8.84 nH, and 8 um
9.70 nH. layout/coils.py now refuses a Lg whose drawn pieces, diagonals included, are wider than 5 um at a space under 5 um. In the on-chip
variant (RC extraction, every corner, 2026-12-26) NF reads 0.01 to 0.04 dB lower and S11 0.25
to 0.64 dB less deep (-14.88 dB at worst).
