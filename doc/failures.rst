Design failures
===============

Each entry is a failure met while designing indwidref, with its cause and the fix or the
reason there is none yet. Figures name the run that gave them and come from the schematic
unless stated otherwise.

Drift with the model card's resistor coefficient
------------------------------------------------

What failed
   The drift row on the restored resistor (``drift_card``) misses its 4% limit. The output
   bows by 8.0% at tt, 11.2% at ss_cold and 12.1% at ff_hot from -40 to 125 C
   (``signoff sim signoff/indwidref.toml drift_card`` at each corner). The bow is a parabola
   that peaks near 55 C, so the first-order term is cancelled and the second-order term is not.

Cause
   With the kit's coefficients the second-order condition of "A New CMOS Second-Order
   Temperature-Compensation Branch-Current Reference" (Section III, eq. 14 worked through again)
   has no root with sigma*m > 1. V_GS1 at a fixed current is nearly linear in temperature, so
   its curvature is close to minus the square of its slope, and a normal Widlar upper mirror
   gives k_mm > 0 whenever sigma*m > 1, the wrong sign for the cancellation.

Attempts
   1. A random search of the core (M1 width and length, R1, R3, unit counts of M3 and M4)
      with the output unit a copy of an M3 unit and at least 80 mV across R4: best 9.5% at tt.
   2. ``design/compensate.py`` solved both conditions together: no root with sigma*m > 1
      (roots at 0.085 and 0.890, both rejected). Its first-order design left 6.8% of drift
      in I1 in a scratch transistor run, against 5.2% predicted from the residual curvature.
   3. R4 tuned apart from R3 for the output branch's own compensation (eq. 36), with the core
      searched again around it: 8.0% at tt, with R3 units of 119 um and R4 units of 90 um.
      This is the design now in the schematics.

Status
   Open, listed in ``signoff/pending`` with its best figure. A reverse-Widlar upper mirror
   (k_mm < 0) or a per-die slope trim are the candidates, both changes to the architecture.

Output resistance of the unit PMOS
----------------------------------

What failed
   Load regulation reads 11100 to 12700 ppm/V against 5000 ppm/V, and supply regulation
   13600 to 26900 ppm/V (``load`` and ``supply`` benches at the three corners).

Cause
   The plan budgeted an array output resistance of 100 Mohm at 5 uA. A pfet_g5v0d10v5 unit
   of W 1 um, L 20 um alone moves 16000 ppm/V from 0.5 to 3.0 V at 114 nA, and longer
   channels help little (25000 at L 8 um, 20700 at L 12 um), so the array gives about 11 Mohm.
   The same conductance carries the supply change into the output, because the units' drains
   sit at the fixed output voltage.

Attempts
   1. R4 units of 90 um (75 mV of degeneration), the drift optimum: 11100 ppm/V at tt.
   2. R4 units of 600 um (0.5 V of degeneration): about 4000 ppm/V at tt and 4490 at ss,
      -40 C. A search of the core with R4 units of 500 um found no drift below 29.6% on the
      card's resistor, because the output current then follows R4's own coefficient.
   3. Two unit devices stacked in series in each unit: 7900 ppm/V, 6900 with 600 kohm of
      degeneration.

Fix
   One PMOS cascode (W 40, L 20) on the summed drain of the legs, ahead of the steering, with its
   gate at pcas from cascode_bias. That block mirrors one M4 unit's current into a stack of eight
   unit PMOS diodes from vdd, so the cascode's source stays 0.64 to 0.94 V below vdd, and the
   units' V_SD with it, whatever vdd does. M3
   got a cascode of the same density (W 12, L 20) from pcas. The cascodes are 20 um long, because
   the shorter bins add impact ionization at 4 V across the device (2 uA at W 10, L 2 in a scratch
   run at ff, 125 C). Measured on the schematic with ``signoff sim signoff/indwidref.toml load``
   and ``supply`` at each corner:

   ========  ==========================  ============================
   corner    load regulation (ppm/V)     supply regulation (ppm/V)
   ========  ==========================  ============================
   tt        64                          3309
   ss_cold   41                          1569
   ff_hot    248                         12892
   ========  ==========================  ============================

   Load regulation now meets its limit at every corner. Supply regulation does not at ff_hot,
   which the next entry explains. The cascodes lower the typical output at code 16 from 4.99 to
   4.82 uA (``top`` at tt), because the units and M3 now run at a lower V_SD, and the drift on the
   card's resistor moves from 8.01, 11.23 and 12.10% to 8.47, 11.76 and 12.49% at tt, ss_cold and
   ff_hot (``drift_card``).

Impact ionization of M2 in the supply term
------------------------------------------

What failed
   With both cascodes in place supply regulation still reads 12892 ppm/V at ff_hot (3309 at tt,
   1569 at ss_cold), against 5000 ppm/V. A scratch run of the same deck at the crossing of ff
   and res high at 125 C read 18004 ppm/V, and at ss with res low at -40 C 1003 ppm/V.

