# Drift search of the core

The core's output is I2 = V_GS1/R1, copied to the output units through M4. On the restored
resistor, 1/R1 rises by about 2.5e-3/K, so V_GS1 at M1's current must fall at the same relative
rate. `design/search_drift.py` searches M1 (unit width, count, length), R3, the M3 and M4 unit
counts and the R4 unit length for the lowest drift. For each candidate it solves R1 so that one
output unit carries its share of 5 µA at code 16 (tt, 27 °C), then runs the circuit from −40 to
125 °C at 5.0 V on the restored-resistor header of tt, ss_cold and ff_hot. The trim only
multiplies the unit current, so the code-16 output gives the drift of every code. Candidates
outside I1 and I2 of 2 to 10 µA, a core above 20 µA at tt, or less than 300 mV of saturation
margin on M2 at a corner's own supply and temperature are rejected.

The deck carries the core as the schematic draws it: M4's cascode (MCASCODE4, the output
cascode's density at M4's unit count), M3's cascode (W 12 for 39 units, scaled with M3's count),
M2's diode (MDIODE2), and Ccomp of 30 × 30 µm grown with the square root of M1's gate area. The
start-up circuit and cascode_bias come from their schematics' netlists. The output is the code-16
array: 44 units with their R4 units under the W 40 cascode, and 15 more unit gates on pbias as the
off legs' load. A temperature whose operating point lands on a false solution of the poly
resistor model is solved again by a short sweep that ends 0.01 °C short of it, and failing that
by a power-up transient from zero; a point still false rejects the candidate.

Each candidate is judged at the worse of ss_cold and ff_hot; tt is reported. `--centre` then
moves M1's width, with R1 solved again each time, until those two corners carry equal drift.
For every corner the script reports the drift, the tilt (the change of a straight-line fit
across the range) and the bow (the quadratic term, positive when concave), so that the budget
L²/(16B) + L/2 + B can be read from each run, and M4's and a unit's V_SD at 27 °C. Runs 1 to 4
and the two checks after them used the deck before the cascodes (one bare unit, no cascode_bias).

## Commands

    make netlists
    python3 design/search_drift.py --count 300 --random 150 --seed 1 --folder FOLDER
    python3 design/search_drift.py --check SIZES.json --folder FOLDER
    python3 design/search_drift.py --check SIZES.json --centre --folder FOLDER
    python3 design/slope_shares.py                      # make slope-shares
    python3 design/centring.py --stage first|locked|constraints --candidates COUNT:SCALE ...

The ranges in the script are those of run 4 below; the earlier runs used the narrower ranges
their rows give. `--start` seeds the local search with listed sizes. `--check` evaluates listed sizes without a
search, solving R1 where an entry leaves it out.

## Runs

| run | setting | best M1, R3, M3, M4, R4 | tt drift, tilt, bow | ss_cold | ff_hot |
|---|---|---|---|---|---|
| 1 | seed 1, 300 (150 random), M1 L ≤ 8 µm, M3 ≤ 40, R4 ≥ 2 µm | 16 × 22.5/3.2, 64.5 µm, 39, 48, 2 µm | 2.02%, +0.47%, 1.93% | 4.03%, +3.95%, 1.47% | 4.04%, −2.79%, 2.32% |
| 2 | seed 2, M3 ≤ 160, R3 ≤ 600 µm, stopped after its 108 random candidates | none better than run 1 | | | |
| 3 | seed 3, 120 from four long-channel starts, M1 L ≤ 20 µm, R4 ≥ 1 µm | 32 × 61.5/13.65, 89.5 µm, 58, 80, 1.5 µm | 1.67%, +0.32%, 1.62% | 3.53%, +3.52%, 1.18% | 3.62%, −2.63%, 1.99% |
| 4 | seed 4, 80 from run 3's best with R4 ≥ 5 µm | 32 × 68/14.5, 83 µm, 50, 80, 5.5 µm | 2.12%, +0.61%, 1.90% | 4.05%, +3.94%, 1.46% | 3.79%, −2.48%, 2.28% |
| check | `--check`, run 1's upper mirror with M1 16 × 30/5 and R4 1.5 µm | 16 × 30/5, 93.5 µm, 39, 58, 1.5 µm | 1.89%, +0.26%, 1.82% | 3.67%, +3.57%, 1.38% | 3.94%, −2.81%, 2.20% |
| schematics | `--check`, M1 16 × 33/5 and R4 4 µm | 16 × 33/5, 93.5 µm, 39, 58, 4 µm | 2.14%, +0.51%, 2.01% | 4.06%, +3.90%, 1.57% | 4.01%, −2.64%, 2.39% |

