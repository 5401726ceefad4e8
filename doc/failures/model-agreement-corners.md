# Model agreement missed at the slow and fast corners

Cause: the model holds its checkpoints within 4.8% at tt, but misses them by 11 to 12% at ss_cold and ff_cold, in opposite directions and by band. At ss_cold the charge per transition, I / (2 N f), is 147 fC at the high band's bottom (202 uA) and 127 fC at the low band's bottom (136 uA), so the high band runs slower per current than the low band, which no function of the tail current alone can follow. The oscillators' differential amplitude in the same runs is 0.59 V and 0.47 V, while the replica holds both at 0.67 V at DC. The charge per transition follows the amplitude within about 4%, so the ring's own swing, not the replica's, sets the frequency per current at these corners. Putting the DC cell's inputs at the replica's crossing level instead of 0.24 V below vdd lowered every tail current by about 5% at ss_cold and left the band difference as it was.

Fix, in part: the model now takes a node capacitance and a swing law of its own in each band, V_ring = V_sw (I / 300 uA)^g, from two calibration runs of the band (codes 0 and 7 at tune 0). A node capacitance of each band alone, from one run at code 4, was worse (9.41% at tt, 19.4% at ss_hot). The swing law brings tt, ff_cold and ff_hot within 5%, but the low band's bottom still misses by 10.2% at ss_hot and 12.0% at ss_cold in the clean-clone CI run of commit a3f3639, and model_agreement stands in signoff/pending. The ring's amplitude bends between the codes at the slow corners, which a power law in the tail current does not follow.

The 433 MHz setting at ss_cold missed by 10.9% in the same runs only because the phase noise run, which gives that checkpoint, ran faster than cesro_osc (failure note "Phase noise run faster than the oscillator at ss_cold"). With that run fixed it misses by 1.3% (438.8 MHz against 433 MHz), and the low band's bottom alone misses, by 12.0% (133.3 MHz against 117.3 MHz, `signoff sim signoff/cesro.toml model --corner ss_cold` on the commit that fixed the phase noise run).

A swing law taken from the ring's own amplitude was then tried on the calibration and checkpoint waveforms of the model bench at tt, ss_cold and ff_cold (commit e18d70d), without new runs. V_ring was half the peak-to-peak of p0 - n0 over the last window, straight in the tail current between the two calibration runs of each band. It fails for two reasons. The charge per transition over that amplitude rises with the current (134.5 fF at low band code 0 and 145.3 fF at code 7 at tt) while the converter's capacitance falls with frequency, so the two runs of a band give core capacitances 40 fF apart at tt (205 and 245 fF), and with their mean the checkpoints missed by 7 to 14% at all three corners. The amplitude also bends outside the calibration runs. At ss_cold it falls from 1.082 V at low band code 0 to 0.948 V at the band's bottom, nearly in proportion to the 12% less current, so the frequency moves only from 136.7 to 133.3 MHz, while from code 0 to code 7 it falls to 0.988 V as the current doubles. A straight law through the two calibration runs gives 1.093 V at the bottom. A form that follows the bottom needs a calibration run of its own in the lower half of the tune range of each band, which is not tried because it adds two transients at every corner.
