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
   signoff/indwidref.toml drift_card`` at each corner). The design now drifts by 2.19% at tt,
   4.10% at ss_cold and 4.10% at ff_hot in the same bench on the extracted core and array.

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
      at ss_cold and 4.02% at ff_hot, and ``top`` passes at tt, all without the output cascode.
   8. The same core with the cascoded output, M3's cascode and M2's diode: 3.54% at tt, 5.85% at
      ss_cold and 3.49% at ff_hot. Taking the parts out one at a time (scratch netlists) showed
      that the output cascode alone adds about 2% of tilt at tt and ss_cold: the units then run
      at a V_SD near 0.7 V while M4, a diode, sits at its V_SG, so the copy ratio takes a
      temperature coefficient of its own. Without the cascode the same sizes read 2.21% and
      3.80% at tt and ss_cold, and the load row fails.
   9. M4 cascoded from pcas as well, so that M4 and the units share their V_SD: 2.79%, 4.87% and
      3.87%, and with R4 units of 1 um and R1 of 14.1 um 2.20%, 4.11% and 4.08%. The supply row
      then read 5200 to 9100 ppm/V with settled 40 us steps, so this was taken back out.
   10. The cascoded design retuned with R1 and R4 (scratch netlists, R1 13.85 to 14.2 um, R4 1 to
       4 um): the best balance is R1 of 14.2 um with R4 units of 1 um, 2.90% at tt, 5.04% at
       ss_cold and 3.71% at ff_hot in ``signoff run signoff/indwidref.toml`` on the extracted core
       and array. This is the design now in the schematics.
   11. A deeper drop for pcas, so that the units sit further from their V_DSsat: the stack of
       cascode_bias at W 1 um instead of 8 (scratch netlist) read 2.89%, 5.00% and 3.99% at tt,
       ss_cold and ff_hot, hardly better, while the load row broke (5900 to 7200 ppm/V) as the
       cascode ran out of headroom at 3.0 V.
   12. M4 cascoded from pcas again, as a low-voltage cascode mirror: MCASCODE4 (W 53, L 20, the
       output cascode's density at M4's 58 units) between M4's drains (node m4_drain) and pbias,
       with M4's gates and the units' gates on its drain. On the extracted core and array
       (``signoff sim signoff/indwidref.toml drift_card --corner C --samples 0``) it reads 2.17%
       at tt, 4.07% at ss_cold and 4.13% at ff_hot, with tilts of +0.44, +3.84 and -2.69% and
       bows of 2.07, 1.61 and 2.44%. The drift bench prints M4's and a base unit's V_SD at
       -40, 27 and 125 C:

       ========  =====  ================  ================  ================
       corner    code   -40 C             27 C              125 C
       ========  =====  ================  ================  ================
       tt        15     0.517 / 0.525 V   0.611 / 0.619 V   0.719 / 0.729 V
       ss_cold   21     0.489 / 0.480 V   0.579 / 0.568 V   0.690 / 0.676 V
       ff_hot    10     0.554 / 0.579 V   0.652 / 0.682 V   0.757 / 0.794 V
       ========  =====  ================  ================  ================

       (M4 / unit). The two differ by the cascodes' densities: the output cascode carries 38
       units at code 10 and 49 at code 21, M4's cascode always 58 units on 53 um, so the
       difference changes sign with the trimmed code and moves by at most 11 mV over the range.
       The supply row stays met (below), so this arrangement is kept; the search deck of
       "Drift search of the core" reads the same sizes at 2.17%, 4.06% and 4.12%. The DC
       benches need no guess for m4_drain. One was tried in the DC fixture (vdd - 0.6 V), and
       the supply and load benches, which start their transient from zero, then stopped at
       0.2 ns with too small a timestep at tt and ff_hot, so it was taken out again.

       Supply coupling, measured before anything was resized. The scratch deck ran the whole
       macro from the schematics on the kit's header at each corner's temperature, with the
       supply bench's power-up, 25 us at 4.5 V and 25 us at 5.5 V, and averaged every device
       current into pbias, a, b and pcas over the last 4 us of each step (ppm/V of the mean):

       ========  ======  ==========  ==========  =============  ===============  ==========
       corner    iout    I2 (M2,     I1 (M3's    kick on        kick on pcas     kick gate
                         MDIODE2,    cascode)    pbias
                         MCASCODE4)
       ========  ======  ==========  ==========  =============  ===============  ==========
       tt        166     34 to 37    445         59 to 64 fA    58 to 63 fA      9 to 11 mV
       ss_cold   214     24          430         under 0.1 fA   under 0.1 fA     7.7 to 9.5 mV
       ff_hot    168     70 to 86    566         25.0 to 26.6   24.5 to 26.2 pA  14 to 17 mV
                                                 pA
       ========  ======  ==========  ==========  =============  ===============  ==========

       No current into pbias, a or b moves by more than 0.06%/V, and the kick leaks at most
       27 pA against 5.7 uA of I2. pcas follows vdd at 0.98 to 0.99 V/V and m4_drain at 0.99,
       so M4's V_SD moves by 9 to 13 mV/V, and the units' with it. The signoff benches on the
       extracted core and array agree: ``supply`` reads 146, 224 and 273 ppm/V at tt, ss_cold
       and ff_hot, ``core_supply`` 219, 165 and 392 ppm/V, and ``load`` 69, 64 and 122 ppm/V.
       The 5200 to 9100 ppm/V of attempt 9 are not reproduced. That trial's netlist was not
       kept; the same scratch deck with the start-up circuit and DC fixture of its day (the
       disable device on node a itself, vccd at 1.8 V from t = 0) read 208 and 167 ppm/V at
       ss_cold and ff_hot, and at tt pcas was still 0.17 V above its level 25 us after the step
       to 4.5 V (stack current 0.66 against 0.99 uA), because the kick had been released early
       and never pulled pcas down ("Kick released while the core was still off"). A supply bench
       whose steps catch pcas settling reads a large term, which is the likeliest cause, but it
       was not shown on that netlist.
   13. The matched core centred. ``design/search_drift.py``, with the cascodes, cascode_bias,
       MDIODE2 and Ccomp in its deck, reads M1 of 16 x 33/5 um at 4.06% at ss_cold and 4.12% at
       ff_hot and 16 x 32.3/5 um at 4.20% and 3.97%. Interpolated, 16 x 32.85/5 um reads 4.09% at
       both and 2.19% at tt in the same deck. On the extracted core and array (``drift_card``)
       it reads 2.19% at tt, 4.10% at ss_cold and 4.10% at ff_hot (tilts +0.49, +3.88 and
       -2.65%, bows 2.06, 1.61 and 2.44%), the best figure of this entry, and it is now in the
       schematic. The other rows, each with ``signoff sim`` on the extracted core and array at
       tt, ss_cold and ff_hot: ``supply`` 146, 224 and 275 ppm/V, ``load`` 69, 63 and 122 ppm/V,
       ``core_supply`` 219, 165 and 393 ppm/V, ``trim`` errors of 0.65, -0.77 and 0.64% with a
       span of 2.10 and steps of 3.55%, ``top`` 5.03 uA at tt and 4.28 to 5.20 uA over the
       corners. Start-up is slower at 125 C: ``startup_card`` settles in 10.0 to 10.9 us at
       -40 C and 14.6 to 15.3 us at 125 C (10.1 to 10.5 us before), and ``core_startup`` in
       10.4 to 15.8 us. At tt, 125 C the output falls to 4.74 uA at 11 us and recovers with
       pcas, which the kick has pulled down and which rises from 1.59 V at 10 us to 2.27 V by
       30 us (scratch copy of the ``startup_card`` deck with pcas, pbias, m4_drain and the summed
       drain saved). While pcas rises, M4's V_SD and the units' differ (1.02 and 1.18 V at
       11 us), and the output follows pcas; the mechanism was not traced further. Before this
       change only the units' V_SD followed pcas. The row stays met, with 4.7 us to spare.
   14. A longer M1, which the earlier searches showed to narrow the swing: 16 x 66/10 um (the
       same W/L, four times the gate) with Ccomp grown to 60 x 60 um (about 7.2 pF) read 1.98%,
       3.79% and 4.01% at tt, ss_cold and ff_hot in the search deck, a swing of 6.35% against
       6.54% and bows 0.13% lower, so about 3.9% once centred. The start-up failed:
       ``startup_card`` at ss_cold ended at 34.1 uA at -40 C and 26.8 uA at 125 C and never
       settled (16 x 65/10 um, extracted core). In the search deck at tt, 25 C the same sizes
       found an operating point with pcas at 0.04 V and the code-16 output near 140 uA, and a
       power-up transient from zero ended after 60 us with node a at 1.70 V (2.12 V in
       operation), I2's branch at 55 uA of which about 48 uA went into the kick, and pcas at
       0.18 V: the follower's output stays too low for the disable device, so the kick stays
       half on. Taken back out; a kick that releases on a surer signal than node a would be
       needed first, which is the start-up circuit's work.
   15. A shorter step of the same kind: M1 of 16 x 52.5/8 um read 2.13%, 3.71% and 4.20% at
       tt, ss_cold and ff_hot in the search deck (Ccomp 48 x 48 um), and 16 x 46/7 um 2.14%,
       3.78% and 4.21% (Ccomp 42 x 42 um), so about 3.96% and 4.00% once centred. The centred
       16 x 50.7/8 um never settled in ``startup_card`` at any corner, with Ccomp of 48 x 48 um
       (1.4 to 40.8 uA at 60 us) or of 30 x 30 um (2.6 to 28.6 uA), on the extracted core.
       Taken back out.

