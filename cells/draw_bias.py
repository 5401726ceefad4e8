#!/usr/bin/env python3
# Bias, tune and control cells

from gates import inverter, nand, nor
from schematic import Cell, main

CONTROLS = ["bus_low", "bus_raw", "bus_vbn", "bypass"]
def bias():
    ports = [("iref", "in"), ("range", "in")] + [(control, "in") for control in CONTROLS]
    ports += [("vbn", "out"), ("vbn_raw", "out"), ("bus", "out"), ("vref", "out"),
              ("vbtail", "out"), ("vdd", "inout"), ("vss", "inout")]
    cell = Cell("cesro_bias", "Bias generator", ports)

    cell.group("Reference mirror")
    cell.rppd("iref", "iref_gate", "1u", "15u", 0, "4 kohm, about 0.2 V across the cascodes")
    cell.nmos("iref_gate", "iref", "iref_mid", "24u", "0.5u", 12, "wide cascode, low Vgs")
    cell.nmos("iref_mid", "iref_gate", "vss", "12u", "1u", 12, "iref diode, twelve 1u fingers")
    cell.nmos("pgate", "iref", "pgate_mid", "24u", "0.5u", 12, "same as the input cascode")
    cell.nmos("pgate_mid", "iref_gate", "vss", "12u", "1u", 12, "1:1 copy of iref")
    cell.nmos("vref", "iref", "vref_mid", "2u", "0.5u", 1, "cascode, one twelfth")
    cell.nmos("vref_mid", "iref_gate", "vss", "1u", "1u", 1, "one finger, Isw about 4.2 uA")
    cell.pmos("pgate", "pgate", "vdd", "50u", "2u", 25, "25 fingers at 2 uA, long for output resistance")
    cell.pmos("vbn_raw", "pgate", "vdd", "72u", "2u", 36, "36 fingers, 72 uA")
    cell.pmos("vbtail", "pgate", "vdd", "10u", "2u", 5, "5 fingers, 10 uA")

    cell.group("Unit diode and range")
    cell.nmos("vbn_raw", "vbn_raw", "vss", "4u", "0.5u", 2, "unit device")
    cell.nmos("vbn_raw", "vbn_raw", "vss", "4u", "0.5u", 2, "unit device")
    cell.nmos("vbn_raw", "third", "vss", "4u", "0.5u", 2, "unit device, low band only")
    cell.nmos("vbn_raw", "range_b", "third", "1u", "0.13u", 1, "carries no DC current")
    cell.pmos("vbn_raw", "range", "third", "1u", "0.13u", 1, "carries no DC current")
    cell.nmos("third", "range", "vss", "0.5u", "0.13u", 1, "minimum pull-down")
    inverter(cell, "range", "range_b", "minimum logic")

    cell.group("Filter")
    cell.rppd("vbn_raw", "vbn", "0.5u", "113u", 18, "1.1 Mohm, with 23 pF gives R C^2 above 4e-16")
    for _ in range(4):
        cell.cmim("vbn", "vss", "62u", "62u", "MIM, 5.8 pF each, no gate leakage into vbn")
    cell.nmos("vbn_raw", "bypass", "vbn", "6u", "0.5u", 3, "0.8 kohm, vbn follows a range change within 300 ns")

    cell.group("Bus switches")
    cell.nmos("vbn_raw", "bus_raw", "bus", "3u", "0.3u", 1, "precharges 65 unit gates in 20 ns at ss_cold")
    cell.nmos("vbn", "bus_vbn", "bus", "0.8u", "0.3u", 1, "small, its gate current flows into vbn")
    cell.nmos("bus", "bus_low", "low_mid", "1u", "0.13u", 1, "short L for high Vt")
    cell.nmos("low_mid", "bus_low", "vss", "1u", "0.13u", 1, "short L for high Vt")
    cell.pmos("low_mid", "bus_low", "vdd", "0.3u", "0.13u", 1, "lifts low_mid, so the bus side sees negative Vgs")

    cell.group("Fixed mirror")
    cell.nmos("vbtail", "vbtail", "vss", "2u", "1u", 1, "tune tail device, 10 uA")

    cell.group("Swing reference")
    cell.rppd("vdd", "vref", "1u", "130.3u", 3, "136 kohm, 0.57 V at 4.2 uA, as wide as the load resistors")
    cell.pmos("vdd", "vref", "vdd", "170u", "10u", 17, "17 pF to vdd, inverted at 0.57 V")
    return cell


