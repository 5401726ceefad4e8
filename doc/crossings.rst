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

The table comes from ``make crossings`` on commit d0aab19 (``signoff sim sweeps/sweeps.toml ... --samples 0 -j 4``). It gives the worst figure over the five crossed corners and the corner where it falls.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Status
   * - function
     - 8 outputs
     - 8 at every crossed corner, 337.4 to 526.5 MHz at high band code 4, tune 0
     - met
   * - low_band_bottom
     - at most 200 MHz
     - 176.1 MHz at ff_hot_wcs
     - met
   * - low_band_top
     - at least 300 MHz
     - 313.2 MHz at ff_hot_wcs
     - met
   * - high_band_bottom
     - at most 300 MHz
     - 278.1 MHz at ss_cold_bcs
     - met
   * - high_band_top
     - at least 450 MHz
     - 459.8 MHz at ff_hot_wcs
     - met
   * - swing_min, swing_max
     - 300 to 700 mV
     - 306 mV at ss_cold_bcs, 580.6 mV at ff_cold_wcs
     - met
   * - replica_pm
     - at least 55 degrees
     - 67.6 degrees at ss_cold_bcs
     - met
   * - start_time
     - at most 100 ns
     - 14.2 ns at ss_hot_bcs
     - met
   * - vbn_hold
     - at most 0.5 mV
     - 0.382 mV at ff_hot_wcs
     - met
   * - en_pulse
     - 8 outputs
     - 8 at every crossed corner
     - met
   * - tune_span
     - at least 1.15 high-band steps
     - 1.122 at ff_hot_wcs
     - missed, listed in ``signoff/pending``

Every block works at every crossed corner. The tune span misses at ff_hot_wcs, where the slow resistors of the degeneration meet the high current of the fast unit legs (38.3 uA), so one high-band step takes more of the span. The replica keeps vbp 55 mV inside its amplifier's range there, the least of the crossed corners. The kvco and phase benches were not run at the crossed corners.

Long runs
---------

``make settle`` on commit d0aab19 runs high band code 4 at tune 0 for 3 us at tt (``doc/records/settle-tt.txt``). The frequency between 60 and 100 ns is 449.9 MHz against 449.5 MHz at the end, 0.07% apart, so the short benches read a settled frequency.

``make sweep`` on commit d0aab19 runs every code of both bands at tune -0.4 V, 0 and +0.4 V at tt, each point from a disabled start (``doc/records/sweep-tt.txt``). Adjacent codes overlap by 18.7 to 22.9 MHz in the low band and by 12.7 to 15.2 MHz in the high band. The least overlap, 12.72 MHz, lies between high band codes 6 and 7. The sweep was not run at the other corners; the row code_overlap is judged from the model.