Status
   Open, listed in ``signoff/pending`` with its best figure, 4.10% at ss_cold and ff_hot (attempt
   13). The matched cascodes removed the output cascode's own tilt without any supply term, and
   centring leaves both corners 0.10% above the row. What remains is the swing of about 6.5%
   between ss_cold and ff_hot, which comes from the locked pairing of ss with the high resistor
   corner and of ff with the low one, and which no size of this core moves by more than a few
   tenths of a point, together with bows of 1.6 and 2.4% at those corners. The bow target of 1%
   at tt is out of reach for this core in every search run (1.6 to 2.1%). Margin needs a change
   that narrows the swing by about one point while the core and the trim stay as they are: a
   compensation voltage whose temperature coefficient keeps a fixed ratio to the resistor's
   across process, an output stage whose V_TN cancels the core's, or a per-die slope trim. A
   longer M1 (attempts 14 and 15) would give 0.1 to 0.2% once the start-up circuit starts such
   a core reliably.

Drift at the skewed corners
---------------------------

What failed
   With sf_hot and fs_cold locked, ``drift_card_tc`` reads 5.84% at sf_hot (sf, res low) and
   5.56% at fs_cold (fs, res high) against its 4%, beside 4.10% at ss_cold and ff_hot (``signoff
   sim signoff/indwidref.toml drift_card --corner C --samples 0`` on the extracted core and array at
   commit 999a53c, and the same on the schematics at 8fefd44).

Cause
   The slope's shares, one device group at a time at tt on the schematics ("Drift search of the
   core", sections "Slope shares" and "The slope's floor"): M1's V_TN moves the tilt by 0.073 to
   0.087% per mV, as I2 = V_GS1/R1 with V_GS1 near 0.47 V predicts (0.087% per mV), and every other
   NMOS adds nothing; a PMOS step common to every PMOS moves it by less than 0.01%; the sheet corner
   moves it by +1.64 and -1.42% through R1's tc1, which the model card ties to the sheet; the CD
   shifts of ss and ff by 0.12%. sf and fs move V_TN by 46 mV against 20.5 mV at ss and ff, and the
   locked pairing adds the resistor's share with the same sign, so the tilt reaches -4.83 and +5.73%
   where ss_cold and ff_hot read +3.88 and -2.64%. The trimmed code at 27 C sees the current, not
   the slope.

Attempts
   1. M1 of 15 and 17 units (about -0.6% of tilt per unit): 6.07% at fs_cold and 6.38% at sf_hot,
      each worse than today (``design/centring.py`` on copies of the schematics).
   2. R1 1.5, 2 and 3% shorter and 3% longer: the best, 2% shorter, balances sf_hot and fs_cold at
      5.67 and 5.71%, 0.13% better than today, and costs 0.12% at ss_cold (4.22%), 0.08% at tt and
      one trim code at most corners. Not taken: the gain is below the 0.2% that would pay for a
      layout change, and the worst case stays 1.7% above the row.

Status
   Out of reach for this core with a trim at 27 C: the floor is about 4% at ss_cold and ff_hot and
   about 5.7% at sf_hot and fs_cold. Margin needs a slope that the trim can see, a second trim of
   M1's unit count chosen from V_GS1 and I2 at 27 C in the same insertion, or a compensation whose
   coefficient follows V_TN; that is a product option for later. Listed in ``signoff/pending``.
   After the loop-margin change of the core (M2 at W 16, Ccomp doubled) the CI run at commit
   ddc3b84 reads 2.20, 4.11, 4.07, 5.82 and 5.58% at tt, ss_cold, ff_hot, sf_hot and fs_cold.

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
   In the DC benches the ``.nodeset`` of the DC fixture also gives every unit's source node a
   guess at vdd, which removed the false points of the code sweep at every R4 length tried (2 to
   20 um, ss_cold). Every power-up transient now starts from zero (``uic``), as in "False
   operating points that survive a transient", so no initial operating point is solved.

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

   A start from zero is no guarantee either. With R4 units of 1 um and no guess for the unit
   sources, the drift bench at ss_cold read 4.46 uA instead of 5.09 uA at 100 to 110 C, and its
   settling transients from zero gave the same 4.46 uA (``drift_card`` at ss_cold, extracted
   array). The DC fixture's guess of vdd for every unit's source removes it, so the array's
   layout labels those nets with their schematic names for the guess to reach them.

