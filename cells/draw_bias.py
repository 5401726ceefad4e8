#!/usr/bin/env python3
# Bias, tune and control cells

from gates import inverter, nand
from schematic import Cell, main


def bias():
    ports = [("iref", "in"), ("range", "in"), ("bypass", "in"), ("refill", "in"), ("plate", "in")]
    ports += [("vbn_raw", "out"), ("bus", "out"), ("vref", "out"), ("vbtail", "out"), ("vdd", "inout"),
              ("vss", "inout")]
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
    cell.pmos("vbn_raw", "pgate", "vdd", "144u", "2u", 72, "72 fingers, 144 uA, stiff enough to refill the bus")
    cell.pmos("vbtail_raw", "pgate", "vdd", "10u", "2u", 5, "5 fingers, 10 uA")

    # Give the diode units the same source switch as the tail units
    cell.group("Unit diode and range")
    for index in range(6):
        gate = "vdd" if index < 4 else "range_b"
        reason = "unit device" if index < 4 else "unit device, low band only"
        cell.nmos("vbn_raw", "vbn_raw", f"diode_s{index}", "4u", "0.5u", 2, reason)
        cell.nmos(f"diode_s{index}", gate, "vss", "2u", "0.13u", 1, "same source switch as a tail unit")
    inverter(cell, "range", "range_b", "minimum logic")

    # Filter onto the bus; the tail gates sit on it for good
    cell.group("Bus filter")
    cell.rppd("vbn_raw", "bus", "0.5u", "96.6u", 9, "0.5 Mohm, leakage sag 0.3 mV at ff_hot", name="RBUS")
    for index in range(4):
        cell.cmim("bus", "plate_node", "70.7u", "70.7u", "7.5 pF each, R C^2 of 4.5e-16 with 0.5 Mohm",
                  name=f"CBUS{index}")
    cell.nmos("plate_node", "plate", "vss", "12u", "0.13u", 2, "about 100 ohm, narrow for its overlap charge",
              name="MPLATE")

    # Take the plate switch's overlap charge back with a dummy that turns on just after the switch is off
    inverter(cell, "plate", "plate_b", "turns the dummy on after the plate switch is off")
    cell.nmos("plate_node", "plate_b", "plate_node", "1.5u", "0.13u", 1, "an eighth of the switch, cancels its charge",
              name="MDUMMY")
    cell.nmos("vbn_raw", "bypass", "bus", "3u", "0.3u", 1, "refills the gates at ss_cold, 2 fC to the bus",
              name="MBYPASS")
    cell.nmos("vbn_raw", "refill", "bus", "12u", "0.3u", 2, "while en is low only, the bus follows a range change",
              name="MREFILL")

    cell.group("Fixed mirror and its filter")
    cell.nmos("vbtail_raw", "vbtail_raw", "vss", "2u", "1u", 1, "tune tail device, 10 uA", name="MTAIL")
    cell.rhigh("vbtail_raw", "vbtail", "0.5u", "168.5u", 3, "2 Mohm, keeps the mirror noise off the tune tails",
               name="RTAIL")
    for index in range(2):
        cell.cmim("vbtail", "vss", "40.8u", "40.8u", "2.5 pF each, corner about 14 kHz", name=f"CTAIL{index}")

    cell.group("Swing reference")
    cell.rppd("vdd", "vref", "1u", "143u", 3, "149 kohm, 0.62 V at 4.2 uA, as wide as the load resistors")
    cell.pmos("vdd", "vref", "vdd", "170u", "10u", 17, "17 pF to vdd, inverted at 0.62 V")
    return cell


def tune():
    ports = [("vtune_p", "in"), ("vtune_n", "in"), ("vbtail", "in"), ("en", "in"), ("range", "in"),
             ("vbt", "out"), ("vdd", "inout"), ("vss", "inout")]
    cell = Cell("cesro_tune", "Fine tune", ports)

    cell.group("Split-tail pair")
    cell.nmos("load_p", "vtune_p", "source_p", "40u", "4u", 8, "long, low Vt leaves headroom for the tails at ss_cold")
    cell.nmos("load_n", "vtune_n", "source_n", "40u", "4u", 8, "matches the other input")
    cell.nmos("source_p", "vbtail", "vss", "6.8u", "1u", 4, "3.4 vbtail devices, 34 uA, about twice the peak in the resistor")
    cell.nmos("source_n", "vbtail", "vss", "6.8u", "1u", 4, "matches the other tail")

    # Split the degeneration between rppd and rhigh: the rhigh part falls when hot, where the ring gains least
    cell.group("Degeneration")
    cell.rppd("source_p", "middle_p", "1u", "15u", 0, "3.9 kohm, half the rppd part")
    cell.rhigh("middle_p", "middle_n", "1u", "10u", 0, "14 kohm, its -2300 ppm/K narrows the gain spread over corners")
    cell.rppd("middle_n", "source_n", "1u", "15u", 0, "3.9 kohm, keeps the two sides alike")

    cell.group("Loads")
    cell.pmos("load_p", "load_p", "vdd", "32u", "2u", 8, "long for low gm and flicker, Vsg still clears the pair at ss_hot")
    cell.pmos("load_n", "load_n", "vdd", "32u", "2u", 8, "matches the other load")

    # Sum 3 (1.375 Ip - 0.625 In) into a vbt diode three legs wide, so in the high band each tune leg still
    # carries 0.75 of the tail plus twice the current in the resistor
    cell.group("Output to vbt")
    cell.pmos("vbt", "load_p", "vdd", "112u", "2u", 28, "3.5 times the p side, three legs' worth cuts the mirror noise")
    cell.pmos("sink", "load_n", "vdd", "40u", "2u", 10, "1.25 times the n side")
    cell.nmos("sink", "sink", "vss", "12u", "0.5u", 6, "diode for the subtracted part, 1:1 with its copy")
    cell.nmos("vbt", "sink", "vss", "12u", "0.5u", 6, "takes 1.875 In from vbt in the high band, 1.25 In in the low")
    cell.nmos("vbt", "vbt", "vss", "12u", "0.5u", 6, "three tune legs, a third of its flicker reaches each leg")

    # Drop 0.625 of each side in the low band: the centre current stays, the steered part falls to 0.79,
    # because the low band's smaller unit gains more frequency per current
    cell.group("High band sections")
    cell.pmos("vbt_high", "load_p", "vdd", "20u", "2u", 5, "0.625 times the p side, high band only")
    cell.pmos("sink_high", "load_n", "vdd", "20u", "2u", 5, "0.625 times the n side, matches the p section")
    cell.pmos("vbt", "range_b", "vbt_high", "4u", "0.13u", 2, "drain switch, its drop only costs headroom")
    cell.pmos("sink", "range_b", "sink_high", "4u", "0.13u", 2, "matches the other drain switch")
    inverter(cell, "range", "range_b", "minimum logic")

    cell.group("Enable")
    inverter(cell, "en", "en_b", "minimum logic")
    cell.nmos("vbt", "en_b", "vss", "1u", "0.13u", 1, "pulls vbt down while the mirror is off")
    cell.pmos("load_p", "en", "vdd", "1u", "0.13u", 1, "turns the output mirrors off while en is low")
    cell.pmos("load_n", "en", "vdd", "1u", "0.13u", 1, "turns the output mirrors off while en is low")
    return cell


