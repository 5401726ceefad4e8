Design review
=============

The plan of CESRO was reviewed before any design work by readers who had no part in it and who were given only the specification and the plan. They worked concrete cases through it and reported the faults they could show. The first review gave R1 to R8, a second reading gave C1 to C5, and a reading of the first circuit gave D1 to D9. D10 was found while D9 was being fixed, D11 in a later check of the phase noise estimate, D12 in a run of the crossed corners at the tune ends, D13 in power-up runs outside the project's benches, whose figures are not kept, and D14 in enables after a range change. The table keeps each finding, how the design answers it, and the test or run that covers it. The column "Covered" says whether that test exists now or comes with a later part.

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
     - ``kvco`` at every corner; ``code_overlap`` from the model bench.
     - now
   * - R5
     - The phase-noise budget left out the filter resistor on vbn, about -97.4 dBc/Hz at the planned corner.
     - high
     - R C^2 of at least 4e-16 ohm F^2 (1.1 Mohm with 23 pF of MIM at typical).
     - The model bench, with a breakdown by source from .noise (``bus_resistor``, see ``doc/phase_noise.rst``).
     - now
   * - R6
     - At the fast-transistor, wcs-resistor crossing the swing grows 22% and a strong load diode pins vbp at vdd.
     - medium
     - The load diode carries less than 30% of the smallest tail at ff_hot.
     - Replica and swing benches once at that crossing (ff_hot_wcs in ``make crossings``, ``doc/crossings.rst``).
     - now
   * - R7
     - A five-transistor OTA cannot pull vbp low enough at ff_hot, high code 7.
     - medium
     - A single-stage current-mirror OTA drives vbp.
     - The replica bench prints ``vbp_v`` and ``vbp_margin_mv``, the distance to the nearer output limit of the amplifier, at both code ends, at every corner.
     - now
   * - R8
     - About 293 transient runs put CI at 46 to 155 minutes on 8 cores.
     - high
     - Benches that need no output buffers use cesro_osc, settings are stepped inside one run, the phase search takes at most four runs, runs last at most 150 ns.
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
     - The replica is a third of one cell side, and vbp is filtered inside its loop. The model adds the closed-loop noise at vbp through df/dvbp, without counting vbn, vbt or vref twice (vbp_replica -116.9 dBc/Hz at tt in the clean-clone CI run of commit cd39173).
     - The model bench's breakdown by source (``vbp_replica``, see ``doc/phase_noise.rst``).
     - now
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
     - The layout configuration (``signoff/cesro_core.toml``) and the ``[[cell]]`` layout key of ``signoff/cesro.toml``.
     - now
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

Review of the first circuit
---------------------------

