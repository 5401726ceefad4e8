# kvco run voided at ss_hot by a pause window that reaches the start-up

Cause: with the loads of 13 um by 0.32 um, `signoff sim signoff/cesro.toml kvco --corner ss_hot` ended without a figure. At its first pause (70 ns in the low band) the bench measures nine rising crossings back over 9.5 periods. In the low band, code 4, vtune +50 mV that window reached back into the ring's start-up and held only eight crossings, so the measure settle_ninth failed, the next `let` had no operand, and ngspice printed errors that void the run. The run itself went on through every setting, and each waveform settles to a steady swing. `python3 benches/measure.py kvco` on its waveforms gives kvco_low 42.64 and 44.76 MHz/V and kvco_high 59.69 and 58.88 MHz/V, close to the figures with the old loads (42.4 and 59.8).

Fix: in the kvco, band and swing benches and in the model's transients, a pause window that starts before 40 ns counts as unsettled, and the run goes on to its next pause without measuring. The ring oscillates from about 25 ns at every corner (en at 10 ns, start within 15 ns).
