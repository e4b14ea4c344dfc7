# NILDA crossings, switch resistances and mirror mismatch

The five locked corners pair slow MOS with worst-case passives and fast MOS with best-case ones.
The crossings below take the other combinations that the supply, temperature and kit ranges
allow, and each block's shortest bench is run once at each of them. Sections 1 to 4 are from the
schematic of design/nilda_design.toml, which has no layout key and no estimated wire loads in the
core. The 150 fF pad estimate sits in the top cell, netlist/nilda.sp, which every bench includes.
The simulator is ngspice 45. The crossings are `make crossings`, run 2026-12-24 01:14 UTC at
commit c86e77c and printed to build/crossings.txt. The locked corners' switch and replica figures
are `make ron`, run 2026-12-24 01:15 UTC at commit 2ea218a with the same netlists and printed to
build/ron.txt. Each bench is one `signoff sim design/nilda_design.toml BENCH --corner NAME
--samples 0`. Section 5 takes 10 mismatch samples at tt from the two runs named there.

## 1. Corners

The crossing corners are listed below. The replica loops' and switches' crossing (slow MOS, -40 C,
1.14 V) is the locked corner ss_cold, which is run with the crossings for every bench.

| corner | MOS | res, cap, hbt | VDD (V) | temp (C) | VDDD (V) | crossing |
|---|---|---|---|---|---|---|
| ff_hot_low  | ff | bcs | 1.14 | 85  | 1.08 | fast MOS, hot, low supply |
| ss_hot_bcs  | ss | bcs | 1.14 | 85  | 1.08 | slow MOS, best-case passives |
| ss_cold_bcs | ss | bcs | 1.14 | -40 | 1.08 | slow MOS, best-case passives |
| ff_cold_wcs | ff | wcs | 1.26 | -40 | 1.32 | fast MOS, worst-case passives |
| ff_hot_wcs  | ff | wcs | 1.26 | 85  | 1.32 | fast MOS, worst-case passives |
| ss_cold     | ss | wcs | 1.14 | -40 | 1.08 | loops and switches (locked corner) |

## 2. RF and supply

The sp, noise and supply benches of `make crossings` (build/crossings.txt, schematic) give the
following figures at each crossing. Power is locked at tt alone, at most 12 mW, and is shown for
reference.

| corner | S21 (dB) | S11 worst (dB) | least mu | NF (dB) | power (mW) | power-down (uA) | stage 1 (mA) | stage 2 (mA) |
|---|---|---|---|---|---|---|---|---|
| ff_hot_low  | 20.1 | -21.8 | 1.0076 | 3.25 | 9.93  | 0.601   | 5.50 | 2.94 |
| ss_hot_bcs  | 19.0 | -19.4 | 1.0076 | 3.26 | 8.61  | 0.024   | 4.87 | 2.44 |
| ss_cold_bcs | 20.3 | -19.8 | 1.0075 | 2.29 | 8.03  | 0.00015 | 4.64 | 2.16 |
| ff_cold_wcs | 22.9 | -24.3 | 1.0072 | 2.11 | 11.07 | 0.0046  | 5.68 | 2.83 |
| ff_hot_wcs  | 21.8 | -23.5 | 1.0072 | 2.98 | 11.93 | 0.637   | 6.04 | 3.15 |
| ss_cold     | 21.4 | -26.0 | 1.0072 | 2.10 | 8.19  | 0.00015 | 4.78 | 2.16 |

The NF figures on this page are from the schematic, where M1 is one instance in the kit's RF
model. That model adds a fixed gate-resistance offset of about 40 ohm to each instance, so the
schematic reads about 1.2 dB higher than the extracted core, where M1's 50 fingers are separate
instances in parallel. The sign-off run of signoff/nilda.toml on the extracted core
(2026-12-24 01:36 UTC, build/signoff/nilda) gives NF 1.14 to 1.73 dB over the five locked corners.

No crossing misses a locked row of signoff/nilda.limits.toml. The worst case of each row over the
six corners above is given below, from the same run. The loop phase margin is the loops bench's
figure of section 3.

