Phase noise
===========

The phase noise of CESRO at 1 MHz from a 433 MHz carrier comes from two kinds of source. The bias nodes that all four cells share (vbp, the bus and vbt) carry the noise of the bias block, the replica loop and the tune stage into every cell at once, and each cell's own load, pair and tail devices move the delay of that cell alone. Both kinds are slow at 1 MHz, so they turn into frequency noise through the ring's frequency sensitivity. The white noise of each cell near the carrier adds a third part, through the impulse sensitivity function (ISF) of the ring, which the estimate measures on the running oscillator.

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

You can also call it from a command bench of your own while you work. The function prints its progress, the sensitivities, the measured ISF with the node capacitance and swing that scale it, each source and the largest device of each noise record. A failed simulation, a missing or garbled record or waveform, a ring that has not settled, pulses that do not cover the cycle, or device shares that do not add up to their record's total raise ``NoiseError``. It runs two ngspice jobs, one thread each.

Method
------

Sensitivities
~~~~~~~~~~~~~

One transient of ``cesro_osc`` with the extracted core starts from a disabled ring at the setting and, from 62 ns on, steps four inputs in turn, each up and then down for 10 ns: the core's vbp, bus and vbt inputs through bench sources in series with them (3, 3 and 10 mV), and a current of 20 uA into both outputs of the first cell (p0 and n0). The bias nodes keep the ring's load, so each gives back a few percent of its step while the core's gates take their charge, and df/dV is taken against the step that the run finds at the core's side of each source. The frequency over each window, less its first 2.5 ns, gives df/dV of each bias node and df/di of the first cell's output current. Sources that drove the core from copies of the nodes left the ring's coupling off vbp, and at ss_cold the ring then ran 10.8% faster than ``cesro_osc`` (failure note "Phase noise run faster than the oscillator at ss_cold"). The ring must hold its frequency within 0.1% between the windows before and after the steps. The swing of p0 is taken over the last window.

Impulse sensitivity
~~~~~~~~~~~~~~~~~~~

The same run goes on to measure the ISF of p0, as "Jitter and Phase Noise in Ring Oscillators" (A. Hajimiri, S. Limotyrakis and T. H. Lee, IEEE Journal of Solid-State Circuits, 1999) defines it: the phase step that a small charge into the node causes, over that charge, at each phase of the cycle. At the end of the step windows the run pauses, measures the period over the last four rising crossings of p0 - n0 and then places eight pairs of charge pulses into p0. Each pair is a pulse of +10 fC and, 3 periods later, one of -10 fC, both triangles 160 ps wide at the base. Each pair is placed from the last rising crossing before it, 3 periods on and 1/8 of a period later in the cycle than the pair before, by altering the pulse source while the run is paused, so that the pairs spread over the cycle whatever the frequency.

Every crossing of p0 - n0 over the pulses is then fitted at once with a period, a quadratic drift, an offset between rising and falling crossings and one time step at each pulse. Crossings within 1.25 periods after a pulse are left out, while the amplitude recovers. The charge of each pulse is integrated from the current that the run saved. Half the difference of a pair's two phase steps over its charge leaves out the part of the step that grows with the charge squared. Times the node's charge swing q_max = C_node V_pp, as the paper normalises it, it is one sample of the node's ISF at the pair's phase. C_node is the capacitance of p0 in the lone stage below, and V_pp the peak-to-peak swing of p0. The fit must leave the crossings within 2 ps rms, and the pairs must leave no gap of more than 0.2 of a period.

The other output of a cell is the same node half a period later, so a charge into p and out of n sees the node's ISF less itself half a period on (the differential ISF), and a charge into both sees the sum (the common-mode ISF). The estimate takes both from the eight samples, interpolated around the cycle, and uses the rms of each over the cycle, the common-mode one without its DC term. The differential ISF has no DC term, because its two halves cancel.

Noise runs
~~~~~~~~~~

