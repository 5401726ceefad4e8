# ISF samples biased by the charge squared

Cause: the first impulse sensitivity runs put single pulses of 10 fC into p0, alternating in sign, one every 3 1/16 periods. A pulse of 10 fC moves p0 by about 7% of its swing, so the phase step also holds a part that grows with the charge squared and keeps its sign, and the samples of the two signs fell on two curves. On the same circuit at tt the differential ISF came out at 1.15 from sixteen such pulses and at 1.06 and 1.12 from the even and the odd eight of them, against 1.07 from pairs. The pulses were also placed on a period taken from the model's setting, and with a period a few percent off the phases can bunch at two points of the cycle.

Fix: each sample comes from a pair of pulses of +10 fC and -10 fC at the same phase, 3 periods apart, and half the difference of their steps leaves out the even part. The run pauses before each pair and places it from the last rising crossing of p0 - n0 on the period measured at the end of the step windows.
