# Drift search of the core

The core's output is I2 = V_GS1/R1, copied to the output units through M4. On the restored
resistor, 1/R1 rises by about 2.5e-3/K, so V_GS1 at M1's current must fall at the same relative
rate. `design/search_drift.py` searches M1 (unit width, count, length), R3, the M3 and M4 unit
counts and the R4 unit length for the lowest drift at the worst of the three corners. For each
candidate it solves R1 so that one output unit carries its share of 5 µA at code 16 (tt, 27 °C),
then runs the core, the start-up circuit and one output unit from −40 to 125 °C at 5.0 V on the
restored-resistor header of tt, ss_cold and ff_hot. The trim only multiplies the unit current,
so one unit gives the drift of every code. Candidates outside I1 and I2 of 2 to 10 µA, a core
above 20 µA at tt, or less than 300 mV of saturation margin on M3 or M2 at a corner's own supply
and temperature are rejected.

For every corner it reports the drift, the tilt (the change of a straight-line fit across the
range) and the bow (the quadratic term, positive when concave), so that the budget
L²/(16B) + L/2 + B can be read from each run. All figures below come from the schematic
(no layout is extracted).

## Commands

    make netlists
    python3 design/search_drift.py --count 300 --random 150 --seed 1 --folder FOLDER
    python3 design/search_drift.py --check SIZES.json --folder FOLDER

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
