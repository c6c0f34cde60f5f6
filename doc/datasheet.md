# indwidref: 5 µA bias-current reference for SKY130

indwidref sources a trimmed 5 µA bias current from a 5 V supply. It is a hard macro for mixed-signal
chips on SKY130 and needs no bipolar device, bandgap or external part. Every transistor of the
analog part is a g5v0d10v5 device and every resistor is res_xhigh_po. The controller is made of
sky130_fd_sc_hd standard cells.

## Description

The current is set by a self-biased core of two cross-connected mirrors, a modified Wilson (M1, M2, R1)
under a Widlar (M3, M4, R3). M1 runs in moderate inversion, where its V_GS falls with temperature at
about the rate at which R1 falls, so the core current V_GS1/R1 is flat to first order. What remains is
a bow of about 2% over the temperature range and a tilt that depends on the process corner.

The output is an array of identical units, each a copy of M4 with its own short R4 resistor, so every
unit carries the same current at the same density. Twenty-eight units always conduct, and the five trim
bits add legs of 1, 2, 4, 8 and 16 units, so code 16 gives the nominal output and each code step is
about 3.55% of the code-0 current. One cascode on the summed drain, biased a fixed drop below vdd by its
own bias circuit, keeps both vdd and the output node's voltage away from the units. M4 has a cascode of
the same density from the same bias, and the units' gates come from its drain, so M4 and every unit
run at the same V_SD at every corner and temperature.

A transmission-gate pair steers the summed current either to iout or, in test mode, to the tester pad.
The trim bits and test_mode come from a test-access controller in the 1.8 V domain through six level
shifters, and the enable pin has a seventh. While vccd is off a detector presets the shifters, so the macro powers up in normal mode at
code 16 whatever state the logic is in. The presets return as vccd falls through 0.50 to 0.69 V and
let go as it rises through 1.03 to 1.32 V (top bench at the five corners, vccd falling in 5 µs and
rising in 2 µs, in the CI run at commit d9fe2ef, every block extracted). Between that threshold and the logic's own range the shifters hold the last
state that the logic set. A start-up circuit feeds a limited current into the core's lower mirror at power-up and lets go
once a copy of the output path, eight output units under their own cascode, conducts 3 to 6% of its
final current. The core's own feedback takes the kick's current, so the output does not jump, and a
re-arm of the kick takes longer than a code step's dip.

