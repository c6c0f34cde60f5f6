# indwidref

indwidref is a 5 V, 5 µA sourcing bias-current reference hard macro for SKY130 mixed-signal chips.
Its current is set by a self-biased core of two cross-connected mirrors, a modified Wilson (M1, M2, R1)
under a Widlar (M3, M4, R3), sized for temperature compensation without any bipolar device. The current
is copied to the load by an array of identical Widlar output units behind one cascode, and five trim
bits add or remove units. A test-access controller in the 1.8 V domain lets a production tester steer
the output to a pad and override the trim code. Every transistor of the analog part is a g5v0d10v5 device
and every resistor is res_xhigh_po. The controller is made of sky130_fd_sc_hd standard cells.

Every analog block is drawn, checked and extracted, and every row of the whole macro is simulated on
their extracted netlists; the macro itself is not yet drawn as a whole, so the wires between the
blocks are estimates. A real-number SystemVerilog model, fitted to the transistors at
each corner, carries the macro into system simulation and into the controller's testbench, and the
controller goes through the stock OpenROAD flow. The datasheet (doc/datasheet.md) is written for users
of the macro. Some rows are still open (see Status).

```
 vdd ─┬──────────────┬──────────────────────────────────┬──────────────┐
      │ core          │ pbias                            │ startup      │
      │ M3, R3 ─casc  ┼──────────► output_array          │ kick on a,   │
      │ M4 ─casc      │            28 base units,        │ released by  │
      │ M1   M2, R1   │            legs of 1 to 16,      │ a unit copy  │
      │               │                                  └──────────────┘
      │ off switches  │            one cascode ◄── pcas ── cascode_bias
      │               │                 │ drain
      │               │            steering ──► iout (load) or pad (tester)
      │               │                 ▲ test_hv      ▲ trim_hv[4:0]      pd_hv ──► core, startup,
      │            level_shifter x7 (vccd to vdd) ◄── vccd_detect presets code 16    cascode_bias
      │                   ▲ enable's shifter ◄── power_on presets it on at vdd power-up only
 vccd ┴─ test_access (SystemVerilog): trim[4:0], test_clock, test_data, reset_n
                                      ──► trim_code[4:0], test_mode
```
## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vdd, vss | supply | 5 V | 4.5 to 5.5 V |
| vccd | supply | 1.8 V | 1.62 to 1.98 V, logic and level-shifter inputs |
| iout | output | 5 V | 5 µA sourcing, 0.5 to 3.0 V compliance, nominal 1.2 V |
| pad | output | 5 V | the same current in test mode, to the tester |
| enable | input | 1.8 V | high to run, low to power the macro down |
| trim[4:0] | input | 1.8 V | trim code from fuses or registers |
| test_clock, test_data | input | 1.8 V | serial test port, sampled on the rising edge, at most 20 MHz |
| reset_n | input | 1.8 V | asynchronous assert, released through two flip-flops |
| test_mode | output | 1.8 V | high while the output is steered to the pad |

The analog part, `spice/indwidref_analog.spice`, takes trim_code[4:0] and test_mode from the
controller, `rtl/test_access.sv`, and enable straight from the pin.

## Design

I2 is made flat to first order in the core: M1 runs in moderate inversion, where V_GS1 at its current
falls at the same relative rate as R1, so I2 = V_GS1/R1 holds. The output units are copies of M4 with a
short R4 unit each, so the output branch adds almost no slope of its own. A V_GS/R current that is flat
to first order keeps a bow of about 2% over -40 to 125 C, and the NMOS, PMOS and resistor corners each
tilt it, so the drift reads 2.2 to 5.8% over the five corners (see Status).

One cascode on the summed drain of the units sets their V_SD from pcas, a fixed drop below vdd made by
cascode_bias, so neither vdd nor the output voltage reaches the units. M4 has a cascode of the same
density from the same pcas, and its gate and the units' gates are taken from that cascode's drain, so
M4 and every unit sit at the same V_SD at every corner and temperature. When M4 was a plain diode at
its own V_SG, the copy ratio took a temperature coefficient of its own and added about 2% of drift.
M3 has a cascode from pcas too. M2's drain sits one NMOS diode below pbias, because at the full pbias
voltage its impact ionization carried the supply into I2.

The start-up circuit's pull-up resistor turns the kick on. The kick lifts node a, M2's gate, through a
long source follower, and holds pcas about 1 V under its level with a limited sink, so every cascode
conducts while the core starts. M1 sinks the kick's current, so I2 rises only with M1's V_GS. A copy of
the output path, eight output units under their own cascode from pcas, senses the core's current and
releases the kick at 3 to 6% of its final value; a re-arm takes about 2.5 us (the time constant of the pull-up and the filter capacitor, not simulated), longer than the dip of a
code step. pcas then rises about 1 V through the stack of cascode_bias, which carries twice its former
current with no hold capacitor, and the output settles within about 2 us of the supply's ramp.

