# Model agreement missed at the slow and fast corners

Cause: the model holds its checkpoints within 4.8% at tt, but misses them by 11 to 12% at ss_cold and ff_cold, in opposite directions and by band. At ss_cold the charge per transition, I / (2 N f), is 147 fC at the high band's bottom (202 uA) and 127 fC at the low band's bottom (136 uA), so the high band runs slower per current than the low band, which no function of the tail current alone can follow. The oscillators' differential amplitude in the same runs is 0.59 V and 0.47 V, while the replica holds both at 0.67 V at DC. The charge per transition follows the amplitude within about 4%, so the ring's own swing, not the replica's, sets the frequency per current at these corners. Putting the DC cell's inputs at the replica's crossing level instead of 0.24 V below vdd lowered every tail current by about 5% at ss_cold and left the band difference as it was.

Fix: none yet. The model needs the swing that the ring reaches at each setting, which the replica's DC level does not give and which one calibration transient cannot give at every code. model_agreement fails at those corners until it is found.