Cascode gate left high after power-up
-------------------------------------

What failed
   With vccd already up and the output held at 1.2 V, the supply bench's power-up from zero
   reached 1% of its final output only after about 21 us at tt, and iout read 0.05 uA at the
   end of the 10 us ramp (``supply`` at tt, schematics, traced by hand).

Cause
   The diode stack of cascode_bias carried pcas up with vdd during the ramp, and one unit's
   mirrored current (about 114 nA) then had to bring about 3 pF of cascode gates down by
   1.5 V. Until it did, both cascodes were off and M3 ran in triode. The core itself had
   started, so the kick was already off and could not help.

Fix
   cascode_bias now mirrors eight units with its fold, sink and stack at eight times the
   width, and holds pcas on a 3 pF MIM capacitor to vss, so pcas stays low through the ramp
   and then rises to its level. The start-up circuit also pulls pcas low together with pbias
   while the core is off. In the same bench iout is within 1% by 10 us, and the supply figure
   at tt reads 3340 ppm/V with pcas settled, against 3309 ppm/V from the operating-point start.

Kick released while the core was still off
------------------------------------------

What failed
   With vccd up before vdd, the supply and load benches at ss_cold reached their output only
   after about 40 us, and gave no value because their first steps jumped by more than 10%
   (``signoff run signoff/indwidref.toml``, extracted core and array). In the same runs
   ``startup_card``, which ramps vccd with vdd, settled in 10.1 to 10.5 us.

Cause
   With the core off, the leakage of the 39 M3 units floated node a up to about 0.9 V at
   ss_cold, one threshold, with b still near 0 V. The start-up circuit's disable device sensed a
   directly, so it turned on and released the kick before the core ran. A diode under the
   disable device raised its threshold but held the kick node one threshold above vss, so the
   kick stayed half on in operation and carried vdd into pbias (5900 to 10300 ppm/V).

Fix
   The disable device now senses a through a source follower with a 10 Mohm res_xhigh_po
   pull-down, one threshold lower, and its source is at vss again. The same benches then
   start within the ramp, with 505 and 884 ppm/V at ss_cold and ff_hot. The DC fixture also
   ramps vccd with vdd, because a transient from zero with vccd already at 1.8 V stopped
   with too small a timestep at tt.

Output overshoot at start-up
----------------------------

What failed
   The output peaked well above its final value while the core started. On the 10 us ramp
   the peak over the final value read 2.50 and 1.44 at tt (-40 and 125 C), 3.10 and 1.73 at
   ss_cold and 1.95 and 1.27 at ff_hot, 13.2 uA at ss_cold and -40 C (``signoff sim
   signoff/indwidref.toml startup_card --corner tt,ss_cold,ff_hot --at vdd=4.5 --at
   temp=-40,125``, extracted core and array). With a 1 us ramp (the same with ``--at
   ramp=1u``) it read 17.1 and 9.7 at tt, 18.5 and 10.3 at ss_cold and 15.3 and 8.6 at ff_hot,
   78.6 uA at ss_cold and -40 C.

Cause
   The kick, W 1 L 2 from pbias to vss, pulled pbias down with no limit but its own size until
   the core lifted node a. Every output unit then conducted far above its share, and the higher
   vdd was when the kick fired, the harder it pulled.

Fix
   The kick now lifts node a, M2's gate, through a source follower from vdd (Mkick, W 0.42 L 20).
   M1 sinks what it brings, so I2 = V_GS1/R1 rises only with M1's V_GS and
   pbias falls no further than the core's own current takes it. The follower is off in operation,
   with its gate near vss and its source at a (1.8 to 2.3 V). The pull on pcas is unchanged.
   At 5.5 V, ss and -40 C, where it is strongest against I2 (about 5.6 uA), the follower alone
   gives 18 uA with a at vss and 4.6 uA with a at 2 V (a DC sweep on the card's header); at
   125 C it gives 9.6 and 2.4 uA.
   In the same runs the peak over the final value on the 10 us ramp reads 1.56 and 1.16 at tt,
   1.48 and 1.14 at ss_cold and 1.50 and 1.15 at ff_hot, and the output settles in 10.2 to
   11.2 us, since the weaker kick starts the core later in the ramp (near 9 to 10 us against
   about 5 us before). ``core_startup`` settles in 10.0 to 11.2 us (``signoff sim signoff/core.toml
   core_startup`` at every corner and both temperatures, extracted core), against 10.0 us before. The supply row reads
   501, 453 and 800 ppm/V at tt, ss_cold and ff_hot (``signoff sim signoff/indwidref.toml
   supply``), against 567, 505 and 884 ppm/V in the last full run. A leak of the old kick into
   pbias, its gate a few millivolts above vss, would explain the difference; that current was
   not measured. The core's own supply term reads 263, 204 and 623 ppm/V (``core_supply``),
   against 295, 216 and 751 ppm/V.

   A wake-up from the planned power-down state, with vdd held at 4.5 or 5.5 V and pbias at vdd,
   a, b and pcas at vss as initial conditions (a scratch copy of the start-up deck on the card's
   resistor, kick gate high at t = 0), peaks at 1.09 to 1.24 times its final value and settles
   within 1% in 1.8 to 3.3 us at every corner and both temperatures.

Attempts
   1. A follower of W 1 L 40 um: nfet_g5v0d10v5 has no model bin longer than 20.2 um, and
      ngspice stopped with "could not find a valid modelname".
   2. A follower of W 1 L 20 um: the wake-up at 5.5 V, ss_cold and -40 C peaked at 1.38 times
      its final value, against 1.17 with W 0.42 L 20 um (scratch deck).

Status
   Met on the 10 us ramp. With a 1 us ramp the peak over the final value reads 2.64 and 1.49 at
   tt, 3.31 and 1.90 at ss_cold and 2.02 and 1.13 at ff_hot, and the output settles in 3.3 to
   4.5 us (``--at ramp=1u``). Those peaks are no longer the kick's. Until vdd reaches about
   1.3 V the steering switches are open and the array's drain node floats up with vdd to about
   0.8 V. When vccd_detect's preset rises, the test shifter closes the iout switch and the
   drain's charge of 0.07 to 0.09 pC reaches the load in 7 to 11 ns (traced at ss_cold, -40 C
   in a scratch copy of the deck). On the 10 us ramp the same step gives 3.2 uA. After the first
   microsecond the core's own start peaks at 1.09 to 1.32 times the final value. With the old kick
   the ss_cold, -40 C run on the 1 us ramp gave no settling time at all: the output rang by
   0.1% on alternate time points to the end of the run, which the new circuit does not.

