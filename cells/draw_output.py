#!/usr/bin/env python3
# Converter and output buffer cells

from schematic import Cell, main


def converter():
    ports = [("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"), ("vbd", "in"), ("en", "in"),
             ("vdd", "inout"), ("vss", "inout")]
    cell = Cell("cesro_d2c", "Differential to CMOS converter", ports)

    # Draw one half for each output
    for side, mirror_in, amplifier_in, out, label in (("p", "inn", "inp", "outp", "Half to outp"),
                                                      ("n", "inp", "inn", "outn", "Half to outn")):
        diode, amplifier, tail, foot = f"dio_{side}", f"amp_{side}", f"tail_{side}", f"foot_{side}"
        cell.group(label)
        cell.pmos(diode, diode, "vdd", "1u", "0.15u", 1, "small mirror keeps the diode node fast")
        cell.pmos(amplifier, diode, "vdd", "1u", "0.15u", 1, "small mirror keeps the diode node fast")
        cell.pmos(amplifier, "en", "vdd", "0.3u", "0.13u", 1, "holds amp high while en is low")
        cell.nmos(diode, mirror_in, tail, "0.8u", "0.3u", 1, "long pair for headroom, about 7.5 fF on the ring node")
        cell.nmos(amplifier, amplifier_in, tail, "0.8u", "0.3u", 1,
                  "long pair for headroom, about 7.5 fF on the ring node")
        cell.nmos(tail, "vbd", foot, "6u", "0.5u", 3, "three vbd copies, 60 uA")
        cell.nmos(foot, "en", "vss", "6u", "0.13u", 3, "wide foot switch, few mV drop")
        cell.pmos(out, amplifier, "vdd", "1.5u", "0.13u", 1, "raised trip point for duty cycle")
        cell.nmos(out, amplifier, "vss", "0.6u", "0.13u", 1, "raised trip point for duty cycle")
    return cell


def buffer():
    ports = [("a", "in"), ("y", "out"), ("vdd", "inout"), ("vss", "inout")]
    cell = Cell("cesro_outbuf", "Output buffer", ports)

    cell.group("First stage")
    cell.pmos("mid", "a", "vdd", "2u", "0.13u", 1, "fanout of about 3 into the last stage")
    cell.nmos("mid", "a", "vss", "1.5u", "0.13u", 1, "strong pull-down speeds the rising edge of y")

    cell.group("Last stage")
    cell.pmos("y", "mid", "vdd", "6u", "0.13u", 2, "about 100 ps edges into 50 fF at ss_cold")
    cell.nmos("y", "mid", "vss", "3u", "0.13u", 2, "about 100 ps edges into 50 fF at ss_cold")
    return cell


if __name__ == "__main__":
    main([converter(), buffer()], __file__)
