Crossings of the corner ranges
==============================

The locked corners pair slow transistors with cold, low supply and high passives, and fast
transistors with hot, high supply and low passives. ``make crossings`` runs each block's
shortest bench once at the crossings that the specification's ranges also allow, through
``benches/crossings.toml``, which adds three corners to the converter's configuration:

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - supply
     - temperature
     - resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 °C
     - low
   * - ss_passive_low
     - ss
     - 1.62 V
     - −40 °C
     - low
   * - ff_passive_high
     - ff
     - 1.98 V
     - 85 °C
     - high

The benches are ``settle`` (reference and bias), ``stage_timing`` (waits, MUTEX, steer and
units), ``lsb`` (the lines and the whole path) and ``offset`` without mismatch (receivers,
the sign front and line8). All figures come from the schematic, in one run of
``make crossings`` (8 minutes of wall time, 14 CPU minutes).

.. list-table::
   :header-rows: 1

   * - corner
     - fine LSB (ps)
     - coarse LSB (ps)
     - settling, power-up / range (%)
     - grant margin, A / B first
     - D − P skew, A / B first (ps)
     - sign offset (LSB)
   * - ff_hot_low
     - 94.8
     - 167.9
     - 0.0053 / 0.0053
     - 2.88 / 2.89
     - 0.13 / 0.08
     - 0.0003
   * - ss_passive_low
     - 152.6
     - 358.7
     - 0.0004 / 0.0004
     - 2.49 / 2.50
     - −0.22 / −0.19
     - 0.0002
   * - ff_passive_high
     - 80.6
     - 171.9
     - 0.031 / 0.003
     - 2.75 / 2.75
     - 0.25 / 0.28
     - 0.0003

Every block works at the three crossings. The fine LSB stays inside its corner row (50 to
200 ps), settling is far inside 2 %, the grant margin stays above 1.3, and the skew stays
inside 2 ps. The coarse LSB misses its corner row (at least 200 ps) at both fast
crossings, as it does at ff_hot, because the unit's fixed part keeps the coarse/fine ratio
near 2.1 (``doc/unit_precharged.rst``). That miss is listed in ``signoff/pending`` with the
coarse rows. The mismatch samples of ``offset`` and the whole-converter benches were not run
at the crossings.
