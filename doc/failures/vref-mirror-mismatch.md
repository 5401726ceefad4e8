# vref spread by the mismatch of its mirror

Cause: vref, the level that the replica loop holds the low level of the swing to, was vdd less the drop of one twelfth of iref (4.2 uA) across 149 kohm of rppd. That twelfth was copied from the input diode M2 (twelve fingers of 1 um by 1 um) by a single such finger (M6), so the threshold mismatch of one 1 um2 device set the whole vref current. An operating point of cesro_osc with en low at tt, with the kit's mismatch models and seeds 1 to 20 (the seeds of the phase bench's mismatch samples), gave vref from 0.490 V (seed 5) to 0.635 V (seed 3) about 0.575 V nominal, a sigma of 36.4 mV. In the phase bench's samples at tt, the first search run (high band, code 4, tune 0) then ran at 352 to 504 MHz, a sigma of 9.2%, and the search ended at codes 2 to 6.

Fix: M5 and M6 are copies of the cascode M1 and the diode M2, twelve fingers each, so the vref branch carries iref itself and matches it as well as two devices of 12 um2 can. R2 falls to 12.3 kohm (rppd 1 um by 47.73 um, as wide as the load resistors), which keeps the drop at 0.625 V. A second rppd, R3 (136 kohm, 1 um by 131 um with three bends), is placed between R2 and vref, onto the PMOS capacitor M26. It carries only the gate leakage of M26.

R3 is needed for two reasons. The branch now carries twelve times the current, and without R3 its current noise reached vref above the node's pole: a `.noise` of the bias cell alone gave 34 nV/rtHz at 1 MHz (tt) against 9.2 nV/rtHz before, and `signoff sim signoff/cesro.toml bias_noise --corner tt` read -106.4 dBc/Hz against -106.5. With R3 the node keeps its pole (55 kHz against 55.7 kHz) and its impedance of about 146 kohm below it, and the noise at 1 MHz falls to 4.8 nV/rtHz. Also, M26 leaks 34 nA at ff_hot and 69 nA at ff_hot with wcs resistors. Without R3 that leakage dropped across 12 kohm instead of 149 kohm, and vref at those corners fell by 3.3 and 8.7 mV. With R2 and R3 in series the leakage lifts vref as much as before.

## Results

The vref figures come from the operating point described above and from a `.noise` and an AC run of the bias cell alone with en high. The bench figures come from `signoff sim signoff/cesro.toml BENCH --corner CORNER`, one bench at a time, on the parent commit e18d70d and on the new circuit.

| Figure | e18d70d | New circuit |
|---|---|---|
| vref sigma, seeds 1 to 20 at tt | 36.4 mV | 12.6 mV |
| vref range, seeds 1 to 20 at tt | 0.490 to 0.635 V | 0.552 to 0.594 V |
| vref at tt, ss_hot, ss_cold | 0.5751, 0.3853, 0.4050 V | 0.5751, 0.3860, 0.4051 V |
| vref at ff_cold, ff_hot | 0.7587, 0.7396 V | 0.7582, 0.7397 V |
| vref at ff_hot_wcs, ff_cold_wcs, ss_hot_bcs, ss_cold_bcs | 0.6180, 0.6385, 0.5073, 0.5253 V | 0.6189, 0.6387, 0.5074, 0.5248 V |
| vref noise at 1 kHz and 1 MHz, tt | 3.29 uV/rtHz, 9.2 nV/rtHz | 1.29 uV/rtHz, 4.8 nV/rtHz |
| bias_dc, tt | 0.092 mV | 0.092 mV |
| replica, tt: phase margin, vbp | 77.87 deg, 0.3034 to 0.6949 V | 77.87 deg, 0.3033 to 0.6948 V |
| swing, tt | 365.1 to 500.0 mV | 365.6 to 499.8 mV |
| swing, ss_cold | 446.4 to 591.6 mV | 446.3 to 591.5 mV |
| band_low, tt | 148.2 to 424.5 MHz | 148.3 to 424.6 MHz |
| band_high, tt | 225.3 to 599.1 MHz | 225.3 to 599.2 MHz |
| power, tt | 5.236 mW at 449.7 MHz | 5.289 mW at 449.7 MHz |
| bias_noise, tt | -106.5 dBc/Hz | -106.6 dBc/Hz |

The vref noise at 1 MHz is lower at every corner (4.4 to 5.3 nV/rtHz against 8.6 to 9.4 nV/rtHz). The supply power rises by the 46 uA that the vref branch now draws.

## Phase bench

R3 is one more instance in the deck, so every device netlisted after it draws other mismatch numbers for the same seed. The vref figures above compare seed by seed, because every device that sets vref comes before R3. For the phase bench, the parent circuit was also run with an extra rppd of R3's size tied from vdd to vdd, which moves no node but makes every other device draw the same numbers as in the new circuit. The table gives `signoff sim signoff/cesro.toml phase --corner tt` (20 mismatch samples) for the three circuits. The first-run frequency is the one that each sample's first search run settles at (high band, code 4, tune 0), read from its run log.

| Figure | e18d70d | e18d70d, draws aligned | New circuit |
|---|---|---|---|
| First-run frequency, sigma | 41.8 MHz (9.2%) | 41.4 MHz (9.1%) | 13.0 MHz (2.9%) |
| First-run frequency, range | 351.8 to 504.2 MHz | 353.5 to 527.3 MHz | 426.0 to 481.4 MHz |
| Final codes | 2 to 6 | 2 to 6 | 3 to 4 |
| Search runs, all samples | 57 | 55 | 53 |
| Samples without a spacing figure | sample 13 (424.0 MHz) | sample 8 (423.5 MHz) | none |
| Spacing sigma, err0 to err7 | 0.59 to 0.83 deg (19 samples) | 0.49 to 0.96 deg (19 samples) | 0.53 to 0.97 deg |
| Spacing error without mismatch | 0.274 deg | 0.272 deg | 0.308 deg |

The spacing sigma follows the draws, not vref. With the draws aligned, the parent and the new circuit give the same sigma within 0.04 degree on every output, and each sample's largest spacing error moves by at most 0.16 degree where the search ends at the same code (up to 0.47 degree where it ends at another). Every sample of the new circuit ends its search within 0.6% of 433 MHz, so the rows phase_sigma_0 to phase_sigma_7 are measured on all 20 samples.