The core's and the start-up's schematics, as xschem draws them (`make plots`, doc/plot_schematics.py;
each picture names its schematic's commit):

![Schematic of the core](schematic_core.png)

![Schematic of the start-up](schematic_startup.png)

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vdd, vss | supply | 5 V | analog supply and ground |
| vccd | supply | 1.8 V | logic and level-shifter supply |
| iout | output | 5 V | trimmed output current, sourcing |
| pad | output | 5 V | the same current in test mode, to a tester pad |
| enable | input | 1.8 V | high to run, low to power the macro down |
| trim[4:0] | input | 1.8 V | trim code from fuses or registers |
| test_clock | input | 1.8 V | serial test clock, at most 20 MHz |
| test_data | input | 1.8 V | serial test data, sampled on the rising edge of test_clock |
| reset_n | input | 1.8 V | controller reset, asserted asynchronously, released through two flip-flops |

test_mode and trim_code[4:0] are internal nets between the controller and the analog part.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 4.5 | 5.0 | 5.5 | V |
| vccd | 1.62 | 1.8 | 1.98 | V |
| junction temperature | -40 | 27 | 125 | C |
| output node voltage (iout or pad) | 0.5 | 1.2 | 3.0 | V |
| test_clock frequency | | | 20 | MHz |

## Electrical characteristics

The table below is copied from the sign-off's own tables by `make datasheet`, after the CI run
at commit d9fe2ef. Each row is judged at every corner it names, and the "at" column gives the worst
one. The corners are tt (5.0 V, 27 C), ss_cold (ss, 4.5 V, -40 C, resistors and capacitors high,
vccd 1.62 V), ff_hot (ff, 5.5 V, 125 C, low, vccd 1.98 V), sf_hot (sf, 5.5 V, 125 C, low, vccd
1.62 V) and fs_cold (fs, 4.5 V, -40 C, high, vccd 1.98 V). The runs of the whole macro simulate every
analog block from its extracted layout; only the wires between the blocks are estimates (20 to
50 fF each), since the macro is not yet drawn as a whole. Each block's own configuration simulates
that block extracted, with its neighbours as schematics. The logic and flow rows run once, apart from the analog corners, and carry the name tt.

ngspice drops the body temperature coefficient of res_xhigh_po, so the rows on the kit's resistor
model read what a flat resistor would give: the rows of the benches top, drift, supply, load, trim,
startup, preset and shifter, among them drift, start-up and the supply and load regulation, and the
rows of every block's own configuration. The benches drift_card, startup_card, power_down, model, loop
and line_step run with the coefficient restored: the rows marked "resistor body TC as on the kit's
model card", and with them the start-up's kick gate and the power-down, wake-up, model, loop and vdd
step rows. These are the ones that describe silicon. The drift on the restored resistor misses 4% at four of the five corners (4.07 to
5.82%, see "Temperature drift over the process corners"), and that row is open.

<!-- characteristics: generated by doc/datasheet_table.py, not to be edited -->

Copied by `make datasheet` at commit d9fe2ef from the tables of the last `signoff run` on each configuration. The range runs over the corners, conditions and samples of the row.

### Whole macro (signoff/indwidref.toml)

| parameter | limit | worst | unit | at | range | status |
|---|---|---|---|---|---|---|
| output current at mid-code 16, 5.0 V, 27 C, output node at 1.2 V | at least 4.75, at most 5.25 | 5.0333 | uA | tt | 5.0333 | met |
| untrimmed output at mid-code lies inside the range that codes 0 to 31 can trim to 5 uA | at least 3.8, at most 7.8 | 4.0413 | uA | sf_hot | 4.0413 to 5.359 | met |
| pad current in test mode, pad held at the normal output's voltage, against the normal output | at least -1, at most 1 | 7.4234e-05 | % | sf_hot | 0 to 7.4234e-05 | met |
| total 5 V supply current, taken from a settled transient | at most 50 | 19.11 | uA | tt | 19.11 | met |
| (max - min) / mean of the output from -40 to 125 C at 5.0 V, at the code trimmed at 27 C | at most 4 | 47.539 | % | sf_hot vdd=5.0 | 42.549 to 47.539 | missed |
| the same from 0 to 100 C | at most 1.5 | 29.51 | % | sf_hot vdd=5.0 | 26.38 to 29.51 | missed (stretch) |
| (max - min) / mean from -40 to 125 C at 5.0 V at the code trimmed at 27 C, resistor body TC as on the kit's model card | at most 4 | 5.8163 | % | sf_hot vdd=5.0 | 2.1976 to 5.8163 | missed |
| the same from 0 to 100 C | at most 1.5 | 3.371 | % | sf_hot vdd=5.0 | 0.79368 to 3.371 | missed (stretch) |
| output change from 4.5 to 5.5 V over the mean output | at most 5000 | 212.93 | ppm/V | ss_cold | 168.28 to 212.93 | met |
| supply_regulation_stretch | at most 2500 | 212.93 | ppm/V | ss_cold | 168.28 to 212.93 | met (stretch) |
| output change with the output node from 0.5 to 3.0 V over the mean output | at most 5000 | 296.14 | ppm/V | sf_hot | 84.198 to 296.14 | met |
| output at the nearest code against 5 uA, 27 C, 5.0 V | at least -2.5, at most 2.5 | 0.82802 | % | fs_cold temp=27 vdd=5.0 | -0.75358 to 0.82802 | met |
| the same over a fixed-seed mismatch run | at least -2.5, at most 2.5 | -1.0817 | % | tt temp=27 vdd=5.0 sample 17 | -1.0817 to 0.91061 | met |
| output at mid-code before trim, reported over a fixed-seed mismatch run | no limit | 4.8867 | uA | tt temp=27 vdd=5.0 sample 1 | 4.814 to 5.2289 | measured (stretch) |
| output at mid-code before trim, reported at every process corner | no limit | 5.0333 | uA | tt temp=27 vdd=5.0 | 4.4579 to 5.8247 | measured (stretch) |
| output at code 31 over output at code 0 | at least 2 | 2.1013 |  | ss_cold temp=27 vdd=5.0 | 2.1013 to 2.1016 | met |
| mean step from code 0 to 31 as a share of the code-0 output | at least 3, at most 4 | 3.5536 | % | ff_hot temp=27 vdd=5.0 | 3.5527 to 3.5536 | met |
| supply ramped from 0 to 4.5 V in 10 us; time until the output stays within 1% of its final value | at most 20 | 60 | us | tt temp=125 vdd=4.5 | 10.223 to 60 | missed |
| largest error of the model's output current at each simulated temperature | at most 1 | 0.2237 | % | sf_hot | 0.1809 to 0.2237 | met |
| self-checking bench around the model: failed checks | at most 0 | 0 |  | tt | 0 | met |
| outputs that are unknown after reset | at most 0 | 0 |  | tt | 0 | met |
| worst setup slack at the slow and fast corners | at least 0 | 22.929 | ns | tt | 22.929 | met |
| worst hold slack at the slow and fast corners | at least 0 | 0.117 | ns | tt | 0.117 | met |
| violations left by the detailed router | at most 0 | 0 |  | tt | 0 | met |
| largest error of the model with its committed parameter file, at the same points as model_agreement | at most 1 | 0.2237 | % | sf_hot | 0.1809 to 0.2237 | met |
| steps of the code sweep at 27 C outside half to one and a half times the mean step, after every doubtful code was settled again by a power-up transient | at most 0 | 0 |  | tt temp=27 vdd=5.0 | 0 | met |
| largest difference of output or pad current between the model and the transistors with enable low, at -40, 27 and 125 C | at most 1 | 0.2381 | nA | fs_cold | 0.228 to 0.2381 | met |
| supply ramped from 0 to 4.5 V in 10 us, resistor body TC as on the kit's model card; time until the output stays within 1% of its final value | at most 20 | 12.675 | us | fs_cold temp=-40 vdd=4.5 | 10.408 to 12.675 | met |
| supply ramped from 0 to 4.5 V in 10 us, resistor body TC as on the kit's model card; highest output over its final value | at most 1.5 | 1.3544 |  | fs_cold temp=-40 vdd=4.5 | 1.0504 to 1.3544 | met |
| supply ramped from 0 to 4.5 V in 10 us, resistor body TC as on the kit's model card; time until the output stays within 1% of its final value | at most 13 | 12.675 | us | fs_cold temp=-40 vdd=4.5 | 10.408 to 12.675 | met |
| the start-up's kick gate 50 us after the end of the supply's ramp | at most 0.1 | 0.0042212 | V | sf_hot temp=125 vdd=4.5 | 0.0010607 to 0.0042212 | met |
| output with vccd at 0 after the vdd ramp against the output at code 16 once the logic is up | at least -1, at most 1 | 0 | % | tt | 0 | met |
| pad current with vccd at 0 after the vdd ramp, pad held at 1.2 V | at most 1 | 0.0084522 | nA | ff_hot | 0.0020994 to 0.0084522 | met |
| vccd raised with code 13 on the pins, then codes 16, 15, 16, 0, 31, 16: worst settled current against its share of the code-16 output | at most 5 | 0.15128 | % | ss_cold | 0.13202 to 0.15128 | met |
| output with vccd at 0 after the vdd ramp against the output at code 16 once vccd is up, over a fixed-seed mismatch run | at least -1, at most 1 | 2.0307e-05 | % | tt sample 6 | 0 to 2.0307e-05 | met |
| pad current with vccd at 0 after the vdd ramp, pad held at 1.2 V, over a fixed-seed mismatch run | at most 1 | 0.0026017 | nA | tt sample 11 | 0.0026012 to 0.0026017 | met |
| drift from -40 to 125 C at 5.0 V at the code trimmed at 27 C, resistor body TC as on the kit's model card, over a short fixed-seed mismatch run | at most 4 | 2.3998 | % | tt vdd=5.0 sample 13 | 2.1142 to 2.3998 | met |
| input at half vccd to output at half vdd, rising; within one period of the 20 MHz test clock | at most 50 | 2.108 | ns | sf_hot | 1.694 to 2.108 | met |
| the same, falling | at most 50 | 2.149 | ns | ss_cold | 0.983 to 2.149 | met |
| settled outputs with the input high: out below vdd and out_b above vss, the worse of the two | at most 50 | 0.325 | mV | sf_hot | 3.2759e-06 to 0.325 | met |
| the same with the input low | at most 50 | 0.326 | mV | sf_hot | 3.3073e-06 to 0.326 | met |
| output while vccd is off and after it returns with code 16 on the pins, against the code-16 output; the worse of the two | at most 1 | 9.3344e-05 | % | ff_hot | 0 to 9.3344e-05 | met |
| pad current at the same two times, pad held at 1.2 V; the worse of the two | at most 1 | 0.0084519 | nA | ff_hot | 0.0020999 to 0.0084519 | met |
| current after enable returns high, in test mode at code 21 and in normal mode at code 16 after vccd fell and returned, against the same current before; the worse of the two | at most 1 | 0.003512 | % | sf_hot | 0.00025146 to 0.003512 | met |
| output and pad current with enable low in test mode, both nodes at 1.2 V; the worse of the two | at most 1 | 0.67821 | nA | sf_hot | 0.36587 to 0.67821 | met |
| 5 V supply current with enable low while vccd falls, stays off for 20 us and returns, worst 5 us average | at most 1 | 0.87071 | uA | ff_hot | 0.45178 to 0.87071 | met |
| output current over the same windows, output at 1.2 V | at most 1 | 0.678 | nA | sf_hot | 0.3658 to 0.678 | met |
| 5 V supply current with enable low, from the settled transient after the vdd ramp, with vccd off and after it returns; the worst of the three | at most 1000 | 273.05 | nA | sf_hot temp=125 | 12.477 to 273.05 | met |
| the same at 27 C | at most 100 | 84.743 | nA | tt | 84.743 | met (stretch) |
| output current into the load with enable low, at the same three times; the worst of the three | at most 1 | 0.51237 | nA | sf_hot temp=125 | 0.27709 to 0.51237 | met |
| pad current with enable low, pad held at 1.2 V, at the same three times; the worst of the three | at most 1 | 0.009988 | nA | ss_cold temp=125 | 0.0022734 to 0.009988 | met |
| voltage across the start-up's pull-up resistor with enable low, 10 mV for about 1 nA in its 8 Mohm, at the same three times; the worst of the three | at most 10 | 0.09994 | mV | sf_hot temp=-40 | 0.051076 to 0.09994 | met |
| time from enable rising until the output stays within 1% of its final value, resistor body TC as on the kit's model card | at most 20 | 9.5657 | us | fs_cold temp=-40 vdd=4.5 | 4.9267 to 9.5657 | met |
| highest output after enable rises over its final value | at most 1.5 | 1.2034 |  | fs_cold temp=-40 vdd=4.5 | 1.0104 to 1.2034 | met |
| phase margin of the loop gain at a probe in the wire into M2's gate (the M1-M2 loop, with the self-bias loop and the start-up's follower on node a), code 16, output at 1.2 V, resistor body TC as on the kit's model card | at least 45 | 53.52 | deg | ff_hot temp=-40 | 53.52 to 64.32 | met |
| the same at a probe in the wire into M4's gates (the M4-cascode loop through pbias) | at least 45 | 56.62 | deg | sf_hot temp=125 | 56.62 to 58.67 | met |
| DC return ratio of the positive self-bias loop: for a voltage at M2's gate with node a held, the current MCASCODE3 returns into node a over the current M1 takes from it | at least 0, at most 1 | 0.04173 |  | fs_cold temp=-40 | 0.04173 to 0.1328 | met |
| vdd stepped 4.5 to 5.5 V and back with 1 us edges once pcas has settled, whatever the corner's vdd: largest distance of the output from its settled value after either edge, resistor body TC as on the kit's model card | at most 10 | 4.516 | % | ss_cold | 3.974 to 4.516 | met |
| the same steps: time after each edge until the output stays within 1% of its settled value, the worse of the two | at most 5 | 1.303 | us | sf_hot | 1.198 to 1.303 | met |

