# Ring core layout

The ring core (cesro_core) is drawn by `layout/cesro_core.py` with KLayout and the kit's PCells (library SG13_dev). One delay cell (cesro_delay) is drawn once and placed four times side by side, all facing the same way, so every stage sees the same devices and the same wiring. The eight ring nodes run across the whole row on tracks of one length, each between two ground shields, and the closing crossing is made where cell 0 drops onto the bundle, so p3 and n3 carry the same wire as the other six nodes.

![Ring core](cesro_core.png)

## Floor plan of the delay cell

The script takes every device, its nets and its size from `delay()` in `cells/draw_core.py`, whose sizes come from its SIZES table. The floor plan in the script only says where each device goes. Rows are stacked from the bottom of the cell:

| Row | Devices, left to right | Arrangement |
|---|---|---|
| switches | MP, MS, MQ, MZ of legs 1, 2 and 4 | single fingers, abutted where they share a net |
| tail | MF0 to MF5, ML10, ML20, ML21, ML40 to ML43, MT | common centroid of each leg group, a dummy at each end |
| pair | M1 and M2 | ABBA ABBA in units of two fingers, a dummy at each end |
| ring | none | the band that the eight node tracks and their shields cross |
| capacitors | M7, M9, M10, M8 | M9 and M10 interleaved, a hold device at each end |
| resistors | R2 below R1 | lying along the row, wired down and up |
| loads | M3 and M4 | mirrored, a dummy at each end, in the NWell |
| diodes | M5 and M6 | mirrored about their shared vdd column |

Every NMOS row has a substrate tie (ptap1) along its lower edge and every PMOS row a well tie (ntap1), and a ptap1 guard ring tied to vss surrounds the core. A dummy takes the size of its neighbour and all of its terminals sit on the column that it shares, so LVS drops it.

## Wiring

Metal1 runs vertically from each contact column to a Metal2 track of its net below the row, and each unit's gate fingers are joined by a poly bar that is wired up to a Metal2 track above the row. Metal3 spines join the tracks of one net across rows. Nets that every cell shares (vbp, bus, vbt, the leg gates, vdd and vss) run to both cell edges, so the four cells join them by abutment. The ring ports of a cell (inp, inn, outp, outn) have their own spines, placed between ground spines with an empty slot on either side, and in each row the outp and outn tracks have a shield track between them and the same length. The bundle of the core is drawn on Metal4 over the ring band of all four cells, at a pitch of 0.9 um, and each cell drops its ring ports onto it through Via3. hold_p and hold_n leave each cell at its bottom edge, where Metal4 jumpers tie them to vss, except hold_n of cell 0, which is the core's hold port.

Every port of cesro_core is labelled on metal in the top cell: the ring nodes on their Metal4 tracks, the shared lines on their Metal2 tracks at the left edge, and hold on Metal3 below cell 0.

## Building and checking

You need KLayout with `KLAYOUT_PATH` set to the kit's `libs.tech/klayout`, which the Makefile does for you.

| Command | What it does |
|---|---|
| `make layout` | draws `build/layout/cesro_core.gds` |
| `make rules` | measures LU.b and the wide-metal spacing rules with `layout/rules.py` |
| `make node-caps` | extracts the core with `signoff extract` and prints the wiring capacitance of each ring node |
| `make picture` | redraws `doc/cesro_core.png` |
| `signoff run signoff/cesro_core.toml` | DRC with the kit's KLayout deck, LVS with Magic and netgen, extraction, the core bench at every corner and the planted layout fault |

`layout/rules.py` measures two of the kit's rules on its own. LU.b asks that every part of an N+ area outside NWell lie within 20 um of a pSD substrate tie; the script grows the ties by a polygon circle and bisects for the distance at which every N+ area is covered, so it reports the farthest point and not only whether an area touches the 20 um zone. The spacing rules are M1.e (0.22 um beside Metal1 wider than 0.3 um over a parallel run above 1 um), M2.e to M5.e (0.24 um beside lines wider than 0.39 um), M1.f and M2.f to M5.f (0.6 um where width and run both pass 10 um) and TM2.bR (5 um beside TopMetal2 wider than 5 um over a run above 50 um). The script prints the least space that it finds for each rule and fails when one is broken.

