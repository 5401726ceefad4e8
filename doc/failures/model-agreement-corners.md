# Model agreement missed at the slow and fast corners

Cause: the model holds its checkpoints within 4.8% at tt, but misses them by 11 to 12% at ss_cold and ff_cold, in opposite directions and by band. At ss_cold the charge per transition, I / (2 N f), is 147 fC at the high band's bottom (202 uA) and 127 fC at the low band's bottom (136 uA), so the high band runs slower per current than the low band, which no function of the tail current alone can follow. The oscillators' differential amplitude in the same runs is 0.59 V and 0.47 V, while the replica holds both at 0.67 V at DC. The charge per transition follows the amplitude within about 4%, so the ring's own swing, not the replica's, sets the frequency per current at these corners. Putting the DC cell's inputs at the replica's crossing level instead of 0.24 V below vdd lowered every tail current by about 5% at ss_cold and left the band difference as it was.

Fix, in part: the model now takes a node capacitance and a swing law of its own in each band, V_ring = V_sw (I / 300 uA)^g, from two calibration runs of the band (codes 0 and 7 at tune 0). A node capacitance of each band alone, from one run at code 4, was worse (9.41% at tt, 19.4% at ss_hot). The swing law brings tt, ff_cold and ff_hot within 5%, but the low band's bottom still misses by 10.2% at ss_hot and 12.0% at ss_cold in the clean-clone CI run of commit a3f3639, and model_agreement stands in signoff/pending. The ring's amplitude bends between the codes at the slow corners, which a power law in the tail current does not follow.