### Drawn core alone (signoff/core.toml)

| parameter | limit | worst | unit | at | range | status |
|---|---|---|---|---|---|---|
| core with its start-up circuit, supply ramped from 0 to 4.5 V in 10 us; time until the core's current stays within 1% of its final value, which must lie inside the core's own range | at most 20 | 11.832 | us | ss_cold temp=125 vdd=4.5 | 10.004 to 11.832 | met |
| the core's own current (M3 and M4 branches) from 4.5 to 5.5 V over its mean, at code 16 with the output at 1.2 V | at most 1200 | 267.7 | ppm/V | sf_hot | 128.7 to 267.7 | met (stretch) |
| output current at mid-code 16, 5.0 V, 27 C, output node at 1.2 V, the array and its bias as schematics: the band of the macro's output_typical row | at least 4.75, at most 5.25 | 5.0322 | uA | tt temp=27 | 5.0322 | met |

### Drawn output array alone (signoff/output_array.toml)

| parameter | limit | worst | unit | at | range | status |
|---|---|---|---|---|---|---|
| output array biased from a bench branch at the unit's current, output node at 1.2 V: current at code 31 over current at code 0 | at least 2 | 2.1015 |  | sf_hot temp=27 vdd=5.0 | 2.1015 | met |

### Drawn cascode bias alone (signoff/cascode_bias.toml)

