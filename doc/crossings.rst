Crossed corners
===============

The five corners of the sign-off move process, supply, temperature and the passives together. The crossed corners below move them apart, so that a block which only works when its transistors and its resistors drift the same way shows up. ``make crossings`` runs the shortest bench of each block once at each of them, outside CI, and records the output in ``doc/records/crossings.txt``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors, capacitors, HBT
   * - ff_hot_lowv
     - ff
     - 1.08 V
     - 125 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.08 V
     - 125 C
     - wcs
   * - ff_cold_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs
   * - ss_hot_bcs
     - ss
     - 1.08 V
     - 125 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs

Slow and cold transistors with slow passives (ss, 1.08 V, -40 C, wcs) are the sign-off's own ss_cold corner. The benches are function, band_low, band_high, replica, bias_dc, tune_dc, start, en_pulse and swing, each with the rows of ``signoff/cesro.toml`` applied to it. The whole-VCO benches simulate the extracted core.

Results
-------

The table comes from ``make crossings JOBS=8`` on commit b6697a4 (``doc/records/crossings.txt``), except the swing, which comes from ``make crossings CROSSING_BENCHES=swing CROSSINGS_RECORD=crossings-swing`` on commit 8554034 (``doc/records/crossings-swing.txt``), whose swing bench runs its tune ends as long as its runs at tune 0. The circuit is the same in both. The table gives the worst figure over the five crossed corners and the corner where it falls.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Status
   * - function
     - 8 outputs
     - 8 at ff_hot_lowv, ss_hot_bcs and ss_cold_bcs (429.9 to 517.3 MHz at high band code 4, tune 0), no figure at ff_hot_wcs and ff_cold_wcs
     - not measured at two corners, listed in ``signoff/pending``
   * - low_band_bottom
     - at most 200 MHz
     - 182.1 MHz at ff_hot_wcs
     - met
   * - low_band_top
     - at least 300 MHz
     - 314.1 MHz at ff_hot_wcs
     - met
   * - high_band_bottom
     - at most 300 MHz
     - 271.5 MHz at ss_cold_bcs
     - met
   * - high_band_top
     - at least 450 MHz
     - 449.96 MHz at ff_hot_wcs
     - missed, listed in ``signoff/pending``
   * - swing_min
     - at least 300 mV
     - 299.886 mV at ss_cold_bcs, high band code 5, tune 0
     - missed, listed in ``signoff/pending``
   * - swing_max
     - at most 700 mV
     - 591.8 mV at ff_cold_wcs, low band code 1, tune 0
     - met
   * - replica_pm
     - at least 55 degrees
     - 79.8 degrees at ss_cold_bcs
     - met
   * - start_time
     - at most 100 ns
     - 28.8 ns at ss_hot_bcs
     - met
   * - vbn_hold
     - at most 0.5 mV
     - 0.494 mV at ff_hot_wcs
     - met
   * - en_pulse
     - 8 outputs
     - 8 at every crossed corner
     - met
   * - tune_span
     - at least 1.15 high-band steps
     - 1.121 at ff_hot_wcs
     - missed, listed in ``signoff/pending``

Every block works at every crossed corner, and four cases stand in ``signoff/pending``. The least swing falls at ss_cold_bcs, where the bcs resistors lower the swing target and the slow, cold transistors leave the ring furthest below it at the high codes. The high band there stays within 2 mV of its least from code 4 to code 6, at tune 0 and at +0.4 V, and the code sweep, whose runs are longer, reads 0.7 mV more at the same setting. At ff_hot_wcs the slow passives lower the whole high band, so its top falls 0.04 MHz short. The same corner gives the least tune span, where the slow resistors of the degeneration meet the high current of the fast unit legs (57.7 uA), and keeps vbp 21 mV inside its amplifier's range, the least of the crossed corners. At ff_hot_wcs and ff_cold_wcs the function bench's frequency still moves at the end of its 85 ns run, so it counts no outputs, although all eight toggle in phase order there. The kvco and phase benches were not run at the crossed corners.

Long runs
---------

``make settle`` on commit d0aab19 runs high band code 4 at tune 0 for 3 us at tt (``doc/records/settle-tt.txt``). The frequency between 60 and 100 ns is 449.9 MHz against 449.5 MHz at the end, 0.07% apart, so the short benches read a settled frequency.

``make sweep CORNER=...`` runs every code of both bands at tune -0.4 V, 0 and +0.4 V, each point from a disabled start, and reads the frequency and the swing of each of the eight ring nodes (``doc/records/sweep-CORNER.txt``). It was run at the seven corners below, on commit ba35968 with the sweep deck and reader of commit fcfae77, and at no other corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least swing
     - Greatest swing
     - Least overlap of adjacent codes
   * - tt
     - 372.4 mV, high band code 6, +0.4 V
     - 509.3 mV, low band code 0, tune 0
     - 12.05 MHz
   * - ss_hot
     - 466.1 mV, high band code 7, +0.4 V
     - 569.2 mV, low band code 1, +0.4 V
     - 5.72 MHz
   * - ss_cold
     - 399.6 mV, high band code 7, +0.4 V
     - 587.1 mV, low band code 1, tune 0
     - 7.57 MHz
   * - ff_cold
     - 311.9 mV, high band code 4, +0.4 V
     - 443.4 mV, low band code 0, -0.4 V
     - 16.89 MHz
   * - ff_hot
     - 350.8 mV, high band code 4, +0.4 V
     - 432.9 mV, low band code 0, -0.4 V
     - 13.12 MHz
   * - ss_cold_bcs
     - 300.6 mV, high band code 4, +0.4 V
     - 424.7 mV, low band code 0, -0.4 V
     - 12.63 MHz
   * - ff_hot_lowv
     - 366.4 mV, high band code 5, +0.4 V
     - 437.9 mV, low band code 1, -0.4 V
     - 10.56 MHz

Within each band the swing falls as the tail current rises, so its least lies at the +0.4 V end: at low band code 7, and in the high band at code 4 to 7, where it flattens at the fast corners. Its greatest lies at low band code 0 at -0.4 V, or at the slow corners between codes 0 and 2, below which the swing falls again. The swing bench therefore runs +0.4 V at low band code 7 and high band codes 4 to 7 and -0.4 V at low band code 0 besides every code at tune 0. Where the greatest swing lies between those settings, at ss_hot and ff_hot_lowv, the bench's runs come within 1 mV of it. The row code_overlap is judged from the model, which gives 5.2 MHz at ss_hot.
