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

Status
   Open, listed in ``signoff/pending``. The specification names a cascoded output as later
   work, and that is the fix.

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

Supply current of a preset level shifter
----------------------------------------

What failed
   With vccd off and the presets held, the shifter preset high (trim bit 4) drew current from
   vdd that decayed slowly after the ramp: 92 nA at 12 us falling to 14 nA at 57 us at sf,
   -40 C and 5.0 V, against 16 pA for a shifter preset low (scratch deck of the detector and
   two shifters on the first cut's netlists, kit header at sf).

Cause
   Mp_right carried it into Mn_right. With vccd at 0 the input inverter floats, and the rise of
   out during the vdd ramp couples in_b up to 0.55 V through the gate-drain capacitance of the
   wide Mn_right, which then conducts against the preset. in_b only leaks back down through the
   off inverter, which at -40 C takes tens of microseconds. The shifter preset low does not see
   it, because its out stays low.

Fix
   Two small NMOS clamps hold in_b at vss while either preset input is high. The same scratch
   deck on the new netlist reads 16 pA at sf -40 C, 32 pA at tt, 15 pA at ss_cold and 4.9 nA
   of junction leakage at ff_hot, flat from 12 to 57 us (before the fix 4.3 nA, 0.89 nA and
   10.7 nA at 12 us at those corners).