def control():
    ports = [("en", "in"), ("code0", "in"), ("code1", "in"), ("code2", "in")]
    ports += [(name, "out") for name in ["on0", "on1", "on2", "on4", "g1", "g2", "g4", "hold", "en_d",
                                         "bypass", "refill", "plate"]]
    ports += [("vdd", "inout"), ("vss", "inout")]
    cell = Cell("cesro_ctrl", "Control logic", ports)

    cell.group("Enable buffers")
    inverter(cell, "en", "en_n", "minimum logic")
    inverter(cell, "en_n", "en_buf", "minimum logic")
    inverter(cell, "en_buf", "hold", "one hold gate, minimum")

    # Discharge the delay node as soon as en falls, so every rise of en gets its full delay
    cell.group("Enable delay")
    cell.rppd("en_buf", "delay_rc", "0.5u", "62u", 3, "125 kohm, about 34 ns with the MOS capacitors")
    cell.nmos("vss", "delay_rc", "vss", "4u", "4u", 1, "about 0.18 pF, full above 0.3 V")
    cell.pmos("vdd", "delay_rc", "vdd", "4u", "4u", 1, "about 0.17 pF, full below vdd - 0.4 V")
    cell.nmos("delay_rc", "en_n", "vss", "1u", "0.13u", 1, "empties the delay node within 1 ns")
    inverter(cell, "delay_rc", "delay_y", "wide PMOS puts the threshold near vdd/2", wn="0.5u", wp="3u",
             l="0.5u", nmos_reason="long, limits current on the slow edge")
    inverter(cell, "delay_y", "en_d", "minimum logic")
    inverter(cell, "en_d", "en_d_b", "minimum logic")

    # Open the bus capacitor's plate from en to en_d; its slow fall leaves the channel charge in vss
    cell.group("Plate and bypass")
    nand(cell, ["en_buf", "en_d_b"], "plate_n1", "parallel pull-up")
    inverter(cell, "plate_n1", "plate_n2", "drives the plate driver", wn="1u", wp="2u")
    cell.pmos("plate", "plate_n2", "vdd", "4u", "0.13u", 1, "closes the plate at once")
    cell.nmos("plate", "plate_n2", "vss", "0.3u", "1u", 1, "weak, opens the plate over about 1.5 ns")
    for index in range(1, 4):
        a = "en_d_b" if index == 1 else f"bypass_d{index - 1}"
        inverter(cell, a, f"bypass_d{index}", "minimum logic")
    inverter(cell, "bypass_d3", "bypass", "minimum logic, opens after the plate closes")

    # Hold the tail switches until the plate switch is off
    cell.group("Tail switches")
    inverter(cell, "en_buf", "switch_d1", "minimum logic")
    cell.rppd("switch_d1", "switch_rc", "0.5u", "100u", 0, "52 kohm, about 3 ns behind the plate")
    cell.nmos("vss", "switch_rc", "vss", "2u", "2u", 1, "about 50 fF")
    for index in range(2, 7):
        a = "switch_rc" if index == 2 else f"switch_d{index - 1}"
        inverter(cell, a, f"switch_d{index}", "minimum logic")
    inverter(cell, "switch_d6", "on0_b", "drives four cells", wn="1u", wp="2u")
    inverter(cell, "on0_b", "on0", "drives 28 switch gates", wn="1u", wp="2u")

    # Open the refill switch with the tail switches, once the plate floats, so its charge leaves the capacitor alone
    inverter(cell, "switch_d6", "refill", "one switch gate, high while en is low")
    for code, weight in (("code0", 1), ("code1", 2), ("code2", 4)):
        nand(cell, ["switch_d6", code], f"on{weight}_b", "parallel pull-up")
        inverter(cell, f"on{weight}_b", f"on{weight}", "drives the leg switches of four cells", wn="1u", wp="2u")

    cell.group("Replica legs")
    for code, weight in (("code0", 1), ("code1", 2), ("code2", 4)):
        inverter(cell, code, f"g{weight}_b", "minimum logic")
        inverter(cell, f"g{weight}_b", f"g{weight}", "drives the replica's leg switches")
    return cell


if __name__ == "__main__":
    main([bias(), tune(), control()], __file__)
