# Converter delay mismatch above its share

Cause: the converter output slews on the tail current into the inverter, so tail, mirror and the short PMOS of the output inverter all move the delay. The first sizing gave 9 to 10 ps sigma per output path at 433 MHz.

Fix: three vbd copies per tail (60 uA a half) and a smaller mirror brought it to 6.1 ps, against a share of 3.8 ps in the spacing budget. The phase_sigma rows judge the whole path.