| row | limit | worst crossing | figure |
|---|---|---|---|
| gain (S21 at 2.45 GHz) | >= 12 dB | ss_hot_bcs | 19.0 dB |
| S11, 2.40 to 2.48 GHz | <= -8 dB | ss_hot_bcs | -19.4 dB |
| stability, least mu | > 1 | ff_cold_wcs, ff_hot_wcs, ss_cold | 1.0072 |
| NF at 2.45 GHz | <= 4.5 dB | ss_hot_bcs | 3.26 dB (schematic) |
| power-down current | <= 5 uA | ff_hot_wcs | 0.64 uA |
| bias loop phase margin | >= 45 deg | ff_cold_wcs | 68.9 deg |

The least mu falls at 0.1 GHz at every crossing. Above 0.5 GHz it is 1.0152 to 1.0199, at 10 GHz.
The highest power at a crossing is 11.93 mW at ff_hot_wcs, where no row applies.

## 3. Bias settling and replica loops

The bias bench measures each node's settling to within 2 mV of its final value, from EN's rising
edge, with the 200 ns PRE pulse. The loops bench breaks each replica loop at its follower's gate.
The figures below are from `make crossings` (build/crossings.txt, schematic), run 2026-12-24
01:14 UTC at commit c86e77c. The bias bench has no row of the specification, so `signoff run`,
and with it CI, never runs it. Its settling times and the G1 and G3 errors at PRE's fall below
come from this run alone, and no run of it on the extracted core is recorded.

| corner | VCAS (ns) | VG1 (ns) | G1 (ns) | VG3 (ns) | G3 (ns) | loop 1 PM (deg) | loop 1 DC gain (dB) | loop 1 UGF (MHz) | loop 3 PM (deg) | loop 3 DC gain (dB) | loop 3 UGF (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low  | 1.9 | 200 | 200 | 206 | 217 | 84.4 | 25.8 | 35 | 73.4 | 21.9 | 24 |
| ss_hot_bcs  | 2.9 | 204 | 212 | 208 | 219 | 79.2 | 33.5 | 32 | 71.0 | 22.7 | 22 |
| ss_cold_bcs | 2.6 | 210 | 215 | 220 | 217 | 78.8 | 27.3 | 45 | 73.5 | 21.9 | 30 |
| ff_cold_wcs | 1.8 | 208 | 200 | 209 | 220 | 68.9 | 33.1 | 46 | 69.6 | 24.4 | 33 |
| ff_hot_wcs  | 2.0 | 212 | 200 | 214 | 218 | 80.4 | 23.5 | 33 | 72.6 | 22.1 | 23 |
| ss_cold     | 3.1 | 212 | 214 | 218 | 221 | 73.3 | 26.8 | 41 | 72.2 | 21.9 | 28 |

Every node but VCAS settles only after PRE falls at 200 ns, within 21 ns of the fall. When PRE
falls, G1 sits 1.0 to 3.8 mV and G3 0.5 to 2.1 mV below its final value. Both loops meet the
60 deg and 20 dB budget at every crossing. The least phase margin is 68.9 deg (loop 1 at
ff_cold_wcs), and the least DC loop gain is 21.9 dB (loop 3 at ff_hot_low, ss_cold_bcs and
ss_cold), 1.9 dB above the budget.

## 4. Switch resistances and replica currents

Each switch's on-resistance is 1/gds at the operating point with EN and PRE high (the
transmission gates sum both devices). The PRE gates sit in series with the 3 kohm Rp1 and Rp3.
The drop across the IREF cut-off is taken at its 50 uA. The first five rows are the locked corners
of `make ron` (build/ron.txt), the others the crossings of `make crossings` (build/crossings.txt),
both on the schematic. The ss_cold row of build/crossings.txt matches build/ron.txt in every
figure.