The core bench (`benches/core.sp`) drives cesro_core alone from bench sources: the bus through 3 kohm, vbt through 5 kohm, vbp through 1 kohm, and the leg gates and hold through 1 kohm, with the leg gates set to high band code 4. Each ring node carries a converter input, a 96 fF MIM into an inverter that an rhigh resistor biases at its trip point, followed by a second inverter, and for 20 ns after enable a switch shorts each inverter's gate to its output, as the converter does until en_d. The bench starts with the bus and vbt at vss and hold high and raises them at 10 ns. Because no replica sets vbp, the bench searches vbp and the bus for 433 MHz and a cell swing of 0.45 V, the swing that the replica holds in the VCO: three runs give the slopes, Newton steps follow with slopes that each run corrects, eight runs at most, and the final run takes the best point tried. Each search run measures after 55 ns, because at ss_cold the ring's common mode and the converter inputs still drift for about 40 ns after enable.

`benches/core_phase.py` takes the rising zero crossing of each node against its complement and prints the spacing of every node after the one before against 45 degrees (err0_deg to err7_deg) and the worst of them (err_max_deg, the row core_spacing, at most 1 degree at every corner). It prints no spacing when the frequency has not settled or lies more than 1% from 433 MHz.

## Changing the delay cell

When the delay cell changes, you edit the floor plan (ROWS) and, if new nets need their own place, the spine order (SPINES), then run `make layout`. The script refuses a floor plan that places a device that the cell does not have, or that does not place every finger of every device exactly once. A name in a row stands for one unit of that device with the row's fingers per unit (two by default, or one where the device has an odd finger count), so a device of eight fingers is named four times. Units of equal finger width that share a net on their facing columns abut in one diffusion, and a unit with one finger is mirrored when that lets it abut. A net that joins two abutted devices and nothing else stays in their shared column and gets no track. New ports of the cell are found from `spice/cesro_core.spice`: a port on the same net in all four cells becomes a shared line, a port on a ring node joins the bundle, and any other port leaves the cell at its bottom edge.

## Results

The figures below come from `signoff run signoff/cesro_core.toml` on commit 15218c1 (SIGNOFF PASS), on 8 cores shared with other runs, except the node capacitances, which come from `make node-caps` on the same commit.

| Check | Result | Wall time |
|---|---|---|
| DRC, kit's KLayout deck, one thread | 0 errors | 24 s |
| LVS, Magic and netgen | match | 2 s |
| Extraction, capacitance only | 1260 fF of wiring in all | 2 s |
| Area of cesro_core | 11360 um2 (119.1 um by 95.4 um) | |
| LU.b, `make rules` | farthest N+ Activ 8.7 um from a tie | 1 s |
| Wide-metal spacing, `make rules` | no neighbour closer than the rule beside any wide line | |
| Planted fault (uncrossed ring) | caught by LVS | 7 s |

| Ring node | p0 | p1 | p2 | p3 | n0 | n1 | n2 | n3 |
|---|---|---|---|---|---|---|---|---|
| Wiring capacitance (fF) | 75.64 | 75.60 | 75.58 | 75.50 | 75.75 | 75.76 | 75.80 | 75.94 |

The eight nodes agree within 0.58%, against 2%.

| Corner | Frequency (MHz) | Least swing (mV) | Worst spacing error (deg) | Bench wall time |
|---|---|---|---|---|
| tt | 433.3 | 448.5 | 0.114 | 300 s |
| ss_hot | 433.3 | 449.7 | 0.104 | 316 s |
| ss_cold | 433.0 | 446.0 | 0.141 | 377 s |
| ff_cold | 432.5 | 448.2 | 0.119 | 420 s |
| ff_hot | 433.6 | 449.4 | 0.090 | 378 s |

The row core_spacing (at most 1 degree) holds at every corner.

The whole VCO at tt with the extracted core, `signoff sim signoff/cesro.toml function --corner tt`, runs at 374.8 MHz at high band code 4 and tune 0, against 437.1 MHz on the schematic with its estimated 15 fF a node. The drawn wiring adds about 75 fF to each ring node, so the node capacitor of the delay cell must be trimmed down for the bands to hold on the extracted core.
