# CESRO

CESRO is the local oscillator core of a 433 MHz ISM sensor-node transceiver on IHP SG13G2 (sg13_lv devices, 1.2 V). It is a four-stage differential ring VCO whose eight CMOS phases, 45 degrees apart, drive the quadrature mixers. Each delay cell is an NMOS source-coupled pair with Maneatis symmetric loads (a bias PMOS on vbp beside a load diode) and an rppd resistor across each load. A replica half cell and a current-mirror amplifier set vbp so that the low level of the swing sits at vref, whatever the tail current. The tail current comes from the reference current through a 3-bit binary leg DAC (6 + code units) and a 2:3 range switch, and a degenerated differential pair adds a fine-tune current to every tail, about 25 uA at the centre and linear in vtune at 58 uA/V (typical) in the high band. In the low band the tune stage steers 0.79 of that about the same centre. Four differential-to-CMOS converters with two-inverter buffers give the eight outputs. Each converter output has its own chain: a MIM capacitor from the ring node into an inverter that a resistor biases at its own trip point, so the inverter's offset does not move the edge.

```
 iref, range ──► cesro_bias ── bus (vbn, vbn_raw or vss) ─────┐
                    │  └──── vref, vbtail                     │
                    ▼                                         ▼
 en, code[2:0] ─► cesro_ctrl ── leg gates, en_d, hold ──► cesro_core: 4 x cesro_delay ─ p0..p3, n0..n3 ─► 4 x cesro_d2c ─► 8 x cesro_outbuf ─► out0..out7
                                                     ▲ vbp            ▲ vbt
                    cesro_replica (half cell + OTA) ─┘                │
 vtune_p, vtune_n ─► cesro_tune ──────────────────────────────────────┘
```

## Results

Every figure below comes from the schematic (xschem netlists of the leaf cells, hand-written SPICE above them, estimated wire loads) in ngspice at the typical corner (tt, 1.2 V, 25 C). The run column names the run that made the figure: "full" is `signoff run signoff/cesro.toml` on the commit that replaced the converter, stopped after its tt runs of band_low, band_high, function, kvco, swing and phase, while its swing and phase corner runs and mismatch samples were still going; "sim" is `signoff sim signoff/cesro.toml BENCH --corner tt` on the same circuit a few commits later. The wall time is that bench's tt run, on 8 cores shared with the other benches of the run. Corner figures come from `signoff run`, and a row missed at any corner stands in `signoff/pending`. The rows above core_spacing predate the drawn core. With the extracted core the whole VCO runs at 374.8 MHz at high band code 4 and tune 0 (`signoff sim signoff/cesro.toml function --corner tt`) instead of 437.1 MHz, because the drawn wiring adds about 75 fF to each ring node, so the band rows must be run again once the node capacitor is trimmed.