With enable low the macro is off. Switches outside the current path pull pbias to vdd and nodes a, b
and pcas to vss, cut the stack of cascode_bias and the start-up's pull-up, and hold the kick off, so a
wake-up starts from the same state as a power-up. Enable has a level shifter of its own, which the
power_on cell presets to on while vdd ramps up, so a die whose logic is not yet up still biases its
blocks. vccd_detect does not preset it, so enable keeps its state when vccd falls and returns, and a
chip that sets enable low and then turns vccd off stays off.

The core's and the start-up's schematics, as xschem draws them (`make plots`, doc/plot_schematics.py,
which prints xschem's SVG through ImageMagick; each picture names its schematic's commit):

![Schematic of the core](doc/schematic_core.png)

![Schematic of the start-up](doc/schematic_startup.png)

## Results

All figures come from the CI run of `.ci/run` on a clean clone at commit d9fe2ef, which runs
`signoff run` on the nine configurations. Rows of the whole macro (`signoff/indwidref.toml`)
simulate every analog block from its extracted layout; only the wires between the blocks
(`cwire_*` in `spice/indwidref_analog.spice`, 20 to 50 fF each) are estimates, since the macro is not
yet drawn as a whole. The rows of each block's own configuration (`signoff/BLOCK.toml`) simulate the
extracted block alone with its neighbours as schematics. The corners are tt (5.0 V, 27 C), ss_cold
(ss, 4.5 V, -40 C, resistors and capacitors high, vccd 1.62 V), ff_hot (ff, 5.5 V, 125 C, low, vccd
1.98 V), sf_hot (sf, 5.5 V, 125 C, low, vccd 1.62 V) and fs_cold (fs, 4.5 V, -40 C, high, vccd
1.98 V). Rows marked "card" run the same deck with the res_xhigh_po body temperature coefficient of
the kit's model card restored, because ngspice drops it. The other rows, the supply and load
regulation among them, run on the kit's flat resistor. Where a row runs at -40 and 125 C, a cell
gives both ends of its range.