One reader who had no part in the first circuit worked through its netlists, benches and failure notes by hand calculation, and the frequency, the phase spacing and the bias noise were measured again at three settings. D1 and D9 were measured at tt, high band code 4, with ``.noise`` on a static copy of the bias network, the replica, the tune stage and four cells held at their common mode, and with the frequency's sensitivity to each bias node measured by transient on the whole VCO.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Covered
   * - D1
     - The 23 pF filter capacitor sat on vbn, but the tail gates reached it through the bus switch (about 3 kohm) and each leg gate through two more series devices. The bus switch alone gave 51 Hz/rtHz of frequency noise at 1 MHz (about -92 dBc/Hz), the replica's leg switches 27 Hz/rtHz each.
     - high
     - The tail and leg gates of the four cells and the replica sit on the bus for good, and every tail unit has its own source switch. The bus is the filtered node (0.5 Mohm rppd onto 30 pF of MIM). From en to en_d the capacitor's bottom plate floats while a bypass from vbn_raw refills the gates, so the tails' turn-on charge does not come from the capacitor.
     - ``bias_noise`` prints the bias terms and their largest devices (filter resistor 2.9 and plate switch 2.8 Hz/rtHz at tt); ``start`` prints ``bus_step_mv``, the bus after en_d against its level before enable.
     - now
   * - D2
     - A clean-clone CI run took 89 minutes on 8 cores and 612 CPU-minutes of simulation.
     - high
     - Trapezoidal integration at reltol 1e-3 (3.7 times faster on the whole VCO, 0.02% in frequency, under 0.01 degree in spacing), en raised 2 ns into each run, a frequency search that judges a dropped run from 6 ns after en_d, keeps a run within 0.7% of the target and takes at most four, runs cut to the settling that each bench needs (the swing, kvco and band benches pause each run once two windows agree within half the reader's tolerance, on the crossings that the reader takes, and the swing steps at 80 ps), the code sweep, the 3 us run and the crossings as make targets.
     - The README keeps each bench's CPU minutes and CI's wall time from clean-clone runs.
     - now
   * - D3
     - An en-low pulse shorter than the en_d delay never opened the converters' settle window, so all eight outputs went high together.
     - medium
     - en_d falls as soon as en falls, so every rise of en gets a full settle window.
     - ``en_pulse`` holds en low for 10 ns and counts the outputs that stay low until en_d and then toggle in phase order (row ``en_pulse``).
     - now
   * - D4
     - The band edges left about 2.5% at each end, which layout capacitance would use up.
     - medium
     - The core is drawn and extracted, and its ring nodes carry 30.6 to 30.8 fF of wiring. The node capacitor was resized for it.
     - ``band_low`` and ``band_high`` on the extracted core at every corner; the margin of each edge is in the README's results table.
     - now, margins listed where under 5%
   * - D5
     - At ss_hot the tune pair did not steer fully inside +/-0.4 V, so adjacent codes barely overlapped.
     - high
     - A tune stage that stays linear over its whole range: a split-tail pair degenerated by rppd and rhigh in series, whose rhigh part lifts the gain when hot, with long PMOS mirrors for low noise. In the low band it steers 0.79 of the high band's current about the same centre, so that both bands keep their fine-tune gain inside 40 to 100 MHz/V. The high band's gain at ff_cold is still above 100 MHz/V and stands in ``signoff/pending``.
     - ``tune_dc`` prints the tune span in high-band steps at every corner (row ``tune_span``, at least 1.15).
     - now
   * - D6
     - A ring that never started printed a start time of 0 ns, which met the limit.
     - medium
     - No start time is printed when the final swing is below the swing row's lower limit or the ring shows no settled period.
     - Unit tests with a dead ring and a ring of too small a swing.
     - now
   * - D7
     - Every leaf schematic was a grid of unconnected devices with a net label on each pin.
     - medium
     - Every leaf is drawn by hand in xschem with its devices placed by function and wired, and with the reason for each size beside its device. Repeated identical devices are instance arrays, which netlist to separate instances. The layout script takes the delay cell's sizes from its netlist, and the draw scripts are gone.
     - ``tests/test_schematics.py`` compares each schematic's netlist with the netlist that the draw scripts typed out on commit ab0a6db (in ``tests/cases/schematics``), in netgen with the kit's setup and device by device for w, l, ng and b, and allows labels only on ports and a short list of long nets.
     - now
   * - D8
     - The loads are called symmetric loads, but the bias device is about four times the diode, with an rppd across each load.
     - medium
     - The loads stay as they are and are now called replica-biased loads; see the loads of the delay cell below.
     - ``load_diode`` in ``sweeps/sweeps.toml``, the replica bench with ``sweeps/symmetric_load.patch`` applied, and ``make pushing`` (227 MHz/V at 433 MHz, tt).
     - now
   * - D9
     - vbp carried 43 nV/rtHz at 1 MHz, mostly the flicker noise of the replica's load device, which the loop passes to all four cells. The bias terms gave about -82 dBc/Hz.
     - high
     - vbp is filtered inside the replica loop (10 Mohm rhigh and 20 pF to vdd), which puts the loop's unity gain at 2.8 to 48 kHz, with a fast loop from en low until en_d. The loads are 29.25 um by 0.48 um, larger in area to cut their flicker noise (see the loads of the delay cell below).
     - ``bias_noise`` at tt (row ``bias_noise``, at most -104 dBc/Hz; -106.8 dBc/Hz in the clean-clone CI run of commit cd39173), and ``make bias-noise-corners`` at every corner, recorded in ``doc/bias_noise_corners.txt``.
     - now
   * - D10
     - The slow replica loop of D9 follows a tune step only over microseconds. Until it does, the tail current moves without the loads, the swing grows, and the frequency falls: a 100 mV tune step at tt moved the frequency by -24 MHz/V (low band code 3) and -54 MHz/V (high band code 4) within 40 ns, against +79 to +83 MHz/V once settled. A PLL whose bandwidth reaches the replica loop's unity gain would see a tune gain of the wrong sign.
     - high
     - Not fixed. Every bench now starts each setting from a disabled ring, so its figures are the settled ones. A fix must keep vbp quiet at 1 MHz and still follow the tune, for example by feeding the tune current forward into the loads.
     - The tune step was measured with the tune stepped at 85 ns in one run of ``kvco`` (tt, with the earlier tune stage degenerated by 30.7 kohm of rppd). The figure stands in ``signoff/pending``.
     - open
   * - D11
     - The white term took the closed-form ISF and independent p and n nodes. It was 5 dB low, and phase_noise missed at tt, ss_cold and ff_cold.
     - high
     - ISF measured on the oscillator. Cells 1.5 times wider.
     - Model bench, every corner.
     - now
   * - D12
     - The swing bench ran tune 0 only. At ss_cold_bcs, +0.4 V, the earlier cell swung 295.1 mV.
     - medium
     - The bench runs the tune ends at its extreme codes.
     - ``swing``, ``make sweep``, ``make crossings``
     - now, case listed
   * - D13
     - With en high while vdd and iref come up, the refill switch is open, so the bus charges only through its filter (0.5 Mohm onto 30 pF) and vbp settles through the slow replica loop. The ring fails to start for microseconds and then runs off its set frequency until the bias settles. Enabled soon after power-up with en low, it also starts off frequency, because vbtail settles through its filter of about 11 us at typical, and vbt and vbp follow it.
     - medium
     - Not fixed in the circuit. The datasheet and the README require en low while vdd and iref come up and for at least 150 us after, which ``make power-up`` needs 143.9 us of at ss_cold, the slowest corner.
     - ``make power-up`` at the five corners, recorded in ``doc/records``. No CI bench runs a power-up, so it stands in ``signoff/pending``.
     - open, listed
   * - D14
     - A range change with 500 ns of en low left the replica's legs behind RB, so the ring started up to 52% off frequency.
     - high
     - SB shorts RB except from en to en_d; DB cancels its charge.
     - ``range_enable``
     - now

Loads of the delay cell
-----------------------

Each load of the delay cell is a bias PMOS on vbp (29.25 um by 0.48 um in three fingers), a clamp diode of about a third of its W/L (6 um by 0.3 um in three fingers) and an rppd R_L of 4.13 kohm across the two. These are replica-biased loads, and they are kept as drawn rather than made into the symmetric loads of Maneatis. A symmetric load sets the low level of the swing at vbp. Here the replica loop sets it at vref, and R_L carries the linear part of the load current, so an equal diode would add current but no regulation. The diode is kept small because the load current at the low level must stay below the smallest tail current at ff_hot (R6).

The table gives the current of each device with 0.62 V across it, from ``signoff sim sweeps/sweeps.toml load_diode --corner CORNER --samples 0`` on commit a55f541, with the earlier cell of 2/3 the width (a bias PMOS of 11 um by 0.2 um, the diode of 4 um and R_L of 6.2 kohm).

.. list-table::
   :header-rows: 1

   * - Corner
     - Present diode (uA)
     - Diode as large as the bias device (uA)
     - R_L (uA)
   * - tt
     - 31.8
     - 113.9
     - 100.3
   * - ss_hot
     - 28.2
     - 102.5
     - 89.5
   * - ss_cold
     - 18.7
     - 59.4
     - 92.0
   * - ff_cold
     - 44.1
     - 155.8
     - 112.2
   * - ff_hot
     - 54.1
     - 212.6
     - 109.2

With the larger diode the replica loop loses the low level at its lowest setting (low band, code 0, tune -0.4 V) at ff_hot. With ``sweeps/symmetric_load.patch`` applied to the replica and the netlists rebuilt, ``signoff sim signoff/cesro.toml replica --corner ff_hot`` on a55f541 puts vbp at 1.216 V, 0.17 mV inside the amplifier's limit, and the loop gain there never reaches unity. Without the patch the same run gives 0.896 V and 403 mV of margin. A symmetric load therefore fails the replica's own checks before the swing matters, and the swing bench was not run with it.

The frequency follows the supply. ``make pushing`` on commit 4f91f43, with the earlier loads, gives 419.6 MHz at 1.14 V and 446.9 MHz at 1.26 V (high band code 4, tune -0.2 V, tt), a pushing of 227 MHz/V, about 2.8 times the fine-tune gain. The supply of CESRO must therefore be filtered or regulated: 20 nV/rtHz of supply noise at 1 MHz alone gives -110 dBc/Hz.

The bias devices were 11 um by 0.2 um until their flicker noise was found to lead the phase noise at every corner, and the table above was measured with them. At 13 um by 0.32 um their flicker noise is about 3 dB lower at the same current. A longer load of the same W/L adds less output conductance and costs swing at ff_cold, and a narrower one leaves vbp too close to vss at ss_hot, high code 7, where the high band top then falls below 450 MHz. The three sizes that were tried and their figures are kept in the record "Attempts at the flicker noise of the ring loads". ``sweeps/symmetric_load.patch`` still gives the replica's diode the earlier size of the bias device (11 um by 0.2 um).
