# CESRO ring VCO

CESRO is an eight-phase local oscillator for a 433 MHz ISM transceiver on IHP SG13G2, built from sg13_lv devices at 1.2 V. A four-stage differential ring gives eight CMOS outputs 45 degrees apart, so that the quadrature mixers can take their I and Q clocks straight from it. Two bands, an 8-step tail-current code and a differential fine-tune input cover 151 to 588 MHz at typical (the CI run of the electrical characteristics), and a replica-bias loop holds the swing of each delay cell while the current changes.

## Block diagram

```
 iref, range ──► cesro_bias ── bus (vbn_raw, filtered) ───────┐
                    ▲  └──── vref, vbtail                     │
                    │ bypass, refill, plate                   ▼
 en, code[2:0] ─► cesro_ctrl ── tail switches, en_d, hold ─► cesro_core: 4 x cesro_delay ─ p0..p3, n0..n3 ─► 4 x cesro_d2c ─► 8 x cesro_outbuf ─► out0..out7
                                                     ▲ vbp            ▲ vbt
                    cesro_replica (1/3 side + OTA) ──┘                │
 vtune_p, vtune_n, range ─► cesro_tune ───────────────────────────────┘
```

Each delay cell is an NMOS source-coupled pair whose loads are a PMOS biased from vbp beside a diode-connected PMOS, with an rppd resistor across each load. The bias device has about three times the W/L of the diode, so the loads are not the symmetric loads of Maneatis, in which both are equal. The replica sets the low level of the swing at vref, and the resistor carries the linear part of the load current (see D8 in the design review). The tail current is 6 + code units of the reference, scaled 2:3 by range, plus the fine-tune current that a degenerated split-tail pair steers into every tail. The replica, a third of one cell side, and its amplifier set vbp so that the low level of the swing sits at vref whatever the tail current. Four converters and two-inverter buffers turn the ring nodes into the eight CMOS outputs.

![Delay cell](plots/cesro_delay.png)

![Ring core layout](cesro_core.png)

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | single supply |
| iref | input | 50 uA into the pin | reference current, every figure taken from a 50 uA source exactly |
| en | input | CMOS | 1 runs the ring; the bias, the replica and the tune stage run while iref flows |
| range | input | CMOS | 0 low band, 1 high band |
| code0, code1, code2 | input | CMOS | tail-current code, binary, code0 the least significant |
| vtune_p, vtune_n | input | 0.6 V +/- 0.2 V each | fine tune, vtune = vtune_p - vtune_n in -0.4 to +0.4 V |
| out0 to out7 | output | CMOS, 50 fF each | out k lags out0 by 45 k degrees |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 25 | 125 | C |
| Reference current iref, every figure from a source of exactly this value | | 50 | | uA |
| Tune common mode (vtune_p + vtune_n) / 2 | | 0.6 | | V |
| Differential tune vtune | -0.4 | | 0.4 | V |
| Load on each output | | 50 | | fF |

Every figure of this datasheet is taken with iref from a source of 50 uA exactly, which the benches place beside 1 Mohm and 0.5 pF to vdd as its output impedance, and no other reference current has been run. The frequency follows iref, and the high band top keeps only 2.1% beyond its limit at ss_hot (CI), so a reference a few percent low can lose a band edge.

## Electrical characteristics

