Phase spacing mismatch
======================

The eight outputs of CESRO are 45 degrees apart only as far as the four delay cells, the four converters and the eight output buffers match. Each output's rising edge is set by one ring node, its converter chain and its buffer, so device mismatch moves every edge on its own. The specification holds the spacing error between adjacent outputs at 433 MHz to 1.5 degrees sigma, untrimmed, from a mismatch run on the schematic. The rows phase_sigma_0 to phase_sigma_7 of ``signoff/cesro.toml`` judge it with 20 samples of the phase bench at tt.

This page describes the breakdown of that sigma by device group, which tells you where area buys matching.

Running the breakdown
---------------------

Run it from the project root after ``make netlists``::

    make mismatch

The target calls ``benches/mismatch.py``, which writes its runs to ``build/mismatch/``. Every group gets its own copy of the leaf netlists in which each device outside the group carries ``mm_ok=0``, so that the kit's mismatch model (``mos_tt_mismatch``, ``res_typ_mismatch`` and ``cap_typ_mismatch``) draws only the devices of that group. A run of group ``all`` draws every device. Sample n of every group uses seed n. Two ngspice runs go at a time, one thread each.

You can run some groups only and print the table again later::

    cd benches
    python3 mismatch.py --groups all,converter --workers 1
    python3 mismatch.py --groups all,converter --report-only

The report refuses to combine groups that were run on different netlists.

Every sample runs the whole VCO (``benches/mismatch.sp``) at one fixed setting, high band code 4 and vtune -0.12 V, which the phase bench's search picks at tt for 433 MHz. The run is 120 ns long, because a run without mismatch has settled to 0.001 degrees by then. The frequency search of the phase bench is left out, so each sample runs once instead of five times, and mismatch moves the frequency by less than 0.1%. A sample fails the whole report when its ring gives no settled frequency or an output has no edge.

Groups
------

.. list-table::
   :header-rows: 1
   :widths: 14 50 10

   * - Group
     - Devices
     - Samples
   * - pair
     - the source-coupled pair of every delay cell
     - 10
   * - loads
     - every PMOS and resistor of the delay cell (bias PMOS, load diode, rppd across the load)
     - 12
   * - tails
     - the tail units, leg switches and tune leg of the delay cell
     - 10
   * - node
     - the MOS capacitors and hold devices on the cell outputs
     - 6
   * - converter
     - every device of ``cesro_d2c``
     - 12
   * - buffer
     - every device of ``cesro_outbuf``
     - 6
   * - bias
     - ``cesro_bias``, ``cesro_replica``, ``cesro_tune`` and ``cesro_ctrl``
     - 4
   * - all
     - every device
     - 12

The delay cell's devices are sorted by kind and gate, so a redrawn cell falls into the same groups without a list of names. A device of a kind that the script does not know stops it.

Figures
-------

For every sample the post-processing (``benches/spread.py``, tested in ``tests/test_spread.py``) finds the eight spacing errors in the last eight periods exactly as the phase bench does. It also places each output relative to the mean of all eight (its offset) and splits each pair of outputs k and k+4 into the part they share (one stage's delay) and half their difference (one path through a converter chain and buffer). For every group it prints:

.. list-table::
   :header-rows: 1
   :widths: 14 60

   * - Column
     - Meaning
   * - spacing
     - RMS over the eight spacings of each spacing's sigma, in degrees
   * - worst
     - the largest of the eight spacing sigmas, with its index k (out k to out k+1)
   * - offset
     - RMS over the outputs of each output's offset sigma
   * - stage
     - RMS sigma of the part shared by out k and out k+4
   * - path
     - RMS sigma of half the difference of out k and out k+4
   * - rss
     - root-sum-square of the groups, to compare with group ``all``

A sigma of 10 samples is uncertain by about 22%, and one of 12 samples by about 20%, so compare the RMS columns rather than the worst spacing.

Results
-------

The breakdown is not complete. The table below holds the groups whose runs finished, from ``python3 mismatch.py --report-only --groups all,pair,converter,buffer`` on the cell of commit 9cfd02e with uncommitted changes of the tune stage, before the bias noise redesign (bus filter on the tail gates, vbp filter in the replica loop, loads of 11 um by 0.2 um) was merged. The loads group stopped after 7 of its 12 samples, and the tails, node and bias groups were not run, so those rows are missing. The figures are in degrees at 433 MHz.

.. list-table::
   :header-rows: 1

   * - Group
     - Samples
     - Frequency (MHz)
     - Spacing
     - Worst (k)
     - Offset
     - Stage
     - Path
   * - pair
     - 10
     - 432.6 to 433.5
     - 0.077
     - 0.088 (1)
     - 0.051
     - 0.016
     - 0.048
   * - converter
     - 12
     - 432.9 to 433.1
     - 0.653
     - 0.910 (0)
     - 0.409
     - 0.247
     - 0.326
   * - buffer
     - 6
     - 433.0
     - 0.260
     - 0.410 (2)
     - 0.166
     - 0.111
     - 0.123
   * - all
     - 12
     - 390.5 to 468.3
     - 1.196
     - 1.386 (5)
     - 0.793
     - 0.458
     - 0.647

The three groups add up to 0.707 degrees root-sum-square against 1.196 degrees for the whole, so the groups not yet run (loads, tails, node and bias) carry about 0.96 degrees. Of the measured groups the converter is the largest, about 30% of the whole's variance. The whole also moves the frequency by up to 10%, because the bias and the tail units set the current, and the fixed setting then no longer runs at 433 MHz.

On the present circuit, the 20 mismatch samples of the phase bench in ``signoff run signoff/cesro.toml`` (extracted core, each sample searched to 433 MHz) give spacing sigmas of 0.58 to 1.16 degrees over the eight spacings. The breakdown of that circuit stands in ``signoff/pending`` until ``make mismatch`` has run every group on it.
