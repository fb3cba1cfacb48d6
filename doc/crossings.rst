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
the sign front and line8). The core's four leaf cells simulate from their extracted
layout, the reference, bias and receivers from the schematic, in one run of
``make crossings``.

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
     - 93.6
     - 152.2
     - 0.0051 / 0.0051
     - 2.05 / 2.16
     - 0.42 / 0.07
     - 0.0014
   * - ss_passive_low
     - 152.2
     - 361.3
     - 0.0002 / 0.0002
     - 1.75 / 1.84
     - 1.08 / 0.50
     - 0.0009
   * - ff_passive_high
     - 74.6
     - 152.6
     - 0.068 / 0.003
     - 1.96 / 2.07
     - 0.37 / −0.01
     - 0.0017

Every block works at the three crossings. The fine LSB stays inside its corner row (50 to
200 ps), settling is far inside 2 %, the grant margin stays above 1.3, and the skew stays
inside 2 ps. The coarse LSB misses its corner row (at least 200 ps) at both fast
crossings, as it does at ff_hot, because the unit's fixed part keeps the coarse/fine ratio
near 2 (``doc/unit_precharged.rst``). That miss is listed in ``signoff/pending`` with the
coarse rows. The mismatch samples of ``offset`` and the whole-converter benches were not run
at the crossings.