Run 3's sizes meet the drift with the most margin, but M1's gate on node b makes the core
oscillate at start-up. The sizes in the schematics keep M1's gate near 2600 µm² and add Ccomp
(1.8 pF) on node a. With R4 units of 1.5 µm the project's `drift_card` bench reads 1.90%, 3.65%
and 3.95% at tt, ss_cold and ff_hot, but the transient benches then start from a false operating
point of those short units. With 4 µm units it reads 2.14%, 4.04% and 4.02%. Both cases are in
Design failures.

### The matched core in the cascoded deck

From here the deck carries the cascodes, cascode_bias, MDIODE2 and Ccomp (see above), and R3 is
93.5 µm, M3 39 units, M4 58 units and R4 1 µm in every row. The rows are `--check` runs from the
schematic netlists of the other blocks; a row with R1 given keeps it, the others solve it.

| run | M1, R1 | tt drift, tilt, bow | ss_cold | ff_hot |
|---|---|---|---|---|
| 5 | 16 × 33/5, 14.2 µm (the sizes before centring) | 2.17%, +0.46%, 2.08% | 4.06%, +3.85%, 1.62% | 4.12%, −2.69%, 2.46% |
| 6 | 16 × 33/5, R1 solved to 14.35 µm | 2.13%, +0.36%, 2.09% | 4.00%, +3.76%, 1.63% | 4.19%, −2.79%, 2.47% |
| 7 | 16 × 33.66/5, R1 solved to 14.32 µm | | | 4.32% (ss_cold 0.44% lower) |
| 8 | 16 × 32.3/5, 14.2 µm | 2.27%, +0.66%, 2.06% | 4.20%, +4.05%, 1.60% | 3.97%, −2.49%, 2.44% |
| 9 | 16 × 32.85/5, 14.2 µm, centred | 2.19%, +0.50%, 2.07% | 4.09%, +3.89%, 1.62% | 4.09%, −2.65%, 2.46% |
| 10 | 16 × 66/10, 14.2 µm, Ccomp 60 × 60 µm | 1.98%, +0.31%, 1.95% | 3.79%, +3.61%, 1.49% | 4.01%, −2.74%, 2.33% |
| 11 | 16 × 52.5/8, 14.2 µm, Ccomp 48 × 48 µm | 2.13%, +0.12%, 2.02% | 3.71%, +3.45%, 1.56% | 4.20%, −2.95%, 2.39% |
| 12 | 16 × 46/7, 14.2 µm, Ccomp 42 × 42 µm | 2.14%, +0.17%, 2.04% | 3.78%, +3.51%, 1.59% | 4.21%, −2.92%, 2.42% |

Runs 6 and 7 are the first two steps of `--centre` from run 5; its third step stopped on a false
operating point before the re-solving of such points was added, so the centre was taken between
runs 5 and 8 and checked as run 9. A 2% narrower M1 moves ss_cold up by 0.14% and ff_hot down by
0.15%, and a shorter R1 (a higher I2) moves them the same way. In every row M4's V_SD and the
unit's agree within 6 mV at 27 °C, since the deck's output is the code-16 array under its own
cascode. Runs 10 to 12 narrow the swing by 0.14 to 0.2% and lower the bows by up to 0.13%, so
that their centred drift would be about 3.90, 3.96 and 4.00%, but none of those cores starts with
the present start-up circuit (Design failures, attempts 14 and 15).

