# vbp still moving when en_d rose

Cause: the tune stage pulled vbt to vss while en was low, so at enable the replica's tune leg turned on and vbp had to move about 20 mV, on top of the 40 to 50 mV that it follows while the bus dips. The amplifier slewed the 24 pF of the vbp filter through a 1 um transmission gate and had not settled when en_d opened the filter 20 ns after en. The slow loop then needed microseconds: at ss_cold, high code 7, tune +0.4 V, the replica's low node was still at 0.31 V, far below vref, at 150 ns, and the ring ran at 288 MHz instead of the 442 MHz that it reached once vbp had settled.

Fix: the tune stage's en input is tied to vdd in cesro_osc, so vbt is ready before enable, and the cells' tune leg is switched off in its source like the tail units. The bypass gate is 4 um, and en_d comes about 34 ns after en. vbp now settles within 0.05 mV by 50 ns at ss_cold, tt and ff_hot.