Start-up settling at 125 C with the matched cascodes and the limited kick
-------------------------------------------------------------------------

What failed
   With M4's cascode and the follower kick together, ``startup_card`` settles in 11.9 to
   13.3 us at -40 C but in 16.8 to 18.4 us at 125 C, worst at ss_cold (``signoff sim
   signoff/indwidref.toml startup_card --corner tt,ss_cold,ff_hot``, extracted core and array).
   The row holds at 20 us with 1.6 us to spare. The core alone (``core_startup`` in
   ``signoff/core.toml``, drawn core) reads 12.2 to 14.3 us at -40 C and 17.8 to 19.1 us at 125 C
   in the CI run at commit c96c268, 0.9 us inside its 20 us.

Cause
   At ss_cold and 125 C the output overshoots to 4.73 uA at 9 us, falls to 3.91 uA (13% below
   its final 4.51 uA) at 11 us and recovers with pcas, which the kick holds near 0.3 V until the
   core runs. pcas then rises through cascode_bias from 0.83 V at 10 us to 2.08 V at 20 us and
   2.29 V at 40 us, while m4_drain follows it from 3.34 to 3.81 V (a scratch copy of the
   ``startup_card`` deck with those nodes saved). The gate of M4's cascode (W 53 L 20) adds
   about 5 pF to pcas, and the stack of cascode_bias charges it at a current that falls as pcas
   nears its level.

Status
   Met then with no change made. Fixed since by the start-up that releases on the core's current
   and the faster cascode bias (entry "Start-up released on node a, and pcas from vss").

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

Output dip on a code step
-------------------------

What failed
   Every code step that turns a leg on drops the whole output, base units included, for
   about a microsecond. The top bench at commit d0928c7 (``signoff sim signoff/indwidref.toml
   top`` at each corner, schematic) reads the figures below. The settled currents after each
   step are right (row ``code_steps``), so the core survives every step.

   ========================= ====== ======= ======
   figure                    tt     ss_cold ff_hot
   ========================= ====== ======= ======
   worst dip, % of output    91.7   97.2    125.5
   settling to 1%, us        0.80   0.82    1.31
   rise of pbias, mV         317    354     265
   ========================= ====== ======= ======

Cause
   A leg that is off holds its gates at vdd. The pass device then connects them to pbias,
   and their charge (about 0.5 pF for the 16 leg, 1 pF for all 31 leg units) lands on the
   3 pF of pbias within 20 ns. pbias rises by up to 0.35 V, which cuts the current of every
   unit until the core pulls pbias back after about 0.5 us. The step from code 0 to 31, which
   turns all the legs on at once, gives the largest dip. A dip beyond 100% is a spike of
   about 10 ns in which the leg gates' edge drives current back into the output through the
   units' gate-drain capacitance.

Attempts
   Each attempt changed a scratch copy of the output array's netlist. The first two ran in a
   scratch deck that drives the pins through the shifters with codes 16, 15, 16, 0, 31 and 16
   and uses the same measure as the top bench (figures at tt unless stated). The third ran
   in the top bench itself.

   1. A pass device of W 0.42 um, L 20 um: pbias rises 108 mV, but the dip reads 213%
      because of deeper displacement spikes, and settling takes 1.75 us. A slower
      pass-gate edge (the NAND pull-down at L 8 and 20 um) changes nothing (312 and 303 mV).
   2. A 10 pF MIM capacitor from pbias to vdd: pbias rises 79, 78 and 74 mV at tt, ss_cold
      and ff_hot, but the spikes grow (dip 197, 150 and 328%) and settling takes 2 to 7.5 us.
   3. One res_xhigh_po unit of 0.35 by 90 um (about 0.6 Mohm) between pbias and the sources
      of the pass devices, so the gate charge reaches pbias over about 0.6 us. In the top
      bench on that copy the dip reads 48.7, 46.5 and 86.0%, settling 3.9, 4.3 and 3.7 us,
      and pbias rises 66, 56 and 81 mV at tt, ss_cold and ff_hot. The start-up deck on the
      card's resistor settles in 10.26 to 10.48 us at ss_cold and ff_hot, at -40 and 125 C.

   4. The same resistor in the design after the cascode bias was sped up (eight mirror units
      and a 3 pF hold capacitor on pcas). Without it the top bench reads a dip of 177%,
      settling 0.89 us and a pbias rise of 289 mV at tt; with it 170%, 4.06 us and 61 mV,
      and 159 to 208% over the three corners. The spikes through the gate-drain capacitance
      now set the worst dip, and the resistor does not reach them.

Status
   Open, with no change made. The resistor cuts the rise of pbias fivefold but leaves the
   worst dip as it is and slows settling fourfold, so it is not worth its cost. The top bench
   prints the dip, the settling time and the pbias rise at every corner, with no row, and
   the datasheet quotes them.

Falling threshold of the vccd detector
--------------------------------------

What failed
   On a falling vccd the presets returned well below the planned 1 V. The first cut's
   detector alone, with vccd falling from 1.8 V to 0 over 100 us, read 0.69 V at tt, 0.34 V at
   ss -40 C 4.5 V, 0.81 V at ss -40 C 5.5 V, 0.64 V at ff 125 C 5.5 V, 0.55 V at ff 125 C
   4.5 V and 0.55 to 0.83 V at sf and fs (scratch deck on the kit's headers). In the top
   bench's 5 us fall it read 0.49 V at tt and 0.55 V at ff_hot, and at ss_cold the presets
   returned only once vccd had reached 0 V (``detect_falling_v``, commit d0928c7). Between the
   threshold and 1 V the shifters hold the last state that the logic set.

Cause
   Once vccd has risen, the keeper Mp_hold is off and only Mp_leak pulls sense up. It was fed
   from vdd through two PMOS diodes, whose drop at its small current left it too weak against
   Mn_sense until vccd was far below the NMOS threshold, most of all at low vdd.

Attempts
   All three ran in the same scratch deck at the same nine conditions (the eight above and
   ff 125 C 5.5 V with vccd at 1.62 V).

   1. Mp_leak's gate on a node that collapses once vccd falls below one PMOS threshold (a
      PMOS from vccd with its gate at vss, loaded by an NMOS diode): 0.70 V at tt and 0 at
      ss -40 C 4.5 V, and vccd feeds 0.4 uA. Rejected.
   2. Mp_leak five times wider: no change (0.35 to 0.84 V).
   3. Mp_leak fed through one diode drop: 0.72 to 1.04 V, but 1.17 uA from vdd at ff 125 C
      while vccd is up. With Mp_leak and the diode at L 20 um and Mn_sense at W 1 um this
      became the fix.

Fix
   The detector now returns the presets at 0.63 to 1.00 V and releases them at 0.87 to
   1.22 V over the nine conditions, and draws 20 to 255 nA from vdd while vccd is up (84 nA at
   tt). The top bench at commit 032ce17 reads 0.71, 0.75 and 0.59 V on its falling edge and
   1.11, 1.18 and 1.01 V on its rising edge at tt, ss_cold and ff_hot, and the supply current
   at tt rises from 13.08 to 13.16 uA.

