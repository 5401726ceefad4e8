Behavioural model
=================

The model describes the ring's frequency against band, code and tune as a tail current charging the ring nodes through the replica-held swing. It takes every parameter from block simulations at the corner in force and is checked against transient runs of the oscillator in the same bench. It gives the overlap of adjacent codes (row code_overlap), its agreement with the transistors (row model_agreement), the setting for 433 MHz and an estimate of the phase spacing error. The phase noise at that setting comes from its own module (``model/cesro_noise.py``) and is printed by the same bench (rows phase_noise and phase_noise_stretch).

Equations
---------

Each delay cell's tail carries 6 + code unit legs on the bias bus and the tune leg on vbt:

.. math::

   I(b, c, v_t) = I_{unit}(b) \, (6 + c + e_c(b)) + I_{tune}(b, v_t)

where :math:`e_c` is the measured error of code c in units, zero for an exact DAC.

A ring of N cells whose load resistance is R_L and whose node capacitance is C_m runs at f = 1 / (2 N R_L C_m), as in Section II of "Low Power Low Jitter 0.18 CMOS Ring VCO Design with Strategy based on EKV3.0 Model". With a swing V_ring across the load, R_L = V_ring / I and

.. math::

   f = \frac{I}{2 N \, C_m(f) \, V_{ring}(I)}, \qquad C_m(f) = C_{core}(b) + C_{d2c}(f), \qquad V_{ring}(I) = V_{sw}(I) \left(\frac{I}{I_{ref}}\right)^{g(b)}

with N = 4 and I_ref = 300 uA. V_sw is the swing that the replica holds at DC. The ring does not reach it at speed, and its own amplitude follows the tail current differently in each band, so each band b has its own C_core and exponent g, solved from two oscillator runs of that band. The converter on each ring node is a MIM capacitor into a self-biased inverter, whose Miller capacitance falls as the inverter loses gain with frequency, so its part of the node capacitance is taken at the ring's own frequency and f is solved for. With a single node capacitance the model missed the transistors by up to 10% at the band ends (failure note "Model frequency drifted with code").

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Parameter
     - Source
     - Run
   * - I_unit(b), e_c(b)
     - Straight-line fit of the tail current over the eight codes at tune 0, and the residue of each code as e_c
     - DC, one delay cell at the crossing level with cesro_ctrl, cesro_bias, cesro_tune and cesro_replica
   * - I_tune(b, v_t)
     - Fitted centre current plus the steered current at -0.4 and +0.4 V, averaged over codes 0 and 7, straight between the three points
     - same DC run
   * - V_sw(I)
     - vdd less the replica's low level, a straight line in I over every DC setting
     - same DC run
   * - C_d2c(f)
     - Input capacitance of one converter input, 50 MHz to 2 GHz
     - AC of cesro_d2c, en and en_d high, loaded by 12 fF
   * - C_core(b), g(b)
     - Solved from the frequencies of codes 0 and 7 at tune 0 in band b, so that both runs share one C_core
     - two transients of cesro_osc with the extracted core in each band
   * - node capacitance of each ring node
     - Sum of the extracted capacitors on the node
     - the extracted core in the bench's netlist
   * - gm/Id, w and l of the pair, loads, a tail unit and the tune leg
     - Operating point of the delay cell at high band code 5, tune 0 (a tail unit from the code-1 leg)
     - same DC run
   * - A_Vt, A_beta
     - ``sg13g2_lv_{nmos,pmos}_delvto_mm`` and ``factuo_mm`` in ``sg13g2_moslv_mismatch.lib`` of the PDK
     - none

The tail current leaves the delay cell through its vss pin, which carries nothing else at DC, while a source holds its inputs and outputs 0.24 V below vdd. Every setting is a fresh operating point with en high.

Running the bench
-----------------

The bench is ``model`` in ``signoff/cesro.toml``. Run it at one corner with::

    signoff sim signoff/cesro.toml model --corner tt

It runs its ngspice decks in its run folder. ``dc.sp`` holds the 24 operating points and the converter's AC run, ``calibration_high.sp`` and ``calibration_low.sp`` the two calibration transients of each band, the phase noise module its own two runs at the 433 MHz setting, and ``checkpoints.sp`` the four band edges that the model is judged on. The frequency that the phase noise run measures at the 433 MHz setting is the fifth checkpoint. Each deck moves from one setting to the next by altering the bench sources (vrange, the three code bits and the tune pair) as the harness derives them from rng, code and vt, because alterparam needs a reset, which parses the whole netlist again for every setting. Each transient starts disabled, pauses first 25 ns before the longest run its setting can need and then every 5 ns, and stops once the last two windows of four periods of p0 - n0, the windows that the bench reads, agree within 0.1%. A window that starts before 32 ns counts as unsettled. Earlier pauses were tried and let runs stop on windows across en_d (failure note "Earlier pauses stopped model transients across en_d"). The transients factor their matrix with KLU, which ran the extracted core 2.3 times faster than the default solver with the same frequency, and take at most 80 ps a step. ngspice prints "Too many iterations without convergence" at the first pause of each run, and the run resumes normally. The high band is calibrated first. When its least overlap is negative the bench stops after printing it, and likewise after the low band. The row has failed at that corner anyway, and the other runs would cost about four CPU-minutes more, also in every corner of the planted fault's run. ``f_error_pct`` and ``pn_dbc_hz`` are then missing, so their rows fail too.

