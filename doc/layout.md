# Ring core layout

The ring core (cesro_core) is drawn by `layout/cesro_core.py` with KLayout and the kit's PCells (library SG13_dev). One delay cell (cesro_delay) is drawn once and placed four times, in two rows of two. The upper row is mirrored about a channel between the rows, and each ring node is one Metal4 track in that channel, which joins the stage that drives the node in one row to the stage that it drives in the other. Every node has the same track, the same neighbours and one drop from each row, and the closing crossing needs no wire of its own, because cell 0 simply drops inp onto the track of n3 and inn onto that of p3.

![Ring core](cesro_core.png)

## Floor plan of the core

| Stage | Instance | Place | Orientation |
|---|---|---|---|
| 0 | x0 | lower row, left | as drawn |
| 1 | x1 | upper row, left | mirrored about the channel |
| 2 | x2 | lower row, right | as drawn |
| 3 | x3 | upper row, right | mirrored about the channel |

Stage k drives p_k and n_k, so every node runs from a cell below the channel to a cell above it (PLACES in the script). The mirror keeps the order of the devices along the row, so gates and current run the same way in all four cells.

The channel holds the eight nodes in pairs, each node beside its complement and a ground shield beside every pair, at a pitch of 2 um. From the bottom the pairs are p0 and n0, p2 and n2, p1 and n1, n3 and p3 (CHANNEL in the script). All eight tracks are 50.2 um long and the channel is 26 um high. The lower row drops its ring ports on Metal3 from its top edge up to their tracks and the upper row drops its own down to theirs, so the two drops of a node add up to the height of the channel whatever its track. The upper row is shifted 8.4 um to the right so that its drops pass beside those of the lower row. The four drops of one cell run side by side, and a node gains coupling along the shorter of two neighbouring drops, so the order of the pairs is the one that evens this out. The shields run out to the guard ring on both sides.

The shared lines (vbp, bus, vbt, the leg switch lines on0, on1, on2 and on4, and vdd) run to both edges of each cell, so the two cells of a row join them by abutment, and a Metal3 riser at the left of the core joins each line of the lower row to the same line of the upper row. Ground tracks run out to the guard ring on both sides of both rows, and a ptap1 guard ring tied to vss surrounds the core. hold_p and hold_n leave each cell at its outer edge, where Metal4 jumpers tie them to vss, except hold_n of cell 0, which is the core's hold port.

Every port of cesro_core is labelled on metal in the top cell: the ring nodes on their Metal4 tracks, the shared lines on their Metal2 tracks at the left of the lower row, and hold on Metal3 below cell 0.

## Floor plan of the delay cell

The script takes every device, its nets and its size from the delay cell's netlist, `build/cells/cesro_delay.spice`, which `make netlists` writes from `cells/cesro_delay.sch`, so the schematic is the only place that sets a size. The floor plan in the script only says where each device goes, by instance name. An instance array of the schematic gives one device per element, without brackets (MF[5:0] gives MF5 to MF0). The tail node carries the label `tail` in the schematic because the floor plan names it. Rows are stacked from the bottom of the cell:

| Row | Devices, left to right | Arrangement |
|---|---|---|
| tail bottom | MF0 to MF2, ML10, ML20, ML40, ML41, each with its source switch | pairs abutted back to back, a dummy at each end |
| tail top | MF3 to MF5, ML21, ML42, ML43, MT, each with its source switch | as the bottom row, turned about the middle of the two, a dummy at each end |
| loads | M3, M5, M6 and M4 | loads outside the diodes, one unit of three fingers each, mirrored about the middle, a dummy at each end, in the NWell |
| resistors | R2 below R1 | lying along the row, wired down and up |
| capacitors | M9, M7, M8 and M10 | one unit of four fingers for each capacitor, the hold devices between them |
| pair | M1 and M2 | ABBA ABBA ABBA in units of two fingers, a dummy at each end |

Each tail unit is abutted to its own source switch (MF0 to SF0, ML40 to SL40, and so on), and two such pairs share the vss column of their switches, so every unit sits at the outer end of a diffusion of two pairs with its switch on the inside. ML10 and MT each form a pair of their own, and ST is placed beside MT in a diffusion of its own because its finger is twice as wide. The top tail row repeats the bottom one turned about the middle of the two rows, with MT in place of ML10, so that the fixed legs, leg 4 and leg 2 each have units on both sides of the middle of the tail array. ML10 and MT are single units, which no arrangement can centre, and they sit on opposite sides of the middle.