Minimum and maximum are over the five corners of the sign-off: tt (1.2 V, 25 C), ss_hot (ss, 1.08 V, 125 C, wcs passives), ss_cold (ss, 1.08 V, -40 C, wcs), ff_cold (ff, 1.32 V, -40 C, bcs) and ff_hot (ff, 1.32 V, 125 C, bcs). Typical is tt. The source column says whether a figure comes from the transistors with the ring core extracted (extracted), from the schematics alone (schematic) or from the model, and the run "CI" is the clean-clone CI run of commit 89afb2d, whose replica legs sit on the bus while the ring runs, so its band edges read up to 0.3% above those of earlier runs.

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| Low band, bottom | code 0, vtune -0.4 V | 134.5 | 150.9 | 183.2 | MHz | extracted | CI |
| Low band, top | code 7, vtune +0.4 V | 315.1 | 418.8 | 529.3 | MHz | extracted | CI |
| High band, bottom | code 0, vtune -0.4 V | 180.3 | 223.6 | 283.0 | MHz | extracted | CI |
| High band, top | code 7, vtune +0.4 V | 459.6 | 587.9 | 704.5 | MHz | extracted | CI |
| Fine-tune gain, low band | codes 3 and 4, vtune +/-50 mV | 41.2 | 65.1 to 67.3 | 97.5 | MHz/V | extracted | CI |
| Fine-tune gain, high band | codes 3 and 4, vtune +/-50 mV | 56.2 | 75.0 to 80.1 | 100.54 | MHz/V | extracted | CI |
| Cell swing, single-ended | every code of both bands at tune 0, and the tune ends at the codes of least and greatest swing | 310.2 | 370.4 to 509.0 | 587.3 | mV | extracted | CI |
| Phase spacing error, systematic | 433 MHz, rising edges at vdd/2 | 0.05 | 0.07 | 0.24 | degree | extracted | CI |
| Phase spacing error, sigma | 433 MHz, rising edges at vdd/2, mismatch samples at tt | | 0.53 to 0.81 | | degree | extracted | CI, 20 samples |
| Start time | en to 90% of the final swing | 9.9 | 11.3 to 17.2 | 38.4 | ns | extracted | CI |
| Cell swing after a band change | en raised 500 ns after the range changes: high band code 0 at -0.4 V from the low band, low band code 7 at +0.4 V from the high band | 312.9 | 388.9 to 478.7 | 574.7 | mV | extracted | CI |
| Start time after a band change | the same, en to 90% of the amplitude from a settled bias | 18.8 | 21.4 to 30.3 | 32.7 | ns | extracted | CI |
| Replica loop phase margin | lowest and highest settings | 78.1 | 83.2 to 92.3 | | degree | extracted | CI |
| Supply power | 450 MHz (449.6 MHz in the run), 50 fF on each output | | 5.75 | | mW | extracted | CI |
| Overlap of adjacent codes | least over both bands, full tune range | 5.2 | 13.0 | 20.2 | MHz | model | CI |
| Phase noise | 1 MHz offset, 433 MHz | -100.8 | -99.6 | -98.5 | dBc/Hz | model (.noise estimate) | CI |
| Model against transistors | largest error at the band edges and 433 MHz | 2.8 | 4.0 | 11.1 | % | model | CI |
| Supply pushing | 433 MHz (high band code 4, vtune -0.2 V), vdd 1.14 to 1.26 V | | 227 | | MHz/V | extracted | `make pushing`, 4f91f43, earlier loads |
| Tune port current | vtune -0.4 to +0.4 V, into either pin | | 0.12 | 0.69 (ff_hot) | nA | schematic | `make tune-current`, 01d851b |
| Tune span | vtune -0.4 to +0.4 V, in high-band code steps | 1.165 | 1.307 | 1.410 | step | schematic | CI |

The pushing was measured with the earlier loads of 11 um by 0.2 um. The phase rows read the rising edges of the outputs at vdd/2, and their falling edges are not characterised.

## Enable and range sequencing

Hold en low while vdd and iref come up and for at least 150 us after both have reached their final values. While en is low, the refill switch bypasses the bus filter, a transmission gate shorts the replica loop's filter, and a switch (SB in the replica's schematic) shorts the filter ahead of the replica's tail legs, so the bias settles through the one filter left in its path: 2 Mohm of rhigh onto 5 pF on vbtail, which biases the tune stage and the replica's amplifier. In `make power-up` (vdd, iref and the logic inputs ramped up in 100 ns with en low, at the lowest and the highest setting), vbt is the last bias line to come within 0.5 mV of its final value: 143.9 us after vdd at ss_cold, the slowest corner, where vbp takes 97.4 us and the bus 0.3 us, and 44.8 to 92.4 us at the other four corners (`doc/records/power_up-CORNER.txt`, commit 49c280a).

With en high while vdd and iref come up, the ring fails to start for microseconds. The refill switch is then open, so the bus charges only through its 0.5 Mohm filter onto 30 pF and the tail gates, a time constant of more than 15 us, and vbp settles through the slow replica loop, whose unity gain goes down to 2.8 kHz (a time constant of about 57 us). The ring then starts off its set frequency and swing and reaches them only as the bias settles. If en was high through power-up, take it low and raise it again once the time above has passed.