| parameter | limit | worst | unit | at | range | status |
|---|---|---|---|---|---|---|
| pbias from a unit diode at the macro's unit current (5 uA over 44 units), a copy of the array's cascode carrying code 31's current with its drain at 3.0 V, the top of the output range: the smaller of a unit's and the cascode's V_SD above its V_DSsat; 0.1 V, about four thermal voltages, keeps both saturated, where the output's load regulation holds | at least 0.1 | 0.19122 | V | ss_cold | 0.19122 to 0.27258 | met |

### Drawn start-up alone (signoff/startup.toml)

| parameter | limit | worst | unit | at | range | status |
|---|---|---|---|---|---|---|
| supply ramped from 0 in 10 us, pbias from a unit diode at the macro's unit current (5 uA over 44 units), pcas from the cascode bias: the kick gate 45 to 50 us after the end of the ramp; 0.1 V, far under Mkick's threshold, leaves node a to the core, as the macro's own row on the kick gate asks | at most 0.1 | 0.0043238 | V | sf_hot | 0.0011871 to 0.0043238 | met |

### Drawn steering alone (signoff/steering.toml)

| parameter | limit | worst | unit | at | range | status |
|---|---|---|---|---|---|---|
| drain to the selected output at the output current of 5 uA, output node held at vout (0.5 and 3.0 V, the ends of the output range), the worse of the iout and pad paths; 10 kohm keeps the drop to 50 mV, under a tenth of the 0.70 V by which the array's cascode stays above its saturation voltage at ss_cold with the output at 3.0 V (Cascode bias schematic, headroom note) | at most 10 | 8.5501 | kohm | ss_cold vout=3.0 | 1.4013 to 8.5501 | met |