| row | limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | status |
|---|---|---|---|---|---|---|---|
| output at code 16 | 4.75 to 5.25 µA, tt | 5.03 µA | | | | | met |
| untrimmed output at code 16 | 3.8 to 7.8 µA | 5.03 µA | 5.20 µA | 4.29 µA | 4.04 µA | 5.36 µA | met |
| pad against iout in test mode | ±1% | 0.0000% | 0.0000% | 0.0000% | 0.0001% | 0.0000% | met |
| 5 V supply current | ≤ 50 µA, tt | 19.1 µA | | | | | met |
| drift -40 to 125 C, card | ≤ 4% | 2.20% | 4.11% | 4.07% | 5.82% | 5.58% | open (out of reach) |
| drift 0 to 100 C, card | ≤ 1.5%, stretch | 0.79% | 2.18% | 2.15% | 3.37% | 3.30% | missed |
| drift -40 to 125 C, card, 20 mismatch samples at tt | ≤ 4% | 2.11 to 2.40% | | | | | met |
| drift -40 to 125 C, kit's flat resistor | ≤ 4% | 45.0% | 44.6% | 45.1% | 47.5% | 42.5% | open (tool) |
| supply regulation 4.5 to 5.5 V | ≤ 5000 ppm/V, stretch 2500 | 168 | 213 | 188 | 205 | 212 | met |
| load regulation 0.5 to 3.0 V | ≤ 5000 ppm/V | 124 | 85 | 286 | 296 | 84 | met |
| error after trim, 27 C | ±2.5% | +0.67% | -0.75% | +0.66% | -0.71% | +0.83% | met |
| error after trim, 20 mismatch samples at tt | ±2.5% | -1.08 to +0.91% | | | | | met |
| untrimmed output, 20 mismatch samples at tt | reported | 4.81 to 5.23 µA | | | | | |
| untrimmed output at 27 C | reported | 5.03 µA | 4.46 µA | 5.82 µA | 5.60 µA | 4.62 µA | |
| trim span, code 31 over code 0 | ≥ 2 | 2.102 | 2.101 | 2.102 | 2.102 | 2.101 | met |
| trim step | 3 to 4% | 3.553% | 3.553% | 3.554% | 3.553% | 3.553% | met |
| uneven trim steps after settling (project row) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| start-up to 1%, -40 and 125 C, 4.5 V, card | ≤ 20 µs; ≤ 13 µs (project row) | 11.26 to 11.56 µs | 12.03 to 12.46 µs | 10.59 to 10.72 µs | 10.41 to 10.69 µs | 12.04 to 12.68 µs | met |
| start-up peak over final, card (project row) | ≤ 1.5 | 1.05 to 1.28 | 1.05 to 1.28 | 1.07 to 1.29 | 1.08 to 1.28 | 1.07 to 1.35 | met |
| start-up's kick gate once settled, card (project row) | ≤ 0.1 V | 1.4 to 3.4 mV | 1.2 to 2.9 mV | 1.7 to 3.9 mV | 1.9 to 4.2 mV | 1.1 to 2.7 mV | met |
| start-up, kit's flat resistor | ≤ 20 µs | 60 µs at 125 C | 60 µs at 125 C | 10.27 to 10.78 µs | 10.22 to 10.89 µs | 60 µs at 125 C | open (tool) |
| loop phase margin at M2's gate, -40 and 125 C, card (project row) | ≥ 45° | 55.3 to 63.4° | 56.7 to 64.3° | 53.5 to 62.2° | 54.0 to 63.3° | 56.1 to 63.7° | met |
| loop phase margin at M4's gates, the same (project row) | ≥ 45° | 57.2 to 58.2° | 57.8 to 58.5° | 58.0 to 58.2° | 56.6 to 58.7° | 58.0 to 58.3° | met |
| self-bias loop's DC return ratio, the same (project row) | 0 to 1 | 0.044 to 0.122 | 0.043 to 0.119 | 0.045 to 0.125 | 0.047 to 0.133 | 0.042 to 0.112 | met |
| vdd step 4.5 to 5.5 to 4.5 V in 1 µs, card: excursion, settling to 1% (project rows) | ≤ 10%, ≤ 5 µs | 4.02%, 1.23 µs | 4.52%, 1.21 µs | 3.97%, 1.29 µs | 4.14%, 1.30 µs | 4.34%, 1.20 µs | met |
| pad current with vccd off after power-up | ≤ 1 nA | 0.003 nA | 0.002 nA | 0.008 nA | 0.008 nA | 0.002 nA | met |
| output with vccd off against code 16 | ±1% | 0% | 0% | 0% | 0% | 0% | met |
| the same two over 20 mismatch samples at tt | ≤ 1 nA, ±1% | at most 0.0026 nA and 0.00002% | | | | | met |
| settled code steps against their share | ≤ 5% | 0.14% | 0.15% | 0.13% | 0.13% | 0.15% | met |
| falling vccd: output, pad | ±1%, ≤ 1 nA | 0.00002%, 0.003 nA | 0%, 0.002 nA | 0.00009%, 0.008 nA | 0.00002%, 0.008 nA | 0%, 0.002 nA | met |
| 5 V supply current with enable low, -40 and 125 C, card (project row) | ≤ 1000 nA, stretch 100 nA at tt | 70 to 120 nA (85 nA at 27 C) | 21 to 60 nA | 172 to 235 nA | 173 to 273 nA | 12 to 52 nA | met |
| iout, pad with enable low, card (project rows) | ≤ 1 nA | 0.47, 0.009 nA | 0.46, 0.010 nA | 0.50, 0.009 nA | 0.51, 0.009 nA | 0.46, 0.010 nA | met |
| start-up resistor with enable low, card (project row) | ≤ 10 mV | 0.08 mV | 0.07 mV | 0.09 mV | 0.10 mV | 0.08 mV | met |
| wake-up to 1%, -40 and 125 C, 4.5 V, card (project row) | ≤ 20 µs | 5.97 to 6.50 µs | 6.68 to 8.33 µs | 5.22 to 5.31 µs | 4.93 to 5.29 µs | 6.76 to 9.57 µs | met |
| wake-up peak over final, card (project row) | ≤ 1.5 | 1.02 to 1.12 | 1.02 to 1.18 | 1.01 to 1.03 | 1.02 to 1.02 | 1.02 to 1.20 | met |
| enable low with vccd off and back: supply, iout (project rows) | ≤ 1 µA, ≤ 1 nA | 0.59 µA, 0.49 nA | 0.45 µA, 0.37 nA | 0.87 µA, 0.67 nA | 0.85 µA, 0.68 nA | 0.48 µA, 0.37 nA | met |
| enable low in test mode: iout and pad (project row) | ≤ 1 nA | 0.49 nA | 0.37 nA | 0.67 nA | 0.68 nA | 0.37 nA | met |
| current after enable returns, against before (project row) | ±1% | 0.001% | 0.0003% | 0.004% | 0.004% | 0.0003% | met |
| level shifter delay in the macro, rising and falling | ≤ 50 ns | 1.88, 1.32 ns | 2.09, 2.15 ns | 1.77, 0.98 ns | 2.11, 1.73 ns | 1.69, 0.99 ns | met |
| core start-up, -40 and 125 C, 4.5 V (core configuration) | ≤ 20 µs | 10.60 to 11.11 µs | 11.27 to 11.83 µs | 10.00 to 10.46 µs | 10.00 to 10.60 µs | 11.50 to 11.83 µs | met |
| core supply term (core configuration) | ≤ 1200 ppm/V, stretch | 158 | 137 | 232 | 268 | 129 | met |
| core output at code 16 with its surroundings (core configuration, project row) | 4.75 to 5.25 µA, tt | 5.03 µA | | | | | met |
| array span (array configuration) | ≥ 2 | 2.1015 | 2.1015 | 2.1015 | 2.1015 | 2.1015 | met |
| pcas headroom of a unit and the cascode, code 31, output at 3.0 V (cascode bias configuration) | ≥ 0.1 V | 0.226 V | 0.191 V | 0.273 V | 0.270 V | 0.194 V | met |
| start-up's kick gate 45 to 50 µs after the ramp (start-up configuration) | ≤ 0.1 V | 2.3 mV | 1.3 mV | 4.1 mV | 4.3 mV | 1.2 mV | met |
| steering on-resistance at 0.5 and 3.0 V (steering configuration) | ≤ 10 kΩ | 1.68, 4.98 kΩ | 1.42, 8.55 kΩ | 2.16, 4.31 kΩ | 2.20, 4.44 kΩ | 1.40, 7.54 kΩ | met |
| level shifter rising delay alone (level shifter configuration) | ≤ 50 ns | 1.87 ns | 2.08 ns | 1.76 ns | 2.10 ns | 1.68 ns | met |
| vccd at which the detector releases its presets (vccd detector configuration) | ≤ 1.62 V | 1.08 V | 1.15 V | 0.98 V | 0.91 V | 1.21 V | met |
| power-on latch preset on a vdd ramp, as a share of vdd (power-on configuration) | ≥ 0.9 | 0.9999 | 0.9998 | 0.9999 | 0.9999 | 0.9998 | met |
| DRC (the kit's KLayout deck and Magic), LVS of every drawn block | none, match | pass | | | | | met |
| model against the transistors, fitted in the run, card | ≤ 1% | 0.20% | 0.19% | 0.21% | 0.22% | 0.18% | met |
| model against the transistors, committed parameters, card (project row) | ≤ 1% | 0.20% | 0.19% | 0.21% | 0.22% | 0.18% | met |
| model against the transistors with enable low, card (project row) | ≤ 1 nA | 0.23 nA | 0.23 nA | 0.23 nA | 0.23 nA | 0.24 nA | met |
| logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | | met |
| flow: setup and hold slack at slow and fast Liberty, 5% derate | ≥ 0 ns | 22.93, 0.117 ns | | | | | met |
| flow: detailed router's violations | 0 | 0 | | | | | met |
| planted faults caught (two in circuits, four in layouts, one in the logic) | 7 of 7 | 7 | | | | | met |

![Output against temperature at the five corners](doc/drift_corners.png)

The plot comes from `make plots` (doc/plot_curves.py), which runs the drift_card bench at the five
corners, at commit fc850a7, on the extracted core and array with the other blocks as schematics; the
core's and the array's circuits are those of the table, and its drifts agree with the table's to 0.01%.
Every corner keeps a bow of 1.4 to 2.7%. ss_cold and fs_cold add a rising tilt (+3.9 and +5.8% over
the range) and ff_hot and sf_hot a falling one (-2.6 and -4.8%), which come from M1's threshold and
the resistor's sheet corner, so the drift reads 4.1% at ss_cold and ff_hot and 5.6 to 5.8% at the
skewed corners (see Status).

The start-up figure is the worse of -40 and 125 C, from a discharged supply. A restart after a short
supply drop fails 20 µs at fs_cold and -40 C. Early in every power-up, at 1.7 to 2.7 µs of the
10 µs ramp, the output carries a pulse of a few nanoseconds, at most 3.71 µA (fs_cold, -40 C, against
4.49 µA final): the array's drain, which floats until the steering decides, reaches the load when
the presets of the vccd detector set the shifters (startup_card runs of the same run). A start-up run that ends outside its capture range,
or still moves by 0.1% in its last 10 µs, reads as the whole 60 µs run. On the kit's flat resistor the
core, compensated against the card's coefficient, ends below the capture range at 125 C, which is why
those runs read 60 µs.

After a code step the output settles to 1% within 1.11 to 1.81 µs over the five corners, longest at
sf_hot. Its worst excursion, a spike of about 10 ns through the units' gate-drain capacitance, reads
606 to 752% of the settled output, up from 199 to 254% in the run at commit ddc3b84 (top bench,
same run; no row judges these). Reruns of the top deck at tt with blocks swapped for their
schematics read 691% with all six small blocks as schematics and 897% with the output array as its
schematic, so the rise follows the array's own wiring: the former channel layout loaded its nodes
with far more capacitance than the tiles do. The settled currents
after every step are within 0.15% of their share (row code_steps).

Each planted fault in `tests/faults/` is applied to a copy, rebuilt and caught by its row in the
same run: the 16 leg's R4 units at 100 µm in the schematic give a trim step of 2.90% (trim_step);
the R3 units at 39.5 µm leave the committed model 2.17% off (model_committed); the key compared
one bit short lets 412 logic checks fail (logic_bench); the start-up's sense strap left short of
Mdisable's gate leaves the kick gate at 4.17 V (startup_kick_released); a metal1 bar across
Mpull_off puts 5.50 V across the pull-up in power-down (power_down_startup_resistors); R1 drawn
long in the core's layout gives 4.14 µA (core_output_typical); and the 16 leg's R4 units drawn 100
times long in the array's tiles give a span of 1.89 (array_span). The figures are each fault's
worst corner.

## Layout

| core | output array |
|---|---|
| ![core](doc/layout_core.png) | ![output array](doc/layout_output_array.png) |
| cascode bias | start-up |
| ![cascode bias](doc/layout_cascode_bias.png) | ![start-up](doc/layout_startup.png) |
| steering | level shifter |
| ![steering](doc/layout_steering.png) | ![level shifter](doc/layout_level_shifter.png) |
| vccd detector | power-on latch |
| ![vccd detector](doc/layout_vccd_detect.png) | ![power-on latch](doc/layout_power_on.png) |

Every analog block is drawn by a short Magic script in `layout/` that reads the block's netlist and
places the kit's own device generators (`make layout`, GDS under `build/layout`, no GDS is
committed). The scripts share the painting helpers and the netlist reader of `layout/draw.tcl`.

