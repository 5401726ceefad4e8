# Ring white noise against its charge swing

Cause: with the measured ISF the ring's white noise led the phase noise at every corner. A cell's differential noise at the carrier was 6.4 pA/rtHz at tt, half from the pair and half from the bias loads, against a charge swing of 142 fC, and the row phase_noise was missed at tt, ss_cold and ff_cold, by up to 1.0 dB at ss_cold (-97.02 dBc/Hz at 433 MHz). Neither the loads' length, the pair's width nor R_L lowered the white term against the charge swing by more than 0.5 dB in trials at tt. Only more current in the ring did, and the supply power (5.32 mW of 6) left room for about 15% more.

Fix: every device of the delay cell is 1.5 times as wide, finger for finger, with R_L 1.5 times lower and the bias loads 0.48 um long, which cuts the loads' flicker noise too. The power came from the replica, whose half cell is a third of a delay-cell side instead of a whole one, and whose amplifier runs at half its current. The replica's legs see the bus through their own filter (failure note "vbp held off its settled value after enable"). The clean-clone CI run of commit cd39173 gives -98.62 dBc/Hz at ss_cold at worst and -100.8 at ss_hot at best, at 5.76 mW.
