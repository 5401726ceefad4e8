# Phase noise run faster than the oscillator at ss_cold

Cause: the phase noise module's sensitivity transient drove the core's vbp, bus and vbt inputs from voltage copies of those nodes, so the nodes themselves lost the ring's load and coupling. At ss_cold, at the model's 433 MHz setting (high band code 6, tune +0.089 V), the copy of vbp settled at 0.2321 V while vbp of cesro_osc at the same setting held 0.2446 V, and the ring ran at 486.0 MHz against 438.7 MHz (`signoff sim signoff/cesro.toml model --corner ss_cold` on commit e18d70d, and a transient of cesro_osc at that setting with vbp, bus and vbt saved, run to 400 ns). This run also gives the fifth checkpoint, so the model appeared to miss its 433 MHz setting by 10.9%, and the phase noise was scaled to 433 MHz by -1.0 dB instead of -0.1 dB. At tt the two circuits ran within 0.1% of each other (446.1 and 446.5 MHz).

Fix: each shift is now a voltage-controlled source in series with the core's input, so the bias nodes carry the ring as in cesro_osc. The node then gives back a small part of each step while the core's gates take their charge (vbp 2.93 mV and the bus 2.91 mV of 3 mV at tt), so each df/dV is taken against the step at the core's input, which the run saves. With both changes the ring runs at 438.8 MHz at ss_cold and at 432.9 MHz at ss_hot (446.3 MHz before), at tt the sensitivities stay within 1% of the earlier ones, and ff_cold is unchanged (451.1 MHz). These figures come from the same command at each corner on commit a5f8e57. The sensitivity deck at ss_hot also took 41.4 CPU seconds instead of 71.8.