The phase noise module measures at the model's 433 MHz setting, which the transistors miss by up to a few percent. The bench scales its figures to 433 MHz by 20 log10(433 MHz / f), because every source moves the frequency in proportion to the carrier.

CPU time
--------

Each deck prints its CPU seconds when it ends. The table gives them at tt before and after the decks altered their sources in place, judged the transients on the reader's windows and put the phase noise run's shifts in series with the core. Both columns come from two runs side by side, one core each (``signoff sim signoff/cesro.toml model --corner tt`` on commits e18d70d and a5f8e57), on a machine whose other cores ran other jobs. The same deck varied by up to 15% from run to run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Deck
     - e18d70d (s)
     - a5f8e57 (s)
   * - ``dc.sp``
     - 36.4
     - 22.4
   * - ``calibration_high.sp``
     - 50.6
     - 43.2
   * - ``calibration_low.sp``
     - 43.6
     - 39.4
   * - ``sensitivity.sp``
     - 55.5
     - 61.4
   * - ``noise.sp``
     - 6.8
     - 7.5
   * - ``checkpoints.sp``
     - 84.3
     - 75.4
   * - whole command, user time
     - 291.4
     - 264.8

``dc.sp`` gains most, because each of its 24 settings carried a reparse of about 0.4 s besides its operating point of about 0.7 s. Each transient saves a reparse of about 1 s. The planted code fault, which runs ``dc.sp`` and ``calibration_high.sp`` only, gains about a quarter. The sensitivity deck is unchanged at tt (52.4 and 55.7 s before, 51.4 and 56.6 s after, the same decks run again side by side) and at ss_cold (51.0 and 49.4 s), while at ss_hot it fell from 71.8 to 41.4 s with the shifts in series.

The transients stop within 2% of the earliest simulated time that keeps their frequency, as the failure note "Earlier pauses stopped model transients across en_d" shows. Every one of them spends about 45 ns on the start-up and en_d, and then at least eight periods on the two windows. The sensitivity run's windows are as short as its reader allows. Each spends 2.5 ns while the ring follows its step, about one period, and then needs three rising crossings, which the remaining 7.5 ns hold down to 400 MHz. The sensitivity waveform of the tt run on e18d70d, read over windows cut to 7.5 ns, gave every df/dV within 1.4% of the full windows, inside the 2.3% between its rising and its falling crossings, but at 446 MHz a window that short can hold only two crossings, which the reader refuses. Fewer windows would step the nodes together, and any such design with fewer than eight steps mixes each df/dV with the interaction of two others. ``dc.sp`` keeps its 24 settings, because the model takes its own error from every code, and the tune steps at codes 0 and 7 differ by up to 2.3% (tt). Its AC run costs little beside the operating points.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Meaning
   * - ``overlap_mhz``
     - Least of f(b, k, +0.4 V) - f(b, k+1, -0.4 V) over both bands and k = 0 to 6 (row code_overlap, at least 0)
   * - ``f_error_pct``
     - Largest of abs(f_model - f_transistors) / f_transistors at the checkpoints (row model_agreement, at most 5%)
   * - ``code_433``, ``vt_433``, ``f_433_mhz``
     - High band setting for 433 MHz, the code whose tune lands nearest 0 V, or the nearer end of the band when the model does not reach 433 MHz
   * - ``spacing_sys_deg``
     - Largest spacing error from the difference of the ring nodes' extracted capacitance
   * - ``spacing_sigma_deg``
     - Spacing sigma from the delay cells' mismatch
   * - ``pn_dbc_hz``, ``pn_<source>_dbc_hz``
     - Phase noise at 1 MHz offset at the 433 MHz setting, and its sources
   * - ``isf_gamma_node``, ``isf_gamma_dc``, ``isf_gamma_differential``, ``isf_gamma_common``, ``isf_node_ff``, ``isf_swing_mv``
     - The ISF of p0 measured at the 433 MHz setting (rms, DC term, the differential one and the common-mode one without its DC term), with the node capacitance and swing that set q_max
   * - ``unit_ua_<band>``, ``tune_centre_ua_<band>``, ``tune_span_ua_<band>``, ``dac_error_units_<band>``, ``core_cap_<band>_ff``, ``swing_exponent_<band>``, ``calibration_<band>_<code>_mhz``
     - The fitted parameters

The checkpoints are each band's code 0 at -0.4 V and code 7 at +0.4 V, and the 433 MHz setting. None of them is a calibration setting, though the band edges lie one tune range beyond them.

Phase spacing
-------------