Status
   Improved. At ff and 125 C the presets still return only at 0.6 to 0.7 V. No row of the
   specification judges the threshold, so it is given in the datasheet instead of in
   ``signoff/pending``. The macro returns to normal mode at code 16 while vccd is off
   and after it returns (rows ``falling_vccd_output`` and ``falling_vccd_pad``, met at every
   corner).

Supply current of the vccd detector while vccd falls
----------------------------------------------------

What failed
   With enable low, the top bench's 5 V supply current over the 5 us window in which vccd falls
   read 1.41 uA at ff_hot against 1 uA (row ``sleep_supply``, 0.80 uA at tt). Outside the
   vccd edges it read 236 nA (``signoff sim signoff/indwidref.toml top`` at the three corners,
   extracted core and array).

Cause
   The detector's sense node moves for microseconds as vccd passes its threshold, and both of its
   inverters (Mp_inv and Mn_inv at L 1 um, Mp_out and Mn_out at L 0.5 um) conduct from vdd to vss
   all that time. A scratch deck of the detector and the six shifters it presets (schematics,
   vccd falling from 1.98 V to 0 in 5 us and rising in 2 us) drew 5.7 pC on the falling edge and
   3.5 pC on the rising edge at ff, 125 C, 5.5 V, beyond the detector's steady current.

Attempts
   1. Both inverters long, L 8 um for the first and L 4 um for the output stage: 0.15 to 0.99 pC
      falling and 0.72 to 1.18 pC rising over five conditions in the scratch deck, and
      ``sleep_supply`` read 0.54 uA at ff_hot. The presets then followed the vdd ramp only from
      about 1.5 V instead of 1.0 to 1.1 V, the test-mode shifter resolved towards test mode
      before they arrived, and its steering switches dumped about 0.1 pC into the load in 7 ns.
      ``startup_peak`` read 7.3 at ss_cold and -40 C (6.3 at tt, 5.2 at ff_hot), the CI run at
      commit 27b8867.
   2. Both inverters at L 2 and 1 um: 2.2 pC falling at ff 125 C, and at fs, -40 C the test-mode
      shifter still rose before the presets (scratch deck of the vdd ramp).

Fix
   Only the device of each inverter that is idle during the vdd ramp is long: Mp_inv at L 8 um and
   Mn_out at L 4 um, with Mn_inv and Mp_out as before, so the crowbar current is limited by the
   long device while the presets still follow vdd from 1.0 to 1.1 V. The scratch deck reads
   1.45 pC falling and 1.51 pC rising at ff, 125 C, 5.5 V, and no shifter moves before the
   presets at tt, ss, ff, sf and fs at -40 C. The presets return as vccd falls through 0.53 to
   0.87 V and let go as it rises through 0.99 to 1.26 V at three conditions (ff 125 C at 5.5 and
   4.5 V, ss -40 C at 5.5 V) in that deck, whose 5 us fall makes the thresholds partly dynamic.

Crossing runs
-------------

What failed
   Two crossing runs of ``make crossings`` miss a row (commit b8f19de, schematic). The
   start-up on the card's resistor at ff with high resistors ends at 3.66 uA at -40 C and
   3.51 uA at 125 C, below the 3.8 uA capture range that the settling measure requires, so
   ``startup_card_tc`` reads 60 us. The core itself settles within 1% by 10.1 and 10.3 us
   (the same waveforms read without the capture range). The top bench at ff, 125 C and the
   lowest supplies reads 3.68 uA at code 16 on the kit's flat resistor, below
   ``output_capture``.

Cause
   At ff with high resistors the untrimmed output is 3.93 uA at 27 C (trim bench), and the
   drift of about 11% on the card's resistor carries it under 3.8 uA at both ends of the
   range. The top bench's miss is the flat resistor's loss at 125 C that ``output_capture``
   already lists with a 'tool:' reason.

Status
   Open. The core's current at that pairing is the core's to fix, and the rows stay as they
   are. The crossing runs are outside CI and are recorded in the document "Crossing runs".

False operating point in the start-up deck
------------------------------------------

What failed
   At ss with low resistors, 125 C and 4.5 V, the start-up deck on the card's resistor ended
   at 3.94 uA (crossing runs at commit b8f19de), 28/44 of the 6.19 uA that the same deck gives
   with the first cut's shifter.
   The sources of the 16 leg's units sat at -3712 V from the first time point on, so the 16
   leg carried nothing while its gates were at pbias. The run still met ``startup_card_tc``.

Cause
   A false operating point of res_xhigh_po, found by the transient's initial solution under
   signoff's start-up file (ngbehavior=hsa). The same deck without that file, and the first
   cut's netlist with it, land on the right solution, and so does the netlist with the
   detector of commit 032ce17 (6.19 uA in the crossing runs). Which netlist falls into it is a
   matter of chance, because the start-up deck gives the solver no starting guess and checks
   no node.

Status
   Open. The start-up deck needs a check of its nodes, or a starting guess, as the DC benches
   have. The crossing table keeps the run's figure as measured.

A planted R3 error that the model did not see
---------------------------------------------

What failed
   The first circuit fault for the model drew the R3 units at 83.5 um instead of 93.5 um. The
   model bench at tt (scratch clone, extracted core) read the output 0.28% higher and its
   first-order term at 191 ppm/C instead of 182 ppm/C, and the committed parameter file still
   agreed with the transistors within 0.47%, inside the 1% of ``model_committed``.

Cause
   R3 drops only about 53 mV at its unit current, so the Widlar's share of the core's current
   and slope is small, and a 10% error in R3 moves the output by less than the row allows.

Fix
   The planted fault swaps two digits instead (39.5 um), which raises the output by 1.7% and the
   first-order term to 233 ppm/C, and the committed model then misses by 2.17% at tt. The
   design itself is unchanged.

Op points of the model bench
----------------------------

What failed
   The model bench solves 148 operating points of the whole analog macro at each corner, about
   1.2 s each, and a temperature sweep (``dc temp``) was tried as a faster path. On the restored
   resistor the sweep took longer (about 40 s for each 34-point sweep at tt) and landed on false
   points mid-way, 115 uA at -20 C and 81 uA at 120 C with the supply at 4.5 V.

Cause
   Each sweep point starts from the last, so one false solution of the poly resistor carries on
   until the solver loses it, and the continuation steps gain little over a fresh solve.

Fix
   Each point is solved on its own with the DC fixture's starting guesses. A point whose nodes
   are implausible is settled again by a power-up transient, and only then are the temperature
   curves and the unit shares judged, so that one false point does not cast doubt on its
   neighbours. At tt one point of 148 (code 16, -20 C, 4.5 V, 115 uA by op) needed the transient.

