Design review
=============

The review of the first plan found faults 1 to 7, a second review of the strip-line model, after the central cells, found faults 8 to 14, a third review of the reading against the measured resonator found faults 15 to 18, a fourth, of the ground under the strip and the filter's views, found faults 19 to 22, a fifth, of the driver's plan, found faults 23 to 27, and a sixth, of the sized driver, found faults 28 to 35. The numbers are the design review's own. Each row names the test or the run that covers it, and an open row names the part that will carry its test. Faults that the project found itself are in a table of their own below. The figures come from ``signoff run signoff/primitives.toml``, ``signoff run signoff/filter.toml``, ``make standin``, ``make extract``, ``make readings``, ``make size``, ``make sensitivity``, ``make size-driver``, ``make driver-crossings``, ``make driver-levers``, ``signoff run signoff/driver.toml`` and ``make test`` on this checkout.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 1
     - The strip-line drawn as a plain TopMetal2 U-line gives no ``inductor3``, or one with d = 0, which signoff's own-extraction path refuses.
     - blocking
     - TopVia2 down to TopMetal1 pads under LA and LB, pins on 27/2, labels on 27/25, the device name on 63/0, four nodes in the deck's order and all four sizes. The deck also drops every extent edge that meets an edge touching a port, so LC sits on the floor of a cut in the marker, off the bottom edge; with LC on the bottom edge it gave d = 0. In the chosen half-turn reading no port touches the extent, and the deck measures w = 2 um, s = 2 um, d = 664 um, nr_r = 1 on ``folded_line``.
     - ``signoff run signoff/primitives.toml``: lvs of ``folded_line`` passes; pex is open for fault 11. ``tests/test_geometry.py::test_drawn_d_is_above_zero`` (d measured on the drawn cell by the deck's rule, half-turn and mirrored readings) and ``test_port_on_the_measured_edge_leaves_no_d``.
   * - 2
     - The paper's outline (96 um by 296 um, 28,416 um2) is over the 28,400 um2 limit, and every drawn layer counts.
     - blocking
     - ``check_outline`` in ``budrf.primitives`` refuses a bounding box over the limit, and ``folded_line`` (21,512 um2) and the filter (18,083 um2, every drawn layer counted) pass through it. The filter places its five MIMs above, below and inside the strip's outline, Cs in the strip's lower opening.
     - ``tests/test_geometry.py::test_area_just_over_the_limit_is_refused`` (28,401 um2); ``tests/test_filter.py::test_filter_over_the_area_is_refused`` (the filter with a 60 um C2, drawn with the kit's PCells) and ``test_committed_filter_fits``; the ``core_area`` row in ``signoff run signoff/filter.toml`` (met, 18,083 um2).
   * - 3
     - The sizing chain has no solution for the paper's example at 28 GHz, and the strip's node capacitance is ignored.
     - serious
     - ``budrf.equations`` reports the feed bound (211.1 fF from (4) against at least 227.4 fF from (14) for the example at 28 GHz; 164.6 fF against 223.4 fF on the drawn strip at 28.5 GHz) and takes the joint solve of (4), (13), (14) and (15), with L1 + L2 from (2), as its starting point only. The loaded solve then sets C2, C3 and Cs on the whole circuit, with the drawn strip's three-port (its node capacitances at A, B and M inside) and the midpoint line in place, for the centre and the return loss together.
     - ``make paper`` (in ``.ci/run``); ``tests/test_equations.py``: ``test_example_has_no_solution_at_28_ghz``, ``test_feed_bound_just_inside_holds`` and ``test_feed_bound_just_past_stops``, ``test_joint_solve_meets_every_equation``; ``tests/test_sizing.py::test_solve_reruns_to_the_committed_values``; the rows of ``signoff run signoff/filter.toml`` on the schematic (all met).
   * - 4
     - The C2 fault sits upstream of the trim that undoes it, and moves the peak by little.
     - serious
     - ``make size`` writes ``tests/faults/input_c2_doubled.patch``, which doubles the input C2 of the committed design file, and ``signoff/filter.toml`` runs it twice with ``build = "make filter-netlist"``. The scikit-rf cascade of the fitted lumped circuit predicts the peak to move from 26.35 to 27.96 GHz and the return loss to rise from 10.72 to 13.37 dB at typical; the nodal analysis with the strip's three-port predicts 27.61 to 28.87 GHz and a fall from 12.52 to 10.05 dB. signoff's fault run agrees with the nodal analysis: the return loss falls to 7.89 dB at cap_bcs_metal_low and the fault is caught, while the peak stays from 27.53 to 30.55 GHz and is not. The design is not weakened.
     - The two ``[[fault]]`` entries in ``signoff run signoff/filter.toml``: ``input_c2_doubled_return_loss`` passes, ``input_c2_doubled_peak`` is a predicted miss in ``signoff/pending``; the cascade's wrong sense is ``budrf:study:cascade_fit``.
   * - 5
     - A solve at typical does not hold the extreme corners, and cornerRES does not move the metal.
     - serious
     - The inductor models scale their resistance with ``metal_scale`` and their capacitance with the kit's ``cap_cpara``, and ``signoff/primitives.toml`` adds the metal_low and metal_high corners (7.5 and 14.5 against 11 mohm/sq). ``signoff/filter.toml`` adds cap_wcs and cap_bcs at both metal ends. The loaded solve keeps 0.5 on every hold at these nine corners, then serves the aims at typical (a peak from 27 to 30 GHz, at most 3.2 dB, at least 23.5 dB at 14 GHz) and the same holds with all inductance 5% low and high. The aim at 14 GHz and the inductance tolerance are missed and listed.
     - ``tests/test_inductance.py`` covers ``metal_scale`` in the ladder, ``tests/test_model_losses.py::test_capacitors_follow_the_parasitic_corner`` the capacitance. ``tests/test_sizing.py``: ``test_hold_just_past_each_limit``, ``test_aim_just_past_at_typical``, ``test_worst_margin_picks_the_worse_corner_in_both_orders`` and ``test_hold_margin_leaves_the_aims_out``. ``signoff run signoff/filter.toml``: the tightest holds are the peak at cap_wcs_metal_low (26.50 GHz) and the 56 GHz rejection at cap_bcs_metal_low (20.498 dB); ``budrf:study:sizing_aims`` and ``budrf:study:inductance_sensitivity`` in ``signoff/pending``.
   * - 6
     - A 15% acceptance on the reading of the geometry is wider than the passband.
     - serious
     - The Table I notch must lie within 5% of 46.5 GHz. It does not: the chosen half-turn reading gives 41.25 GHz at typical (39.20 to 43.75 GHz over the corners, with the strip's capacitance on the kit's parasitic corner), and attempts 10 to 12 trace the lumping, the coupling and the inductance without closing the miss, so the row is missed and recorded as out of reach after attempts 10 to 12. The sensitivity study needs the filter.
     - The ``notch_frequency`` row in ``make standin`` (missed), ``tests/test_resonator.py`` for the bench against hand values. ``budrf:study:inductance_sensitivity`` is open.
   * - 7
     - Equation (11) as printed has inconsistent units and can't check (9).
     - minor
     - ``make paper`` prints (11) as published (14.62 for the example) beside (9) (3.12), and the sizing never uses it. The slope of (10) is checked against a central difference of the loaded admittance.
     - ``tests/test_equations.py``: ``test_slope_against_derivative_of_loaded_admittance`` and ``test_example_poles_and_q``.
   * - 8
     - Magic's sidewall rule gives 58 aF/um between TopMetal2 arms at the 2 um gap, against 88 to 99 aF/um from a 2D solve of the cross-section. Ground capacitance agrees within 3%.
     - blocking
     - ``budrf.capacitance`` solves the cross-section in the kit's stack (its interconnect technology file), and ``budrf.extract`` takes the coupling of facing pieces from it: 78.06 fF in all against Magic's 51.22 fF on the chosen reading's strip, both printed for every pair. Magic's ground capacitance is kept.
     - ``tests/test_capacitance.py`` (Hammerstad and Jensen's and Wheeler's microstrip formulas within 0.5%, grid convergence within 0.15%), ``tests/test_extract.py::test_solved_coupling_matches_hand_length`` (85.60 fF against 85.60 fF by hand on the chosen reading).
   * - 9
     - Each piece carried its self inductance and then the skin ladder's inductance on top, so the loop from LA to LB was 21% high.
     - serious
     - The ladder's fitted series inductance replaces the self inductance, and each K is computed from the values written. The ladder's filament solve also takes the piece's straight continuations and parallel pieces within 12 um, because with only the neighbours within 4.5 um the loop at 28 GHz was 5% low in inductance and 12% high in resistance.
     - ``tests/test_strip_model.py``, from pin LA to pin LB with the leads: 519.5 pH at 1 GHz against the 530.4 pH partial sum (3%), 469.2 pH and 10.702 ohm at 28 GHz against 472.4 pH and 10.573 ohm from a filament solve of the whole strip with 0.183 ohm of vias (1% and 5%). ``test_planted_double_count_fails_both_loops`` applies ``tests/faults/double_self_inductance.patch`` to a copy and sees both comparisons fail (1686.0 pH at 1 GHz).
   * - 10
     - Ground capacitance lumped at LA, LB and LC cannot load the resonance. Spread along the pieces, with findings 8 and 9 fixed, the notch is 52.1 to 53.8 GHz and about 11 dB deep.
     - serious
     - Ground capacitance sits half at each end of every piece, inside the ``inductor3`` instance. On the chosen reading the notch and its depth are missed (attempt 10: 41.25 GHz and 4.31 dB at typical).
     - The ``notch_frequency`` and ``notch_depth`` rows in ``make standin`` (both missed), ``tests/test_extract.py::test_ground_stays_on_its_pieces``.
   * - 11
     - signoff counts only top-level capacitors of an own extraction against half of Magic's, so pex reports 0 fF against Magic's 80.41 fF and fails. It then runs no bench on the cell, so every row of ``folded_line`` goes unmeasured.
     - blocking
     - The capacitance stays inside the instance. The pex item and the cell's rows stand in ``signoff/pending`` with reasons that start with 'tool:'. ``make extract`` counts the capacitance inside the instance and on the top level against Magic's on the uncut cell (158.4 fF, 1.97 times), and ``make standin`` runs the cell's benches on the schematic, whose model defaults ``make extract`` checks equal to the extracted values. The filter meets the same wall: signoff counts 23.35 fF of top-level wiring against Magic's 77.69 fF. ``make extract`` counts 131.8 fF in the filter's extraction, 1.89 times Magic's 69.69 fF on the whole filter, and fails under half.
     - ``tests/test_extract.py`` (the count with a case just under half, the defaults against the instance in both orders), ``tests/test_standin.py``; the filter's count in ``make extract`` (in ``.ci/run``) and ``filter:pex:filter`` in ``signoff/pending``.
   * - 12
     - A ``metal_scale=1`` default on the ``.subckt`` line shadows a corner's global value, so a metal corner runs at typical metal.
     - serious
     - No default on any subcircuit line. ``models/inductors.spice`` sets ``.param metal_scale=1`` before its subcircuits, and signoff's corner value, which it repeats at the end of each deck, wins.
     - The ``strip_resistance_metal_high`` row in ``make standin``: 6.2750 ohm, 1.318 times the 4.7603 ohm at typical. ``tests/test_extract.py::test_metal_scale_is_global_and_never_a_subcircuit_default``.
   * - 13
     - signoff refuses top-level L and K in an own extraction, so the leads, straps and GND returns can't reach the simulated netlist outside a device.
     - serious
     - The P1 and P2 leads with their TopVia2 arrays, the 4 um lead from the centre bar to LC and the 10 um MID lead are inside the ``inductor3`` model, each with R, a ladder's inductance and mutual terms to the strip. In the filter the strip's own leads to A, B and M take their place. The midpoint line's ``inductor2`` carries the whole branch in series: Cs's Metal5 return to its GND pin (52.5 um), the strap into Cs and the line, with their mutual terms, 67.85 pH at 20 GHz against 14.2 pH for the line alone. Each C3 has 14.49 pH of strap and return in series, kept out of the netlist because signoff refuses top-level inductors; with them in the solve's nodal analysis every row still holds (return loss 10.027 dB at least, against 10.198 dB without).
     - ``tests/test_model_losses.py`` (the leads join the chain at both ends, via counts by hand), the ``terminal_resistance`` row in ``make standin`` (5.0036 ohm). ``tests/test_filter.py``: ``test_return_adds_its_hand_value`` (a 40 um by 5 um return adds Grover's 25.7 pH and twice its 4.1 pH mutual term to the branch, within 3%), ``test_drawn_branch_against_the_partial_sum`` and ``test_c3_return_against_grover`` (14.49 against 14.46 pH); ``python -m budrf.returns`` for the rows with and without the C3 returns (``doc/filter.md``).
   * - 14
     - The reading closes on Table I but not on Tables II and III, the drawn strip is not mirror-symmetric though Section II calls it symmetrically folded, and the captions of Fig. 5 reverse Wf and Wg.
     - serious
     - The geometry page of the user guide lists every statement of the text about the shape and holds three readings against each. The nested reading is out: it contradicts Section II.A and Fig. 3, and its bars face each other across 4 um in Tables II and III. The mirrored and half-turn readings take the tables as printed with every facing gap Wg; the captions' Wf and Wg overlap the arms with Table I's offsets, so the table is taken. Fault 15 changed the choice between the two that remain.
     - ``tests/test_geometry.py``: ``test_each_reading_is_one_shape_with_the_symmetry_it_claims`` and ``test_every_facing_gap_is_wg`` on Tables I, II and III for every reading (the nested reading's 4 um gaps in Tables II and III are a listed miss), ``test_half_turn_reading_of_the_tables`` and ``test_mirrored_reading_of_the_tables`` (gaps and the lengths La, Lb and Lc), ``test_nested_reading_of_the_tables``, ``test_half_turn_reading_refuses_a_broken_set``, ``test_mirrored_reading_refuses_a_broken_set`` and ``test_captions_of_fig_5_break_table_i``.
   * - 15
     - The rule "the reading is fixed from the text alone, and the notch tests only the model" kept the mirrored reading, whose Table I dip lies at 130.0 GHz against 46 GHz measured, and declared the window out of reach after attempts that traced only the model.
     - blocking
     - The rule is rewritten in the geometry page of the user guide: the text rules a reading out, and among the rest the Table I notch, the Lc sweep and the Table II zero decide, with the tables as printed and every facing gap Wg, because the model stands on checks that involve no reading. The study adds a half-turn reading whose halves interleave, and chooses it: 41.25 GHz on Table I against the mirrored reading's 130.00 GHz. The out_of_reach list was withdrawn, and set again only after attempts 10 to 12 on the half-turn reading missed the window.
     - ``make readings`` and its report, ``doc/readings.md`` (not run in CI). ``tests/test_readings.py::test_chosen_reading_table_i_notch_matches_the_report`` runs the chosen reading's Table I case and holds it to the report within 1%. The ``notch_frequency`` row in ``make standin`` (missed, out of reach after attempts 10 to 12).
   * - 16
     - The filter's upper zero rests on the strip's self-resonance, and the mirrored reading's bare Table III strip passes 58 GHz at -1.22 dB.
     - serious
     - The sizing takes f0 from the drawn strip's modelled notch and prints (2) on the fitted half circuit beside it (61.40 against 56.08 GHz). In the chosen reading Table III resonates at 41.05 GHz, so the filter's strip is Table I's resonator with Lc = 172 um, the shortest of Section II.C's sweep (own finding P5), whose loaded filter has its upper zero at 57.1 GHz.
     - ``tests/test_sizing.py::test_design_f0_is_the_drawn_strips_notch`` sweeps the committed strip model and holds the design's f0 to its notch within 2%; ``make size`` (the candidates in ``designs/filter.toml``).
   * - 17
     - signoff 1.6c refuses every honest form of an own extraction whose capacitance sits along an ``inductor3``, so pex and every row of the extracted cell fail.
     - serious
     - The 'tool:' rows stay in ``signoff/pending``, quoting what signoff reports (0 fF of wiring against Magic's 80.41 fF on ``folded_line``, 23.35 fF against 77.69 fF on the filter). The model is never moved to the terminals. For ``folded_line`` the stand-in runs the cell's benches through ``signoff sim --schematic`` on the schematic, whose model defaults ``make extract`` checks equal to the extracted instance, at every corner. For the filter it runs the ``sparam`` bench through ``signoff sim`` on the extracted netlist itself, swapped in for the schematic by ``-D netlist=build/extract/filter.spice``, at all nine corners and 40 mismatch samples, and every binding row is met. The filter's rows stand as one pattern row, ``filter:spec:*``, so that the stand-in, which reads keys as written, still fails when one is missed. The input C2 doubled runs the same way on the extracted netlist with the patched MIMs, and the return loss must miss.
     - ``make standin`` and ``make standin-faults`` in ``.ci/run``, which fail when a binding row is missed or the return loss with the doubled C2 is not; ``tests/test_standin.py``.
   * - 18
     - A full-wave solve of the bare Table I strip finds no dip deeper than 3 dB from 20 to 150 GHz in the mirrored or the nested reading, so the model's dips are deeper than the full-wave solve's, and neither drawn reading is the paper's resonator.
     - serious
     - The study adds the half-turn family (fault 15). Attempt 13 traces one cause of the model's depth on a case that involves no reading, two coupled arms lumped in 1 to 16 sections: two sections an arm put the dip 2.2 dB deeper and 3.3% lower than the converged line. On the drawn strips finer lumping makes the dips slightly deeper (the mirrored reading's from 12.49 to 15.59 dB at eight sections), so the lumping does not explain their extra depth; the chosen reading's model is converged in its sections (attempt 10). No full-wave solver is on this machine, so the model's depth against a full-wave reference stays open, and attempt 12 leaves the shield's image currents open.
     - ``doc/notch/depth_case.py`` (attempt 13) and ``tests/test_readings.py`` for its case; ``doc/notch/trace.py`` (attempts 10 to 12). Open: ``budrf:study:depth_reference`` and ``budrf:study:shield_image_current`` in ``signoff/pending``, and the ``notch_depth`` row (missed, 4.31 dB).
   * - 19
     - Every measured figure of the paper that the model can be held to lies 11 to 15% above the model in frequency, and about 0.8 times the inductance would close the gap. The drawn shield can't carry the image current that would give it, while a Metal1 plane would (0.76 times on the Table I strip), and the filter holds its rows only within 5% of the model's inductance.
     - blocking
     - ``budrf.inductance`` gains an image plane at the top of Metal1 with its loss and the frequency above which it images (1.24 GHz for a solid plane under TopMetal2). On a 100 um by 8 um bar at 28 GHz the image model lies 3.0% in L and 2.2% in R from a meshed Metal1 plate solved as filaments, and the drawn "across" shield, as nodes that take the bar's charging current, stays within 0.9% of the bar alone. The second pattern, Metal1 strips along the arms joined at both ends in a GND ring, is drawn as the primitive's "along" option, clean in DRC and LVS. Attempt 14 runs the readings with the plane, with "along" and without: the plane brings the Table I notch and Lc = 272 um within 1% but leaves Lc = 172 um 6.0% and the Table II zero 8.5% low, so no ground is confirmed within 5%, and the cells keep the "across" shield. The sizing's inductance tolerance is now 0.76 to 1.01 times, from the scale fitted to the four measured dips and the bar cases, and ``make size`` solved the filter on it; the rows that can't be held over that spread stay listed.
     - ``tests/test_ground.py`` (bar cases, each just past its bound, and ``test_planted_image_of_the_wrong_sense_fails_the_plate``, which applies ``tests/faults/image_same_sense.patch`` to a copy); ``tests/test_shield.py``; ``doc/notch/attempt_14.md`` from ``make readings`` and ``python -m budrf.readings --ground plane|along``; ``tests/test_sizing.py::test_tolerance_low_end_is_the_scale_fitted_to_the_committed_readings``; ``make size``, ``make standin`` and ``signoff run signoff/filter.toml``; ``budrf:study:shield_image_current`` and ``budrf:study:inductance_sensitivity`` in ``signoff/pending``.
   * - 20
     - The Hdl21 venv was made with whatever ``python3`` came first on the PATH. With Python 3.13 first, ``make netlists`` stopped, because ihp-hdl21 7.0.0 requires Python below 3.13.
     - serious
     - The Makefile makes ``venv-hdl21`` with the first of ``python3.12``, ``python3.11`` and ``python3`` that is 3.11 or 3.12, and stops with a message that names the need when none is.
     - ``tests/test_hdl21_python.py`` (a PATH with only a 3.13 ``python3`` is refused with the message, and ``python3.11`` is taken before it); ``.ci/run`` on a clean clone with a PATH whose first ``python3`` is 3.13.
   * - 21
     - The planned Touchstone checks could not see a port swap, a column swap or a conjugated phase, because the filter is symmetric and reciprocal, and on a clean clone the views had no reference while the stand-in ran after the tests.
     - serious
     - ``make touchstone`` builds ``build/views/filter_CORNER.s2p`` after the stand-in in ``.ci/run``, holds each file's peak and return loss against the stand-in's figures at its corner, and writes nothing when they disagree; ``make views`` only copies the files. The tests compare complex S at 14 and 28 GHz with an ngspice ``.ac`` run on the filter and on the netlist with the input C2 doubled, where swapped S11 and S22 or swapped ports differ by 4.08 dB and a conjugated file by 160 degrees. Swapped S21 and S12 columns stay invisible on a reciprocal filter.
     - ``tests/test_touchstone.py``; ``make touchstone`` in ``.ci/run``.
   * - 22
     - A shield fault caught through signoff's ``command`` and ``says`` is refused when the command fails on the clean copy or prints the phrase there. A check that found its cells by their shield would skip the patched filter, a hole test would flag a Metal1 guard ring round the strip, and a phrase printed on a pass is refused.
     - serious
     - ``budrf.shield_check`` checks every cell with the inductor marker and fails one whose strip has no Metal1 under it, a loop is a Metal1 hole under a strip rectangle whose extent does not hold the whole strip, and ``no shield under the strip`` is printed only on that failure.
     - The ``shield_deleted`` fault in ``signoff run signoff/filter.toml`` (caught: the command exits with 2 and prints the phrase); ``tests/test_shield_check.py`` (a guard ring round the strip passes, a loop under it fails, a marked cell with no shield fails).
   * - 23
     - Biasing each stripe at peak transit frequency (2.5 mA) leaves almost no gain, because the card's emitter resistance of about 28.5 ohm a stripe degenerates it, so ``gain_floor`` fails on the schematic. The base's capacitance caps the count, and a hand check from gm alone misses by 8 to 13 dB.
     - blocking
     - ``budrf.driver_sizing`` sweeps the stripe (the transit frequency peaks at 2.49 mA at 27 and 125 C, where RE takes 0.62 and 0.56 of the swing), keeps that current as an upper bound only, and chooses the count, the current and the load together from the gain floor at slow_hot, the load drop at every corner, the supply at fast_hot_high and the return loss from 27 to 30 GHz. Seven stripes a side at 1.22 mA each (typical) give 3.840 dB at slow_hot and keep a least margin of 0.213 dB, against 0.026 dB with six (the gain floor) and 0.210 and 0.195 dB with eight and nine (the balance). The hand figure carries RE: 8.43 dB against the bench's 6.61 dB at typical, and 14.29 dB without RE.
     - ``tests/test_driver.py`` (the sizing rerun against ``designs/driver.toml``, the hand figure within 2 dB and without RE past it, the ``.ac`` run within 0.1 dB); the gain bench at every corner in ``signoff run signoff/driver.toml``.
   * - 24
     - The matched pair primitive draws one stripe a side and refuses any other count, while the driver needs five to seven a side.
     - open
     - The schematic repeats seven npn13G2 instances a side with two dummies, the form the layout will draw. The pair's interdigitated form is built with the driver's layout.
     - Open: ``budrf:part:lo_driver`` in ``signoff/pending`` until LVS of the pair's N form and of the driver.
   * - 25
     - The stability row can pass while the stage oscillates: the AC ground's return and the lead inductance make Q2 a common-base stage with an inductive base, and the extracted netlist carries no inductance.
     - serious
     - A study on a copy of the schematic puts one inductance in CG's return, the common emitter node and each base lead. With no damping every row holds only up to 3.1 pH; a 40 ohm rppd in series with CG holds every row at every corner up to 140.6 pH, the first miss being ``phase_balance`` at slow_hot at 143.75 pH. The block holds no inductor. The layout must draw within the bound, and its stand-in adds the drawn returns to the extracted netlist.
     - ``budrf.driver_sizing`` (``make size-driver``) and ``tests/test_driver.py::test_study_copy_adds_four_inductors_only``; ``doc/driver.md`` for the study. Open: the stand-in with the drawn inductances, with the layout.
   * - 26
     - The worst supply cases lie at no plain corner: the most current flows at 2.75 V, 125 C and bcs, and the least current and headroom at 2.25 V, -40 C and wcs. The collector voltage under drive was not held against vce_max.
     - serious
     - Both extremes are locked corners, and the sizing reads all five from the locked file. The supply current is 27.930 mA at fast_hot_high against the 30 mA row, and the least gain and headroom fall at slow_hot and fast_cold. Every collector-emitter voltage at the operating point is printed at every corner (0.645 to 1.102 V). The compression bench holds the largest one over the drive to the 1 dB point: 1.381 V at most, at slow_hbt_fast_rc_hot_high. The 12 crossings of the ranges that no locked corner holds were run on the schematic once; two miss (3.441 dB of gain at slow_hbt_fast_rc_hot_low, 1.261 dB of balance at slow_hbt_fast_rc_hot_high) and are kept as corners of ``signoff/driver.toml``.
     - The seven corners in ``signoff run signoff/driver.toml``; ``tests/test_driver.py::test_every_collector_emitter_voltage_inside_the_card``; ``tests/test_driver_compression.py::test_vce_peak_of_each_transistor``; ``make driver-crossings`` and ``tests/test_driver_crossings.py``. Open: ``driver:spec:gain_floor*`` and ``driver:spec:amplitude_balance*`` in ``signoff/pending``.
   * - 27
     - The drafted issues held too much for one each.
     - fixed
     - The work is split into the sizing with the gain bench, the compression bench with the collector voltage and the crossings, the pair and the layout with the stand-in, the views, and the repair in two.
     - The issue list.
   * - 28
     - The mismatch rows ran at typical only, where the driver has most margin. At slow_hot 14 of 200 new-seed samples fall below the gain floor and 19 exceed the amplitude balance, and at fast_hot_high and fast_cold 15 and 11 draw more than 30 mA.
     - blocking
     - The lock holds every gain-bench figure over the 40 samples at every corner, and the six rows are copied. On the landed schematic three miss: 3.470 dB at slow_hot (sample 23), 1.130 dB at slow_hot (sample 10) and 30.405 mA at fast_hot_high (sample 10). The sizing must hold them.
     - The six rows in ``signoff run signoff/driver.toml``. Open: ``driver:spec:mismatch_gain_floor*``, ``driver:spec:mismatch_supply_current*`` and ``driver:spec:mismatch_amplitude_balance_extremes*`` in ``signoff/pending``.
   * - 29
     - The schematic's margin is smaller than the layout's parasitics: 20 fF on each collector, 15 fF on the emitter node and 8 fF on each base take the gain at slow_hot from 3.84 to 3.38 dB.
     - blocking
     - ``budrf.driver_levers`` holds every candidate with the plan's allowance in a study copy (capacitance on each node, the lead resistances, and 0 or 100 pH in the returns and leads), and the chosen circuit keeps every row with it. Not fixed in the block yet: the driver is to be re-sized to the chosen circuit, and the layout is to show its node capacitances inside the allowance.
     - ``make driver-levers`` and ``doc/driver_levers.md``; ``tests/test_driver_levers.py::test_allowance_copy_puts_each_element_on_its_node``, ``test_allowance_copy_of_two_stages`` and ``test_allowance_copy_of_a_degenerated_second_stage``. Open: the re-sized driver and its layout; ``budrf:part:lo_driver`` in ``signoff/pending``.
   * - 30
     - The reference follows VCC and the rppd corner, so the current spans 14.5 to 27.9 mA over the corners, the 30 mA row binds at the fast corners and slow_hot is starved.
     - serious
     - The lever study compares eight candidates by their least margin with the reserve and the allowance: the landed circuit, a reference drawn from a two-diode shunt node, a mirror of repeated Nx = 1 stripes, and a second stage (DC- or MIM-coupled, with the matched mirror or with emitter rppd). It keeps the MIM-coupled second stage with the matched mirror. The shunt reference spends on its feed the current that it saves at 2.25 V, and no one-stage candidate holds. Not fixed in the block yet: the driver is to be re-sized to the chosen circuit.
     - The comparison table of ``doc/driver_levers.md`` (``make driver-levers``); ``tests/test_driver_levers.py``. Open: the re-sized driver; ``driver:spec:mismatch_supply_current*`` in ``signoff/pending``.
   * - 31
     - An allowance on each node alone passes a layout whose sides differ: 30 fF on one side only gives 1.78 dB of balance at slow_hot.
     - blocking
     - The study copy adds 5 fF on every node of one side, and each corner runs with the extra on either side and takes the worse figure.
     - ``tests/test_driver_levers.py::test_allowance_copy_puts_each_element_on_its_node`` (both sides); the lever study. Open: the layout's node report.
   * - 32
     - The 140.6 pH inductance bound was found at nominal only; at 100 pH 6 of the 40 samples exceed 10 degrees of phase error at slow_hot.
     - serious
     - Not fixed yet. The lever study holds each candidate with its reserve at no inductance and at the first sizing's 100 pH aim, not at a bound of its own; the re-sized driver is to state the bound with the reserve, and the stand-in to run the 40 samples.
     - Open: the re-sized driver's bound study and the stand-in, with the layout.
   * - 33
     - No series resistance reaches the driver's leads, because Magic extracts none in the wires to an npn13G2; 0.5 ohm in each emitter strap takes the gain at slow_hot from 3.84 to 3.61 dB.
     - serious
     - The study copy holds 0.5 ohm in each side's emitter strap and each tail's lead and 2 ohm in each base lead. Not fixed in the block yet: the stand-in is to add the drawn resistances.
     - ``tests/test_driver_levers.py::test_allowance_copy_puts_each_element_on_its_node``; the lever study. Open: the stand-in, with the layout.
   * - 34
     - The 40 fixed samples are redrawn whenever the netlist changes, and a larger Nx does not improve the kit's simulated matching.
     - serious
     - The lever study takes each figure's sigma from 200 samples at each corner with seeds from 70001, apart from signoff's, and the balance's from the signed differences. It draws again at the values that each search reaches, because the sigma moves with them, and judges each set on its own draw. Not fixed in the block yet: the fixed 40 samples are to run once on the re-sized driver.
     - The sigma tables of ``doc/driver_levers.md``; ``tests/test_driver_levers.py::test_reserve_against_a_hand_calculation``, ``test_mismatch_sample_moves_and_repeats`` and ``test_study_keeps_the_round_that_ranks_highest_on_its_own_draw``. Open: the fixed samples on the re-sized driver.
   * - 35
     - A sizing that searched over the samples would take about two hours of CPU, and the drafted re-sizing issue held too much.
     - serious
     - The search runs at nominal with the reserve, and the work is split into the lever study and the re-sized circuit.
     - The issue list.

Own findings
------------

These faults were found by the project itself. They keep their own numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - P1
     - The extracted instance was named ``L1``, which plain ngspice reads as an inductor ("unknown parameter (p2)").
     - minor
     - ``budrf.extract`` writes the instance as ``XL1``.
     - ``tests/test_model_losses.py::test_extracted_netlist_runs_in_plain_ngspice``.
   * - P2
     - The strip model's capacitors carried no dielectric loss, though Section II gives tan delta of 0.01.
     - minor
     - A resistor ``1/(2 pi tan_delta C f)`` beside every capacitor, through ngspice's ``hertz``, with ``tan_delta`` set by ``.param``. On the nested reading's model of attempt 5, at typical, it moved the notch from 54.65 to 54.70 GHz and deepened it from 9.95 to 10.40 dB.
     - ``tests/test_model_losses.py::test_capacitors_carry_the_loss_tangent`` (the loss of a 200 fF capacitor against tan delta by hand at 10 and 28 GHz, for 0.01 and 0.02), ``test_library_sets_the_oxide_loss``.
   * - P3
     - Tests that compared capacitances and inductances in farads and henries used ``pytest.approx`` with its default absolute tolerance of 1e-12, so two capacitances within 1 pF of each other always passed (inductances within 1 pH): the coupling check passed with 104.0 fF against a hand value of 112.8 fF.
     - serious
     - Every such comparison in ``tests/test_extract.py`` and ``tests/test_strip_model.py`` sets ``abs=0`` with its relative tolerance. Each reading's hand value is written for its own shape.
     - ``tests/test_extract.py::test_solved_coupling_matches_hand_length`` for the three readings (85.60 fF against 85.60 fF half turn, 104.00 fF against 104.00 fF mirrored, 112.40 fF against 112.80 fF nested).
   * - P4
     - The half-turn reading put the LA and LB labels at the centres of their pads, which lie partly in notches of the marker. In Table I each label fell on the notch's edge and the deck found the ports; in Tables II and III, the filter's table, it fell outside the marker, and the kit's deck extracted no ``inductor3`` (an empty layout netlist, LVS failed).
     - serious
     - Every reading names each port at the centre of the port's part inside the marker, and refuses a port wholly outside it.
     - ``tests/test_geometry.py::test_deck_finds_each_port_by_its_name`` (every reading on Tables I, II and III), ``test_label_off_the_marker_leaves_no_port`` (the planted label at the pad's centre on Table III) and ``test_port_outside_the_marker_is_refused``; DRC and LVS of every reading on Tables I to III on copies (the geometry page of the user guide).

   * - P5
     - The chosen reading's Table III strip, the filter's as planned, self-resonates at 41.05 GHz. The loaded solve on it misses the sign-off holds by 8.46 (the return loss), and Table I's resonator with Lc = 222 um by 7.53, because the strip's inductance near its resonance leaves no room for the feed and its zero lies below the 56 GHz row.
     - serious
     - The filter takes one of the paper's own strips: ``make size`` sizes Table III and Table I's resonator at Lc = 222 and 172 um (Section II.C, Fig. 5(a)), and keeps the first whose solve holds every row at the sign-off corners, Table I with Lc = 172 um (+0.50). The review of the sizing (below) found the first form of this fix, Table III's widths with La and Lb at Table III's steps, in no table of the paper.
     - ``make size`` and its candidates in ``designs/filter.toml``; the rows of ``signoff run signoff/filter.toml``.
   * - P6
     - The first loaded solve held every row at the seven corners it then knew, but with all inductance 5% low the return loss fell to 8.05 dB at cap_bcs_res_bcs and the 56 GHz rejection to 19.56 dB.
     - serious
     - The solve also serves the holds at both ends of the inductance tolerance, after a reserve of 0.5 on the sign-off corners. The tolerance was 5% either way, and it is now 0.76 to 1.01 times, from the ground study (finding 19). With the parasitic corner, the low metal end and the drawn branch and wiring, the strip allows at most 0.27 on the sign-off holds alone, and the tolerance is not held: at 0.76 times 31 holds miss, at 1.01 times one (9.99 dB return loss at cap_bcs_metal_low), and 5% either way misses 8 and 5.
     - ``make sensitivity`` and ``doc/sensitivity.md`` (not run in CI); ``budrf:study:inductance_sensitivity`` in ``signoff/pending``.
   * - P7
     - The sizing's nodal analysis left out the 55 mohm of the Cs MIM, 0.058 dB and 2.1 degrees off the scikit-rf cascade of the same circuit.
     - minor
     - Added before any design was written.
     - ``tests/test_sizing.py::test_nodal_analysis_against_cascade`` and ``tests/test_equations.py::test_lumped_three_port_against_cascade`` (within 1e-6 dB); the design file's ``nodal_against_ngspice`` (8.1e-6 over every figure and corner).
   * - P8
     - The paper's lumped circuit, even with a term for the coupling of the interleaved halves, misses the drawn strip's filter by 1.26 GHz in peak and 1.8 dB in return loss, and predicts the C2 fault's return loss in the wrong sense.
     - minor
     - No fix. The sizing solves on the strip's own three-port, and the cascade's predictions are printed beside the nodal analysis's.
     - ``budrf:study:cascade_fit`` in ``signoff/pending``; the prediction tables of ``designs/filter.toml``.
   * - P9
     - The offset rows of ``npn_pair`` were first written from kT/q ln(1.1), 3.66 mV of sigma, as if the pair ran at low current. At 1 mA the single stripe runs in high injection: the first sign-off run gave 7.89 mV of sigma over the 40 samples and a sample at -18.42 mV against the bound of 15 mV first written.
     - minor
     - The rows take the sigma from a second simulation of the kit's device at two emitter areas, 5.11 mV for 10% more area and 7.58 mV of sigma, before they landed. Every sample must lie within four sigma and the sigma within half and twice that value.
     - ``tests/test_npn_pair.py::test_offset_rows_follow_the_kit_card``; ``npn_offset`` and ``npn_offset_sigma`` in ``signoff run signoff/primitives.toml``.
   * - P10
     - The ``npn_pair`` test cell loses 12% of its transit frequency on extraction (310.7 to 273.0 GHz at typical, 220.3 to 196.3 GHz at worst_hot), because its base lead and the ring add about 1.1 fF to the device's input, so the 200 GHz row misses at worst_hot.
     - minor
     - No fix yet. Two emitter stripes at 1 mA reach only 175 GHz at worst_hot on the schematic.
     - ``primitives:spec:npn_ft`` in ``signoff/pending``; ``signoff sim signoff/primitives.toml npn_ft --schematic`` for the schematic figures.
   * - P11
     - The substrate tie placed its contacts off the 5 nm grid for some sizes, so the first guard ring of ``bias_resistor`` failed the kit's deck (``cont_drw_Offgrid``, ``Cnt.b`` and ``CntB.a1`` on its side bars).
     - minor
     - The tie puts its first contact and its contact row on the grid, and the guard ring rounds its inner edge out to the grid and refuses a width off it.
     - ``tests/test_guard_ring.py::test_contacts_are_on_the_grid_and_spaced`` (a ring round an off-grid rectangle); DRC of every cell in ``signoff run signoff/primitives.toml``.
   * - P12
     - The rppd segment length was first computed with a width bias of 6 nm, the rppd subcircuit's, and gave 1991.1 ohm for the 2 kohm cell in plain ngspice, because the r3_cmc card's ``xw`` adds 6 nm more.
     - minor
     - The segment length uses both biases, 12 nm.
     - ``tests/test_resistor.py::test_bench_matches_hand_value``, whose hand value reads both biases from the kit's model files.
   * - P13
     - The README's filter claim left out that its rows rest on the solved arm coupling, and its strip resistance rows read as holding over temperature.
     - minor
     - Stated in the README and the filter's guide.
     - No run, documents only.

Review of the filter's sizing
-----------------------------

The sizing changed the plan (own findings P5 and P6), so a separate review, given only the statement of work, the plan and the sized design, worked cases through it and ran the committed schematic in plain ngspice on copies. Its findings, each with the fix made here:

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - The shortened strip was chosen by a model whose notch lies 15% low against the paper's sweep (61.40 against 72 GHz at Lc = 172 um). At 0.727 times the inductance the first design's peak was 33.53 GHz and its return loss 2.54 dB at typical, and its La = 158 um and Lb = 164 um appear in no table, against the statement of work's geometry "as in the paper's tables".
     - blocking
     - The strip is now one of the paper's own (Table I's resonator at Lc = 172 um, Section II.C). The model is not scaled to the paper's figures, because the paper's measured figures judge the model and never tune it. A solve that also holds 0.78 times the inductance reaches -8.03 at best, so no design serves both, and the risk stays open.
     - ``make sensitivity`` (the 0.78 row and the solve that holds it); ``budrf:study:inductance_sensitivity`` and ``budrf:study:strip_zero`` in ``signoff/pending``.
   * - R2
     - The strip model's capacitance had no corner, though the kit's cornerCAP moves extracted parasitic capacitance by ``cap_cpara`` (0.9 and 1.1). With it, the first design's 56 GHz rejection fell to 18.85 dB at cap_bcs_res_bcs.
     - serious
     - Every capacitor of ``inductor2`` and ``inductor3`` is multiplied by ``cap_cpara``, as the kit's ``cparasitic`` is, and the sizing reads the strip at each parasitic corner. The primitives' notch moves to 39.20 GHz at worst_hot and 43.75 GHz at best_cold.
     - ``tests/test_model_losses.py::test_capacitors_follow_the_parasitic_corner``; the rows of ``signoff run signoff/filter.toml``; ``make standin``.
   * - R3
     - The solve held no corner at the low end of the TopMetal2 sheet resistance. At cap_bcs with ``metal_scale`` = 0.6818 and 5% less inductance the return loss was 9.45 dB and the 56 GHz rejection 19.79 dB.
     - serious
     - ``signoff/filter.toml`` adds cap_wcs_metal_low and cap_bcs_metal_low, and the solve holds them.
     - The two corners in ``signoff run signoff/filter.toml``; the crossings in ``doc/sensitivity.md``.
   * - R4
     - The pending row on the strip's zero gave candidate margins (-7.86 and -3.93) that the design file did not hold.
     - minor
     - The row is rewritten from the design file of the last ``make size``.
     - ``signoff/pending`` against ``designs/filter.toml``.

The review found no fault in the MIM's corner model, the bench, the mismatch budget or the figures of the user guide, and did not check temperature, because the kit gives no metal temperature coefficient.

Cases from the second review of the plan
----------------------------------------

A second review of the plan and the specification raised three cases by reading, without simulation. Each row says how this checkout stands on it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Case
     - Failing case
     - Status
     - Fix, or the reason for none
     - Test or run that covers it
   * - 1
     - The GND returns of Cs and C3 and the capacitor straps carry no inductance, so the even mode of the filter sees less inductance in simulation than in silicon, and its resonance sits about 10% high.
     - fixed
     - The case held, and more strongly than it said. The drawn branch from M through Cs to its GND pin is 67.85 pH against the 14.2 pH the design before the layout took, and on that design's extracted netlist the peak fell to 25.08 GHz and the return loss to 8.36 dB at typical. The midpoint line's ``inductor2`` now carries the whole branch with its mutual terms, the filter takes GND at one pin on each side (C3 at A to the top pin, C3 at B and Cs to the bottom one, which the shield joins), the C3 returns are bounded by hand and run with and without in the nodal analysis, and ``make resize`` solved C2, C3 and Cs again on the extraction. Every binding row holds on the extracted netlist.
     - ``tests/test_filter.py::test_return_adds_its_hand_value`` and ``test_c3_return_against_grover``; ``make standin`` on the extracted netlist; ``doc/filter.md`` for the passes and the returns.
   * - 2
     - The Table I notch served both to choose the reading of Fig. 2 and to check the model, so a model error could be hidden by a change of reading.
     - fixed
     - The model is checked against hand values and second solves that do not depend on which reading is right (the coupling against microstrip formulas on straight strips, the inductance of the drawn strip against partial sums and a filament solve of the same drawing, the current crowding against hand estimates), and is never tuned to the notch. The measured figures then judge the readings that the text leaves (the design review's fault 15), and never tune a reading: each takes the tables as printed with every facing gap Wg.
     - ``tests/test_capacitance.py``, ``tests/test_strip_model.py``, ``tests/test_proximity.py`` for the model; ``make readings`` and ``tests/test_readings.py`` for the judgement; ``tests/test_geometry.py`` for the tables as printed.
   * - 3
     - The strip's resistance followed a square-root law per segment, as if each strip were alone, and missed the crowding of opposing currents at the facing edges of the arms.
     - already handled
     - Every ladder is fitted to a filament solve of its piece with its parallel neighbours. On two 10 um TopMetal2 strips 2 um apart at 28 GHz the solve gives 1.64 times the isolated resistance (1.12 with currents in the same direction), and a ladder fitted with the neighbour lies 0.6% from it, against 39% low when fitted alone. The hand estimate by Wheeler's incremental inductance rule gives a ratio of 2.13. The user guide's page on current crowding gives the figures.
     - ``tests/test_proximity.py`` (the pair against the isolated strip and the hand estimates, the ladder with and without its neighbour, grid convergence within 0.5%).