| Row | Limit | Figure at tt | Status at tt | Run, bench, wall time |
|---|---|---|---|---|
| function_typical, function | 8 outputs | 8 outputs, 437.1 MHz | met | full, function, 3.7 min |
| low_band_bottom | at most 200 MHz | 158.9 MHz | met | full, band_low, 3.6 min |
| low_band_top | at least 300 MHz | 414.1 MHz | met | full, band_low |
| high_band_bottom | at most 300 MHz | 236.3 MHz | met | full, band_high, 4.1 min |
| high_band_top | at least 450 MHz | 576.0 MHz | met | full, band_high |
| kvco_low | 40 to 100 MHz/V | 68.95 to 69.11 MHz/V | met | full, kvco, 16.1 min |
| kvco_high | 40 to 100 MHz/V | 64.80 to 66.84 MHz/V | met | full, kvco |
| swing_min, swing_max | 300 to 700 mV | 370.5 to 452.2 mV | met | full, swing, 30.1 min |
| phase_systematic | at most 1 degree | 0.0021 degrees (code 4, vtune -0.063 V, 433.0 MHz) | met | full, phase, 11.1 min |
| phase_sigma_0 to 7 | at most 1.5 degrees sigma | about 1.7 degrees: the RMS of the eight spacing errors of mismatch sample 1 (the full run was stopped there); the converter alone gives 2.7 ps per output path | missed, listed | full, phase, 1 of 20 samples |
| replica_pm | at least 55 degrees | 68.35 to 70.19 degrees, unity gain 38.5 to 61.1 MHz, vbp 345 mV or more inside the amplifier's range | met | sim, replica, 0.3 min |
| start_time | at most 100 ns | 8.6 to 11.0 ns; vbn moves 0.04 to 0.07 mV at the transfer | met | sim, start, 4.5 min |
| power | at most 6 mW | 4.89 mW at 450 MHz (code 4, vtune 0.204 V) | met | sim, power, 13.0 min |
| vbn_hold (own row) | at most 0.5 mV | 0.109 mV | met at tt, missed at ff_hot | sim, bias_dc, 0.9 min |
| range_settle (own row) | at most 0.5 mV | 0.0004 mV | met | sim, range_change, 5.1 min |
| core_spacing (own row, `signoff/cesro_core.toml`) | at most 1 degree | 0.132 degrees on the extracted core alone at 433.4 MHz; 0.059 to 0.132 degrees over the five corners | met | `signoff run signoff/cesro_core.toml -j 2` on commit a10cf3b, core, 2.2 min |
| tune_span (own row) | at least 1.15 high-band steps | 1.315 (1.19 at ff_hot to 1.41 at ff_cold) | met at all five corners | sim, tune_dc, 0.2 min a corner |
| code_overlap | at least 0 MHz | none | model not built | model |
| phase_noise | at most -98 dBc/Hz | none | model not built | model |
| model_agreement | at most 5% | none | model not built | model |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | single supply |
| iref | input | 50 uA into the pin | reference current |
| en | input | CMOS | 1 runs the ring; the bias stays up while iref flows |
| range | input | CMOS | 0 low band, 1 high band |
| code0, code1, code2 | input | CMOS | tail-current code, binary |
| vtune_p, vtune_n | input | 0.6 V +/- 0.2 V each | fine tune, vtune = vtune_p - vtune_n in -0.4 to +0.4 V |
| out0 to out7 | output | CMOS, 50 fF each | out k lags out0 by 45 k degrees |

The outputs stay low while en is low and for about 20 ns after it rises (until en_d); the phases then settle within about 40 ns. Set range and code while en is low, and keep en low for at least 500 ns after a range change, so that the filtered bias follows. A code change while the ring runs is allowed, but its frequency then settles through the bias filter, whose time constant is about 25 us.

## Use

You need ngspice, xschem, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with numpy, pytest and the klayout module, and `signoff`, the project's sign-off tool. Only a run of `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Run the whole VCO at typical, printing its frequency and the phase of each output after out0:

```
make run
```

Run the tests (the unit tests, the layout rules and ring node wiring of the core, the forced-code case of the phase bench, then `signoff run` on `signoff/cesro_core.toml` and `signoff/cesro.toml`):

```
make test
```

Run one bench at one corner with `make sim BENCH=swing CORNER=ss_cold`.

The ring core is drawn with `make layout` into `build/layout/cesro_core.gds`, and every bench of the VCO simulates its extracted netlist, so a missing layout fails the run. `doc/layout.md` describes the layout and its checks.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | leaf schematics and symbols, typed out by the `draw_*.py` scripts beside them (`make schematics`) |
| `spice/` | hand-written levels: cesro_core, cesro_osc, cesro_vco |
| `layout/` | the ring core's layout script, its picture, and the scripts that measure the layout rules and the ring node wiring |
| `benches/` | ngspice benches, their sources and `measure.py`, which turns each bench's waveforms into figures |
| `signoff/` | the sign-off configurations of the VCO and of the drawn core, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, test inputs in `tests/cases/` |
| `doc/` | the layout guide, the design review table and the design failure notes |