| corner | PRE, VG1 (ohm) | PRE, VG3 (ohm) | IREF cut-off (ohm) | cut-off drop (mV) | VCAS header (ohm) |
|---|---|---|---|---|---|
| tt          | 443  | 464  | 1155 | 50  | 101 |
| ss_hot      | 1077 | 1119 | 3288 | 101 | 133 |
| ss_cold     | 1511 | 1452 | 5875 | 110 | 115 |
| ff_cold     | 208  | 215  | 541  | 26  | 71  |
| ff_hot      | 300  | 308  | 882  | 41  | 81  |
| ff_hot_low  | 482  | 504  | 1162 | 52  | 90  |
| ss_hot_bcs  | 1069 | 1119 | 3288 | 101 | 133 |
| ss_cold_bcs | 1524 | 1452 | 5875 | 110 | 115 |
| ff_cold_wcs | 209  | 215  | 541  | 26  | 71  |
| ff_hot_wcs  | 301  | 308  | 882  | 41  | 81  |

At ss_cold and ss_cold_bcs the PRE path is 4.5 kohm against Rb1's and Rb3's 10 kohm, and the
IREF pin sits 110 mV above IREFIN.

The same ron bench reads the replicas' and the stage devices' drain currents with PRE low, from
the same two runs. The nominal ratios are 50 for M1 to M1r (one of M1's 50 fingers, at 100 uA)
and 44 for M3 to M3r (two of M3's 88 fingers of 1.2 um, at 50 uA). The headroom is VDD less the
replica drain X1 or X3.

| corner | M1r (uA) | M1 (mA) | M1/M1r | M3r (uA) | M3 (mA) | M3/M3r | VDD - X1 (mV) | VDD - X3 (mV) |
|---|---|---|---|---|---|---|---|---|
| tt          | 104.3 | 5.29 | 50.7 | 52.0 | 2.67 | 51.3 | 446 | 423 |
| ss_hot      | 97.3  | 5.01 | 51.4 | 48.5 | 2.44 | 50.3 | 378 | 357 |
| ss_cold     | 93.7  | 4.78 | 51.0 | 46.6 | 2.16 | 46.4 | 193 | 180 |
| ff_cold     | 110.2 | 5.50 | 49.9 | 55.0 | 2.83 | 51.6 | 501 | 478 |
| ff_hot      | 110.5 | 5.88 | 53.2 | 55.1 | 3.15 | 57.2 | 695 | 663 |
| ff_hot_low  | 106.8 | 5.50 | 51.5 | 53.3 | 2.94 | 55.1 | 574 | 544 |
| ss_hot_bcs  | 97.4  | 4.87 | 50.0 | 48.5 | 2.44 | 50.3 | 382 | 357 |
| ss_cold_bcs | 93.9  | 4.64 | 49.4 | 46.6 | 2.16 | 46.4 | 196 | 180 |
| ff_cold_wcs | 110.2 | 5.68 | 51.6 | 55.0 | 2.83 | 51.6 | 497 | 478 |
| ff_hot_wcs  | 110.4 | 6.04 | 54.7 | 55.1 | 3.15 | 57.2 | 690 | 663 |

Stage 1 tracks its replica to within 6.4% at the locked corners (M1/M1r 49.9 to 53.2) and to
within 9.4% with the crossings. The replicas themselves run at 93.7 to 110.5 uA and 46.6 to
55.1 uA against their 100 and 50 uA. The stage 2 ratio spreads from 46.4 to 57.2 because M3r runs
at a lower VDS than M3, so stage 2 spans 2.16 to 3.15 mA.

The budgets are stage currents within 15% of 5.0 and 2.5 mA (4.25 to 5.75 mA and 2.125 to
2.875 mA) and a replica headroom of vdss + 50 mV, about 170 mV at ss_cold, where vdss of the PMOS
copy is about 120 mV. The table below gives the worst case of each over the rows above.

| budget | worst locked corner | worst crossing | result |
|---|---|---|---|
| stage 1, 4.25 to 5.75 mA | ff_hot, 5.88 mA (+17.5%) | ff_hot_wcs, 6.04 mA (+20.9%) | missed at ff_hot and ff_hot_wcs |
| stage 2, 2.125 to 2.875 mA | ff_hot, 3.15 mA (+26.2%) | ff_hot_wcs, 3.15 mA (+26.2%) | missed at ff_hot, ff_hot_wcs and ff_hot_low (2.94 mA, +17.5%) |
| headroom, about 170 mV at ss_cold | ss_cold, X3 at 180 mV | ss_cold_bcs, X3 at 180 mV | met, by 10 mV |

Both stage budgets are missed on the fast side only. Stage 1's excess at ff_hot is its replica's
110.5 uA, 10.5% above 100 uA, times a ratio 6.4% above 50. The next closest cases are within
budget, stage 2 at ss_cold (2.16 mA, -13.5%) and ff_cold (2.83 mA, +13.4%) and stage 1 at
ff_cold_wcs (5.68 mA, +13.6%). At ss_cold the replica drains keep 193 and 180 mV.

## 5. Mismatch of the bias mirror

Two runs take 10 fixed-seed mismatch samples at tt, with files written 2026-12-24 01:50 UTC at the
netlists of sections 2 to 4. `signoff sim signoff/nilda.toml supply --corner tt --samples 10`
simulates the extracted core, as signoff/nilda.toml has the layout key, and prints to
build/supply_mismatch.txt. `signoff sim design/nilda_design.toml ron --corner tt --samples 10`
simulates the schematic, as the ron bench's device probes need it, and prints to
build/ron_mismatch.txt. Both use the same 10 seeds.

The supply run gives the stage currents of the extracted core below. Its nominal column is the
same run without mismatch, which reads the same stage currents as the schematic at tt.

| figure | nominal | least | greatest | sigma | budget |
|---|---|---|---|---|---|
| stage 1 (mA)  | 5.29 | 4.98 | 5.62  | 0.239 | 4.25 to 5.75 |
| stage 2 (mA)  | 2.67 | 2.28 | 3.06  | 0.225 | 2.125 to 2.875 |
| power (mW)    | 9.87 | 9.03 | 10.57 | 0.518 | at most 12 |
| VDD - X1 (mV) | 446  | 437  | 454   | 6.4   | vdss + 50 mV |
| VDD - X3 (mV) | 423  | 406  | 443   | 11.1  | vdss + 50 mV |

Stage 1 stays within its budget, at -0.5% to +12.5% of 5.0 mA. Stage 2 misses it, as its highest
sample, 3.06 mA, is 22.4% above 2.5 mA, while its lowest, 2.28 mA, is 8.7% below. The power row at
tt holds in every sample.

The ron run gives the replica currents and the stage to replica ratios below, on the schematic.
Its nominal column is the tt row of build/ron.txt, as the mismatch run prints no nominal line.

| figure | nominal | least | greatest | sigma |
|---|---|---|---|---|
| M1r (uA)      | 104.3 | 99.8  | 109.3 | 3.25  |
| M1 (mA)       | 5.29  | 4.88  | 5.64  | 0.241 |
| M1/M1r        | 50.7  | 48.9  | 54.0  | 1.65  |
| M3r (uA)      | 52.0  | 49.8  | 54.4  | 1.59  |
| M3 (mA)       | 2.67  | 2.37  | 2.97  | 0.178 |
| M3/M3r        | 51.3  | 46.2  | 57.2  | 3.71  |
| VDD - X1 (mV) | 446   | 432   | 457   | 7.7   |
| VDD - X3 (mV) | 423   | 409   | 434   | 7.5   |

Stage 2's spread comes mostly from its small replica, two fingers of 1.2 um with 0.31 um² of gate.
The replica current moves by a sigma of 3.1% of its nominal, but the M3 to M3r ratio moves by 7.2%,
as the replica's own threshold mismatch shifts VG3 and so M3. Stage 1's replica, one 6 um finger
with 0.78 um² of gate, holds the M1 to M1r ratio to a sigma of 3.3%. On the schematic stage 2
reaches 2.97 mA, 18.8% above 2.5 mA, and stage 1 stays within 4.88 to 5.64 mA.