- core (`layout/core.tcl`): M3 and M4 units share one row in common-centroid order, each M3 unit
  under its own R3 unit; R1 and the R3 units stand in one row over p-substrate with dummies at both
  ends; M1, M2 and the core's other devices stand in the rows below. Each net runs on a
  metal2 track in the channel that its terminals reach, joined on metal3 past the right-hand end.
  The 21 tracks at a 0.8 µm pitch across the block's 308 µm width take about 5200 µm², 7% of its
  area, so the core keeps its channels.
- output array (`layout/output_array.tcl`): abutted unit tiles, each holding a unit PMOS on end, its
  R4 unit over the shared n-well at vdd and the source node between them. The legs are spread about
  the centre of the row, with a dummy tile at each end. Straps cross every tile: vdd over the
  resistors, pbias and one gate strap per leg over the units, the summed drain under them; the
  cascode stands at the right-hand end. The five leg drives below are one tile each, drawn alike.
- cascode bias (`layout/cascode_bias.tcl`): the mirror units in a matched row on end with a shorted
  dummy at each end, the NMOS fold mirror under them and the PMOS stack in one row at the bottom;
  vdd, pbias, the fold, pd_hv, vss and pcas on metal2 straps between the rows.
- start-up (`layout/startup.tcl`): the eight sense units on end under their Rsense units, tiled as
  in the output array with a dummy at each end; the sense cascode and the NMOS mirror, disable and
  kick devices in rows below; Rpull folded into 30 series segments of 49 µm in one guard ring over
  p-substrate, joined end to end in metal1; Cfilter beside them.