The pair is the top row because the inputs reach no other row, so their spines leave the cell at once. Every NMOS row has a substrate tie (ptap1) along its lower edge and every PMOS row a well tie (ntap1). A dummy takes the size of its neighbour and all of its terminals sit on the column that it shares, so LVS drops it.

## Wiring

Metal1 runs vertically from each contact column to a Metal2 track of its net below the row, and each unit's gate fingers are joined by a poly bar that is wired up to a Metal2 track above the row. A dummy or a diode ties its poly bar to its own column of the same net and needs no gate track. Metal3 spines join the tracks of one net across rows. The spines of the ring ports (inp, inn, outp, outn) stand between ground spines with empty slots beside them, and they run on to the top edge of the cell, where they drop into the channel.

The ring ports are every stage's load, so their tracks follow these rules:

- A ring port track keeps a pitch of 1.2 um to a track of another net (0.6 um elsewhere).
- It covers only its own contacts, lengthened at both ends to the length of its partner's in the same row (outp with outn, inp with inn).
- A net named twice in a band splits its columns or units, in order, between its two tracks. The pair's gates use this (inn, inp, inp, inn), so both inputs have the same mean distance to their tracks.
- An empty name in a band leaves one pitch free, which keeps the tail track of the pair away from outp.

The band orders were chosen by extraction, so that outp and outn, and inp and inn, carry the same wiring.

A net that joins only contact columns of one row (the source of a tail unit and the drain of its switch) gets a short track over its own columns, on a lane next to the row. Such tracks share a lane wherever their spans leave 0.3 um between their ends, so the fourteen unit sources of the tail rows take one lane in each row.

## Building and checking

You need KLayout with `KLAYOUT_PATH` set to the kit's `libs.tech/klayout`, which the Makefile does for you.

| Command | What it does |
|---|---|
| `make layout` | draws `build/layout/cesro_core.gds` |
| `make rules` | measures LU.b and the wide-metal spacing rules with `layout/rules.py` |
| `make node-caps` | extracts the core with `signoff extract` and prints the wiring capacitance of each ring node |
| `make picture` | redraws `doc/cesro_core.png` |
| `signoff run signoff/cesro_core.toml` | DRC with the kit's KLayout deck, LVS with Magic and netgen, extraction, the core bench at every corner and the planted layout fault |

`layout/rules.py` measures two of the kit's rules on its own. LU.b asks that every part of an N+ area outside NWell lie within 20 um of a pSD substrate tie. The script grows the ties by a polygon circle and bisects for the distance at which every N+ area is covered, so it reports the farthest point and not only whether an area touches the 20 um zone. The spacing rules are M1.e (0.22 um beside Metal1 wider than 0.3 um over a parallel run above 1 um), M2.e to M5.e (0.24 um beside lines wider than 0.39 um), M1.f and M2.f to M5.f (0.6 um where width and run both pass 10 um) and TM2.bR (5 um beside TopMetal2 wider than 5 um over a run above 50 um). The script prints the least space that it finds for each rule and fails when one is broken.

## Core bench

The core bench (`benches/core.sp`) drives cesro_core alone from bench sources: the bus through 3 kohm, vbt 30 mV below the bus through 5 kohm, vbp through 1 kohm, and the leg switch lines (on0, on1, on2, on4) and hold through 1 kohm, with the switch lines at their enabled levels for high band code 4 (on0 and on4 at vdd, on1 and on2 at vss). Each ring node carries a converter input, a 96 fF MIM into an inverter that an rhigh resistor biases at its trip point, followed by a second inverter, and for 20 ns after enable a switch shorts each inverter's gate to its output, as the converter does until en_d. The bench starts with the bus and vbt at vss and hold high and raises them at 10 ns. It uses trapezoidal integration at reltol 1e-3 with a 40 ps step, as the benches of the whole VCO do.

Because no replica sets vbp, `benches/core_search.spice` sets vbp and the bus for 433 MHz and a cell swing of 0.45 V, the swing that the replica holds in the VCO, within one run. The run pauses at 55 ns and waits, 5 ns at a time and at most four times, until two windows of two periods of p0 against n0 agree within 0.2%. It then takes the frequency over four periods and the swing of p0 over the last 8 ns, takes a Newton step on the bus and the vbp drop, moves both sources with a 100 ps edge and runs on for 32 ns. The search starts from the bias found at tt with an earlier cell (bus 0.476 V, drop 0.772 V, where the present cell needs 0.474 V and 0.792 V), and the first step uses the slopes found there (-2800 and 2900 MHz/V, 7.7 and -3.7 V/V, for the bus and the drop), and every later step corrects them from the last one (Broyden). A step moves the bus by at most 30 mV and the drop by at most 50 mV. The search ends within 0.2% of 433 MHz and 5 mV of 0.45 V, or after seven steps, and the bench writes the whole run. Note that ngspice missed a pause on `stop when time = t` in this bench, so the search pauses on `time > t` and deletes each pause before it sets the next.