One ngspice run then holds two static circuits. The first is the static copy of the oscillator that the bias noise bench uses (bias, control, replica, tune stage and four cells with their inputs at vdd - 0.3 V). The second is one lone stage of the ring: a cell with its inputs at the same level, the next cell on its outputs, a converter and the extracted wiring of p0 and n0. The lone stage sits on copies of vbp, bus, vbt, en_d and the control lines that pass through a 1 kohm, 1 F filter, so it sees their operating point without their noise. Every device is then counted once: the bias devices through the bias nodes only, the ring devices through their own outputs.

The run gives the stage's output impedance for 1 A into p0s at 1 MHz and at the carrier, and four noise records:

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
   * - ``noise_differential.raw``
     - v(p0s) - v(n0s)
     - the carrier
   * - ``noise_common.raw``
     - v(p0s) + v(n0s)
     - the carrier

Conversions
~~~~~~~~~~~

The weighted bias sum is a frequency noise S_f in Hz/rtHz, so sources that move several bias nodes add coherently, as in the bias noise bench.

A current into one output of a cell moves the frequency by half of what the same current into both outputs does, because both outputs of a cell take part in every transition alike. For equal outputs, v(p) + v(n) is the common-mode impedance Z_cm (the voltage at each output for 1 A into both) times i(p) + i(n), so the stage's output noise converts to frequency noise with the weight (df/di) / (2 ``|Z_cm|``). The four cells are alike and their devices independent, so their frequency noise is twice that of one stage.

The phase noise of a frequency noise S_f at offset f_m is S_f^2 / (2 f_m^2).