### Drawn level shifter alone (signoff/level_shifter.toml)

| parameter | limit | worst | unit | at | range | status |
|---|---|---|---|---|---|---|
| input at half vccd to output at half vdd, rising, driven through 2 kohm from a logic gate and loaded by one NAND input of the leg switch drive; the macro's shifter_rise_delay limit, within one period of the 20 MHz test clock | at most 50 | 2.103 | ns | sf_hot | 1.679 to 2.103 | met |

### Drawn vccd detector alone (signoff/vccd_detect.toml)

| parameter | limit | worst | unit | at | range | status |
|---|---|---|---|---|---|---|
| vccd at which preset falls to half vdd as vccd rises from 0 to 1.98 V in 100 us, vdd at the corner's value, preset loading the six shifters it presets; at most 1.62 V, the least logic supply of the Specification, so that the logic drives the shifters over its whole range | at most 1.62 | 1.214 | V | fs_cold | 0.91477 to 1.214 | met |

### Drawn power-on latch alone (signoff/power_on.toml)

| parameter | limit | worst | unit | at | range | status |
|---|---|---|---|---|---|---|
| lowest preset over vdd from the half of a 10 us vdd ramp until vccd rises 30 us after its end, preset loading the enable shifter; at least 0.9, a 5 V logic high with the usual tenth of margin, so that the shifter is preset to enable at power-up | at least 0.9 | 0.99976 |  | ss_cold | 0.99976 to 0.99991 | met |

<!-- end of characteristics -->

## Temperature drift over the process corners

