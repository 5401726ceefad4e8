# Swing bench at tune 0 only

Cause: the swing bench ran every code of both bands at tune 0, while the +0.4 V end of the tune range carries the most tail current, and the crossings record ran it on the schematic at tune 0 alone. On the circuit of commit 058a442, with the delay cell two thirds as wide, the whole VCO at ss_cold_bcs (ss, 1.08 V, -40 C, bcs passives), low band code 7, vtune +0.4 V swung 295.1 mV at its least node over 110 to 200 ns, below the limit of 300 mV. On commit ba35968 the same run gives 302.4 mV.

Fix: the swing bench also runs +0.4 V at low band code 7 and high band codes 4 to 7, and -0.4 V at low band code 0, where `make sweep` puts the least and the greatest swing at the seven corners it was run at. Its +0.4 V runs last as long as those at tune 0, since a shorter run at ss_hot, high band codes 6 and 7, failed to converge after its first pause. With the bench, `make crossings` on commit 8554034 gives 299.886 mV at ss_cold_bcs, high band code 5, tune 0, which stays listed.

A higher swing target would lift that figure, but it moves the frequency more than the swing. Both attempts below were run on commit ba35968 with the change in the working tree (`signoff sim` of band_high at ss_hot, power at tt and kvco at ff_cold, and whole-VCO runs at ss_cold_bcs read at p0 over 110 to 200 ns). With R2 3.5% longer, low band code 7 at +0.4 V swung 321.4 mV at ss_cold_bcs and the high band top at ss_hot fell from 459.2 to 438.9 MHz. With the bus and tune mirrors also 4.4% wider, the swing at ss_cold_bcs was 315.6 to 319.5 mV and the high band top at ss_hot 454.8 MHz, but the power at tt rose from 5.76 to 5.94 mW and kvco_high at ff_cold from 100.66 to 101.27 MHz/V. Neither was adopted.