Wake-up overshoot with the unlimited kick
-----------------------------------------

What failed
   With enable raised at 4.5 V, the output peaks at 9.5 to 18.8 times its final value within
   about 1 us of the edge, against the ``wake_up_peak`` row's 2 (``power_down`` at every
   corner, extracted core and array, the other blocks from their schematics, card's resistor,
   commit 4093a8b). The worst is ss_cold at -40 C, and at ff_hot, -40 C and 5.5 V it reaches
   25. The same runs settle within 1.9 to 2.9 us, inside ``wake_up_time``.

   ============ ============== =============== ========== ===========
   corner       peak at -40 C  peak at 125 C   us, -40 C  us, 125 C
   ============ ============== =============== ========== ===========
   tt           17.7           10.2            2.40       2.31
   ss_cold      18.8           10.6            2.88       2.64
   ff_hot       16.2           9.5             2.16       1.94
   ============ ============== =============== ========== ===========

Cause
   In power-down pcas is held at vss and the stack of cascode_bias is cut, so a wake-up starts
   as a power-up does. The kick, which has no current limit, then fires with vdd already at
   4.5 V, pulls pbias far below its level and opens every unit and all three cascodes at once.

Status
   Open. The kick is the start-up circuit's, and its current limit is being designed with the
   start-up's own peak row; the kick was not resized here.

Output current after the vdd ramp with enable low
-------------------------------------------------

What failed
   The first power-down bench read iout 20 to 26 us after the vdd ramp and found 0.83 nA at tt
   at 4.5 V and 1.13 nA at ff_hot, against the 1 nA of ``power_down_output``
   (``signoff sim signoff/indwidref.toml power_down``, extracted core and array). The current
   fell as 1/t and was the same into a diode load and into a source at 1.2 V.

Cause
   No leakage. During the ramp the junctions of the unit drains couple the output cascode's
   source up with vdd, and with pcas at vss that node then discharges into iout through the
   cascode below its threshold, where its current falls as 1/t. About 0.7 pF gives the
   figures above.

Fix
   The bench reads the current 40 us after the ramp and later, where the tail has fallen to
   0.32 to 0.62 nA. A real vdd ramp of a millisecond or more leaves no such charge.

Status
   The tail returns whenever the macro is disabled while running. A scratch copy of the bench
   at tt with enable falling at 40 us read iout at 212 nA 0.5 us after the edge, 6.1 nA after
   5 us, 1.2 nA after 20 us and 0.79 nA after 30 us, while the supply current fell to 90 nA
   within 10 us. No row judges that case yet; a row on it must wait about 30 us after the edge.

Bench errors of the power-down bench
------------------------------------

What failed
   Two errors of the bench, not of the design. With the pad held at 1.2 V from the start, the
   supply source sank 392 uA while vdd was still at 0 V. With the trapezoidal rule the output
   current alternated by 0.2% from one time step to the next after the wake-up, so no run
   settled in the measure's sense (``wake_us`` at 60 us at tt and ss_cold).

Cause
   The pad forward-biased the junctions of the steering's PMOS into their n-well at vdd. The
   ringing is the trapezoidal rule's undamped mode on the nodes that ideal sources hold.

Fix
   The pad rises with vdd, and the bench integrates with the Gear method. At tt the same deck
   then settled in 2.47 us with the same supply and output figures (84.6 nA and 0.41 nA).

A planted pull-up fault below the supply row
--------------------------------------------

What failed
   The planted fault that leaves the start-up's pull-up connected in power-down (its switch's
   gate at vss) raises the supply current with enable low to 988 nA at ff_hot, 125 C, 5.5 V,
   against 236 nA without it, and so does not fail ``power_down_supply`` (at most 1 uA) at its
   worst corner (``power_down`` on a scratch copy with the patch, extracted core and array).

Cause
   Rpull is about 7 Mohm at that corner on the card's resistor, so the fault adds only about
   0.75 uA, and less at every other corner.

Fix
   The bench now prints the voltage across the start-up's two resistors with enable low, and
   the row ``power_down_startup_resistors`` holds it at 10 mV, 1 nA in 10 Mohm, which is what
   the design asks of them. The fault names that row, which reads 5488 mV with the patch at the
   same corner. The design and the supply row are unchanged.

The model bench at the skewed corners
-------------------------------------

What failed
   With sf_hot and fs_cold in the lock, the model bench had no parameter set for either. It
   knew the processes tt, ss and ff only and stopped at the others before it measured, so
   ``model_agreement``, ``model_committed`` and ``model_disabled`` could not be judged there,
   and the planted R3 fault, caught by ``model_committed``, proved nothing at those corners.

Cause
   The parameter sets were keyed by process, and the model chose among three of them.

Fix
   One parameter set for each corner, named after it (tt, ss_cold, ff_hot, sf_hot, fs_cold).
   The model takes the set of its CORNER parameter and stops on any other name, the model bench
   takes the set of the corner it runs at, ``make model-params`` refits all five, and a unit
   test checks that every corner of the limits file has a set in the committed file and that
   the model takes it. The skewed corners' figures are in the datasheet, section
   "Real-number model". On a scratch copy of commit f8ef905 with
   ``tests/faults/r3_digits_swapped.patch``, ``model_committed`` read 2.15% at sf_hot and at
   fs_cold (``signoff sim signoff/indwidref.toml model --corner CORNER --samples 0``), so the
   planted fault is caught at both.

The start-up resistors' figure at fs_cold
-----------------------------------------

What failed
   ``power_down_startup_resistors`` was not measured at fs_cold: the bench printed
   ``startup_resistor_mv`` = 0.119 mV, the worse of -40 and 125 C, and the sign-off took a figure
   that far below its 10 mV limit for one printed without its unit's prefix (``signoff sim
   signoff/indwidref.toml power_down --corner fs_cold --samples 0`` at commit 8fefd44, extracted
   core and array). At sf_hot the same figure read 1.00 mV and was judged.

