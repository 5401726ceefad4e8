Phase noise
===========

The phase noise of CESRO at 1 MHz from a 433 MHz carrier comes from two kinds of source. The bias nodes that all four cells share (vbp, the bus and vbt) carry the noise of the bias block, the replica loop and the tune stage into every cell at once, and each cell's own load, pair and tail devices move the delay of that cell alone. Both kinds are slow at 1 MHz, so they turn into frequency noise through the ring's frequency sensitivity. The white noise of each ring node near the carrier adds a third part, through the ring's impulse sensitivity function.

ngspice has no periodic noise analysis, and its devices are silent in a transient run, so the figure is an estimate from ``.noise`` at the static operating point, weighted by sensitivities taken from a transient of the whole VCO.

Running the estimate
--------------------

The estimate is the function ``estimate(folder, root, header, netlist, setting)`` in ``model/cesro_noise.py``, which the model bench calls at each corner with the 433 MHz setting that it has chosen (for example ``{"rng": 1, "code": 4, "vt": -0.2}`` at tt). ``header`` and ``netlist`` are ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` of a command bench whose netlist holds the extracted core, and ``folder`` is the run folder. It returns a dict:

.. list-table::
   :header-rows: 1

   * - Key
     - Content
   * - ``pn_dbc_hz``
     - phase noise at 1 MHz from the carrier, dBc/Hz
   * - ``f_hz``
     - the frequency measured at the setting, Hz
   * - ``sources``
     - each source alone, dBc/Hz, by the names in the table of sources below

You can also call it from a command bench of your own while you work. The function prints its progress, the sensitivities, the node capacitance and swing, each source and the largest device of each noise record. A failed simulation, a missing or garbled record or waveform, a ring that has not settled, or device shares that do not add up to their record's total raise ``NoiseError``. It runs two ngspice jobs, one thread each.

Method
------

Sensitivities
~~~~~~~~~~~~~

One transient of ``cesro_osc`` with the extracted core starts from a disabled ring at the setting and, from 62 ns on, steps four inputs in turn, each up and then down for 10 ns: the core's vbp, bus and vbt inputs through bench sources in series with them (3, 3 and 10 mV), and a current of 20 uA into both outputs of the first cell (p0 and n0). The bias nodes keep the ring's load, so each gives back a few percent of its step while the core's gates take their charge, and df/dV is taken against the step that the run finds at the core's side of each source. The frequency over each window, less its first 2.5 ns, gives df/dV of each bias node and df/di of the first cell's output current. Sources that drove the core from copies of the nodes left the ring's coupling off vbp, and at ss_cold the ring then ran 10.8% faster than ``cesro_osc`` (failure note "Phase noise run faster than the oscillator at ss_cold"). The ring must hold its frequency within 0.1% between the windows before and after the steps. The swing of p0 is taken over the last window.

Noise runs
~~~~~~~~~~

One ngspice run then holds two static circuits. The first is the static copy of the oscillator that the bias noise bench uses (bias, control, replica, tune stage and four cells with their inputs at vdd - 0.3 V). The second is one lone stage of the ring: a cell with its inputs at the same level, the next cell on its outputs, a converter and the extracted wiring of p0 and n0. The lone stage sits on copies of vbp, bus, vbt, en_d and the control lines that pass through a 1 kohm, 1 F filter, so it sees their operating point without their noise. Every device is then counted once: the bias devices through the bias nodes only, the ring devices through their own outputs.

The run gives the stage's output impedance for 1 A into p0s at 1 MHz and at the carrier, and three noise records:

.. list-table::
   :header-rows: 1

   * - Record
     - Output
     - Frequency
   * - ``noise_bias.raw``
     - sum of vbp, bus and vbt of the static oscillator, each weighted by its df/dV
     - 1 MHz
   * - ``noise_stage.raw``
     - v(p0s) + v(n0s) of the lone stage
     - 1 MHz
   * - ``noise_node.raw``
     - v(p0s)
     - the carrier

Conversions
~~~~~~~~~~~

The weighted bias sum is a frequency noise S_f in Hz/rtHz, so sources that move several bias nodes add coherently, as in the bias noise bench.

A current into one output of a cell moves the frequency by half of what the same current into both outputs does, because both outputs of a cell take part in every transition alike. For equal outputs, v(p) + v(n) is the common-mode impedance Z_cm (the voltage at each output for 1 A into both) times i(p) + i(n), so the stage's output noise converts to frequency noise with the weight (df/di) / (2 ``|Z_cm|``). The four cells are alike and their devices independent, so their frequency noise is twice that of one stage.

The phase noise of a frequency noise S_f at offset f_m is S_f^2 / (2 f_m^2).

The white part follows "Jitter and Phase Noise in Ring Oscillators" (A. Hajimiri, S. Limotyrakis and T. H. Lee, IEEE Journal of Solid-State Circuits, 1999)::

    L(f_m) = Gamma_rms^2 * sum(i_n^2) / (2 q_max^2 (2 pi f_m)^2)

with Gamma_rms = sqrt(2 pi^2 / 3) / N^1.5 for N = 4 stages, the sum over the 2N ring nodes, and q_max = C_node V_swing. Each node's noise current i_n is the noise of v(p0s) at the carrier over the magnitude of the node's own impedance there, C_node is the imaginary part of the node's admittance at the carrier over 2 pi f, and V_swing is the peak-to-peak swing of p0 in the transient.

The bias terms, the ring devices at 1 MHz and the white part are independent and add in power.

Sources
-------

Each device of the noise records belongs to one source. Within a source the devices add in power, and each source is given alone in dBc/Hz, so the sources add in power to the total.

.. list-table::
   :header-rows: 1

   * - Source
     - Devices
   * - ``ring_loads``
     - the cells' bias PMOS loads, load diodes and rppd load resistors
   * - ``ring_pair``
     - the cells' source-coupled pairs
   * - ``ring_tail``
     - the cells' tail units, leg units, tune legs and their source switches
   * - ``ring_other``
     - the cells' hold devices and node capacitors
   * - ``ring_white``
     - every ring node's white noise near the carrier, through the impulse sensitivity function
   * - ``converter``
     - the converter on the lone stage's outputs
   * - ``bus``
     - the reference mirror, vbn_raw, the bus plate switch, the bypass and the refill switch, on the tail and leg gates
   * - ``bus_resistor``
     - the bus filter resistor (0.5 Mohm rppd)
   * - ``vbp_replica``
     - the replica half cell, its amplifier and the vbp filter resistor, through the closed replica loop
   * - ``vref``
     - the vref resistor, its capacitor and its current sink, through the replica loop
   * - ``vbtail``
     - the vbtail branch and its filter
   * - ``tune``
     - the tune stage, through vbt
   * - ``control``, ``bench``
     - the control block, and the bench's reference current and control sources

Results
-------

The figures below come from ``estimate`` on commit 01d851b, called by a command bench with the cells of the bias_noise bench (``signoff sim CONFIG BENCH --corner CORNER``, one corner at a time), in the high band at the code and tune voltage in the table, which were picked to run near 433 MHz. Each source is given alone in dBc/Hz at 1 MHz. The sources not in the table are below -125 dBc/Hz at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, vtune
     - Frequency
     - Total
     - ring_loads
     - ring_white
     - ring_tail
     - tune
     - bus
     - bus_resistor
     - vbp_replica
   * - tt
     - 4, -0.2 V
     - 433.3 MHz
     - -98.1
     - -101.2
     - -104.3
     - -107.2
     - -108.9
     - -114.5
     - -114.3
     - -115.1
   * - ss_hot
     - 6, +0.28 V
     - 434.0 MHz
     - -98.9
     - -101.6
     - -104.4
     - -109.3
     - -112.5
     - -116.0
     - -118.9
     - -119.7
   * - ss_cold
     - 5, +0.27 V
     - 441.8 MHz
     - -97.2
     - -99.8
     - -105.6
     - -105.6
     - -107.3
     - -111.5
     - -113.1
     - -117.2
   * - ff_cold
     - 2, -0.12 V
     - 431.4 MHz
     - -97.8
     - -101.6
     - -104.3
     - -106.6
     - -106.8
     - -115.2
     - -112.7
     - -110.7
   * - ff_hot
     - 3, -0.11 V
     - 436.2 MHz
     - -98.7
     - -102.7
     - -102.6
     - -109.7
     - -111.7
     - -118.6
     - -117.7
     - -112.0

The ring's own devices add about 8 dB to the bias terms at tt. The largest single device at every corner is the flicker noise of a cell's bias PMOS load (11 um by 0.2 um), so the row phase_noise (at most -98 dBc/Hz) is missed at ss_cold and ff_cold, and the stretch row (-104 dBc/Hz) at every corner. The loads' df/di of 0.37 to 0.59 MHz/uA and the bias nodes' df/dV agree with each other through the loads' transconductance (at tt, -3.11 GHz/V on vbp over four cells of two loads at 0.485 MHz/uA, half each, is 1.6 mS a load).

The estimate took 1.4 CPU minutes at tt, 1.5 at ss_cold and ff_hot, 1.6 at ff_cold and 2.4 at ss_hot, almost all of it in the sensitivity transient (150 ns of the whole VCO). These runs shared the machine with more jobs than it has cores, which inflates CPU time, and a second run at ss_hot gave the same figures in 3.1 CPU minutes. With the transient's step limited to 80 ps instead of 40 ps, ss_hot took 1.5 CPU minutes, its frequency moved by 0.4% and its total by 0.03 dB.

The loads are now 13 um by 0.32 um. With them, ``estimate`` called the same way with the extracted core of that circuit gives the figures below, and the row phase_noise is met at every corner. The stretch row is still missed. The record "Attempts at the flicker noise of the ring loads" keeps every run, the other sources and the two sizes that were tried before.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, vtune
     - Frequency
     - Total
     - ring_loads
     - ring_white
   * - tt
     - 4, -0.25 V
     - 432.4 MHz
     - -99.5
     - -104.4
     - -104.5
   * - ss_hot
     - 6, +0.25 V
     - 429.9 MHz
     - -100.9
     - -105.2
     - -104.8
   * - ss_cold
     - 5, -0.01 V
     - 434.6 MHz
     - -98.4
     - -102.7
     - -105.8
   * - ff_cold
     - 2, -0.15 V
     - 434.5 MHz
     - -99.0
     - -104.6
     - -104.4
   * - ff_hot
     - 3, -0.09 V
     - 432.9 MHz
     - -100.5
     - -106.7
     - -103.1

Supply pushing and tune port current
------------------------------------

``make pushing`` runs the VCO at tt in the high band, code 4 and vtune -0.2 V, at vdd 1.14 V and 1.26 V, each from a disabled start. On commit 4f91f43 it gave 419.6 MHz and 446.9 MHz, a pushing of 227 MHz/V (``doc/records/pushing-tt.txt``). This is about three times the fine-tune gain, so supply noise of 20 nV/rtHz at 1 MHz alone gives -110 dBc/Hz, and the supply must be filtered or regulated to that level.

``make tune-current`` takes the current into vtune_p and vtune_n from a DC run of the bias, control and tune blocks at vtune -0.4 V, 0 and +0.4 V (figures 0, 1 and 2 in the records). On commit 01d851b the largest current into either port was 0.12 nA at tt and 0.69 nA at ff_hot, both into the port that sits at 0.8 V, which is the gate leakage of the tune pair (``doc/records/tune_current-tt.txt`` and ``doc/records/tune_current-ff_hot.txt``).

What it leaves out
------------------

The estimate is small-signal at the static operating point of one cell at its crossing, with the sensitivities of one setting. The converters' buffers, the output buffers and the supply are left out. Because each cell's devices are counted once through the bias nodes and once through their own outputs, a device that does both is added in power rather than coherently, which matters only for the cells' share of the bias nodes (below -130 dBc/Hz). Gamma_rms includes the DC term of the impulse sensitivity function, so white noise at the offset is counted in both the 1 MHz part and the white part, which the symmetric cells keep small.
