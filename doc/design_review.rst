Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and
the plan, each working concrete cases through it by hand. The revision after the first cut
was reviewed again in the same way (cases 11 to 14), and a second reading of the plan added
cases 15 to 17. The revision after the drawn blocks was reviewed once more (cases 18 to 22), and the five-corner revision (cases 23 to 27). The tables keep each case, its severity, the fix, and the test or run that
covers it. "Present" means the test or run is in the project now. "To come" means it waits
for a part that is not built yet, which is then listed in ``signoff/pending``. The crossing
runs are those of the document "Crossing runs", made by ``make crossings`` outside CI.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ngspice reads res_xhigh_po flat over temperature while the model card gives
       tc1 = -2.47e-3/K and tc2 = 2.7e-6/K2, so a core compensated against the flat resistor
       would drift by about 40% on silicon with every row passing.
     - high
     - The core is compensated against the card's coefficient. ``design/card_resistor.py``
       writes a copy of the kit's resistor models with the coefficient restored, and a header
       that uses it in place of the kit's file.
     - Present: ``tests/test_card_resistor.py`` reads +17% at -40 C and -22% at 125 C within
       0.5% on the restored header and a flat resistor on the kit's; ``drift_card`` at every
       corner.
   * - 2
     - The printed second-order condition loses a sign and the curvature terms, has no root
       with sigma*m > 1, and eq. 9 needs k_m before R1 can be found.
     - high
     - ``design/compensate.py`` solves both conditions together from the re-derived eq. 14,
       reports the no-root and no-strong-inversion cases plainly, and falls back to the
       general first-order condition.
     - Present: ``tests/test_compensate.py`` (hand-worked case, no root, sigma*m <= 1
       rejection, finite-difference check, missing and garbled sweeps).
   * - 3
     - Output units at their own density fall in another PMOS model bin than M4, so their
       share moves with temperature.
     - medium
     - M3, M4 and every output unit are one unit device, pfet_g5v0d10v5 W 1 um L 20 um, in
       one bin.
     - Present: one unit device by construction. The drift benches print iout over I(M4)
       at each temperature. It moves by 27% on the card's resistor at tt, on purpose, because
       R4 is tuned so that the output branch cancels the core's own slope.
   * - 4
     - The supply budget gave the array all of 2500 ppm/V, while M3's channel-length
       modulation and the resistors' substrate term add as much again.
     - high
     - The unit's own output conductance turned out to dominate, so one cascode from pcas
       now holds the units' V_SD, M3 has a cascode too, and M2's drain sits one NMOS diode
       below pbias to keep its impact ionization out of the core (see Design failures). R1
       and R3 lie over p-substrate, and only the R4 units over the n-well tied to vdd.
     - Present: row ``supply_regulation`` at every corner, met on the extracted core and
       array, and ``core_supply`` for the core's own share.
   * - 5
     - A trim leg's pass and pull-up devices, driven from the two outputs of one shifter,
       conduct together during a code change and can stop the core.
     - medium
     - ``output_array`` makes non-overlapping drives from cross-coupled NAND gates with a
       slow feedback, so both switches are off first, and both inputs low keeps both off.
     - Present: the top bench steps the code through the real shifters and checks every
       settled current (row ``code_steps``) at every corner. It also prints the worst dip
       below the settled output, the time to settle within 1% and the rise of pbias after
       each step, which show that the core survives but the whole output dips for about
       1 us on every step that turns a leg on (see Design failures).
   * - 6
     - With vccd at 0 during the vdd ramp the shifters resolve by mismatch, so a die can
       power up in test mode at a random code.
     - high
     - ``vccd_detect`` presets every shifter while vccd is below about 1 V: normal mode at
       code 16.
     - Present: the top bench holds vccd at 0 for 25 us after the ramp (rows
       ``power_up_preset_output`` and ``power_up_preset_pad``), and later lowers vccd to 0 from
       test mode and raises it again (rows ``falling_vccd_output`` and ``falling_vccd_pad``).
       The ``preset`` bench powers up with vccd at 0 over 20 fixed-seed mismatch samples
       (rows ``power_up_preset_output_mismatch`` and ``power_up_preset_pad_mismatch``).
   * - 7
     - A settling time taken against the run's own last value passes a core that never starts.
     - high
     - The measure fails unless the final current lies in 3.8 to 7.8 uA and moves by less
       than 0.1% over the last 10 us.
     - Present: ``tests/test_settle.py`` (zero current, unsettled tail, good start, both
       directions of approach).
   * - 8
     - The shifter's input NMOS must beat a PMOS whose overdrive grows with vdd, worst at ss,
       -40 C, vccd 1.62 V and vdd 5.5 V.
     - medium
     - (W/L)n/(W/L)p is 19. The d_cosim bridges use {vccd}.
     - Present: the ``shifter`` bench at every corner (rows ``shifter_rise_delay``,
       ``shifter_fall_delay``, ``shifter_high_level``, ``shifter_low_level``), and the
       crossing run ``shifter_cold`` (ss, -40 C, vccd 1.62 V, vdd 5.5 V) with that bench and
       the top bench.
   * - 9
     - Without clearing the key window, an exit frame can leave the key behind and the
       controller re-enters test mode.
     - medium
     - The window is cleared on entry and on exit.
     - Present: the logic testbench (``benches/logic_tb.sv``, row ``logic_bench``) sends both
       sequences and checks that test_mode stays low for 32 clocks after each exit.
   * - 10
     - A key sent from the first clock after reset loses bits in the reset synchroniser.
     - medium
     - Testers leave two idle clocks after reset_n rises, as the top bench does.
     - Present: the logic testbench (row ``logic_bench``) sends the key from the first clock
       after reset and after one idle clock, which must not enter test mode, and after two
       idle clocks, which must.

