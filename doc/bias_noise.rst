Bias noise
==========

The ring's frequency follows three bias nodes of the core: vbp on the loads, the bus on the tail gates and vbt on the tune legs. Their noise at 1 MHz from the carrier turns directly into phase noise, and it is common to all four cells, so each node is filtered close to the gates that it drives.

Design
------

The tail gates and the leg gates of the four cells and the replica sit on the bus for good. Each tail unit has its own source switch, so the leg ratios stay exact, and the diode units that make vbn_raw carry the same switch, always on. The bus is the filtered node: vbn_raw reaches it through a 0.5 Mohm rppd onto 30 pF of MIM (R C^2 of 4.5e-16 ohm F^2). No switch sits between that capacitance and any tail gate.

The tails' turn-on charge must not come from the filter capacitor. From en to en_d the capacitor's bottom plate floats (its switch opens slowly, so its own channel charge drains to vss), the tail switches close about 3 ns later, and a bypass from vbn_raw refills the gates. When en_d rises the plate closes first, so the bus returns to the level that the capacitor held before enable, and then the bypass opens. While en is low a larger refill switch helps the bypass, so the bus follows a range change within the minimum en-low time.

The replica, the tune stage and the bias run whatever en does, so once the bias has settled after power-up (the datasheet's section Enable and range sequencing), vbp, vbt and the bus are at their running values when the ring starts. vbp is filtered inside the replica loop: a 10 Mohm rhigh between the amplifier and the one vbp node that the replica and the cells share, and 20 pF of MIM from that node to vdd. The gate leakage of all loads then drops across the resistor alike and the loop removes it. The filter sets the loop's dominant pole, so the loop's unity gain lies at 2.8 to 48 kHz over the replica bench's settings and corners, and the replica's own noise reaches vbp only through the loop gain left at 1 MHz, about 0.01 to 0.02 at typical for a gain that falls as 1/f above its unity gain (11 and 24 kHz at tt). From en low until en_d a transmission gate shorts the resistor and the loop's unity gain lies at 1.1 to 28 MHz. These figures come from the replica bench in the clean-clone CI run of commit cd39173. vbtail, which biases the tune tails and the amplifier's tail, passes a 2 Mohm rhigh onto 5 pF of MIM.

vref, the level to which the loop holds the low level of the swing, is vdd less the drop of iref across 12.3 kohm of rppd, as wide as the load resistors, so these carry the same current at the low level at every resistor corner. The branch's current sink is a copy of the input diode and its cascode, twelve fingers each, so its mismatch is that of two 12 um2 devices. vref reaches the amplifier through 136 kohm of rppd onto about 20 pF, most of it a PMOS capacitor, a pole at 55 kHz, which keeps the sink's current noise off vref at 1 MHz. The capacitor's gate leakage (9 nA at tt, up to 69 nA at ff_hot with wcs resistors) flows through both resistors and lifts vref by 1.3 to 11 mV, which the band and swing figures include. The record "vref spread by the mismatch of its mirror" gives the sizes' reasons and figures.

The delay cell is 1.5 times the width of the cell that the record "Attempts at the flicker noise of the ring loads" sized, and its loads are 29.25 um by 0.48 um in three fingers, which at 1.5 times the current cut their flicker noise by about 2.3 dB against 1.5 times the loads of 13 um by 0.32 um. Their length and width sit between two limits. A longer load of the same W/L adds less output conductance, so the ring settles less at high code and the swing at ff_cold falls toward 300 mV. A narrower load needs vbp close to vss at ss_hot, high code 7, and the high band top then falls below 450 MHz. With the loads of 13 um by 0.32 um the bench gave -2.65 GHz/V on vbp and -2.92 GHz/V on the bus at typical (452.9 MHz), as recorded in "Attempts at the flicker noise of the ring loads".

Estimate
--------

The bias_noise bench runs at high band, code 4, tune 0. A transient of cesro_osc with the extracted core steps the core's own vbp, bus and vbt inputs in turn by +3 mV and -3 mV (vbt by 10 mV) through bench sources, 15 ns each, and takes each node's df/dV from the frequency in those windows. One ``.noise`` then gives the noise of the sum of the three nodes, each weighted by its df/dV, on a static copy of the oscillator with the schematic core: bias, control, replica, tune stage and four cells whose inputs are held at vdd - 0.3 V, with the control lines at their enabled levels and without the converters. The phase noise at offset f_m follows from the frequency noise S_f as S_f / (2 f_m^2). The bench prints the figure, the sensitivities, the share of each block and its three largest devices. It took 5.4 CPU minutes at typical in the clean-clone CI run of commit 89afb2d, on a slow host.

The table comes from the bias_noise bench at tt in the clean-clone CI run of commit 89afb2d (extracted core in the transient, high band, code 4, tune 0, 445.5 MHz). Shares add as root-sum-square. The three largest devices are the tune stage's PMOS load xm5 (drain current noise, 2.68 Hz/rtHz), the bus filter resistor (body, 2.45) and the tune stage's xm3 (flicker, 2.40). The replica's share includes its leg switch SB, whose channel noise reaches the legs while the ring runs.

.. list-table::
   :header-rows: 1

   * - Source
     - Hz/rtHz at 1 MHz
     - dBc/Hz alone
   * - all bias terms
     - 6.47
     - -106.8
   * - tune stage (vbt)
     - 4.93
     - -109.2
   * - bias block
     - 3.45
     - -112.2
   * - replica
     - 2.33
     - -115.7
   * - the four static cells' devices through the bias nodes
     - 0.515
     - -128.8

The limit of the row bias_noise is -104 dBc/Hz at typical. The other corners come from ``make bias-noise-corners``, recorded in ``doc/bias_noise_corners.txt`` on commit 037a21a, at the same setting, so their frequencies differ. Every corner meets the limit, ss_cold by 0.8 dB at 375.2 MHz and ff_cold by 1.5 dB at 549.9 MHz, where the sensitivities are highest; at ss_cold the replica's leg switch SB is the second largest device. On commit d0aab19 ff_cold missed it at -103.7 dBc/Hz, when the bench still drove the core from copies of its bias nodes, which took the ring's load off vbp and raised the vbp sensitivity there from -3.1 to -4.0 GHz/V (failure note "Phase noise run faster than the oscillator at ss_cold").

.. list-table::
   :header-rows: 1

   * - Corner
     - Frequency
     - Bias terms
     - Largest device
   * - tt
     - 445.5 MHz
     - -106.8 dBc/Hz
     - tune stage PMOS load, drain thermal
   * - ss_hot
     - 342.6 MHz
     - -112.7 dBc/Hz
     - tune stage PMOS load, drain thermal
   * - ss_cold
     - 375.2 MHz
     - -104.8 dBc/Hz
     - bus plate switch, drain thermal
   * - ff_cold
     - 549.9 MHz
     - -105.5 dBc/Hz
     - bus filter resistor, body
   * - ff_hot
     - 471.9 MHz
     - -111.1 dBc/Hz
     - tune stage PMOS load, drain thermal

What it leaves out
------------------

The estimate covers the bias terms only. It leaves out the ring cells' own pair, load, diode, resistor, tail and switch devices, whose noise the model adds, as well as the converters, the output buffers and the supply. It is a small-signal estimate at the static operating point, with the sensitivities of one setting, because ngspice has no periodic noise analysis. At corners other than typical, code 4 does not run at 433 MHz, and the sensitivities there belong to the frequency in the table.
