# indwidref

indwidref is a 5 V, 5 µA sourcing bias-current reference hard macro for SKY130 mixed-signal chips.
Its current is set by a self-biased core of two cross-connected mirrors, a modified Wilson (M1, M2, R1)
under a Widlar (M3, M4, R3), sized for temperature compensation without any bipolar device. The current
is copied to the load by an array of identical Widlar output units, and five trim bits add or remove
units. A test-access controller in the 1.8 V domain lets a production tester steer the output to a pad
and override the trim code. Every transistor is a g5v0d10v5 device and every resistor is res_xhigh_po.

This is the first cut: every analog block is transistors and the controller acts in the simulation,
but nothing is drawn yet, and several rows of the specification are still open (see Status).

```
 vdd ─┬──────────────┬────────────────────────────────┬──────────────┐
      │ core          │ pbias                          │ startup      │
      │ M3, R3   M4 ──┼──────────► output_array        │ kick and     │
      │ M1   M2, R1   │            28 base units,      │ disable      │
      │               │            legs of 1 to 16     └──────────────┘
      │               │            break-before-make
      │               │                 │ drain
      │               │            steering ──► iout (load) or pad (tester)
      │               │                 ▲ test_hv           ▲ trim_hv[4:0]
      │            level_shifter x6 (vccd to vdd) ◄── vccd_detect presets code 16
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
| trim[4:0] | input | 1.8 V | trim code from fuses or registers |
| test_clock, test_data | input | 1.8 V | serial test port, sampled on the rising edge, at most 20 MHz |
| reset_n | input | 1.8 V | asynchronous assert, released through two flip-flops |
| test_mode | output | 1.8 V | high while the output is steered to the pad |

The analog part, `spice/indwidref_analog.spice`, takes trim_code[4:0] and test_mode from the
controller, `rtl/test_access.sv`.

## Results

All figures come from `signoff run signoff/indwidref.toml` at commit d976d1d, simulated on the
schematics with junction areas and estimated wire loads (no layout is extracted yet). The corners are
tt (5.0 V, 27 C), ss_cold (ss, 4.5 V, -40 C, resistors and capacitors high, vccd 1.62 V) and ff_hot
(ff, 5.5 V, 125 C, low, vccd 1.98 V). Rows whose figure is marked "card" run the same deck with the
res_xhigh_po body temperature coefficient of the kit's model card restored, because ngspice drops it.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| output at code 16 | 4.75 to 5.25 µA, tt | 4.99 µA | | | met |
| untrimmed output at code 16 | 3.8 to 7.8 µA | 4.99 µA | 4.97 µA | 3.78 µA | open (tool) |
| pad against iout in test mode | ±1% | 0.00% | 0.00% | 0.00% | met |
| 5 V supply current | ≤ 50 µA, tt | 13.1 µA | | | met |
| drift -40 to 125 C, card | ≤ 4% | 8.0% | 11.2% | 12.1% | open |
| drift 0 to 100 C, card | ≤ 1.5%, stretch | 3.0% | 5.0% | 5.7% | missed |
| drift -40 to 125 C, kit's flat resistor | ≤ 4% | 50.7% | 47.3% | 54.1% | open (tool) |
| supply regulation 4.5 to 5.5 V | ≤ 5000 ppm/V | 15000 | 13600 | 26900 | open |
| load regulation 0.5 to 3.0 V | ≤ 5000 ppm/V | 11100 | 11700 | 12700 | open |
| error after trim, 27 C | ±2.5% | -0.24% | +0.52% | -0.20% | met |
| error after trim, 20 mismatch samples at tt | ±2.5% | -1.14 to +1.01% | | | met |
| untrimmed output, 20 mismatch samples at tt | reported | 4.84 to 5.41 µA | | | |
| untrimmed output at 27 C | reported | 4.99 µA | 4.42 µA | 5.78 µA | |
| trim span, code 31 over code 0 | ≥ 2 | 2.107 | 2.107 | 2.107 | met |
| trim step | 3 to 4% | 3.571% | 3.571% | 3.571% | met |
| start-up to 1%, -40 and 125 C, 4.5 V, card | ≤ 20 µs | 10.25 µs | 10.26 µs | 10.23 µs | met |
| start-up, kit's flat resistor | ≤ 20 µs | 60 µs at 125 C | 60 µs at 125 C | 60 µs at 125 C | open (tool) |
| pad current with vccd off after power-up | ≤ 1 nA | 0.003 nA | 0.002 nA | 0.008 nA | met |
| output with vccd off against code 16 | ±1% | 0.00% | 0.00% | 0.00% | met |
| settled code steps against their share | ≤ 5% | 0.007% | 0.006% | 0.009% | met |

![Output against temperature at tt](doc/drift_tt.png)

The plot comes from `make plots` (doc/plot_drift.py), which runs the drift and drift_card benches at
tt on the schematics. On the card's resistor the first-order term is cancelled and a bow of 8% is left.
On the kit's header the same circuit falls by 50%, because ngspice holds the resistor flat.

The start-up figure is the worse of -40 and 125 C. A start-up run that ends outside 3.8 to 7.8 µA, or
still moves by 0.1% in its last 10 µs, reads as the whole 60 µs run. On the kit's flat resistor the
core, compensated against the card's coefficient, ends at 3.3 µA at 125 C, which is why those runs read
60 µs. The real-number model, the logic bench and the logic's flow are not built yet, so their rows
are open.

## Building and testing

The project needs ngspice with its XSPICE code models (d_cosim with Icarus), xschem, Icarus Verilog,
Python 3 with numpy and pytest, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool.

    make          # netlists, the controller for co-simulation, and every bench at tt as a table
    make test     # the unit tests, then signoff run on each configuration in signoff/

`make test` is what CI runs (`.ci/run`). On 8 cores the whole of it took about one minute.
`signoff` prints its verdict on its last line, and only SIGNOFF PASS is signed off. While rows stay in
`signoff/pending` the verdict is SIGNOFF OPEN, and this macro is not signed off.

`python3 design/compensate.py` measures the temperature coefficients in ngspice sweeps on the
restored resistor and solves the compensation conditions. For this kit it reports that the
second-order condition has no root with sigma*m above 1, and gives the first-order design.

## Trim in production

At 27 C and 5.0 V, enter test mode and step the override code from 0 to 31, measuring the pad current
with the pad held at the application's output voltage (1.2 V nominal). Keep the code nearest 5 µA and
program it into the trim pins. One step is 3.57% of the code-0 current, so the trimmed error is at most
about 1.8%.

## Test access

The controller samples test_data on the rising edge of test_clock. After reset_n rises, a tester must
give two idle clocks before the key, because reset is released through two flip-flops.

In normal mode the last 16 bits are compared with the key 16'hA5C3 (first bit is the MSB). A match
enters test mode, steers the output to the pad and clears the window. In test mode each following
8 bits form a frame {op[2:0], value[4:0]}, MSB first.

| op | action |
|---|---|
| 101 | load the shadow register with value and set override |
| 110 | clear override |
| 111 | leave test mode, clear override and the window |
| other | ignored |

The trim code is the shadow register while override is set, and the trim pins otherwise. While vccd is
below about 1 V the shifters are preset, so the macro powers up in normal mode at code 16.

## Status

`signoff/pending` lists every open row and every part not built yet, and CI prints it. The main open
points are these.

- The drift on the card's resistor is 8 to 12% against 4%. The second-order condition has no root
  with sigma*m above 1 for this core with the kit's coefficients, so a bow of about 8% remains.
- Supply and load regulation miss by 2 to 5 times, because the unit PMOS has a low output resistance
  and more degeneration would ruin the drift. The specification names a cascoded output as later work.
- Rows marked "tool" fail on the kit's header only because ngspice drops the resistor's temperature
  coefficient. Their card versions stand in.

`doc/failures.rst` keeps each design failure with its cause, and `doc/design_review.rst` the cases of
the design review with the runs that cover them.

The schematics of output_array, steering, level_shifter and vccd_detect were first typed out by short
placement scripts that are not kept, and have been edited by hand since. core and startup were drawn
by hand.