The delay of stage k scales with the capacitance of its output nodes p_k and n_k. Out k+1 follows out k by the delay of stage k+1 (mod 4), so a stage whose nodes carry ΔC_k more than the mean moves its two spacings by 45 ΔC_k / C_m degrees, where C_m is the whole node capacitance at the 433 MHz setting.

The sigma adds three terms of each stage in quadrature. The tail current's error moves the whole delay, a load's current error moves one side's charge current, so half of its variance reaches the differential crossing, and the pair's offset moves the crossing by its share of the differential swing. Each device's current error is (gm/Id) A_Vt / sqrt(WL) and A_beta / sqrt(WL) in quadrature. A spacing's sigma is a stage's sigma times sqrt(3/4), because the period takes up the mean of the four stages.

Note that both spacing figures are those of the delay cells alone. The converters and output buffers, which the page Phase spacing mismatch, section Results, finds to be the larger part, are left out, so the model's figures are lower bounds of the phase bench's.

Results
-------

Every figure below comes from the model bench in the clean-clone CI run of commit cd39173.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Limit
   * - ``overlap_mhz``
     - 13
     - 5.207
     - 6.939
     - 20.12
     - 14.95
     - at least 0
   * - least overlap at
     - high 0 to 1
     - high 0 to 1
     - high 0 to 1
     - high 0 to 1
     - high 6 to 7
     -
   * - ``f_error_pct``
     - 3.93
     - 10
     - 11.1
     - 4.5
     - 2.78
     - at most 5
   * - worst checkpoint
     - low bottom
     - low bottom
     - low bottom
     - target
     - target
     -
   * - ``code_433``, ``vt_433`` (V)
     - 4, 0.049
     - 7, -0.137
     - 5, 0.241
     - 2, 0.087
     - 3, 0.200
     -
   * - transistors at that setting (MHz)
     - 447.01
     - 433.04
     - 437.21
     - 453.39
     - 445.39
     -
   * - ``pn_dbc_hz``, scaled to 433 MHz
     - -99.34
     - -100.8
     - -98.62
     - -98.72
     - -100.4
     - at most -98
   * - ``isf_gamma_node``, ``isf_gamma_differential``
     - 0.5869, 1.092
     - 0.5358, 1.021
     - 0.6932, 1.258
     - 0.5996, 1.12
     - 0.4809, 0.9257
     -
   * - ``spacing_sys_deg``
     - 0.00773
     - 0.00727
     - 0.00759
     - 0.00828
     - 0.00754
     -
   * - ``spacing_sigma_deg``
     - 0.3
     - 0.219
     - 0.343
     - 0.379
     - 0.251
     -
   * - ``core_cap_high_ff``, ``swing_exponent_high``
     - 260.8, -0.108
     - 285.7, -0.121
     - 270, -0.298
     - 232.8, -0.000503
     - 267.9, 0.0611
     -

Adjacent codes overlap at every corner, least in the high band. The model agrees with the transistors within 5% at tt and the fast corners. At the slow corners it misses the low band's bottom by 10 to 11%. The bench took 51.0 CPU minutes at the five corners in that run, the phase noise module included.

Three forms of the model were tried, the first two with the earlier loads of 11 um by 0.2 um (``signoff sim signoff/cesro.toml model --corner CORNER``):

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Form, commit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - One C_core from low band code 5, replica swing, 8d8bff6
     - 4.81
     - 18.4
     - 12.3
     - 11.4
     - 2.83
   * - One C_core in each band from code 4, replica swing
     - 9.41
     - 19.4
     -
     -
     -
   * - C_core and swing law in each band from codes 0 and 7, 5c1bb91
     - 4.02
     - 9.56
     - 10.6
     - 3.09
     - 1.78

The second form was run at tt and ss_hot only, because it was worse than the first at both. The row model_agreement stands in ``signoff/pending``. A swing law from the ring's own amplitude in the calibration runs, evaluated on the waveforms of the runs on commit e18d70d, missed the checkpoints by 7 to 14% at tt, ss_cold and ff_cold (failure note "Model agreement missed at the slow and fast corners").

The 433 MHz setting's transistor frequency at the slow corners came from a phase noise run that drove the core from copies of its bias nodes. With its shifts in series with the core (commit a5f8e57), the setting runs at 438.8 MHz at ss_cold and 432.9 MHz at ss_hot, against 486.0 and 446.3 MHz before (``signoff sim signoff/cesro.toml model --corner CORNER`` on commits e18d70d and a5f8e57), within 1.4% of the model's 433 MHz. ``f_error_pct`` stays at 12.0 and 10.2, set by the low band's bottom, and ``pn_dbc_hz`` moves from -99.31 to -99.09 dBc/Hz at ss_cold and stays at -101.1 at ss_hot. The spacing figures sit well below the phase bench's (0.05 to 0.23 degrees systematic, 0.56 to 0.74 degrees sigma, in the clean-clone CI run of commit cd39173), because the converters and buffers are left out.
