# Bus capacitor charged by its own plate switch

Cause: the tail gates sit on the bus for good, and from en to en_d the bottom plate of the 30 pF bus capacitor floats so that the tails' turn-on charge (about 0.19 pC at high code 7) comes from vbn_raw through the bypass instead of from the capacitor. The plate switch first turned off in the same 100 ps as the tail switches turned on, so part of that charge came from vss through the half-open switch, and the bus ended 0.63 mV high after en_d. With the tail switches delayed, the switch's own gate-drain overlap (a 40 um device) still pushed the floating plate down during the last part of its turn-off and left 0.29 mV. A half-size dummy switch on the plate absorbed its whole channel charge and left -0.6 mV instead.

Fix: the plate switch is 12 um wide (about 100 ohm), it opens over about 1.5 ns through a weak pull-down so its channel charge drains to vss, and the tail switches follow about 3 ns later through an RC. That still left 0.17 mV at ss_cold in the whole oscillator, so a 1.5 um dummy on the plate, which turns on once the switch is off, takes back the overlap charge. While the bus dips the plate goes below vss and the off switch returns some charge of the other sign, most at ff_hot, so the dummy is sized between the two corners.
