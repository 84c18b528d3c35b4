Design review
=============

The review of the first plan found the faults below. Each row names the test or the run that covers it, and an open row names the part that will carry its test. The figures come from ``signoff run signoff/primitives.toml`` and ``make test`` on this checkout.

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
     - TopVia2 down to TopMetal1 pads under LA and LB, pins on 27/2, labels on 27/25, the device name on 63/0, four nodes in the deck's order and all four sizes. The deck measures w = 2 um, s = 2 um, d = 56 um, nr_r = 2 on ``folded_line``.
     - ``signoff run signoff/primitives.toml``: lvs and pex of ``folded_line`` pass. ``tests/test_geometry.py::test_drawn_d_is_above_zero``.
   * - 2
     - The paper's outline (96 um by 296 um, 28,416 um2) is over the 28,400 um2 limit, and every drawn layer counts.
     - blocking
     - ``check_outline`` in ``budrf.primitives`` refuses a bounding box over the limit, and ``folded_line`` passes through it (21,377 um2). The filter's budget and its ``core_area`` row come with the filter.
     - ``tests/test_geometry.py::test_area_just_over_the_limit_is_refused`` (28,401 um2). The ``core_area`` row is open until the filter is drawn.
   * - 3
     - The sizing chain has no solution for the paper's example at 28 GHz, and the strip's node capacitance is ignored.
     - serious
     - Open: the sizing step and the loaded solve are not built yet.
     - Open, listed in ``signoff/pending`` (the filter rows and ``budrf:study:paper_example``).
   * - 4
     - The C2 fault sits upstream of the trim that undoes it, and moves the peak by little.
     - serious
     - Open: the faults come with the filter.
     - Open, ``filter:faults:input_c2_doubled`` in ``signoff/pending``.
   * - 5
     - A solve at typical does not hold the extreme corners, and cornerRES does not move the metal.
     - serious
     - The inductor models scale their resistance with ``metal_scale``. The filter's corners and solve are open.
     - ``tests/test_inductance.py`` covers ``metal_scale`` in the ladder. The corner rows are open with the filter.
   * - 6
     - A 15% acceptance on the reading of the geometry is wider than the passband.
     - serious
     - The Table I notch must lie within 5% of 46.5 GHz. It does not: the best of three recorded attempts gives 51.65 GHz, so the row is open and recorded as out of reach. The sensitivity study needs the filter.
     - The ``notch_frequency`` row of ``signoff run signoff/primitives.toml`` (open), ``tests/test_resonator.py`` for the bench against hand values. ``budrf:study:inductance_sensitivity`` is open.
   * - 7
     - Equation (11) as printed has inconsistent units and can't check (9).
     - minor
     - Open: comes with the sizing step.
     - Open, listed with the sizing in ``signoff/pending``.
