#!/usr/bin/env python3
# Delay and replica cells

from schematic import Cell, main

# List sizes as (w, l, ng), passives as (w, l)
SIZES = {
    "pair": ("48u", "0.25u", 8),
    "load": ("7u", "0.13u", 2),
    "diode": ("4u", "0.3u", 1),
    "resistor": ("1u", "21.78u"),
    "hold": ("0.15u", "1u", 1),
    "mcap": ("8.2u", "2u", 4),
    "unit": ("4u", "0.5u", 2),
    "tune": ("4u", "0.5u", 2),
    "pass": ("0.5u", "0.3u", 1),
    "lift": ("0.15u", "0.13u", 1),
    "pulldown": ("0.5u", "0.13u", 1),
    "amp_pair": ("56u", "0.5u", 8),
    "amp_load": ("48u", "0.3u", 8),
    "amp_sink": ("48u", "0.5u", 8),
    "amp_tail": ("56u", "1u", 28),
    "comp": ("90u", "90u"),
    "detect_up": ("0.3u", "4u", 1),
    "detect_down": ("1u", "0.5u", 1),
    "idle_switch": ("2u", "0.13u", 1),
    "idle_sink": ("40u", "1u", 20),
}

REASONS = {
    "pair": "wide for gm, area for matching",
    "load": "narrow for overdrive, vbp 0.19 V at ss_cold, high 7",
    "diode": "conductance near the low level, 19% of smallest tail at ss_hot",
    "resistor": "5.7 kohm, carries Vsw/R_L of about 100 uA at every corner",
    "hold": "weak, unbalances n0 while en is low",
    "mcap": "205 fF, high band top 450 MHz at ss_hot",
    "unit": "unit leg",
    "pass": "in series, L 0.3 holds the leg gate at ss_cold",
    "lift": "lifts the middle node, so the off pass device has negative Vgs",
    "pulldown": "source on gk, so it is off with negative Vgs while the leg runs",
    "tune": "copy of vbt diode",
    "amp_pair": "gm 2 mS at 140 uA",
    "amp_load": "wide for output range",
    "amp_sink": "wide, vbp reaches 0.14 V",
    "amp_tail": "28 copies of vbtail device",
    "comp": "12 pF, unity gain 23 to 41 MHz at tt",
    "detect_up": "weak, detects bus at vss",
    "detect_down": "pulls idle low once bus rises",
    "idle_switch": "connects the idle sink while bus is at vss",
    "idle_sink": "20 vbtail copies, holds vbp mid-range while bus is at vss",
}


def nmos(cell, name, drain, gate, source, role):
    cell.nmos(drain, gate, source, *SIZES[role], REASONS[role], name=name)


def pmos(cell, name, drain, gate, source, role):
    cell.pmos(drain, gate, source, *SIZES[role], REASONS[role], name=name)


def rppd(cell, name, plus, minus, role):
    cell.rppd(plus, minus, *SIZES[role], 0, REASONS[role], name=name)


def cmim(cell, name, top, bottom, role):
    cell.cmim(top, bottom, *SIZES[role], REASONS[role], name=name)


def tail_legs(cell):
    cell.group("Tail legs")
    for k in range(6):
        nmos(cell, f"MF{k}", "tail", "bus", "vss", "unit")

    # Switch each binary leg between bus and vss
    for bit in (1, 2, 4):
        gate = f"leg{bit}"
        middle = f"mid{bit}"
        nmos(cell, f"MP{bit}", middle, f"g{bit}", "bus", "pass")
        nmos(cell, f"MS{bit}", gate, f"g{bit}", middle, "pass")
        nmos(cell, f"MQ{bit}", "vdd", f"g{bit}b", middle, "lift")
        nmos(cell, f"MZ{bit}", gate, f"g{bit}b", f"g{bit}", "pulldown")
        for k in range(bit):
            nmos(cell, f"ML{bit}{k}", "tail", gate, "vss", "unit")

    nmos(cell, "MT", "tail", "vbt", "vss", "tune")


def delay():
    ports = [("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"), ("vbp", "in"),
             ("bus", "in"), ("vbt", "in"), ("g1", "in"), ("g2", "in"), ("g4", "in"), ("g1b", "in"),
             ("g2b", "in"), ("g4b", "in"), ("hold_p", "in"), ("hold_n", "in"), ("vdd", "inout"),
             ("vss", "inout")]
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

    tail_legs(cell)
    return cell


def replica():
    ports = [("vref", "in"), ("vbp", "out"), ("vbpr", "in"), ("bus", "in"), ("vbt", "in"),
             ("g1", "in"), ("g2", "in"), ("g4", "in"), ("g1b", "in"), ("g2b", "in"), ("g4b", "in"),
             ("vbtail", "in"), ("vdd", "inout"), ("vss", "inout")]
    cell = Cell("cesro_replica", "Replica bias", ports)

    cell.group("Replica half cell")
    nmos(cell, "M1", "low", "vdd", "tail", "pair")
    pmos(cell, "M3", "low", "vbpr", "vdd", "load")
    pmos(cell, "M5", "low", "low", "vdd", "diode")
    rppd(cell, "R1", "vdd", "low", "resistor")

    tail_legs(cell)

    cell.group("Amplifier")
    nmos(cell, "A1", "mirror", "low", "common", "amp_pair")
    nmos(cell, "A2", "diode", "vref", "common", "amp_pair")
    pmos(cell, "A3", "mirror", "mirror", "vdd", "amp_load")
    pmos(cell, "A4", "diode", "diode", "vdd", "amp_load")
    pmos(cell, "A5", "vbp", "mirror", "vdd", "amp_load")
    pmos(cell, "A6", "sink", "diode", "vdd", "amp_load")
    nmos(cell, "A7", "sink", "sink", "vss", "amp_sink")
    nmos(cell, "A8", "vbp", "sink", "vss", "amp_sink")
    nmos(cell, "A9", "common", "vbtail", "vss", "amp_tail")
    cmim(cell, "C1", "vdd", "vbp", "comp")

    cell.group("Idle clamp")
    pmos(cell, "B1", "idle", "bus", "vdd", "detect_up")
    nmos(cell, "B2", "idle", "bus", "vss", "detect_down")
    nmos(cell, "B3", "low", "idle", "idle_drain", "idle_switch")
    nmos(cell, "B4", "idle_drain", "vbtail", "vss", "idle_sink")
    return cell


if __name__ == "__main__":
    main([delay(), replica()], __file__)
