Design review
=============

The plan of CESRO was reviewed before any design work by readers who had no part in it and who were given only the specification and the plan. They worked concrete cases through it and reported the faults they could show. The first review gave R1 to R8, a second reading gave C1 to C5. The table keeps each finding, how the design answers it, and the test or run that covers it. The column "Covered" says whether that test exists now or comes with a later part.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Covered
   * - R1
     - Raising en moved every selected leg gate from vss onto the filtered vbn. The filter capacitor gave up 0.14 to 0.3 pC, vbn fell 7 to 15 mV and recovered over microseconds, so every bench read an unsettled, code-dependent frequency.
     - high
     - The leg gates hang on a bias bus. While en is low the bus is at vss and the filter resistor is shorted. On enable the bus charges from vbn_raw and moves to vbn when en_d rises, once both are equal. Code and range are set while en is low.
     - The start bench prints ``vbn_step_mv`` after the transfer. Every frequency figure needs two measuring windows that agree within 0.2% (``benches/measure.py``, with tests). A 3 us core run is still to be added as a make target.
     - now, except the 3 us run
   * - R2
     - With a base of 8 units the high band could not span 300 to 450 MHz at both ss_hot and ff_cold.
     - high
     - Base of 6 units, node capacitance from devices rather than MIM, band edges centred to leave 7% at the corners.
     - ``band_low`` and ``band_high`` at all five corners in ``signoff run``. The run at the crossings of passives against transistors is still to be made.
     - now, except the crossings
   * - R3
     - The phase bench searched tune alone at one code, so 433 MHz was out of reach at most corners.
     - high
     - A probe run picks the high-band code, a second run sets tune, a third measures. The bench prints ``f_mhz``, ``code`` and ``vtune``, and no spacing figure when f is more than 1% off 433 MHz or vtune is within 10 mV of a rail.
     - ``phase`` at every corner. ``tests/forced_code.sh`` applies a deliberate test bug that moves the final code one step and expects no spacing figure. Unit tests cover the refusal.
     - now
   * - R4
     - Kvco aimed at 70 MHz/V at typical reached 91 to 98 MHz/V at ff_cold.
     - medium
     - Kvco is set by full steering of the tune pair, a current ratio, aimed at 65 to 70 MHz/V at typical.
     - ``kvco`` at every corner; ``code_overlap`` from the model.
     - now, except the model
   * - R5
     - The phase-noise budget left out the filter resistor on vbn, about -97.4 dBc/Hz at the planned corner.
     - high
     - R C^2 of at least 4e-16 ohm F^2 (1.1 Mohm with 23 pF of MIM at typical).
     - The model bench, with a breakdown by source from .noise.
     - later
   * - R6
     - At the fast-transistor, wcs-resistor crossing the swing grows 22% and a strong load diode pins vbp at vdd.
     - medium
     - The load diode carries less than 30% of the smallest tail at ff_hot.
     - Replica and swing benches once at that crossing.
     - later
   * - R7
     - A five-transistor OTA cannot pull vbp low enough at ff_hot, high code 7.
     - medium
     - A single-stage current-mirror OTA drives vbp.
     - The replica bench prints ``vbp_v`` and ``vbp_margin_mv``, the distance to the nearer output limit of the amplifier, at both code ends, at every corner.
     - now
   * - R8
     - About 293 transient runs put CI at 46 to 155 minutes on 8 cores.
     - high
     - Benches that need no output buffers use cesro_osc, settings are stepped inside one run, the phase search takes three runs, runs last at most 150 ns.
     - The wall time of each bench at tt is kept in the README's results table.
     - now

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Covered
   * - C1
     - The replica's tail noise, uncorrelated with the cells', moves vbp and so all four cells together. A quarter-size replica alone gives about -100 dBc/Hz, which the plan's budget and model left out.
     - high
     - The replica is a full-size half cell. The model must add the closed-loop noise at vbp through df/dvbp, without counting vbn, vbt or vref twice.
     - The model bench's breakdown by source.
     - later
   * - C2
     - Off NMOS pull-downs and pass devices on the bias bus leak through the 1 Mohm filter. At ff_hot the first delay cell lost 270 nA at code 0, so vbn fell by hundreds of mV after the filter settled, long after every transient had ended.
     - high
     - See the bias hold note in ``doc/failures``.
     - ``bias_dc`` prints ``vbn_error_mv``, the worst difference of vbn and vbn_raw over every code of both bands with en high; the row ``vbn_hold`` holds it to 0.5 mV at every corner.
     - now
   * - C3
     - No frequency, swing or phase row was planned on the extracted core, so layout capacitance could push the high band's top below 450 MHz unseen.
     - high
     - Once the core is drawn, CI extracts it and every whole-VCO bench except the mismatch run uses the extracted core, failing when it is missing.
     - The layout configuration.
     - later
   * - C4
     - A short en-low time leaves vbn short of its new value after a range change, and the frequency is off for tens of microseconds.
     - medium
     - A minimum en-low time of 500 ns, with range stable throughout, and a filter bypass switch of 0.8 kohm, so that vbn settles within 0.5 mV at every corner. 300 ns left 1.2 mV at ss_hot.
     - ``range_change`` changes range in both directions with exactly that low time and prints ``vbn_error_mv``; the row ``range_settle`` holds it to 0.5 mV at every corner.
     - now
   * - C5
     - A stepped swing run gave each code 50 ns, so the swing was read before it settled.
     - medium
     - Each code runs 140 ns from its own disabled start, and a swing is printed only when two successive windows agree within 1%.
     - ``swing`` bench and the swing tests in ``tests/test_measure.py``.
     - now
