.. ---------------------------------------------------------------------------
.. ci_sample.rst          The CI sample against section 9 of the design
.. ---------------------------------------------------------------------------

=========
CI Sample
=========

1. Cells and corners
====================

Section 9 of the design fixes the CI sample as all six cells of both libraries at tt_025C_1v80, and inv_2, nor2_1
and ebufn_2 of both libraries at ss_n40C_1v44 and ff_150C_1v95. The sample that ``swank run --sample ci`` builds is
given below, with the sign-off configuration that judges each part.

.. list-table::
   :header-rows: 1
   :widths: 22 42 36

   * - Corners
     - Cells of each library
     - Configurations
   * - tt_025C_1v80
     - inv_2, buf_8, nand2_4, nor2_1, ebufn_2, clkbuf_4
     - ``signoff/ci_hd.toml``, ``signoff/ci_hdll.toml``
   * - ss_n40C_1v44, ff_150C_1v95
     - inv_2, nor2_1, ebufn_2, clkbuf_4
     - ``signoff/ci_hd_extremes.toml``, ``signoff/ci_hdll_extremes.toml``

2. Where the sample differs from the design
===========================================

The sample differs from section 9 in the points below.

1. clkbuf_4 is added at ss_n40C_1v44 and ff_150C_1v95. Yosys maps a design with every written Liberty (section 7.3),
   and abc refuses a library without a buffer: a Liberty of inv_2, nor2_1 and ebufn_2 alone gave "Current library
   is not available". clkbuf_4 is the cheaper of the two buffers (28.7 s of ngspice at tt_025C_1v80 in hd, against
   103.7 s for buf_8, run L of ``reports/ci.md``).
2. ``signoff`` judges every cell of a configuration at every corner of it, so the sample takes two configurations a
   library where section 9 names one.
3. Section 9 also names models at 60 C and 137.5 C built from interpolated tables and played back in CI, and the
   named CI cases. The holding models at 60 C and 137.5 C are built and played back at tt in CI (README section 7);
   the switching models there and the cases of the covering rule are not built, and stand on ``signoff/pending`` as
   ``swank:playback:interpolated_temperatures`` and ``swank:cases:covering_rule``.
4. The two holding faults of section 9 are ``[[fault]]`` entries of ``signoff/ci_hd.toml``, each caught by its named
   1 mm case of ``tests/cases/holding_faults.toml`` (``doc/faults.rst``). The third fault, coupling scaled by 1000,
   comes with the wire model and stands on ``signoff/pending`` as ``swank:faults:coupling_scaled``.

The sweeps of each process run at all of its temperatures in one deck a cell, so the CI sweeps cover -40, 25, 100,
125 and 150 C at tt, -40, 25, 125 and 150 C at ss and -40, 25, 100, 125 and 150 C at ff, although Liberty is written
at the three corners above only.