Review of the revision
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - In the first cut the array's supply term equals its load term, so at ff_hot about
       14000 ppm/V of the supply figure lies in the core, which an output cascode does not
       touch.
     - high
     - The core's supply term is measured on the core alone at every corner. It came from
       impact ionization in M2, whose drain sat at pbias, so M2's drain now sits one NMOS
       diode below pbias. M3 is cascoded from pcas as well. The budget is split into core
       1200, cascoded array 1000 and resistor substrate 300 ppm/V.
     - Present: ``supply`` at every corner and at the crossing runs for the whole figure,
       and ``core_supply`` (the core's own current against vdd, drawn core) at every corner
       as a stretch row at the core's 1200 ppm/V.
   * - 12
     - pcas has a window on both sides: the cascode leaves saturation at ss_cold with the
       output at 3.0 V, and the units lose their headroom at ff_hot with the output at 0.5 V
       and the lowest trimmed code.
     - medium
     - Both inequalities are stated, with the drop from vdd less the cascode's V_SG held
       between about 0.6 and 1.2 V at every corner.
     - Present: ``load`` from 0.5 to 3.0 V at every corner and at the crossing runs, on the
       cascoded array. The headroom deck (``design/headroom.sp``, run outside CI) gives both
       margins, recorded in the cascode bias schematic.
   * - 13
     - Neither block row sees the planned layout fault, and core_startup left out the output
       array's gates on pbias, the core's next stage.
     - medium
     - The layout fault is caught where the extracted core is simulated (R1 drawn 20% long
       fails ``output_typical``). core_startup loads pbias with the output array and uses
       the start-up circuit's schematic.
     - Present: the fault entry ``r1_drawn_long`` that must fail ``output_typical``, and
       ``core_startup`` at -40 and 125 C on the drawn core with the output array's schematic
       on pbias.
   * - 14
     - R1 interdigitated with R3 over a vdd well moves I2 by about 550 ppm/V through the
       resistor body's coefficient to the layer below.
     - low
     - R1 and R3 lie over p-substrate, and only the R4 units over the n-well tied to vdd.
     - Present: ``supply`` and ``core_supply`` on the extracted core, which draws R1 and
       R3 over p-substrate.

Further cases
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The core's temperature slope moves with process, so one fixed R4 cannot hold the drift
       at both process extremes.
     - high
     - The core was resized so that I2 is flat to first order, with short R4 units. The
       case still holds in part: the tilt swings by about 6.5% between ss_cold and ff_hot.
     - ``drift_card`` at every corner, with its tilt and bow. Per-die slope taps were not
       built, and the row stays open.
   * - 16
     - A live code change can tie pbias to vdd through a leg's switches and stop the core,
       and no bench makes one through the real shifters.
     - high
     - As case 5, with the top bench raising vccd after vdd with code 13 on the pins, then
       loading codes 16, 15, 16, 0, 31 and 16.
     - Present: row ``code_steps``.
   * - 17
     - No row judges the extracted core and output array.
     - medium
     - A configuration of kind analog for each drawn block, and their extracted netlists in
       the whole macro at every corner.
     - Present: ``signoff/core.toml`` and ``signoff/output_array.toml``, and the layout keys
       in ``signoff/indwidref.toml``.

Review of the revision after the drawn blocks
---------------------------------------------

The core and the output array were drawn and every row was met except the drift at ss_cold, so
the plan was revised: M4 at the units' V_SD through a cascode from pcas, a power-down mode with a
new pin enable, and a start-up that does not overshoot. The revised plan was reviewed again, with
the built netlists and their measured figures, and gave the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - A wake-up is the worst overshoot. With enable low, pcas would drift up towards vdd, and
       an unlimited kick at a full supply makes the units conduct twenty times their share. A
       peak row only on the ramp bench, where pcas starts at 0 V, would not see it.
     - high
     - In power-down pcas is held at vss with the stack of cascode_bias cut, so a wake-up starts
       as a power-up does, and the kick is current-limited and sized at 5.5 V and at ss_cold,
       -40 C.
     - Present: the ``power_down`` bench at every corner, -40 and 125 C, with rows on the
       wake-up time and on the wake-up's peak over its final value.
   * - 19
     - Holding the output cascode off until the core runs locks the core at zero, because pcas
       also drives the cascodes of M3 and M4.
     - high
     - Not built. Only a separate gate node for the output cascode, switched to pcas, could
       do it.
     - Present: ``startup_card`` and ``core_startup`` at -40 and 125 C at every corner, whose
       settling measure requires the final current inside its capture range.
   * - 20
     - Centring the core cannot reach a drift well below 4%, since every searched core swings
       by 6.4% or more between ss_cold and ff_hot and the sizes move every corner along one
       line.
     - high
     - The target stays 4% at every corner. Margin needs a change that narrows the swing, and
       each one tried is an attempt in Design failures.
     - Present: ``drift_card`` at every corner with its tilt and bow, and
       ``drift_card_tc_mismatch`` over 20 fixed-seed mismatch samples.
   * - 21
     - A falling vccd would turn a disabled macro back on if enable's shifter were preset by the
       vccd detector, so a chip that sets enable low and then turns vccd off for deep sleep
       would restart the core at code 16.
     - high
     - Enable's shifter is preset only at vdd power-up and keeps its state when vccd falls and
       returns.
     - Present: the top bench sets enable low, turns vccd off for 20 us and back with enable
       still low, and holds the 5 V supply current and iout over every 5 us window (rows
       ``sleep_supply`` and ``sleep_output``).
   * - 22
     - A drop in cascode_bias that moves with vdd shifts M3, M4 and every unit by the same V_SD
       and cannot explain the supply term of the first matched trial (5200 to 9100 ppm/V). A
       current into pbias, a or b must.
     - medium
     - Every current into pbias, a and b was measured against vdd in the trial netlist before
       anything was resized (see Design failures).
     - Present: the recorded run in Design failures, and ``supply`` and ``core_supply`` at
       every corner.

Review of the five-corner revision
----------------------------------

Two skewed corners joined the lock (sf_hot and fs_cold), and the slope's floor was traced to M1's
V_TN and the resistor's sheet corner. The plan's next step (a start-up that releases on the core's
current, the core's loop margin, the slope's shares) was reviewed with the built netlists and
their measured figures, and gave the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - A loop-gain bench broken at one node passes an unstable core: broken at pbias it reports
       the M4-cascode loop while the M1-M2 loop stays closed inside the open path, and broken at
       a it misses the M4-cascode loop. The positive self-bias loop has no crossover, nor has an
       AC run on the zero state or on a false operating point.
     - high
     - Two probes, in the wire into M2's gate and in the wire into M4's gates, each run twice
       (Middlebrook's general method), on an operating point checked first as the DC fixture
       checks it; a missing crossover fails; the self-bias loop's DC return ratio is printed
       and held between 0 and 1. The bench found 32 to 35 degrees of phase margin on the M1-M2
       loop at -40 C; M2 went to W 16 and Ccomp to two 30 x 30 um capacitors (see Design
       failures).
     - Present: ``benches/loop.py`` at every corner, -40 and 125 C, with rows
       ``loop_phase_margin_m2``, ``loop_phase_margin_m4`` and ``loop_return_ratio``;
       ``tests/test_loop.py``; ``benches/line_step.py`` at every corner with rows
       ``line_step_excursion`` and ``line_step_settling``.
   * - 24
     - A release sensed from a bare pbias copy lets go before the cascodes conduct, and a
       release set near half of the final current is re-armed by a code step, which lifts pbias
       185 to 235 mV for about 0.5 us.
     - high
     - The sense is eight output units under their own cascode from pcas, mirrored sixteen
       times onto the kick gate; Rpull alone turns the kick on, the sense only releases it, at
       3 to 6% of its final current, and a re-arm takes about 2.5 us, the time constant of Cfilter and Rpull (estimated, not simulated).
       pcas starts from vss and the kick holds it about 1 V under its level with a limited
       sink; the cascode bias's stack carries twice its former current with no hold capacitor.
     - Present: ``startup_card``, ``core_startup`` and ``power_down`` at every corner, -40 and
       125 C, with rows ``startup_settle`` (13 us), ``startup_peak`` and ``wake_up_peak``
       (1.5) and ``startup_kick_released``; the planted fault
       ``tests/faults/sense_disconnected.patch``; the top bench's code steps.
   * - 25
     - The model bench cannot run at sf_hot or fs_cold: it held parameter sets for tt, ss and
       ff only, so the model rows failed there with or without the planted R3 fault.
     - high
     - Five parameter sets keyed by corner, refitted by ``make model-params`` after every core
       change.
     - Present: the model bench at every corner; ``tests/test_model_bench.py`` checks that every
       locked corner has a set; the planted R3 fault.
   * - 26
     - A search or centring of the core trades drift for margins that it never judges: R3's drop
       comes out of M3's V_SD, a longer M1 loads node b, and nothing bounds the untrimmed
       current's spread over the fifteen pairings.
     - medium
     - A centring candidate is judged at all fifteen pairings and rejected outside 4.0 to 7.4 uA
       untrimmed, within 0.1 V of V_DSsat for M3 or a unit at 4.5 V, -40 C, slow PMOS, output
       at 3.0 V, code 31, or above 1200 ppm/V of core supply term at ss_cold or fs_cold.
     - Present: the centring record in the document "Drift search", the crossing runs at the
       fifteen pairings, and the supply, load and capture rows at five corners.
   * - 27
     - Five corners with the new benches put CI at about 33 to 43 minutes.
     - medium
     - The loop bench stays AC only, faults aim at short benches, and every bench is timed in
       the first five-corner run; no gate leaves CI for time.
     - Present: the CI time and the bench times in the README.