Once the bias has settled after power-up, the bias, the replica and the tune stage run whenever iref flows, so vbp, vbt and the bias bus are at their running levels before en rises. Set range and code while en is low, and drive en through a source that settles within a few nanoseconds. The outputs stay low while en is low and for 32 to 38 ns after it rises, until en_d (33.8 ns at tt), and the ring reaches 90% of its final swing within 39 ns of en at every corner (38.4 ns at ss_hot in high band code 7, where the swing grows while the bias bus recovers from its dip at enable), both from the start bench in the CI run. The frequency settles within tens of nanoseconds after en_d (`make settle` on commit d0aab19, earlier loads: at 50 to 90 ns after en within 0.07% of its value at 3 us, tt), and the phase spacing settles with the converters' bias over the next tens of nanoseconds.

| Event | Requirement |
|---|---|
| Power-up | en low while vdd and iref come up and for at least 150 us after both are at their final values (143.9 us needed at ss_cold) |
| Range change | en low for at least 500 ns, range stable throughout, so that the bias bus and the replica's tail legs follow; at en, vbp lies within 0.05 mV of its value from a settled bias (range_enable, CI) |
| Code change | with en low; a code change while the ring runs settles through the bus filter |
| en low pulse | down to 10 ns; the outputs stay low until en_d and then come up in phase order |
| Tune | move vtune slowly; see below |

The replica loop filters vbp to keep it quiet at 1 MHz, so its unity gain lies at 2.8 to 48 kHz over the replica bench's settings and corners (2.8 kHz at ss_hot, low band code 0, vtune -0.4 V), in the replica bench of the CI run. A step of vtune therefore moves the frequency fully only after some microseconds, and within the first 40 ns it moves the wrong way (-24 to -54 MHz/V against +79 to +83 MHz/V settled, at tt, from the kvco deck of commit 2720a67, which stepped the tune inside each run, with an earlier tune stage). A PLL around CESRO must keep its bandwidth well below the replica loop's unity gain. The frequency follows the supply at 227 MHz/V (`make pushing` on commit 4f91f43, earlier loads), so filter or regulate the supply: 20 nV/rtHz of supply noise at 1 MHz alone gives -110 dBc/Hz.

## Typical curves

The plots are drawn by `make plots` (`doc/plots.py`). Each caption names its run, the clean-clone CI run of commit cd39173, before the replica's leg switch, whose band edges lie up to 0.3% below those of the table.

![Frequency against code and tune](plots/frequency.png)

Frequency against code and tune in both bands at the five corners. The lines are the model and the points the extracted transistors: every code at tune 0 from the swing bench and the band edges from the band benches.

![Cell swing against code](plots/swing.png)

Least single-ended swing of the eight ring nodes at every code of both bands, tune 0.

![Phase noise by source](plots/phase_noise.png)

Phase noise at 1 MHz offset from 433 MHz at tt, each source alone, from the model bench's `.noise` estimate (`doc/phase_noise.rst`). The ring's own white noise and the flicker noise of the cells' bias PMOS loads lead.

![The eight outputs at 433 MHz](plots/outputs.png)

The eight outputs at 433 MHz (tt, high band code 4, from the phase bench's search), each loaded by 50 fF.

## Checks

The VCO's sign-off (`signoff/cesro.toml`) ended in SIGNOFF OPEN in the CI run, and the drawn core's (`signoff/cesro_core.toml`) in SIGNOFF PASS, with zero DRC errors and an LVS match. Every row of the specification is met at every corner except those below, which stand in `signoff/pending` with their reasons.

| Row | Limit | Figure | Why it is open |
|---|---|---|---|
| kvco_high | 40 to 100 MHz/V | 100.54 MHz/V at ff_cold | three tune stages tried; the slope rises with supply and the fast passives, and the span at ss_hot leaves no room to lower it |
| model_agreement | at most 5% | 11.1% at ss_cold, 10.0% at ss_hot | the ring's amplitude does not follow the tail current by one law per band; three model forms tried |
| phase_noise_stretch | at most -104 dBc/Hz (stretch) | -100.8 to -98.5 dBc/Hz | printed, gates nothing |

The high band top keeps 2.1% beyond its limit at ss_hot, short of the 5% that the layout was to absorb, the low band top 5.03% at ss_hot and the high band bottom 5.7% at ff_cold. CI stays within its budget of 200 CPU minutes only on a fast host, and the CI run missed it (see the README). The tune response is slow (see the sequencing above).