The output's slope over temperature depends on two kit corners that the trim at 27 C cannot see.
I2 = V_GS1/R1 with V_GS1 near 0.47 V, which the first-order condition fixes, so a step of M1's
threshold moves the relative slope by its share of V_GS1 times the resistor's coefficient: about
0.08% of tilt over -40 to 125 C per mV of V_TN. The kit ties the resistor's tc1 to its sheet
resistance, which adds about +1.6% of tilt at the high sheet and -1.4% at the low one. A PMOS shift
common to every PMOS cancels, since pbias and pcas follow it. Every corner also keeps a bow of 1.4 to
2.7%. The table gives the drift at the trimmed code at 5.0 V for every pairing of the kit's MOS and
resistor corners (`make crossings` at commit 37d14bf, drift_card and trim benches, extracted core and
array, resistor body coefficient as on the kit's model card). The locked corners are tt, ss with the
high resistor (ss_cold), ff with the low (ff_hot), sf with the low (sf_hot) and fs with the high
(fs_cold).

| MOS, resistor | untrimmed at 27 C | trimmed code | drift | tilt | bow |
|---|---|---|---|---|---|
| tt, nom | 5.033 µA | 16 | 2.20% | +0.51% | 2.05% |
| tt, high | 4.315 µA | 23 | 3.01% | +2.15% | 1.83% |
| tt, low | 6.018 µA | 9 | 2.88% | -0.90% | 2.22% |
| ss, nom | 5.198 µA | 14 | 3.05% | +2.19% | 1.85% |
| ss, high | 4.458 µA | 21 | 4.11% | +3.90% | 1.60% |
| ss, low | 6.212 µA | 7 | 2.29% | +0.69% | 2.03% |
| ff, nom | 4.869 µA | 17 | 3.17% | -1.31% | 2.28% |
| ff, high | 4.171 µA | 25 | 2.20% | +0.24% | 2.09% |
| ff, low | 5.825 µA | 10 | 4.07% | -2.62% | 2.43% |
| sf, nom | 4.677 µA | 19 | 4.89% | -3.61% | 2.59% |
| sf, high | 4.005 µA | 27 | 3.83% | -2.18% | 2.43% |
| sf, low | 5.599 µA | 11 | 5.82% | -4.80% | 2.71% |
| fs, nom | 5.388 µA | 13 | 4.18% | +3.97% | 1.62% |
| fs, high | 4.623 µA | 20 | 5.58% | +5.76% | 1.36% |
| fs, low | 6.435 µA | 6 | 3.17% | +2.39% | 1.82% |

The specification's 4% holds at nine of the fifteen pairings. Over 20 mismatch samples at sf_hot the
drift reads 5.46 to 6.13% (`make drift-mismatch`, record "drift_card over 20 mismatch samples at
sf_hot").
A user who needs 4% at every corner needs a second trim of the slope, which this macro does not have.

## Typical curves

Every curve below comes from `make plots` at commit fc850a7, on the extracted core and output array
with the other blocks from their schematics; the core's and the array's circuits are those of the
characteristics table.

![Output against temperature at the five corners](drift_corners.png)

The output at the code trimmed at 27 C, on the restored resistor, from the drift_card bench at
5.0 V. Each corner keeps a bow of 1.4 to 2.7% and adds its own tilt: ss_cold and fs_cold rise with
temperature, ff_hot and sf_hot fall (see "Temperature drift over the process corners").

![Output against vdd](output_supply.png)

The output at code 16 with vdd stepped from 4.5 to 5.5 V at each corner's temperature (supply bench).

![Output against the output node's voltage](output_load.png)

The output at code 16 with the output node stepped from 0.5 to 3.0 V (load bench).

![Output at each trim code](output_codes.png)

The output at each of the 32 codes at 27 C and 5.0 V (trim bench).

## Code changes

![Code steps through the controller](code_steps.png)

The plot shows the top bench at tt. The pins change from code 13 to 16, the key enters test mode
and moves the current to the pad, and the tester loads codes 15, 16, 0, 31 and 16.

After each code step the output settles to within 1% in 1.11 to 1.81 µs over the five corners,
longest at sf_hot. Each switching event also makes a spike of about 10 ns through the units'
gate-drain capacitance, whose worst excursion reads 606 to 752% of the settled output (199 to 254%
with the former channel layout of the array, whose wiring loaded its nodes more; cut off in the
plot), and pbias rises while a
leg's gates join it. The settled current after every step lies within 0.15% of its share of the
code-16 output (row code_steps). These figures come from the top bench in the CI run at commit
d9fe2ef, every block extracted; the plot is of commit fc850a7. No row judges the spike or the settling
time, so the code should change only while the load can tolerate its bias settling for about 2 µs.
By design a code step does not turn the start-up's kick on again: the sense falls for about 0.5 µs,
and a re-arm takes about 2.5 µs, the time constant of the pull-up and the filter capacitor (estimated, not simulated). No bench yet reads the kick gate during the code steps.

## Start-up

The core starts on its own when vdd rises. The start-up circuit's pull-up turns its kick on; the kick
lifts the core's node a through a long follower and holds pcas about 1 V under its level, so that
every cascode conducts. Eight output units under their own cascode sense the core's current and let
the kick go at 3 to 6% of their final current; pcas then rises to its level within about 2 µs. On a
10 µs ramp to 4.5 V the output stays within 1% of its final value from 10.41 to 12.68 µs after the ramp
begins, and its highest value is at most 1.35 times the final one (rows startup_settle,
startup_card_tc and startup_peak in the CI run at commit d9fe2ef, every corner at -40 and 125 C,
every block extracted, resistor body coefficient as on the kit's model card). These figures are for a
power-up from a discharged supply, with every node at 0 V. After a short supply drop the internal
nodes keep their charge and a restart is slower: it fails the 20 µs at fs_cold and -40 C. The kick gate then
reads 1 to 4 mV (row startup_kick_released). Early in the ramp, at 1.7 to 2.7 µs, the output
carries a pulse of a few nanoseconds, at most 3.71 µA (fs_cold, -40 C): the array's drain floats
until the steering decides and reaches the load when the vccd detector's presets set the shifters.

![Start-up at -40 C](startup.png)

The output, pcas (solid) and the kick gate (dotted) on the 10 µs ramp to 4.5 V at -40 C at the five
corners, from `make plots` at commit fc850a7 (startup_card bench). The spikes near 2.5 µs come from
the charge on the array's drain, which reaches the load when the shifters are preset and the steering
closes the iout switch.

On a 1 µs ramp to 4.5 V the output settles to 1% in 10.3 to 17.7 µs, latest at ss_cold and -40 C, and
its highest value reads 1.10 to 3.26 times the final one (`signoff sim signoff/indwidref.toml
startup_card --corner C --samples 0 --at vdd=4.5 --at temp=-40,125 --at ramp=1u` at each corner at
commit c37642d, extracted core and array, resistor body coefficient as on the kit's model card). Every
peak above 1.2 times the final value is that spike of the drain's charge, 0.22 to 0.30 µs after the
ramp begins; after the first 1.5 µs the output peaks at 1.02 to 1.19 times its final value.

## Power-down

With enable low the macro is off. pbias is held at vdd, nodes a, b and pcas at vss, the cascode
bias's stack and the start-up's pull-up are cut, and the kick is held off, so the outputs carry only
leakage. Enable low overrides test mode, and the controller keeps its state and its code meanwhile.
Enable's level shifter is preset to on while vdd ramps up with vccd still off, and afterwards it
keeps its state when vccd falls and returns, so a macro that was disabled before the logic supply
went off stays off.

| parameter | tt | ss_cold | ff_hot | sf_hot | fs_cold | unit |
|---|---|---|---|---|---|---|
| 5 V supply current with enable low, -40 / 125 C | 70 / 120 | 21 / 60 | 172 / 235 | 173 / 273 | 12 / 52 | nA |
| iout with enable low, into a diode-connected NMOS load, worst of -40 and 125 C | 0.47 | 0.46 | 0.50 | 0.51 | 0.46 | nA |
| pad with enable low, pad at 1.2 V, worst of -40 and 125 C | 0.009 | 0.010 | 0.009 | 0.009 | 0.010 | nA |
| wake-up to within 1% of final at 4.5 V, worst of -40 and 125 C | 6.5 | 8.3 | 5.3 | 5.3 | 9.6 | µs |
| wake-up peak over final at 4.5 V, worst of -40 and 125 C | 1.12 | 1.18 | 1.03 | 1.02 | 1.20 | |
| 5 V supply current while vccd falls and returns with enable low, worst 5 µs average | 0.59 | 0.45 | 0.87 | 0.85 | 0.48 | µA |

The figures come from the power_down and top benches in the CI run at commit d9fe2ef, every block
extracted. At ff_hot the last row rose from 0.69 µA with the small blocks as schematics to
0.80 µA with them drawn, and to 0.87 µA with the vccd detector's MIM capacitor, charged at each
edge of vccd. Most of the supply current with enable
low is the vccd detector's own, which flows while vccd is up. When enable falls, the charge on the
output cascode's source node drains into the load as a tail that falls as 1/t, about 1 nA after
20 µs, so a load that needs less than 1 nA should allow about 30 µs.

![Wake-up after enable rises](wake_up.png)

The output at code 16 after enable rises at 4.5 V and -40 C at the five corners, from the
power_down bench in `make plots` at commit fc850a7, on the resistor with its body coefficient as on
the kit's model card. The core starts 3 to 6 µs after the edge, when the kick has lifted node a, and
the output settles within about 2 µs after that, with an overshoot of a few percent. The spike at the
edge itself lasts a few nanoseconds.

## Test access

The controller samples test_data on the rising edge of test_clock. After reset_n rises, the tester
must leave two idle clocks before it sends anything, because reset is released through two flip-flops.
A key sent from the first clock after reset loses its first bits and is not recognised.

In normal mode the last 16 bits are compared with the key 16'hA5C3, first bit the MSB. A match enters
test mode, which steers the output to the pad and keeps the pin code. In test mode every following 8
bits form a frame {op[2:0], value[4:0]}, MSB first.

| op | action |
|---|---|
| 101 | load value into the shadow register and set override |
| 110 | clear override |
| 111 | clear override and leave test mode |
| other | none |

The trim code is the shadow register while override is set, and the trim pins otherwise. The key
window is cleared on entry and on exit, so no tail of a frame can enter test mode again.

## Production trim

At 27 C and 5.0 V, hold the pad at the application's output voltage (1.2 V nominal) and follow these
steps.

1. Assert and release reset_n, then leave two idle clocks.
2. Send the key 16'hA5C3 to enter test mode.
3. For each code from 0 to 31, send the frame 101 and the code, and measure the pad current.
4. Keep the code whose pad current lies nearest 5 µA.
5. Send the frame 111 00000 to leave test mode, and program the kept code into the trim pins.

One step is 3.55% of the code-0 current, so the trimmed error is at most about 1.8% plus the tester's
own error.

The procedure was run on the real-number model by `make trim-record` at commit 4c4df54 (record in
doc/trim_record.md), over 1000 dies at each of the five corners, with the parameter set that the model
bench fitted at that corner. Each die drew its code-16 current with a sigma of 2.21% and its step with
a sigma of 0.42%, the spread of the trim bench's 100 mismatch samples on the extracted core and array
at tt.

| corner | kept codes | untrimmed output | trimmed error, least to greatest | sigma | beyond ±2.5% |
|---|---|---|---|---|---|
| tt | 13 to 19 | 4.69 to 5.42 µA | -1.18 to +1.16% | 0.68% | none of 1000 |
| ss_cold, resistors high | 18 to 25 | 4.16 to 4.80 µA | -1.06 to +1.03% | 0.58% | none of 1000 |
| ff_hot, resistors low | 7 to 13 | 5.43 to 6.27 µA | -1.38 to +1.37% | 0.76% | none of 1000 |
| sf_hot, resistors low | 8 to 14 | 5.22 to 6.03 µA | -1.35 to +1.32% | 0.72% | none of 1000 |
| fs_cold, resistors high | 16 to 23 | 4.31 to 4.98 µA | -1.07 to +1.08% | 0.67% | none of 1000 |

The transistor runs agree with it: the trim bench over 100 mismatch samples at tt (`make
trim-mismatch` at commit d45ee0c) kept trimmed errors of -1.14 to +1.07%, at tt, ss_cold and ff_hot
+0.65%, -0.77% and +0.64% (see the table above), and at sf_hot and fs_cold -0.73% at code 11 and
+0.81% at code 20 (`signoff sim signoff/indwidref.toml trim --corner CORNER --samples 0` at commit
8fefd44, extracted core and array).

## Real-number model

`model/indwidref_model.sv` is a real-number SystemVerilog model of the macro for system simulation.
Its output current is

    i = I27 · share(code) · (1 + TC1·(T − 27) + TC2·(T − 27)²) · (1 + S·(vdd − 5.0)) · (1 + L·(v − 1.2))

where share(code) is (28 + the code's units) / (28 + the units of bit 4) and v is the voltage of the
node the current flows into. In test mode the same current flows into the pad at the pad's voltage and
the output carries none. With enable low neither pin carries current, whatever the code and mode.
Unknown logic inputs give NaN, and an unknown enable gives NaN on both pins.

| port | direction | type | function |
|---|---|---|---|
| temperature | input | real | junction temperature, C |
| vdd | input | real | supply, V |
| v_out, v_pad | input | real | voltage of the output node and of the pad, V |
| trim_code[4:0] | input | logic | trim code after the controller |
| test_mode | input | logic | steers the current to the pad |
| enable | input | logic | low gives zero current on both pins |
| i_out, i_pad | output | real | output and pad current, µA |

The parameter CORNER selects one of five parameter sets by the name of a sign-off corner: "tt",
"ss_cold" (ss, resistors and capacitors high), "ff_hot" (ff, low), "sf_hot" (sf, low) and "fs_cold"
(fs, high). Any other name stops the simulation at time zero. SEED, CURRENT_SIGMA_PCT and
STEP_SIGMA_PCT draw one die's mismatch. The parameters in `model/indwidref_params.svh` are generated
by `make model-params`, which fits them from the model bench at each corner on the extracted core and
array with the resistor body coefficient restored.

| parameter | tt | ss_cold | ff_hot | sf_hot | fs_cold | unit |
|---|---|---|---|---|---|---|
| I27, current at 27 C, 5.0 V, code 16 | 5.064 | 4.486 | 5.859 | 5.632 | 4.652 | µA |
| TC1 | 118.2 | 304.6 | -54.7 | -174.4 | 407.4 | ppm/C |
| TC2 | -3.04 | -2.38 | -3.59 | -4.00 | -2.02 | ppm/C² |
| S, supply term | 167 | 187 | 143 | 149 | 183 | ppm/V |
| L, load term | -123 | -138 | -104 | -105 | -138 | ppm/V |
| units of bits 0 to 4 | 0.997 to 15.94 | 0.997 to 15.94 | 0.997 to 15.94 | 0.997 to 15.94 | 0.997 to 15.94 | units |

The figures above are rounded from the committed parameter file, fitted by `make model-params` at
commit c37642d. In the model bench of the CI run at commit d9fe2ef the model agrees with the
transistors within 0.18 to 0.22% at each corner (rows model_agreement and model_committed), over 160
points from -40 to 125 C, 4.5 to 5.5 V and 0.5 to 3.0 V at codes 0, 16 and 31, on the output and on
the pad. Fourteen of those points also fed the fit. The pad's error is below 1e-9 at every corner,
because the pad and the output node sit at the same voltage in the fit. With enable low the model
gives no current, where the transistors give at most 0.23 to 0.24 nA (row model_disabled). The fit holds only inside the operating
conditions above.

## Layout

| core | output array |
|---|---|
| ![core](layout_core.png) | ![output array](layout_output_array.png) |
| cascode bias | start-up |
| ![cascode bias](layout_cascode_bias.png) | ![start-up](layout_startup.png) |
| steering | level shifter |
| ![steering](layout_steering.png) | ![level shifter](layout_level_shifter.png) |
| vccd detector | power-on latch |
| ![vccd detector](layout_vccd_detect.png) | ![power-on latch](layout_power_on.png) |

Every analog block is drawn by a Magic script (`make layout`) and passes DRC and LVS on its own.
The core's M3 and M4 units share one common-centroid row under their R3 units, and R1 and the R3
units lie over p-substrate with dummies at both ends. The output array is a row of abutted unit
tiles, each a unit PMOS under its own R4 unit over the shared n-well, with every leg spread about
the centre, a dummy tile at each end, and vdd, pbias, the leg gates and the summed drain on straps
across the tiles. The cascode bias keeps its mirror units in a matched row with a dummy at each
end. The start-up's sense units are tiled as the array's units, and its 8 Mohm pull-up is folded
into 30 series segments in one guard ring. The steering, the level shifter, the vccd detector and
the power-on latch are each a PMOS row over an NMOS row; the shifter's 1.8 V input inverter has an
n-well of its own at vccd, and one drawn shifter serves all seven copies. The macro itself is not
yet drawn as a whole.

| block | drawn area (µm²) | copies |
|---|---|---|
| core | 74040 | 1 |
| output array | 10302 | 1 |
| cascode bias | 6497 | 1 |
| start-up | 6471 | 1 |
| vccd detector | 1387 | 1 |
| power-on latch | 974 | 1 |
| level shifter | 512 | 7 |
| steering | 132 | 1 |
| sum, with seven shifters | 103383 | |

The areas are the bounding boxes that the sign-off reports for each block in the CI run at commit
d9fe2ef; the sum leaves out the space and routing between the blocks.