Cause
   M2's drain sits at pbias, about 1.2 V below vdd, so M2 has 3 to 4 V across it and its
   impact-ionization current to the substrate grows steeply with vdd. M4 supplies that current
   as well as I2, and every output unit mirrors M4. The ``supply`` bench prints both currents
   beside the output:

   ========  ========  ========  ===========  =========================
   corner    iout      I(M4)     I2 (R1)      M2 substrate, 4.5 / 5.5 V
   ========  ========  ========  ===========  =========================
   tt        3309      3589      321          0.35 / 19.9 nA
   ss_cold   1569      1613      94           0.08 / 10.4 nA
   ff_hot    12892     13998     3106         2.4 / 44.1 nA
   ========  ========  ========  ===========  =========================

   The first three columns are in ppm/V. At ff_hot the substrate current also raises M3's
   current through pbias, which is why I2 moves there at all. The start-up's kick device (tens
   of pA), the leg switches' leakage into pbias (2 to 5 pA) and the resistors' body term (R3 and
   R4 have both ends within 0.1 V of their vdd well) are all far smaller.

Attempts
   1. The output cascode and the M3 cascode take the array's share and M3's length modulation
      out, as in the previous entry: 12892 ppm/V at ff_hot.
   2. A scratch copy of the design with an NMOS diode (W 4, L 4) between pbias and M2's
      drain, which takes about 1.2 V off M2, read 265, 259 and 514 ppm/V at tt, ss_cold and
      ff_hot on the ``supply`` bench, with M2 still 0.36 V above its V_DSsat at ss_cold and
      drift_card at 8.42, 11.71 and 12.65%. The two crossings read 587 and 203 ppm/V. It is
      not in the design, since it changes M2's drain connection in the core.

Status
   Open at ff_hot, listed in ``signoff/pending``.

False power-up state in the start-up bench
------------------------------------------

What failed
   ``startup_card`` at tt, -40 C read 1.63 uA and never settled once the cascodes were added.

Cause
   The transient began from an operating point at 0 V of supply, which landed on a false solution
   of the poly resistor model with the 28 base units' sources near -2535 V. Those units never
   conducted, and only the code-16 leg drove the output.

Fix
   The start-up bench begins from every node at 0 V (``uic``), which is what a supply ramp from
   0 V means. ``startup_card`` then settles in 10.1 to 10.3 us at every corner with a final
   current of 3.9 to 5.3 uA.

False operating points of the poly resistor model
-------------------------------------------------

What failed
   DC benches returned currents that jumped between codes, temperatures or supply steps
   (65 uA at code 16 in one mismatch sample, code 31 reading the code-0 current at ss).

Cause
   The body of res_xhigh_po in the kit's model has a voltage coefficient that turns the
   resistance negative some hundreds of volts across, which gives the circuit further DC
   solutions with unit source nodes near -2531 V or +954 V. Newton's method lands there
   from a cold start and sometimes during a sweep.

Fix
   The DC fixture gives the core's nodes a starting guess. Every DC bench checks its own
   result: the trim steps must be even, neighbouring sweep points may differ by at most 10%,
   and the drift bench settles a doubtful temperature again with a power-up transient. A
   result that still fails these checks stops the run with an error.

False operating points that survive a transient
-----------------------------------------------

What failed
   A 100-sample run of the trim bench at tt gave no value for one sample, whose code sweep
   stayed uneven after its settling transients. In a 20-sample run of the preset bench one
   sample powered up at 3.24 uA instead of about 5 uA, with every figure of the run still
   passing, because the preset and the normal output were equally wrong.

Cause
   The source node of one unit of the 16 leg sat at -2020 V from the first time step. A
   transient starts from an operating point at t = 0, and the poly resistor's false solutions
   exist there too, so the transient carried the dead unit through the whole ramp. A unit
   caught this way loses about 2% of the output and leaves the core's nodes alone.

Fix
   Every settling transient in the DC benches and the preset bench starts from zero (``uic``),
   where the ramp from 0 V can only follow the physical solution. The code sweep also marks
   both ends of every uneven step and settles them again, and the drift bench settles every
   point that bends its curve by more than 1%. With this, all 100 samples of the trim bench
   gave a value (``make trim-mismatch``, first-cut schematics) and the preset sample above
   reads 5.10 uA.

Start-up and capture on the kit's flat resistor
-----------------------------------------------

What failed
   The start-up row reads 60 us (never settled) at 125 C, and the untrimmed output at ff_hot
   is 3.78 uA, below the 3.8 uA capture range.

Cause
   ngspice drops the body temperature coefficient of res_xhigh_po, so on the kit's header the
   core, compensated against the card's coefficient, loses about 35% of its current at 125 C.
   The final current then lies outside the capture range that the settling measure requires.

Fix
   None in the circuit. The same start-up deck on the restored resistor (``startup_card``)
   settles in 10.1 to 10.3 us at every corner with a final current of 4.0 to 5.5 uA. The
   kit-header rows stay listed with a reason that starts with 'tool:'.

Test clock seen twice by the logic bridge
-----------------------------------------

What failed
   In the first co-simulation test mode was never entered.

Cause
   An adc_bridge with a band between its low and high thresholds turns a slow edge into
   0 to X and X to 1, and Icarus counts both as rising edges.

Fix
   Both thresholds of the bridge sit at vccd/2.