The project's `drift_card` bench on the extracted core and array (`signoff sim
signoff/indwidref.toml drift_card --corner C --samples 0`) agrees with the deck within 0.1%:

| sizes | corner | code | drift | tilt | bow | V_SD of M4 / unit at −40, 27, 125 °C |
|---|---|---|---|---|---|---|
| run 5 | tt | 15 | 2.17% | +0.44% | 2.07% | 0.517 / 0.525, 0.611 / 0.619, 0.719 / 0.729 V |
| run 5 | ss_cold | 21 | 4.07% | +3.84% | 1.61% | 0.489 / 0.480, 0.579 / 0.568, 0.690 / 0.676 V |
| run 5 | ff_hot | 10 | 4.13% | −2.69% | 2.44% | 0.554 / 0.579, 0.652 / 0.682, 0.757 / 0.794 V |
| run 9 | tt | 15 | 2.19% | +0.49% | 2.06% | 0.517 / 0.525, 0.611 / 0.619, 0.719 / 0.729 V |
| run 9 | ss_cold | 21 | 4.10% | +3.88% | 1.61% | 0.489 / 0.480, 0.580 / 0.568, 0.690 / 0.676 V |
| run 9 | ff_hot | 10 | 4.10% | −2.65% | 2.44% | 0.554 / 0.580, 0.652 / 0.682, 0.757 / 0.794 V |

The bench's unit sits under the output cascode at the trimmed code, 38 units at code 10 and 49 at
code 21 against M4's 58 units on its 53 µm cascode, so the two V_SDs differ by −14 to +37 mV
with the sign of the code's offset from 16, and the difference moves by at most 11 mV over the
range.

### Headroom of the three cascodes

`design/headroom.sp` after a settled power-up, on the schematics with the card's resistor at the
corner's supply and temperature. The unit figures are read on the leg-1 unit, so the code must be
odd; code 9 stands for code 10, the lowest code that the trim and drift benches pick (ff_hot).

| case | M3's cascode margin | M4's cascode V_SD, margin | M4's V_SD | output cascode margin | unit margin |
|---|---|---|---|---|---|
| ss_cold, iout at 3.0 V, code 31 | 1.46 V | 0.92 V, 0.65 V | 0.48 V | 0.69 V | 0.18 V |
| ss_cold, iout at 3.0 V, code 9 | 1.46 V | 0.92 V, 0.65 V | 0.48 V | 0.71 V | 0.24 V |
| ff_hot, iout at 0.5 V, code 9 | 2.44 V | 0.44 V, −0.016 V | 0.76 V | 3.78 V | 0.40 V |

The margin is V_SD less V_DSsat. M4's cascode sits 16 mV into triode at ff_hot, where its V_SD is
V_SG4 less M4's own V_SD. Its drain is pbias, which M4's current sets, so the loop still holds M4
at I2; what the triode costs shows in M4's V_SD, which at ff_hot stays 26 to 37 mV below the
unit's over the range in the drift bench, together with the cascodes' different densities at
code 10. M3 itself keeps 0.35 V across it at ss_cold and 0.52 V at ff_hot. The deck was run from
the project's root with @HEADER@ a corner's kit header with the resistor file restored (as
`design/card_resistor.py` writes it), `.param vdd` and `vccd` and `.temp` of the corner added,
and the output node and code pins set as in the table.

## Slope shares

<!-- Generated by design/slope_shares.py; do not edit this section by hand. -->

From `python3 design/slope_shares.py --reuse` at commit 33ec1df with uncommitted changes, runs made at 8fefd44 with uncommitted changes: drift_card (`signoff sim ... drift_card --corner tt --schematic --samples 0 --at vdd=5.0`) on copies of the schematic netlists, so every figure here comes from the schematics. A threshold shift is a series source in the gate wires of the group, sized by the kit's delvto expression for each device's W and L (NMOS: V_TN up lowers the gate drive; PMOS: |V_TP| up raises the gate). A sheet step is a behavioural source in series with each resistor of the group that scales its voltage to the kit's high or low sheet resistance with the tc1 that the model card ties to it. The CD rows run the kit's ss or ff corner at 5.0 V and 27 C with nominal resistors and every threshold step undone by gate sources.

| group | shift | tilt | change of tilt | drift | bow | code |
|---|---|---|---|---|---|---|
| none | none | +0.49% | +0.00% | 2.19% | 2.06% | 15 |
| M1 | V_TN +20.5 mV (ss step, 16 devices) | +2.06% | +1.57% | 2.98% | 1.86% | 14 |
| M1 | V_TN -20.5 mV (ff step, 16 devices) | -1.21% | -1.70% | 3.11% | 2.27% | 17 |
| M1 | V_TN -46 mV (sf step, 16 devices) | -3.54% | -4.02% | 4.82% | 2.58% | 19 |
| M1 | V_TN +46 mV (fs step, 16 devices) | +3.86% | +3.37% | 4.10% | 1.64% | 13 |
| all NMOS | V_TN +18.7 to +66.9 mV (ss step, 85 devices) | +2.05% | +1.57% | 2.97% | 1.86% | 14 |
| all NMOS | V_TN -66.9 to -18.7 mV (ff step, 85 devices) | -1.21% | -1.69% | 3.11% | 2.27% | 17 |
| all NMOS | V_TN -150.5 to -42.1 mV (sf step, 85 devices) | -3.53% | -4.02% | 4.82% | 2.57% | 19 |
| all NMOS | V_TN +42.1 to +150.5 mV (fs step, 85 devices) | +3.86% | +3.37% | 4.10% | 1.64% | 13 |
| M3 | \|V_TP\| +37.1 mV (ss step, 39 devices) | -0.72% | -1.20% | 2.80% | 2.22% | 16 |
| M3 | \|V_TP\| -37.1 mV (ff step, 39 devices) | +1.52% | +1.03% | 2.68% | 1.93% | 15 |
| M3 | \|V_TP\| +74.1 mV (sf step, 39 devices) | -2.14% | -2.62% | 3.80% | 2.43% | 17 |
| M3 | \|V_TP\| -74.1 mV (fs step, 39 devices) | +2.37% | +1.88% | 3.16% | 1.83% | 14 |
| M4 | \|V_TP\| +37.1 mV (ss step, 58 devices) | -3.68% | -4.17% | 4.12% | 1.06% | 8 |
| M4 | \|V_TP\| -37.1 mV (ff step, 58 devices) | +5.17% | +4.69% | 6.38% | 3.24% | 25 |
| M4 | \|V_TP\| +74.1 mV (sf step, 58 devices) | -7.39% | -7.88% | 7.89% | 0.22% | 3 |
| M4 | \|V_TP\| -74.1 mV (fs step, 58 devices) | +10.25% | +9.76% | 11.32% | 4.60% | 31 |
| output units | \|V_TP\| +37.1 mV (ss step, 59 devices) | +6.53% | +6.04% | 7.24% | 3.05% | 25 |
| output units | \|V_TP\| -37.1 mV (ff step, 59 devices) | -4.66% | -5.15% | 5.12% | 1.18% | 9 |
| output units | \|V_TP\| +74.1 mV (sf step, 59 devices) | +13.72% | +13.23% | 14.01% | 4.16% | 31 |
| output units | \|V_TP\| -74.1 mV (fs step, 59 devices) | -9.11% | -9.59% | 9.65% | 0.41% | 3 |
| all PMOS | \|V_TP\| +32.8 to +57.6 mV (ss step, 242 devices) | +0.49% | -0.00% | 2.19% | 2.06% | 15 |
| all PMOS | \|V_TP\| -57.6 to -32.8 mV (ff step, 242 devices) | +0.49% | +0.00% | 2.19% | 2.06% | 15 |
| all PMOS | \|V_TP\| +65.6 to +115.3 mV (sf step, 242 devices) | +0.49% | -0.00% | 2.19% | 2.06% | 15 |
| all PMOS | \|V_TP\| -115.3 to -65.6 mV (fs step, 242 devices) | +0.49% | +0.00% | 2.19% | 2.06% | 15 |
| R1 | 2300 ohm/sq, tc1 -2.620e-3/K (high, 1 resistors) | +2.20% | +1.71% | 3.05% | 1.84% | 23 |
| R1 | 1700 ohm/sq, tc1 -2.320e-3/K (low, 1 resistors) | -1.01% | -1.50% | 2.94% | 2.23% | 9 |
| R3 | 2300 ohm/sq, tc1 -2.620e-3/K (high, 39 resistors) | +0.35% | -0.14% | 2.10% | 2.05% | 16 |
| R3 | 1700 ohm/sq, tc1 -2.320e-3/K (low, 39 resistors) | +0.64% | +0.16% | 2.28% | 2.06% | 15 |
| R4 | 2300 ohm/sq, tc1 -2.620e-3/K (high, 59 resistors) | +0.56% | +0.07% | 2.24% | 2.07% | 16 |
| R4 | 1700 ohm/sq, tc1 -2.320e-3/K (low, 59 resistors) | +0.42% | -0.07% | 2.14% | 2.05% | 15 |
| all resistors | 2300 ohm/sq, tc1 -2.620e-3/K (high, 101 resistors) | +2.13% | +1.64% | 3.00% | 1.84% | 23 |
| all resistors | 1700 ohm/sq, tc1 -2.320e-3/K (low, 101 resistors) | -0.93% | -1.42% | 2.90% | 2.23% | 8 |
| CD only | ss corner, thresholds undone (327 devices): L_eff +11 nm, W_eff -45 nm | +0.61% | +0.12% | 2.24% | 2.04% | 15 |
| CD only | ff corner, thresholds undone (327 devices): L_eff -11 nm, W_eff +45 nm | +0.37% | -0.12% | 2.14% | 2.08% | 16 |

The sum of the shares is tt's tilt plus the changes of every NMOS, every PMOS, the CD shift (ss and ff) and every resistor at the pairing's steps. The measured tilts are the kit's own pairings in drift_card on the extracted core and array, from the document "Crossing runs" (commit 33ec1df).

| pairing | sum of shares | measured | difference |
|---|---|---|---|
| ss, res nom | +2.17% | +2.17% | +0.00% |
| ss, res high | +3.81% | +3.88% | -0.07% |
| ss, res low | +0.75% | +0.67% | +0.08% |
| ff, res nom | -1.32% | -1.33% | +0.01% |
| ff, res high | +0.32% | +0.21% | +0.11% |
| ff, res low | -2.74% | -2.64% | -0.10% |
| sf, res nom | -3.53% | -3.64% | +0.11% |
| sf, res high | -1.89% | -2.21% | +0.32% |
| sf, res low | -4.95% | -4.83% | -0.12% |
| fs, res nom | +3.86% | +3.95% | -0.09% |
| fs, res high | +5.50% | +5.73% | -0.23% |
| fs, res low | +2.44% | +2.37% | +0.07% |
| tt, res high | +2.13% | +2.12% | +0.01% |
| tt, res low | -0.93% | -0.92% | -0.01% |

The shares add up to the measured tilt within 0.32% at every pairing (the largest at sf, res high, 0.09% on average), so the slope's corner dependence is the sum of the shares above to about a tenth of a percent; what is left is their interaction and the difference between the schematics and the extracted core and array.

## The slope's floor

The shares above (schematics, drift_card at tt) say where each corner enters the output's slope.

- The NMOS share is M1's alone: every NMOS at a corner's steps moves the tilt as M1 alone does, within
  0.01% (+1.57, -1.70, -4.02 and +3.37% of change at the ss, ff, sf and fs steps of +20.5, -20.5,
  -46 and +46 mV on M1's 32.85/5 um units).
- A PMOS step common to every PMOS leaves the tilt within 0.01% at all four steps, because pbias and
  pcas follow it. The PMOS groups alone move it strongly (M4 -4.2% and the output units +6.0% for
  +37 mV), but a corner moves them together, so they matter only as mismatch.
- The resistor's share is R1's: R1 alone at the high and low sheet moves the tilt by +1.71 and
  -1.50%, R3 and R4 by 0.16% or less, and every resistor together by +1.64 and -1.42%.
- The CD shifts of ss and ff, with their threshold steps undone, move the tilt by +0.12 and -0.12%.

The core's output is I2 = V_GS1/R1 with V_GS1 near 0.47 V, and the first-order condition makes V_GS1
fall at R1's relative rate, tc1 = -2.47e-3/K, about -1.16 mV/K. A V_TN step moves V_GS1 and leaves
its temperature slope, so it changes the relative slope of I2 by -tc1 times dV_TN/V_GS1: over the
165 K of the range that is 165 x 2.47e-3 / 470 mV, about 0.087% of tilt per mV, against 0.073 to
0.087% per mV measured on M1 (the rising steps read less). The model card ties tc1 to the sheet,
tc1 = -1.47e-3 - 5e-7 R_sheet, so the high and low sheet (2300 and 1700 ohm/sq) move R1's slope by
-/+1.5e-4/K, 2.5% of tilt over the range; V_GS1 at the shifted I2 takes back about a third of it,
and the table reads +1.71 and -1.50% for R1.

Added up, the pairing's tilt is tt's +0.49%, plus about 0.08% per mV of M1's V_TN step, plus about
+/-1.6% for the sheet corner, plus +/-0.12% of CD at ss and ff. At ss_cold that is +3.81% (measured
+3.88%, drift 4.10%), at ff_hot -2.74% (-2.64%, 4.10%), at sf_hot -4.95% (-4.83%, 5.84%) and at fs_cold
+5.50% (+5.73%, 5.56%). With bows of 1.61, 2.44, 2.71 and 1.36% at those four corners, a trim at
27 C leaves a floor of about 4% at ss_cold and ff_hot and about 5.5 to 5.8% at the sf and fs pairings; the centring below
reaches 5.71% at best, so the second figure is nearer 5.7% than 5.5%. The trimmed code does not
tell the shares apart: sf with the high resistor trims at code 27 with a tilt of -2.21%, and ss_cold
at code 21 with +3.88% (kit pairings on the extracted core and array, "Crossing runs").

## Centring over the five locked corners

    python3 design/centring.py --stage first --candidates 16:1.0 15:1.0 17:1.0 16:0.97 16:0.985 16:1.03
    python3 design/centring.py --stage locked --candidates 16:1.0 16:0.985 16:0.98 16:0.97

drift_card (`--schematic --samples 0 --at vdd=5.0`) on copies of the schematic netlists in the build
folder with M1's unit count or R1's length changed (COUNT:SCALE), at commit 8fefd44 with the scripts
not yet committed; the committed core is unchanged. The schematics read the same 5.84% and 5.56% at
sf_hot and fs_cold as the extracted core and array. Each cell gives drift, tilt and trimmed code.

| candidate | tt | ss_cold | ff_hot | sf_hot | fs_cold | worst |
|---|---|---|---|---|---|---|
| M1 16, R1 14.2 um (the design) | 2.19%, +0.49%, 15 | 4.10%, +3.88%, 21 | 4.10%, -2.64%, 10 | 5.84%, -4.83%, 11 | 5.56%, +5.73%, 19 | 5.84% |
| M1 15 | | | | 5.29%, -4.16%, 11 | 6.07%, +6.29%, 19 | 6.07% |
| M1 17 | | | | 6.38%, -5.47%, 11 | 5.11%, +5.21%, 20 | 6.38% |
| R1 +3% | | | | 6.09%, -5.13%, 12 | 5.35%, +5.49%, 21 | 6.09% |
| R1 -1.5% | 2.25%, +0.62%, 15 | 4.19%, +4.01%, 20 | 3.99%, -2.51%, 9 | 5.72%, -4.69%, 10 | 5.67%, +5.86%, 19 | 5.72% |
| R1 -2% | 2.27%, +0.67%, 15 | 4.22%, +4.05%, 20 | 3.96%, -2.46%, 9 | 5.67%, -4.64%, 10 | 5.71%, +5.90%, 18 | 5.71% |
| R1 -3% | 2.32%, +0.76%, 14 | 4.29%, +4.15%, 19 | 3.89%, -2.36%, 8 | 5.59%, -4.53%, 10 | 5.79%, +5.98%, 18 | 5.79% |

One M1 unit moves every tilt by about 0.6%, which oversteps the balance: 15 units trade sf_hot's
5.84% for 6.07% at fs_cold. R1 moves the tilts by about 0.09% per percent of length, with the
current, and balances sf_hot against fs_cold near 2% shorter, at 5.71%. No candidate lowers the
worst case by more than 0.2%: the best gains 0.13%, and costs 0.12% at ss_cold (4.22%), 0.08% at tt
and one trim code at most corners.

The headroom constraint, from `python3 design/centring.py --stage headroom --candidates 16:1.0 16:0.98`
at commit 87e467a with that stage not yet committed (the deck of "Headroom of the three cascodes" on
the copies of the schematics, 4.5 V, -40 C, output at 3.0 V, code 31, slow PMOS with the high
resistor, card's resistor), holds for both with little change:

| candidate | ss, res high: unit, M3 margin (M3's V_SD) | sf, res high: unit, M3 margin (M3's V_SD) |
|---|---|---|
| the design | 0.183 V, 0.140 V (0.349 V) | 0.180 V, 0.139 V (0.336 V) |
| R1 -2% | 0.185 V, 0.142 V (0.352 V) | 0.182 V, 0.141 V (0.340 V) |

The trimmed-code constraint, from `python3 design/centring.py --stage constraints --candidates 16:0.98`
(drift_card on the same copies at the fifteen pairings of the kit's MOS and resistor corners, 5.0 V):
R1 2% shorter trims at codes 5 to 26, inside 3 to 28, against 6 to 27 for the design in the trim
bench of "Crossing runs" (sf with the high resistor at 4.00 uA untrimmed, code 27, is the pairing
nearest the edge, and a longer R1 would push it out). Its drift over the fifteen pairings is worst at
fs with the high resistor, 5.71%. The core's supply term at ss_cold and fs_cold was not run for it.

Over 20 fixed-seed mismatch samples at sf_hot the drift reads 5.46 to 6.13% on the extracted core and
array (`make drift-mismatch`, the record "drift_card over 20 mismatch samples at sf_hot"), about
+/-0.3% about the nominal 5.82% (record at commit 4a08ff1, after the loop-margin change of the core), so centring within 0.13% changes nothing that a die would show.

## What the runs show

The bow at zero tilt stays near 1.8% whatever the sizes. Every knob moves the output along the
same line, about 0.13% less bow for each 1% of positive tilt, which is the k_V² term of
ln(V_GS1/R1) and not a second-order cancellation. A strongly degenerated upper mirror
(M3 of 80 to 120 units, R3 of 150 to 300 µm) brings the tt bow to 1.0 to 1.3% only with a tilt of
+5 to +7%, and widening M1 to remove that tilt brings the bow back to 1.8%. The upper mirror
reaches V_GS1 only through nUt·ln(I1), which is about 5% of V_GS1, and the T^1.5 curvature of
I1 in strong inversion nearly cancels the gain of its slope. The bow target of 1% at tt was not
reached.

The tilt swing between ss_cold and ff_hot is set by M1's channel length and by little else.

| M1 length | 0.5 µm | 1 µm | 3.2 µm | 5 µm | 8 µm | 16 µm |
|---|---|---|---|---|---|---|
| ss_cold tilt less ff_hot tilt | 14.2% | 8.8% | 6.7% | 6.5% | 6.3% | 6.2% |

The corner shares at run 1's best, from the same search deck on crossed headers at 5.0 V, are
about +1.6% of tilt for res high alone and −1.4% for res low alone (tt transistors), and +1.8%
for ss transistors alone and −1.9% for ff transistors alone (nominal resistor). The two add at
ss_cold and at ff_hot. The upper mirror's degeneration changes the swing little, since with R3
replaced by 5 µm units it was the same 6.9%. With a swing near 6.5% and a bow near 1.4 to 2.2% at the corners, the
drift settles at 3.6 to 4.0% at ss_cold and ff_hot, so the 4% row is met with little margin.

Short R4 units matter too: at R4 = 5 µm the tilt grows by 1.5% at tt and the bow by 0.1 to 0.2%,
and run 4 found nothing below 4.05%.

With M4 and the units at a shared V_SD, the cascoded core swings 6.54% between ss_cold and
ff_hot (run 9: +3.89% and −2.65%), the same 6.5% as the uncascoded searches, and the bows stay at
1.62% and 2.46%. Centred, both corners carry 4.09% in the deck and 4.10% in `drift_card`, just
above the 4% row. The only change tried that narrowed the swing, a longer M1 (runs 10 to 12),
gave 0.1 to 0.2% back, less than the one point the row would need for margin, and each such
core failed to start.
