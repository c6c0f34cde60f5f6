Design failures
===============

Each entry is a failure met while designing indwidref, with its cause and the fix or the
reason there is none yet. Figures name the run that gave them and come from the schematic
unless stated otherwise.

Drift with the model card's resistor coefficient
------------------------------------------------

What failed
   The drift row on the restored resistor (``drift_card``) misses its 4% limit. The first cut
   drifted by 8.0% at tt, 11.2% at ss_cold and 12.1% at ff_hot (``signoff sim
   signoff/indwidref.toml drift_card`` at each corner). The sizes now in the schematics drift by
   2.14% at tt, 4.04% at ss_cold and 4.02% at ff_hot in the same bench.

Cause
   In the first cut the core's I2 fell by about 27% over the range and the output Widlar's ratio
   rose by as much, so two large slopes with different process dependences added their
   curvatures. With I2 made flat in the core and R4 short, two limits remain. A V_GS1/R1 current
   that is flat to first order keeps a bow of about 1.8%, and no size moves it off a fixed line of
   about 0.13% less bow for each 1% of added tilt. The tilt swings by about 6.5% between ss_cold
   and ff_hot, about 1.5% from the resistor's tc1 corner and 1.9% from V_TN on each side. The
   upper mirror reaches V_GS1 only through nUt·ln(I1), which is too weak to cancel either. The
   search and its figures are in "Drift search of the core".

Attempts
   1. A random search of the core (M1 width and length, R1, R3, unit counts of M3 and M4)
      with the output unit a copy of an M3 unit and at least 80 mV across R4: best 9.5% at tt.
   2. ``design/compensate.py`` solved both conditions together: no root with sigma*m > 1
      (roots at 0.085 and 0.890, both rejected). Its first-order design left 6.8% of drift
      in I1 in a scratch transistor run, against 5.2% predicted from the residual curvature.
   3. R4 tuned apart from R3 for the output branch's own compensation (eq. 36): 8.0% at tt,
      11.2% at ss_cold and 12.1% at ff_hot, the first cut.
   4. ``design/search_drift.py``, seed 1, 300 candidates, R4 of at least 2 um: best
      2.02% at tt (tilt +0.47%, bow 1.93%), 4.03% at ss_cold (+3.95%, 1.47%) and 4.04% at
      ff_hot (-2.79%, 2.32%) in the search deck.
   5. The same search with M1 up to L 20 um and R4 down to 1 um (seed 3, 120 candidates):
      1.67%, 3.53% and 3.62% with M1 of 32 x 61.5/13.65 um. M1's gate of 27000 um^2 on node b
      then made the M1-M2 loop oscillate through the start-up at ss_cold (``startup_card``),
      and a compensation capacitor would have had to be near 80 pF. With M1 of 16 x 30/5 um and
      Ccomp of 1.8 pF on node a the core starts in 10.1 to 10.2 us at ss_cold and ff_hot.
   6. That core with R4 units of 1.5 um: ``drift_card`` reads 1.90% at tt, 3.65% at ss_cold and
      3.95% at ff_hot, so the row is met. The transient benches then start from a false operating
      point of the poly resistor, with the source nodes of the 16-unit leg near -3640 V at t = 0.
      ``top`` at tt reads 3.17 uA at code 16 (the code-0 current), and ``startup_card`` at tt and
      -40 C ends at 3.10 uA. In scratch runs of that start-up deck (without signoff's
      compatibility mode) R4 units of 2.5 and 3 um were caught the same way and 1.5 and 4 um were
      not.
   7. R4 units of 4 um, with M1 widened to 16 x 33/5 um to centre the tilt: 2.14% at tt, 4.04%
      at ss_cold and 4.02% at ff_hot, and ``top`` passes at tt. This is the design now in the
      schematics.

Status
   Open, listed in ``signoff/pending`` with its best figure. The bow target of 1% at tt is out of
   reach for this core in every search run (1.6 to 2.0%). The row is met only with R4 units short
   enough to give the transient benches false operating points. A per-die slope trim, or a start-up
   bench that checks every node of its initial operating point, are the candidates.

False operating points of short R4 units in the transient benches
-----------------------------------------------------------------

What failed
   With the sizes now in the schematics, ``startup_card`` at -40 C ends at 3.09 uA at tt and
   2.71 uA at ss_cold and reads 60 us. ``startup_card`` at ff_hot settles in 10.09 to 10.16 us,
   and at 125 C in 10.19 us (tt) and 10.22 us (ss_cold).

Cause
   The initial operating point of the transient, with every supply at 0 V, lands on a false
   solution of the res_xhigh_po model on the R4 units of a trim leg, and the leg carries no current
   for the whole run. The core itself starts (b at 0.81 V and pbias at 3.13 V at tt and -40 C).
   A short unit brings the model's negative-resistance region down to some tens of volts across
   the body, and which leg is caught changes erratically with every length. The same deck run in a
   scratch folder without signoff's compatibility mode (hsa) starts cleanly at 4.85 uA.

Fix
   None yet. In the DC benches the ``.nodeset`` of the DC fixture now also gives every unit's
   source node a guess at vdd, which removed the false points of the code sweep at every R4 length
   tried (2 to 20 um, ss_cold). The start-up and top benches have no such guess.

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