Cause
   The deck prints the figure in mV (1e3 times the larger of the two resistors' voltages); at
   fs_cold, with the resistors high and the leakage low, it is simply small. The circuit is
   sound there.

Fix
   The figure is right as printed. ``as_printed = ["startup_resistor_mv"]`` now stands on the
   power_down bench of the sign-off configuration, the line that the sign-off asks for when a
   figure lies far below its limit in its own unit. The design is unchanged.

Start-up released on node a, and pcas from vss
----------------------------------------------

What failed
   At commit 8fefd44 ``startup_card`` settled in 19.87 us at fs_cold and 125 C, 1% of its 20 us
   limit away, and the core alone (``core_startup``) in up to 19.1 us. The kick's release read
   node a through a follower, which had left the kick half on for a longer M1 (Drift with the
   model card's resistor coefficient, attempts 14 and 15), and the new aim is 13 us with a peak
   of at most 1.5 times final at every corner, -40 and 125 C.

Cause
   The kick pulled pcas to vss while it was on. Once it let go, pcas rose about 2.4 V through
   the stack of cascode_bias (about 1 uA into about 10 pF, with the 3 pF hold capacitor), for
   5 to 10 us at 125 C. While pcas rises, the cascodes' sources must follow it, and the charge
   for their gate-source capacitance is taken from M4's, M3's and the units' currents, so the
   output dips and recovers with pcas.

Attempts
   Each on a scratch copy of the start-up deck on the card's resistor, extracted core and array
   of commit 8fefd44 with candidate start-up and cascode-bias netlists, 4.5 V; corners named by
   their MOS and resistor pairing.

   1. A sense of four output units under their own pcas cascode, mirrored eight times (W 1 and
      W 8, L 8) onto the kick gate, with a 1 pF filter to vdd and the old cascode bias: 13.8 and
      13.5 us at fs and ss, -40 C, 16.6 and 20.2 us at sf and fs, 125 C. pcas was still slow.
   2. The same with a stack of eight W 8 L 5 PMOS at four times the current and no hold
      capacitor: 11.4 to 12.2 us, but peaks of 1.52 to 1.62 at -40 C. pcas rose so fast that the
      core's current dipped, the sink's current with it, and pcas overshot to 3.0 V (final
      2.5 V); its fall then pushed the cascode's charge into the output.
   3. The disable device at W 32 L 8: its 0.6 pF gate, charged by a sense current of about
      0.2 uA, released the kick about 2.5 us late, and the peaks read 1.71.
   4. The sense mirror at L 2: the kick let go at 9.2 us, but pcas from vss rose 2.4 V in about
      1 us, the core's current fell to 0.15 to 0.25 uA and the output then overshot to 2.4 to
      3.0 times final.
   5. The stack at eight W 8 L 10 PMOS with twice the current (the design now): peaks of 1.11 and
      1.47 at ss and fs, -40 C, with pcas still pulled to vss.
   6. The kick's pull on pcas as a limited sink (W 0.42 L 20), which holds pcas about 1 V under
      its level while the core starts: 1.47 at both -40 C corners with four sense units; with
      eight sense units mirrored eight times at L 1, 1.37 to 1.48, at sf and -40 C the worst.

Fix
   Eight sense units with a mirror of sixteen at L 1 onto the kick gate: the kick lets go at 3
   to 6% of the sense's final current within about 0.3 us, and a re-arm takes about 2.5 us (the time constant of Rpull and Cfilter)
   through Cfilter (0.3 pF to pd_hv_b) and Rpull, longer than a code step's dip of about
   0.5 us. The kick holds pcas about 1 V under its level with a W 0.42 L 20 sink, and the
   cascode bias's stack (eight W 8 L 10 PMOS, Msink at twice the mirror) has no hold
   capacitor. After the core change of the next entry the kick's follower went to W 1 L 20.
   ``startup_card`` now settles in 10.1 to 12.0 us with peaks of 1.07 to 1.34 over the five
   corners at -40 and 125 C, ``core_startup`` in 10.0 to 11.8 us, and a wake-up in 4.4 to
   8.2 us with peaks of at most 1.19 (``signoff sim`` of each bench at every corner with
   ``--at temp=-40,125``, and ``signoff run signoff/core.toml``, at commit 561e399, extracted
   core and array). The kick gate reads 1 to 4 mV once settled (row startup_kick_released),
   and the planted fault ``tests/faults/sense_disconnected.patch`` leaves it at 4.5 V.

Phase margin of the M1-M2 loop
------------------------------

What failed
   The loop bench (two probes, Middlebrook's general method, card's resistor, code 16) read
   32.3 to 35.1 degrees of phase margin at the probe in the wire into M2's gate at -40 C at
   every corner, against 45 (44.9 to 47.0 at 125 C), with one crossover at 1.3 to 2.0 MHz
   (``signoff sim signoff/indwidref.toml loop --corner C --samples 0 --at temp=-40,125`` at
   commit deffebe, extracted core and array). The M4-cascode loop read 54.2 to 57.3 degrees.

Cause
   M1's gates on b, about 2600 um2 of gate, make the loop's second pole at b with M2's g_m and
   R1, near 1 MHz, while Ccomp (1.8 pF on a) put the crossover above it at -40 C, where M1's g_m
   is highest; the phase read about -133 degrees at 1 MHz at every corner.

Attempts
   At ff_hot and -40 C (the worst) on the same bench: M2 at W 16 alone 35.4 degrees (crossover
   2.8 MHz, since M2's g_m also enters the loop's gain); Ccomp doubled alone 43.6 degrees.

Fix
   M2 at W 16 L 4 and Ccomp as two MIM 30 x 30 um (3.6 pF): 53.4 to 56.7 degrees at -40 C and
   62.1 to 64.3 at 125 C, gain margin 10 dB or more, M4-cascode loop 56.7 to 58.8 degrees,
   return ratio 0.042 to 0.133, at every corner (commit 561e399). The larger Ccomp slowed the
   start-up to 13.0 and 13.2 us at ss_cold and fs_cold, -40 C, and the kick's follower went from
   W 0.42 to W 1 (L 20) to bring it back under 12.0 us. The drawn core grew from 60032 to
   74040 um2.

Line step with the hold capacitor on pcas
-----------------------------------------

What failed
   The line-step bench (vdd 4.5 to 5.5 V and back in 1 us at code 16) read excursions of 10.6 to
   26.9% of the settled output at commit deffebe, worst on the falling edge at ss_cold and
   fs_cold (``signoff sim signoff/indwidref.toml line_step --corner C --samples 0``).

Cause
   The 3 pF hold capacitor tied pcas to vss, so vdd - pcas moved by 0.45 to 0.5 V with the edge
   and squeezed the output units' V_SD until the stack caught up.

Fix
   The hold capacitor went with the start-up's change above, and pcas follows vdd through its
   stack: 4.6 to 5.2% with settling to 1% in 1.2 to 1.4 us at every corner (commit 561e399).

The core's current creeping under the trapezoidal rule
------------------------------------------------------

What failed
   ``core_startup`` at ss_cold and 125 C read 60 us, never settled: the core's current rose by
   0.13% over the last 10 us of the run (6.468 to 6.480 uA between 20 and 60 us) while no node
   moved by more than 25 uV (the same deck rerun by hand with every node saved, commit ab71bf3).

Cause
   Integration error of the trapezoidal rule on the extracted core, not a node settling.

Fix
   ``option method=gear`` in the core's and the macro's start-up decks, as in the power-down
   deck: the current is then flat to 0.0001% from 20 us.

First layouts of the steering, the level shifter, the vccd detector and the power-on latch
-----------------------------------------------------------------------------------------

What failed
   The first scripts of the four small blocks (layout/rows.tcl and each block's script) failed
   the kit's rules in ``signoff run signoff/BLOCK.toml``, and two of the new benches read wrong
   figures:

   - steering, nwell.2a, nwell.8 and hvi.5: PMOS guard rings 0.45 um apart left two high-voltage
     n-wells at one potential closer than the 2.0 um they need;
   - steering, met1.2: with the PMOS rings abutted and the NMOS rings 0.75 um apart, the two rows'
     gate columns drifted 0.45 um apart and two gate pads of one net stood 0.11 um apart;
   - vccd_detect, via.2: overlapping gate pads of one net put two via1 cuts 0.04 um apart;
   - power_on, capm.8 and via2.4: Cdown's bottom-plate via2 landed beside the MIM's top plate,
     because the vss level lay within the plate's height;
   - the steering bench read ``{vout}`` inside ``.control``, where it is not substituted;
   - the detector bench took its falling-vccd crossing at t = 0, from preset's own rise under
     ``uic``.

Cause and fix
   The PMOS rings of one well now abut, so they share one n-well; the NMOS row is shifted by
   half the columns' difference so that pads of one net overlap; a pin next to a via already on
   its jog joins it by a metal1 bridge; Cdown sits 2 um above the vss level; the steering bench
   measures ``v(drain) - v(iout)``; the detector's falling measure starts at 140 us. All four then
   passed DRC, LVS and their own row at the five corners.

The start-up slower on the drawn start-up and cascode bias
----------------------------------------------------------

What failed
   With the start-up and the cascode bias drawn and extracted, ``startup_card`` at -40 C settled
   to 1% in 12.30 us at tt (10.90 us with both as schematics) and in 13.9 us at fs_cold, over the
   project's 13 us row on the start-up's settling.

Cause
   The extracted capacitance of the two drawn blocks; it was not traced to a single node.

Fix
   The drawing was reworked before it was committed (the first drawing was not kept, so its
   changes are not listed here); the same bench then read 11.34 to 11.38 us at tt and 12.15 to
   12.69 us at fs_cold. With every block drawn, the five corners read 10.69 to 12.68 us
   (``signoff sim`` of startup_card at each corner), so the margin under 13 us is 0.33 us at
   fs_cold, the least of any row of the start-up.

The vccd detector's presets late on the drawn layout
----------------------------------------------------

What failed
   With every block drawn, ``startup_peak`` read 1.78 at ss_cold and 2.88 at fs_cold, both at
   -40 C, over its 1.5. The peak was not the core's: a pulse of 13 uA for about 5 ns at 3.11 us,
   with vdd at 1.40 V.

Cause
   The shifter of test_mode resolved only when preset, the detector's output, rose, and the drawn
   detector let preset rise at 1.40 V of vdd instead of 1.13 V: its wiring put 6 fF from sense to
   vss and 7 fF from sense_b to vdd against gate capacitors of W 4 and W 2, which hold the two nodes
   to vdd and vss on the ramp. Until the steering decides, the array's drain has no path and charges
   to about half of vdd; when the output switch closed, the drain's charge, about 50 fC, went into
   the load. Rerunning the deck with each small block as its schematic in turn showed the detector
   as the cause (1.13 V and 2.6 uA with only the detector a schematic).

Fix
   A first fix made both gate capacitors four times wider, Mp_cap W 16 and Mn_cap W 8. Reruns of
   the same deck with one of them widened at a time showed that only Mp_cap mattered (preset at
   1.19 V of vdd with Mp_cap alone, 1.34 V with Mn_cap alone), so Mn_cap went back to W 2. With
   Mp_cap W 16 the peak row read 1.27 to 1.36, but ``sleep_supply`` at ff_hot rose from 0.80 to
   0.999 uA, 0.1% under its 1 uA: Mp_cap is in inversion while sense rises as vccd falls, so its
   capacitance there is about three times the one that helps on the vdd ramp, and sense crossed
   the inverters' thresholds more slowly. Mp_cap became Csense, a MIM capacitor of 5 x 5 um with
   sense on its top plate, whose capacitance does not depend on the voltage. Drawn and extracted,
   it gives a pulse of at most 3.71 uA (fs_cold, -40 C) against a final 4.49 uA, startup_peak
   1.27 to 1.35 at the five corners, set by the core's own overshoot, and ``sleep_supply`` 0.87 uA
   at ff_hot and 0.85 uA at sf_hot (``signoff sim`` of startup_card and top at each corner). The
   drawn detector shrank from 1562 to 1387 um2. The pulse itself remains at every power-up, a few
   nanoseconds at 1.7 to 2.7 us of the 10 us ramp; the datasheet says so.

False operating points with the start-up drawn
----------------------------------------------

What failed
   The first clean-clone CI run with every block drawn (commit 1f2960c) gave no value for seven
   rows: the loop bench at ss_cold, -40 C found the kick gate at -0.64 V and refused its AC runs;
   the model bench's operating point at ss_cold was implausible and its settling transient still
   moved at 60 us; and two of the 20 mismatch samples of drift_card stopped on an overflow in the
   body equation of a resistor segment of the start-up. The same decks had solved with the
   start-up as its schematic.

Cause
   The drawn Rpull is 30 series segments of res_xhigh_po, each with the kit's voltage- and
   body-dependent resistance, so the operating point has more false solutions, and gmin stepping
   landed on them. Starting guesses for kick and pull_top fixed ss_cold at -40 C but put the kick
   gate at 4.49 V at 125 C; guesses along the whole chain left the core at 2.87 uA there.

Fix
   Each bench solves its operating points in the way its own decks showed to hold. The loop
   bench turns gmin stepping off (``option gminsteps=0``), so a point that direct Newton
   iteration does not solve goes to source stepping, which ramps the supplies as a slow power-up
   does; it then found the running core at all ten corners and temperatures. The drift bench
   adds ``.option rshunt=1e15``, 5 fA per node at 5 V: the failing sample then read the same drift
   to 1e-6 and stopped on no error. Source stepping alone there (``option noopiter``) left several
   samples on false points that read drifts of -800 to -6500%, and gmin stepping off in the shared
   DC fixture broke the trim bench's transients, so each setting stays in the bench it was tried
   on. The model bench's settling transients integrate by Gear's method,
   as the start-up decks do, and its curves are judged again after each round of settling, up to
   four rounds: at ss_cold two false points at -40 and -20 C stood side by side, the first round
   settled only the one at the curve's end, and the other read 57% off.

The start-up's faults invisible once it was drawn
-------------------------------------------------

What failed
   In the same run the planted faults sense_disconnected and pull_up_in_power_down were not
   caught: each patched the start-up's schematic, whose netlist no longer reaches any row now
   that every row simulates the extracted start-up.

Fix
   Both faults now patch the start-up's layout script, which the fault's build redraws: the
   sense strap stops short of Mdisable's gate, and a metal1 bar shorts Mpull_off. Run on their
   own, each fails LVS and keeps DRC clean, and the sense fault fails the start-up's own row.
