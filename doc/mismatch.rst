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

Every sample runs the whole VCO (``benches/mismatch.sp``) at one fixed setting, high band code 4 and vtune -0.12 V, which gave 433 MHz on the schematic of an earlier commit. The run is 120 ns long, because a run without mismatch has settled to 0.001 degrees by then. The frequency search of the phase bench is left out, so each sample runs once instead of five times, and mismatch moves the frequency by less than 0.1%. A sample fails the whole report when its ring gives no settled frequency or an output has no edge.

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

The table comes from ``make mismatch`` on commit 3f464ff (the groups run as four processes of two workers each, then ``python3 mismatch.py --report-only --groups pair,loads,tails,node,converter,buffer,bias,all``). It simulates the schematic core, which carries no drawn wiring, so the fixed setting runs near 462 MHz instead of 433 MHz. The figures are in degrees.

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
     - 461.5 to 462.5
     - 0.087
     - 0.100 (1)
     - 0.064
     - 0.018
     - 0.062
   * - loads
     - 12
     - 456.7 to 467.7
     - 0.491
     - 0.664 (1)
     - 0.315
     - 0.134
     - 0.286
   * - tails
     - 10
     - 459.5 to 464.4
     - 0.093
     - 0.118 (1)
     - 0.061
     - 0.060
     - 0.007
   * - node
     - 6
     - 461.8 to 462.0
     - 0.031
     - 0.049 (7)
     - 0.027
     - 0.012
     - 0.024
   * - converter
     - 12
     - 461.8 to 462.0
     - 0.678
     - 0.943 (0)
     - 0.424
     - 0.256
     - 0.338
   * - buffer
     - 6
     - 461.9
     - 0.264
     - 0.413 (2)
     - 0.170
     - 0.113
     - 0.127
   * - bias
     - 4
     - 486.6 to 533.8
     - 0.009
     - 0.011 (4)
     - 0.007
     - 0.006
     - 0.004
   * - all
     - 12
     - 344.5 to 529.3
     - 0.816
     - 0.940 (4)
     - 0.536
     - 0.328
     - 0.423
   * - rss of the groups
     - 
     - 
     - 0.888
     - 
     - 0.563
     - 0.317
     - 0.465

The converter is the largest group, followed by the loads and the output buffer. Their shares of the whole's variance are 69%, 36% and 10%; with 4 to 12 samples a group, each share is uncertain by 20 to 35%, so they add up to more than 100%. The pair, the tail units, the node capacitors and the bias blocks hardly move the spacing. The converter's path part (half the difference of out k and out k+4, 0.34 degrees) is larger than its stage part, because each output has its own coupling capacitor and self-biased inverter. More area in the converter's inverters is therefore the first place to buy matching, then longer loads, which the swing at high code limits (see the section Design of the Bias noise page).

The bias group moves the frequency by up to 15% at the fixed setting, because the reference mirror and the DAC's diode set every tail current. The spacing does not follow, but the code range must cover that spread as well as the corners.

On the present circuit, the 20 mismatch samples of the phase bench in the sign-off run (extracted core, each sample searched to 433 MHz) give the spacing sigmas in the README's results table.