`benches/core_phase.py` takes the rising zero crossing of each node against its complement over the last eight periods of the run and prints the spacing of every node after the one before against 45 degrees (err0_deg to err7_deg) and the worst of them (err_max_deg, the row core_spacing, at most 1 degree at every corner). It prints no spacing when the frequency has not settled, when it lies more than 1% from 433 MHz, or when the least swing of the eight nodes lies more than 3% from 450 mV. `tests/test_core_search.py` runs the search on a behavioural ring of known slopes (`tests/cases/core_search_plant.sp`) and checks that it finds the bias that gives 433 MHz and 0.45 V.

## Changing the delay cell

When the delay cell changes, you edit the floor plan (ROWS) and, if new nets need their own place, the spine order (SPINES), then run `make layout` and `make node-caps`. The script refuses a floor plan that places a device that the cell does not have, or that does not place every finger of every device exactly once. A name in a row stands for one unit of that device with the row's fingers per unit (two by default, three in the tail and load rows), or with one finger where the device's finger count is not a multiple of the row's, so a device of twelve fingers in a row of two is named six times. Units of equal finger width that share a net on their facing columns abut in one diffusion, and a unit with one finger is mirrored when that lets it abut. A net that joins two abutted devices and nothing else stays in their shared column and gets no track. New ports of the cell are found from `spice/cesro_core.spice`: a port on the same net in all four cells becomes a shared line, a port on a ring node drops into the channel, and any other port leaves the cell at its outer edge.

Each row must give outp and outn the same number of tracks, and inp and inn likewise, or the script stops. The balance between the two halves of a pair comes from the band orders, so after a change you should reorder the bands of the rows that moved until `make node-caps` shows the eight nodes within about 1%. The search starts from the bias and the slopes of this cell at tt, so a cell that moves them far may need more of its seven steps.

## Results

The figures below come from the clean-clone CI run of commit cd39173: `signoff run signoff/cesro_core.toml` (SIGNOFF PASS), `make rules` and `make node-caps`, all in that run, on 8 cores shared with its other jobs.

| Check | Result | Wall time |
|---|---|---|
| DRC, kit's KLayout deck, one thread | 0 errors | 12 s |
| LVS, Magic and netgen | match, 160 devices and 18 ports | 2 s |
| Extraction, capacitance only | 1187 fF of wiring in all | 2 s |
| Area of cesro_core | 15822 um2 (88.61 um by 178.56 um) | |
| LU.b, `make rules` | farthest N+ Activ 9.9 um from a tie | |
| Wide-metal spacing, `make rules` | no neighbour closer than the rule beside any wide line | |
| Planted fault (uncrossed ring) | caught by LVS | 9 s |

| Ring node | p0 | p1 | p2 | p3 | n0 | n1 | n2 | n3 |
|---|---|---|---|---|---|---|---|---|
| Wiring capacitance (fF) | 41.71 | 41.77 | 41.72 | 41.87 | 41.50 | 41.48 | 41.44 | 41.20 |

The eight nodes agree within 1.64%, against 2%. The extracted core holds 448 devices, a transistor for each finger and dummy and the eight resistors, against the 160 devices that LVS compares.

| Corner | Frequency (MHz) | Least swing (mV) | Worst spacing error (deg) | Search steps | Bench wall time |
|---|---|---|---|---|---|
| tt | 433.2 | 448.8 | 0.085 | 3 | 96 s |
| ss_hot | 431.8 | 452.6 | 0.077 | 2 | 74 s |
| ss_cold | 433.3 | 449.4 | 0.108 | 5 | 148 s |
| ff_cold | 432.4 | 450.7 | 0.087 | 3 | 111 s |
| ff_hot | 433.4 | 448.7 | 0.059 | 5 | 135 s |

Each run is one ngspice process on one thread, so its wall time is close to its CPU time. The five corners take 9.4 CPU minutes in all (`python3 benches/cpu_minutes.py build/signoff/cesro_core/spec`). The row core_spacing (at most 1 degree) holds at every corner. ss_cold and ff_hot take five of the seven steps, because their buses lie 71 mV above and 74 mV below the start and a step moves the bus by at most 30 mV.

In the same CI run the function bench of the whole VCO at tt with this extracted core runs at 444.1 MHz at high band code 4 and tune 0 with all eight outputs in phase order (45.08 to 314.94 degrees after out0).
