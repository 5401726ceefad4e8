# High band top below 450 MHz at ss_hot with loads of 11 um by 0.35 um

Cause: the bias loads were made 11 um by 0.35 um. Their flicker noise fell by about 3.5 dB, and their higher overdrive kept the ring settled, so the phase noise estimate met its row with 1.1 dB to spare at ss_cold and the swing at ff_cold rose to 319.3 mV. At ss_hot, high band code 7 and vtune +0.4 V, the replica bench puts vbp at 0.110 V, 97 mV above the amplifier's lower limit. A DC sweep of one such load gives about 325 uA there with 0.62 V across it, a current that the old load carries at 0.247 V. The load then works deep in its triode region, the ring's nodes swing further below vref (to 0.548 V against 0.590 V with loads of 14 um by 0.3 um), and the frequency rises less with the tail current. The high band top at ss_hot fell from 464.8 to 438.4 MHz, below its limit of 450 MHz. The same effect lowers the bias sensitivities (vbp -2.06 against -3.11 GHz/V at tt) and narrows every band.

Fix: the loads are 13 um by 0.32 um, wider and slightly shorter. A DC sweep puts vbp at 0.184 V for the same current at ss_hot, the high band top there is 454.7 MHz, and the flicker noise stays about 3 dB below that of the old loads.
