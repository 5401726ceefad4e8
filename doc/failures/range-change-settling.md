# vbn short of its value after a range change

Cause: vbn sits on 23 pF. While en is low it follows vbn_raw through the bypass switch, and vbn_raw is driven only by the 72 uA mirror into its diode. With a 1 um bypass switch (about 5 kohm) vbn lagged vbn_raw by 2.6 mV after 300 ns of en low at tt. With a 6 um switch the lag fell to 0.04 mV at tt, but at ss_hot the diode node itself settles with a time constant of about 80 ns, and 300 ns still left 1.2 mV.

Fix: the bypass switch is 6 um by 0.5 um (0.8 kohm), and the minimum en-low time after a range change is 500 ns, which the range_change bench holds at every corner.

Since then the bus carries the filter capacitor (30 pF) and the bypass is 3 um by 0.3 um, while the vbn_raw mirror carries 144 uA. The minimum en-low time of 500 ns still holds in the range_change bench.
