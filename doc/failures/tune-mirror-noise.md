# Tune stage noise above the bias noise budget

Cause: the tune stage's PMOS loads and output mirror were 0.5 um long and 64 squares wide, so they ran in weak inversion with the highest gm for their current. Their drain noise and the vbt diode's flicker made the tune stage 10.6 of the 11.9 Hz/rtHz of bias frequency noise at 1 MHz, and bias_noise read -101.5 dBc/Hz at tt.

Fix: loads and mirrors 2 um long at 4 squares per finger, which lowers their gm and flicker while the pair keeps its drain headroom at ss_hot. The output mirror and the vbt diode are three times wider at three times the current, so each tune leg still gets the same current, and the noise of the mirror and the diode reaches each leg at a third of the power. A DC and noise sweep of the tune stage alone gives 21.9 nV/rtHz on vbt at tt against 35.4 before, and `signoff sim signoff/cesro.toml bias_noise --corner tt` then reads -106.0 dBc/Hz, the tune stage 5.33 Hz/rtHz of it.