def tune():
    ports = [("vtune_p", "in"), ("vtune_n", "in"), ("vbtail", "in"), ("en", "in"),
             ("vbt", "out"), ("vdd", "inout"), ("vss", "inout")]
    cell = Cell("cesro_tune", "Fine tune", ports)

    cell.group("Split-tail pair")
    cell.nmos("load_p", "vtune_p", "source_p", "40u", "4u", 8, "long, low Vt leaves headroom for the tails at ss_cold")
    cell.nmos("load_n", "vtune_n", "source_n", "40u", "4u", 8, "matches the other input")
    cell.rppd("source_p", "source_n", "1u", "118u", 0, "30.7 kohm sets the slope, 58 uA/V at typical")
    cell.nmos("source_p", "vbtail", "vss", "6.8u", "1u", 4, "3.4 vbtail devices, 34 uA, about twice the peak in the resistor")
    cell.nmos("source_n", "vbtail", "vss", "6.8u", "1u", 4, "matches the other tail")

    cell.group("Loads")
    cell.pmos("load_p", "load_p", "vdd", "32u", "0.5u", 16, "wide, low Vsg leaves the pair out of triode at ss_hot")
    cell.pmos("load_n", "load_n", "vdd", "32u", "0.5u", 16, "matches the other load")

    # Sum 1.375 Ip - 0.625 In into vbt, which is 0.75 of the tail plus twice the current in the resistor
    cell.group("Output to vbt")
    cell.pmos("vbt", "load_p", "vdd", "44u", "0.5u", 22, "1.375 times the p side, centre current 25 uA as before")
    cell.pmos("sink", "load_n", "vdd", "20u", "0.5u", 10, "0.625 times the n side")
    cell.nmos("sink", "sink", "vss", "4u", "0.5u", 2, "diode for the subtracted part")
    cell.nmos("vbt", "sink", "vss", "4u", "0.5u", 2, "takes 0.625 In from vbt")
    cell.nmos("vbt", "vbt", "vss", "4u", "0.5u", 2, "same as a tune leg")

    cell.group("Enable")
    inverter(cell, "en", "en_b", "minimum logic")
    cell.nmos("vbt", "en_b", "vss", "1u", "0.13u", 1, "pulls vbt down while the mirror is off")
    cell.pmos("load_p", "en", "vdd", "1u", "0.13u", 1, "turns the output mirrors off while en is low")
    cell.pmos("load_n", "en", "vdd", "1u", "0.13u", 1, "turns the output mirrors off while en is low")
    return cell


def control():
    ports = [("en", "in"), ("code0", "in"), ("code1", "in"), ("code2", "in")]
    ports += [(name, "out") for name in ["g1", "g2", "g4", "g1b", "g2b", "g4b", "hold", "en_d"]]
    ports += [(control, "out") for control in CONTROLS] + [("vdd", "inout"), ("vss", "inout")]
    cell = Cell("cesro_ctrl", "Control logic", ports)

    cell.group("Leg gates")
    for code, weight in (("code0", 1), ("code1", 2), ("code2", 4)):
        inverter(cell, code, f"g{weight}b", "drives the switches of five cells", wn="1u", wp="2u")
        inverter(cell, f"g{weight}b", f"g{weight}", "drives the switches of five cells", wn="1u", wp="2u")

    cell.group("Enable buffers")
    inverter(cell, "en", "en_n", "minimum logic")
    inverter(cell, "en_n", "en_buf", "minimum logic")
    inverter(cell, "en_buf", "hold", "one hold gate, minimum")
    inverter(cell, "en_buf", "bypass", "one small switch, minimum")

    cell.group("Enable delay")
    cell.rppd("en_buf", "delay_rc", "0.5u", "38u", 3, "80 kohm, about 20 ns with the MOS capacitors")
    cell.nmos("vss", "delay_rc", "vss", "4u", "4u", 1, "about 0.18 pF, full above 0.3 V")
    cell.pmos("vdd", "delay_rc", "vdd", "4u", "4u", 1, "about 0.17 pF, full below vdd - 0.4 V")
    inverter(cell, "delay_rc", "delay_y", "wide PMOS puts the threshold near vdd/2", wn="0.5u", wp="3u",
             l="0.5u", nmos_reason="long, limits current on the slow edge")
    inverter(cell, "delay_y", "en_d", "minimum logic")
    inverter(cell, "en_d", "late_d1", "minimum logic")
    for index in range(2, 7):
        inverter(cell, f"late_d{index - 1}", f"late_d{index}", "long, about 0.1 ns a stage", l="0.5u",
                 nmos_reason="long, about 0.1 ns a stage")

    cell.group("Late copy of en")
    for index in range(1, 9):
        a = "en_buf" if index == 1 else f"late_e{index - 1}"
        inverter(cell, a, f"late_e{index}", "minimum logic")

    cell.group("Bus controls")
    nor(cell, ["en_buf", "late_e8", "en_d"], "bus_low", "stacked, wide")

    # Build bus_raw as a NOR with a weak en_d pull-down
    cell.pmos("bus_raw_nor0", "late_e5", "vdd", "2u", "0.13u", 1, "stacked, wide")
    cell.pmos("bus_raw_nor1", "late_d6", "bus_raw_nor0", "2u", "0.13u", 1, "stacked, wide")
    cell.pmos("bus_raw", "en_d", "bus_raw_nor1", "2u", "0.13u", 1, "stacked, wide")
    cell.nmos("bus_raw", "late_e5", "vss", "1u", "0.13u", 1, "parallel pull-down")
    cell.nmos("bus_raw", "late_d6", "vss", "1u", "0.13u", 1, "parallel pull-down")
    cell.nmos("bus_raw", "en_d", "vss", "0.3u", "2u", 1, "weak, slows the precharge switch opening")

    nand(cell, ["en_buf", "en_d", "late_d6"], "bus_vbn_b", "parallel pull-up")
    inverter(cell, "bus_vbn_b", "bus_vbn", "minimum logic")
    return cell


if __name__ == "__main__":
    main([bias(), tune(), control()], __file__)
