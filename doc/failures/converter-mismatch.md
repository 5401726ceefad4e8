# Converter delay mismatch above its share

Cause: the first converter was the planned pair with a PMOS mirror and an output inverter, two halves per converter. Its high-impedance node slews on the tail current into the inverter, so the pair, the mirror, the tail and the inverter all move the delay. With the ring's near-sine swing (about 1.1 mV/ps at the crossing, 433 MHz, tt) a 20-sample mismatch run of the converter alone gave 12.9 ps sigma per output path: pair 10.6, mirror 7.2, inverter 2.9 and tail 2.2 ps, each with the others matched. The whole VCO's phase run gave 3.2 to 4.3 degrees sigma against 1.5. Wider pairs, longer mirrors, more tail current and a resistor-loaded first stage all stalled near 6 ps, because the node still slews.

Fix: each output now has its own chain: a 96 fF MIM capacitor from the ring node into an inverter that a 163 kohm rhigh resistor biases at its own trip point, a long second inverter and an output NOR. The self-bias cancels the first inverter's offset, so only what follows it counts, divided by its gain. The same mismatch run gives 2.7 ps sigma per path, against a share of 3.8 ps in the spacing budget, with no tail current and no vbd line. While en is low the gate is held low and the resistor path is open, so the converter draws no current. From en to en_d a switch shorts each gate to its inverter's output, which starts the self-bias at the trip point; the outputs stay low until en_d. The converter loads each ring node by about 17 fF more than before, and the MOS capacitor of the delay cell went from 237 to 220 fF to keep the bands.
