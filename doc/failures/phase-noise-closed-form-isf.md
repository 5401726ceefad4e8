# Phase noise white term from the closed-form ISF

Cause: the phase noise estimate took the ring's white noise through the closed form of the ISF for a ring of equal stages, Gamma_rms = sqrt(2 pi^2 / 3) / N^1.5 = 0.32 for four stages, and counted the p and n outputs of a cell as independent nodes. The closed form holds when each node switches within about one stage delay, but the nodes of this four-stage differential ring are near-sinusoidal, and a cell's pair noise reaches its two outputs in antiphase, which moves the differential crossing twice as far. Measured on the running oscillator at tt, high band code 4 (446 MHz, commit 5b884ed, extracted core), the ISF of p0 is 0.57 to 0.64 rms with q_max = C_node V_pp (379 fF, 376 mV), and the differential ISF that a cell's antiphase noise sees is 1.07. The white term was 5.1 dB low at tt (-104.6 against -99.5 dBc/Hz at 433 MHz), and with the measured ISF the model bench (`signoff sim signoff/cesro.toml model --corner CORNER` on commit 5b884ed with the new estimate) missed phase_noise at tt (-97.35 dBc/Hz), ss_cold (-97.02) and ff_cold (-97.14), and met it at ff_hot (-98.03) and ss_hot (-98.52).

Fix: the estimate measures the ISF on the oscillator itself, with eight pairs of opposite charge pulses into p0 at eight phases of the cycle, and takes each cell's differential and common-mode short-circuit noise through the differential and common-mode ISF. The circuit was then mended at its cause, the ring's white noise against its charge swing (failure note "Ring white noise against its charge swing").