The white part follows the same paper. A cell's noise reaches its two outputs partly in antiphase (the pair's noise current leaves one output as it enters the other) and partly alike (the tail's), so each part is taken with its own ISF::

    L(f_m) = N (Gamma_d^2 i_d^2 + Gamma_c^2 i_c^2) / (2 q_max^2 (2 pi f_m)^2)

for N = 4 cells, with Gamma_d and Gamma_c the rms of the differential ISF and of the common-mode ISF without its DC term. i_d^2 is the density of the cell's short-circuit noise current into p and out of n, the noise of v(p0s) - v(n0s) at the carrier over the magnitude of 2 (Z_pp - Z_np), and i_c^2 that of the current into both outputs alike, the noise of v(p0s) + v(n0s) over 2 ``|Z_pp + Z_np|``, where Z_pp and Z_np are v(p0s) and v(n0s) for 1 A into p0s. The common-mode part at the offset, the DC term of its ISF, is the stage record above. The charge swing q_max scales the ISF and divides it out again, so it only sets the scale in which the ISF is printed.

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
     - every cell's white noise near the carrier, through the measured ISF
   * - ``converter``
     - the converter on the lone stage's outputs
   * - ``bus``
     - the reference mirror, vbn_raw, the bus plate switch, the bypass and the refill switch, on the tail and leg gates
   * - ``bus_resistor``
     - the bus filter resistor (0.5 Mohm rppd)
   * - ``vbp_replica``
     - the replica side, its amplifier and the vbp filter resistor, through the closed replica loop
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

The figures below come from the model bench in the clean-clone CI run of commit cd39173, at the 433 MHz setting that the model picked at each corner (high band, the code and tune voltage in the table). The frequency is that of the transistors at that setting, and the row phase_noise takes the total scaled to 433 MHz at the same offset (20 log of the frequency ratio). Each source is given alone in dBc/Hz at 1 MHz. The sources not in the table are below -125 dBc/Hz at every corner.

.. list-table::
   :header-rows: 1

The row phase_noise (at most -98 dBc/Hz) is met at every corner, by 0.62 dB at ss_cold and 0.72 dB at ff_cold, and the stretch row (-104 dBc/Hz) is missed at every corner. The ring's white noise leads at every corner, 1.0 to 2.7 dB below the total, and the slow noise of the loads, the tail legs and the tune stage follows 8.6 to 14.2 dB below the total. At every corner the largest device through a cell's own outputs is the flicker noise of a bias PMOS load (29.25 um by 0.48 um, xm4), and the largest through the bias nodes is the current noise of the tune stage's xm5 (tt, ff_hot, ff_cold) or of the bias block's plate device (ss_hot, ss_cold).

The white term comes from the ISF that the run measured on p0, with the node capacitance and swing that scale it, and each cell's short-circuit noise current at the carrier:

   * - Corner
     - Code, vtune
     - Frequency
     - Total
     - At 433 MHz
     - ring_white
     - ring_loads
     - ring_tail
     - tune
     - bus
     - bus_resistor
     - vbp_replica
   * - tt
     - 4, +0.049 V
     - 447.01 MHz
     - -99.1
     - -99.34
     - -101.1
     - -108.7
     - -109.4
     - -109.2
     - -115.1
     - -114.9
     - -116.9
   * - ss_hot
     - 7, -0.137 V
     - 433.04 MHz
     - -100.8
     - -100.8
     - -102.2
     - -110.3
     - -112.5
     - -115.0
     - -117.1
     - -119.9
     - -123.1
   * - ss_cold
     - 5, +0.241 V
     - 437.21 MHz
     - -98.5
     - -98.62
     - -101.2
     - -107.1
     - -107.4
     - -108.5
     - -111.9
     - -113.4
     - -118.5
   * - ff_cold
     - 2, +0.087 V
     - 453.39 MHz
     - -98.3
     - -98.72
     - -100.6
     - -108.7
     - -108.7
     - -107.2
     - -115.5
     - -113.1
     - -111.6
   * - ff_hot
     - 3, +0.200 V
     - 445.39 MHz
     - -100.2
     - -100.4
     - -101.2
     - -111.7
     - -113.6
     - -114.1
     - -121.9
     - -121.0
     - -115.2

The node's ISF is 1.5 to 2.2 times the closed form for four stages (0.32) and has a DC term of 0.12 to 0.27, and the differential ISF is 1.8 to 1.9 times the node's, because a cell's pair and loads move its two outputs in antiphase. C_node is the carrier admittance of p0 in the lone stage, 41.7 fF of it the extracted wiring.

In that run the sensitivity transient, which runs the steps and then the charge pulses on the whole VCO, took 182 to 255 CPU seconds a corner (216.9 at tt), most of the estimate's time.

Supply pushing and tune port current
------------------------------------

``make pushing`` runs the VCO at tt in the high band, code 4 and vtune -0.2 V, at vdd 1.14 V and 1.26 V, each from a disabled start. On commit 4f91f43 it gave 419.6 MHz and 446.9 MHz, a pushing of 227 MHz/V (``doc/records/pushing-tt.txt``). This is about three times the fine-tune gain, so supply noise of 20 nV/rtHz at 1 MHz alone gives -110 dBc/Hz, and the supply must be filtered or regulated to that level.

``make tune-current`` takes the current into vtune_p and vtune_n from a DC run of the bias, control and tune blocks at vtune -0.4 V, 0 and +0.4 V (figures 0, 1 and 2 in the records). On commit 01d851b the largest current into either port was 0.12 nA at tt and 0.69 nA at ff_hot, both into the port that sits at 0.8 V, which is the gate leakage of the tune pair (``doc/records/tune_current-tt.txt`` and ``doc/records/tune_current-ff_hot.txt``).

What it leaves out
------------------

The estimate is small-signal at the static operating point of one cell at its crossing, with the sensitivities of one setting. The cell's noise near the carrier is taken at the balanced point for the whole cycle, which overstates the pair's noise while it is switched. The converters' buffers, the output buffers and the supply are left out. Because each cell's devices are counted once through the bias nodes and once through their own outputs, a device that does both is added in power rather than coherently, which matters only for the cells' share of the bias nodes (below -130 dBc/Hz).