- steering, level shifter, vccd detector and power-on latch (`layout/rows.tcl` and one script each):
  a PMOS row over an NMOS row, each NMOS under the PMOS that shares its gate, so gates meet in the
  middle channel; each net takes a short metal2 jog per channel and a metal3 riser. The shifter's
  input inverter has an n-well of its own at vccd, 3 µm from the vdd well of the cross-coupled pair,
  and its 1.8 V-driven gates stay out of the vdd well; the cross-coupled pair and the input pair
  stand side by side, and the one cell serves all seven copies.

| block | drawn area (µm²) | copies in the macro | wiring capacitance (fF) |
|---|---|---|---|
| core | 74040 | 1 | 2870 |
| output array | 10302 | 1 | 1954 |
| cascode bias | 6497 | 1 | 406 |
| start-up | 6471 | 1 | 325 |
| vccd detector | 1387 | 1 | 100 |
| power-on latch | 974 | 1 | 78 |
| level shifter | 512 | 7 | 34 |
| steering | 132 | 1 | 19 |
| sum, one of each | 100314 | | |
| sum, with seven shifters | 103383 | | |

The areas are the bounding boxes that `signoff run` reports for each block's own configuration, and
the wiring capacitance its extracted wiring, in the CI run at commit d9fe2ef. The sum leaves out
the space and the routing between the blocks, since the macro is not yet drawn as a whole. The
output array shrank from 57689 µm² when it was redrawn as tiles, and the vccd detector from
1562 to 1387 µm² when its sense capacitor became a MIM capacitor (doc/failures.rst, "The vccd
detector's presets late on the drawn layout").

The plots come from doc/plot_layout.py, part of `make plots`, on the GDS of the same commit.

## Building and testing

The project needs ngspice with its XSPICE code models (d_cosim with Icarus), xschem, Magic, KLayout
and its Python module, Icarus Verilog, ImageMagick (for the schematic pictures of `make plots` only), OpenROAD with Yosys and the OpenROAD flow scripts under
`$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, Python 3, and `signoff`, the sign-off tool. On a
machine that has these, two commands are the whole set-up.

    make          # Python packages if missing, netlists, layouts, the co-simulation, every bench at tt
    make test     # the unit tests, then signoff run on each configuration in signoff/

`make` installs the Python packages of `requirements.txt` (numpy, pytest and matplotlib) when one of
them is missing, as `.ci/run` does, and took 17 min 40 s at commit 079568b. `make test` is what CI
runs. On 8 cores the whole of `.ci/run` took 2340 s (39 min) on a clean clone at commit d9fe2ef
with an empty HOME, the first run with every analog block drawn, over the specification's aim of 30
minutes. Of that, the rows of `signoff/indwidref.toml` took 1045 s and its five planted faults 1148 s; the
core's configuration took about 90 s, the array's about 12 s and each of the six other blocks'
under 5 s. A later clean-clone run at commit be7ff0f, which changed only documents, took 2000 s
with the same verdicts. An earlier clean-clone run at commit 1f2960c, before the benches' operating points and
the start-up's faults were reworked (doc/failures.rst, "False operating points with the start-up
drawn"), took 1756 s and failed on seven rows and three faults. `signoff` prints its verdict on its last
line, and only SIGNOFF PASS is signed off. While rows stay in `signoff/pending` the verdict is
SIGNOFF OPEN, and this macro is not signed off.

The time of each bench in that run, from `python3 doc/bench_times.py` on its run folders: the summed
time of its runs (corners, temperatures and mismatch samples), and the span from the first run's
start to the last run's end, shorter where runs overlapped. The planted faults rerun the benches of
their rows (the model at five corners for the R3 fault, power_down and startup_card at five corners
and two temperatures for the start-up's two faults, trim at five corners for the R16 fault) and are
not in the table.

| configuration | bench | runs | summed time (s) | span (s) |
|---|---|---|---|---|
| indwidref | top | 5 | 2175 | 452 |
| indwidref | model | 5 | 1530 | 575 |
| indwidref | power_down | 21 | 1435 | 239 |
| indwidref | drift_card | 25 | 1292 | 720 |
| indwidref | preset | 20 | 381 | 104 |
| indwidref | trim | 25 | 339 | 119 |
| indwidref | startup_card | 10 | 336 | 144 |
| indwidref | line_step | 5 | 290 | 75 |
| indwidref | startup | 10 | 234 | 50 |
| indwidref | drift | 5 | 196 | 87 |
| indwidref | loop | 10 | 115 | 82 |
| indwidref | supply | 5 | 92 | 51 |
| indwidref | load | 5 | 89 | 47 |
| indwidref | flow | 1 | 81 | 81 |
| indwidref | shifter | 5 | 3 | 3 |
| indwidref | logic | 1 | under 1 | under 1 |
| core | core_startup | 10 | 116 | 20 |
| core | core_supply | 6 | 39 | 12 |
| output_array | array | 5 | 14 | 3 |

The longest span is drift_card's, whose 20 mismatch samples at tt follow the corners, and the faults
take longer than the rows: the R3 fault alone reruns the model bench at five corners, whose own runs
sum to 1530 s. The six small blocks' benches take a few seconds each and are not in the table. No gate leaves CI for time; the faults' choice of rows is the place to gain.

Other targets run outside CI, and each writes a record that is committed.

| target | what it does | record |
|---|---|---|
| `make model-params` | the model bench at the five corners, two at a time, fitted into the model's parameter file | `model/indwidref_params.svh` |
| `make trim-record` | the production trim on the model over 1000 mismatch draws at each of the five corners | `doc/trim_record.md` |
| `make trim-mismatch` | the trim bench over 100 mismatch samples at tt | `doc/trim_mismatch.md` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, and the drift at the fifteen pairings of the kit's MOS and resistor corners | `doc/crossings.md` |
| `make drift-mismatch` | drift_card over 20 fixed-seed mismatch samples at sf_hot, the worst locked corner | `doc/drift_mismatch.md` |
| `make slope-shares` | the output slope's shares by device group, threshold and sheet steps on copies of the schematics | `doc/drift_search.md` |
| `make plots` | the datasheet's curves and the layout plots | `doc/*.png` |
| `make datasheet` | the datasheet's characteristics from the last `signoff run` | `doc/datasheet.md` |

`python3 design/search_drift.py` searches the core's sizes on the restored resistor (see
doc/drift_search.md), and `python3 design/compensate.py` solves the compensation conditions of the
reference paper from ngspice sweeps.

## Real-number model

`model/indwidref_model.sv` gives the output and pad currents against temperature, vdd, the node
voltages, the trim code and test mode, with one parameter set for each of the five corners, chosen by
the corner's name (tt, ss_cold, ff_hot, sf_hot, fs_cold); the model stops on any other name. Its
equations and ports are in the datasheet, section "Real-number model". The model bench fits the set of
the corner it runs at, and `make model-params` refits all five in one command after every change of
the core or the output array. It runs only on a committed tree, since the file names its commit, and
its output is committed in turn.

The model bench (`benches/model.py`) runs at every corner. It solves 170 operating points of the
analog macro, with the pins driven as the controller would drive them, on the signoff header with
the resistor body coefficient restored. At each of eight temperatures from -40 to 125 C it takes
codes 0, 16 and 31 at 5.0 V with the output at 1.2 V, at 4.5 and 5.5 V, and with the output at 0.5
and 3.0 V, then the same codes on the pad in test mode, and code 16 on the pad at 0.5 and 3.0 V. The
single-bit codes at 27 C serve the fit alone. It fits the current at 27 C, a quadratic in
temperature, the supply and load terms, the pad's error and the five leg weights, then runs the
SystemVerilog model itself in Icarus at the 160 checked points. Fourteen of those also fed the fit
(code 16 along temperature, the supply and load ends at 27 C, codes 0 and 16, the pad at 27 C), and
the other 146 did not. Six more points hold enable low at -40, 27 and 125 C, on the output and on the
pad, where the model gives no current and the transistors only leakage (disabled_error_na, row
model_disabled, at most 1 nA). max_error_pct
(model_agreement) is the worst error of the fitted model, and committed_error_pct (model_committed,
a row of the project) the worst error of the committed parameter file, so a design change without
`make model-params` fails. The planted fault `tests/faults/r3_digits_swapped.patch` draws the R3
units at 39.5 um instead of 93.5 um, which moved the fitted first-order term from 182 to 233 ppm/C
at tt on the design of commit c2b7c38 (a scratch run of the model bench). In the CI run at commit
d9fe2ef the fault check found the committed model 2.11 to 2.17% off at the five corners and caught it
by model_committed.

## Test access and production trim

The controller's protocol and the production trim procedure are in the datasheet, sections "Test
access" and "Production trim". In short, a tester leaves two idle clocks after reset, sends the key
16'hA5C3, loads each code from 0 to 31 with frames 101 and the code, keeps the code whose pad current
lies nearest 5 µA at 27 C and 5.0 V, and leaves test mode with the frame 111.

## Logic flow

`make flow` runs `flow/run.sh`, which takes `rtl/test_access.sv` through the stock OpenROAD flow
scripts in `$FLOW_HOME` on sky130hd (`flow/config.mk`, `flow/test_access.sdc`) into `build/flow`.
The sign-off runs the same script as its flow bench, in its own folder. It needs OpenROAD, Yosys,
KLayout and the flow scripts, and took 77 s on 4 cores in the run below.

The SDC clocks test_clock at 50 ns, the test port's fastest clock of 20 MHz. The flow repairs timing at two corners
of the kit's Liberty, slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V), the nearest to the
ends of vccd, with a hold margin of 0.1 ns. Afterwards the script times the final database once for
each corner in a session of its own, with parasitics extracted by the kit's maximum RC rules at the
slow corner and its minimum RC rules at the fast one, and with a derate of 0.95 early and 1.05 late
on cells and nets. It then counts the detailed router's violations in the router's report and in a
fresh check of the final database, and prints the worst of each figure.

The figures come from `signoff sim signoff/indwidref.toml flow --corner tt` at commit eaa0365, on
the routed layout with its extracted parasitics. The bench bears on no analog corner, so the
sign-off judges its rows once, under the name tt.

| figure | limit | slow | fast | printed | status |
|---|---|---|---|---|---|
| setup slack | ≥ 0 ns | 22.929 ns | 24.218 ns | 22.929 ns | met |
| hold slack | ≥ 0 ns | 0.628 ns | 0.117 ns | 0.117 ns | met |
| detailed router's violations | 0 | | | 0 | met |

The die is 51.35 µm square, and its cells take 1358 µm², 60% of the core. The worst hold path
runs from the first to the second flip-flop of the reset synchroniser at the fast corner.

## Logic testbench

`benches/logic_tb.sv` runs the controller in Icarus Verilog with the real-number model on its outputs,
at 27 C and 5.0 V with the output and the pad at 1.2 V. The test clock runs at 20 MHz, and test_data is
valid from 10 ns before to 5 ns after each rising edge and unknown otherwise. After every clock the
bench compares test_mode, trim_code and the model's output and pad currents with a reference of the
protocol, whose code and mode drive a second instance of the model. The currents must agree within
1e-9 of the larger one, so the bench holds whatever parameters the model is fitted with.

    make logic                                             # runs in build/logic
    signoff sim signoff/indwidref.toml logic --corner tt   # rows logic_bench and logic_reset

Each sequence starts from a reset and two idle clocks unless it tests the reset itself.

| sequence | expected |
|---|---|
| the key | test mode at the pin code |
| load frames with 0, 31, 21, 10, 16 and 1, then two releases and a load | each value in turn, then the pin code |
| pins changed under override | no change until release, then the new pins |
| op codes 000 to 100, with override set and cleared | no change |
| exit under override, 32 idle clocks, a load frame, the key | normal mode at the pin code, then test mode |
| each of the 16 one-bit errors of the key, then the key | normal mode, then test mode |
| the key as two frames and across frame boundaries in test mode | only the frames' own ops |
| an exit frame ending in 1, then the key without its first bit | normal mode until the whole key is sent |
| the key twice, and half a key before the whole one | test mode once, the second key read as frames |
| the key and an exit at once, then 32 clocks (design review, case 9) | normal mode on every clock |
| frames 110_10010 and 111_00001, a high bit, then 31 clocks (case 9) | normal mode on every clock |
| the key from the first clock after reset, after one idle clock, after two (case 10) | test mode only after two |
| reset_n asserted in test mode under override | normal mode at the pin code without a clock |
| enable low, unknown, then high again in test mode at code 19 | no current on either pin, then NaN on both, then the code's current on the pad, with test mode and the code kept |

The reset test starts with every input unknown, asserts reset_n and then sets the pins. It counts the
unknown bits of trim_code and test_mode and the NaN currents of the model while reset is held and again
after two idle clocks. The bench prints each failed check and then both counts, and `benches/logic.py`
fails the run when the compilation or the simulation fails or a count is missing.

The bench runs once, apart from the analog corners. The first row below comes from the CI run at
commit c96c268, whose fault check also read 412 failures with the planted fault. The other two rows
come from commit 14e6ef0, before the enable sequence was added, when the parameter
file still held nominal values (5.0 uA at code 16, no temperature, supply or load terms, legs weighted
1 to 16), which the bench does not depend on.

| run | checks | failures | reset_unknowns |
|---|---|---|---|
| the logic bench in the CI run | 1848 | 0 | 0 |
| the same on a copy with `tests/faults/key_compare_short.patch` | 1806 | 412 | 0 |
| `python3 benches/logic.py` on a copy whose override flop was left out of the reset | 1806 | 207 | 6 |

The planted fault compares the key one bit short, so the key with its first bit flipped enters test
mode. In the last row trim_code bit 4 and both currents were unknown at both samples of the reset test.

## Status

`signoff/pending` lists every open row and every part not built yet, and CI prints it. The main open
points are these.

- The drift on the card's resistor misses 4% at four of the five locked corners: 4.11% at ss_cold,
  4.07% at ff_hot, 5.82% at sf_hot and 5.58% at fs_cold (2.20% at tt). The slope follows M1's
  threshold, about 0.08% of tilt per mV, and the resistor's sheet corner, about ±1.6%, and a trim at
  27 C sees neither, so the row is out of reach for this core (doc/drift_search.md, sections "Slope
  shares", "The slope's floor" and "Centring over the five locked corners"; the drift at all fifteen
  pairings is in the datasheet). A second trim of the slope would be needed.
- Rows marked "tool" fail on the kit's header only because ngspice drops the resistor's temperature
  coefficient. Their card versions stand in.
- signoff reports an error on drift_card_tc as well as its miss: it reads the lock's out_of_reach
  records, which cite documents by title, as file names.

Every part of the specification is built: the circuit, every analog block drawn, the real-number
model and its bench, the logic testbench, the flow and the planted faults (two in circuits, two in
the core's and the array's layouts, one in the logic, and two in the start-up's layout, one for
the power-down mode and one for the start-up's sense). The macro is
not yet drawn as a whole and has no LEF.

`doc/failures.rst` keeps each design failure with its cause, and `doc/design_review.rst` the cases of
the design review with the runs that cover them.

The eight leaf schematics are drawn with wires. Their devices, wires and labels were placed by a
short script that is not kept, and the files have been edited since; `tests/test_schematic_netlists.py`
compares each block's netlist with its netlist from before the redraw (devices, sizes and nets,
allowing for renamed internal nets), listing the one device changed by design since, the vccd
detector's sense capacitor.
