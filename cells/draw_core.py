#!/usr/bin/env python3
# Delay and replica cells

from schematic import Cell, main

# List sizes as (w, l, ng), resistors as (w, l, b), capacitors as (w, l)
SIZES = {
    "pair": ("48u", "0.25u", 8),
    "load": ("11u", "0.2u", 2),
    "diode": ("4u", "0.3u", 1),
    "resistor": ("1u", "23.8u", 0),
    "hold": ("0.15u", "1u", 1),
    "mcap": ("6.7u", "2u", 4),
    "unit": ("4u", "0.5u", 2),
    "switch": ("2u", "0.13u", 1),
    "tune": ("4u", "0.5u", 2),
    "tune_switch": ("4u", "0.13u", 1),
    "amp_pair": ("84u", "0.75u", 12),
    "amp_load": ("48u", "0.3u", 8),
    "amp_sink": ("48u", "0.5u", 8),
    "amp_tail": ("56u", "1u", 28),
    "filter": ("0.5u", "168.5u", 19),
    "bypass_n": ("4u", "0.13u", 1),
    "bypass_p": ("4u", "0.13u", 1),
    "filter_cap": ("57.7u", "57.7u"),
}

REASONS = {
    "pair": "wide for gm, area for matching",
    "load": "2.4 times the area at L 0.2, longer loads lose swing at high code 7",
    "diode": "conductance near the low level, 19% of smallest tail at ss_hot",
    "resistor": "6.2 kohm, carries Vsw/R_L of about 100 uA at every corner",
    "hold": "weak, unbalances n0 while en is low",
    "mcap": "168 fF, with 31 fF of drawn wiring centres the bands over the corners",
    "unit": "unit leg",
    "switch": "source switch, 9 mV at 36 uA, one per unit so leg ratios stay exact",
    "tune": "copy of vbt diode",
    "tune_switch": "source switch of the tune leg, 5 mV at 46 uA",
    "amp_pair": "gm 2 mS at 140 uA, long for Vgs, tail keeps 46 mV at ss_cold",
    "amp_load": "wide for output range",
    "amp_sink": "wide, vbp reaches 0.14 V",
    "amp_tail": "28 copies of vbtail device",
    "filter": "10 Mohm, loop unity gain 5 to 120 kHz, 0.03 of the gain left at 1 MHz at typical",
    "bypass_n": "shorts the filter until en_d, fast loop for the start",
    "bypass_p": "shorts the filter until en_d, fast loop for the start",
    "filter_cap": "20 pF from four, no gate leakage on vbp",
}


def nmos(cell, name, drain, gate, source, role):
    cell.nmos(drain, gate, source, *SIZES[role], REASONS[role], name=name)


def pmos(cell, name, drain, gate, source, role):
    cell.pmos(drain, gate, source, *SIZES[role], REASONS[role], name=name)


def rppd(cell, name, plus, minus, role):
    cell.rppd(plus, minus, *SIZES[role], REASONS[role], name=name)


def rhigh(cell, name, plus, minus, role):
    cell.rhigh(plus, minus, *SIZES[role], REASONS[role], name=name)


def cmim(cell, name, top, bottom, role):
    cell.cmim(top, bottom, *SIZES[role], REASONS[role], name=name)


def tail_legs(cell, base, legs):
    # Give every unit its own source switch, so the gates stay on the bus
    cell.group("Tail legs")
    for k in range(6):
        nmos(cell, f"MF{k}", "tail", "bus", f"sf{k}", "unit")
        nmos(cell, f"SF{k}", f"sf{k}", base, "vss", "switch")
    for bit, gate in zip((1, 2, 4), legs):
        for k in range(bit):
            nmos(cell, f"ML{bit}{k}", "tail", "bus", f"sl{bit}{k}", "unit")
            nmos(cell, f"SL{bit}{k}", f"sl{bit}{k}", gate, "vss", "switch")

    nmos(cell, "MT", "tail", "vbt", "st", "tune")
    nmos(cell, "ST", "st", base, "vss", "tune_switch")


def delay():
    ports = [("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"), ("vbp", "in"),
             ("bus", "in"), ("vbt", "in"), ("on0", "in"), ("on1", "in"), ("on2", "in"), ("on4", "in"),
             ("hold_p", "in"), ("hold_n", "in"), ("vdd", "inout"), ("vss", "inout")]
    cell = Cell("cesro_delay", "Delay cell", ports)

    cell.group("Pair and loads")
    nmos(cell, "M1", "outn", "inp", "tail", "pair")
    nmos(cell, "M2", "outp", "inn", "tail", "pair")
    pmos(cell, "M3", "outp", "vbp", "vdd", "load")
    pmos(cell, "M4", "outn", "vbp", "vdd", "load")
    pmos(cell, "M5", "outp", "outp", "vdd", "diode")
    pmos(cell, "M6", "outn", "outn", "vdd", "diode")
    rppd(cell, "R1", "vdd", "outp", "resistor")
    rppd(cell, "R2", "vdd", "outn", "resistor")

    cell.group("Hold and load capacitors")
    nmos(cell, "M7", "outp", "hold_p", "vss", "hold")
    nmos(cell, "M8", "outn", "hold_n", "vss", "hold")
    nmos(cell, "M9", "vss", "outp", "vss", "mcap")
    nmos(cell, "M10", "vss", "outn", "vss", "mcap")

    tail_legs(cell, "on0", ("on1", "on2", "on4"))
    return cell


def replica():
    ports = [("vref", "in"), ("vbp", "out"), ("vbpr", "in"), ("bus", "in"), ("vbt", "in"),
             ("g1", "in"), ("g2", "in"), ("g4", "in"), ("fast", "in"), ("fast_b", "in"),
             ("vbtail", "in"), ("vdd", "inout"), ("vss", "inout")]
    cell = Cell("cesro_replica", "Replica bias", ports)

    cell.group("Replica half cell")
    nmos(cell, "M1", "low", "vdd", "tail", "pair")
    pmos(cell, "M3", "low", "vbpr", "vdd", "load")
    pmos(cell, "M5", "low", "low", "vdd", "diode")
    rppd(cell, "R1", "vdd", "low", "resistor")

    # Run the replica whatever en does, so vbp is ready when the ring starts
    tail_legs(cell, "vdd", ("g1", "g2", "g4"))

    cell.group("Amplifier")
    nmos(cell, "A1", "mirror", "low", "common", "amp_pair")
    nmos(cell, "A2", "diode", "vref", "common", "amp_pair")
    pmos(cell, "A3", "mirror", "mirror", "vdd", "amp_load")
    pmos(cell, "A4", "diode", "diode", "vdd", "amp_load")
    pmos(cell, "A5", "amp", "mirror", "vdd", "amp_load")
    pmos(cell, "A6", "sink", "diode", "vdd", "amp_load")
    nmos(cell, "A7", "sink", "sink", "vss", "amp_sink")
    nmos(cell, "A8", "amp", "sink", "vss", "amp_sink")
    nmos(cell, "A9", "common", "vbtail", "vss", "amp_tail")

    # Filter vbp inside the loop, so gate leakage drops across the resistor for all loads alike
    cell.group("vbp filter")
    rhigh(cell, "RF", "amp", "vbp", "filter")
    nmos(cell, "BN", "amp", "fast", "vbp", "bypass_n")
    pmos(cell, "BP", "amp", "fast_b", "vbp", "bypass_p")
    for k in range(4):
        cmim(cell, f"CF{k}", "vdd", "vbp", "filter_cap")
    return cell


if __name__ == "__main__":
    main([delay(), replica()], __file__)
