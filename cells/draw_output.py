#!/usr/bin/env python3
# Converter and output buffer cells

from gates import inverter, nand, nor
from schematic import Cell, main


def converter():
    ports = [("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"), ("en", "in"), ("en_d", "in"),
             ("vdd", "inout"), ("vss", "inout")]
    cell = Cell("cesro_d2c", "Differential to CMOS converter", ports)

    # Derive the controls: enb, off = NAND(en, en_d), settle = en and not en_d
    cell.group("Controls")
    inverter(cell, "en", "enb", "minimum logic", wn="0.3u", wp="0.5u", nmos_reason="minimum logic")
    nand(cell, ["en", "en_d"], "off", "minimum logic", wn="0.6u", wp="0.5u", nmos_reason="stacked pull-down")
    nor(cell, ["enb", "en_d"], "settle", "stacked pull-up", wn="0.3u", wp="1u", pmos_reason="stacked pull-up")
    inverter(cell, "settle", "settle_b", "minimum logic", wn="0.3u", wp="0.5u", nmos_reason="minimum logic")

    # Draw one chain for each output; outp rises as inn falls through its mean
    for side, ring, out, label in (("p", "inn", "outp", "Chain to outp"), ("n", "inp", "outn", "Chain to outn")):
        gate, amp, tap, mid, top = f"g_{side}", f"x_{side}", f"r_{side}", f"y_{side}", f"m_{side}"
        cell.group(label)
        cell.cmim(ring, gate, "8u", "8u", "96 fF, passes about half the ring swing to the gate")
        cell.rhigh(gate, tap, "0.5u", "60u", 0, "163 kohm self-bias, settles in about 40 ns after en_d")
        cell.nmos(tap, "en", amp, "1u", "0.13u", 1, "opens the self-bias path while en is low")
        cell.pmos(tap, "enb", amp, "1u", "0.13u", 1, "opens the self-bias path while en is low")
        cell.pmos(amp, gate, "vdd", "12u", "0.4u", 1, "self-biased at its trip point, which cancels its offset")
        cell.nmos(amp, gate, "vss", "3u", "0.4u", 1, "self-biased at its trip point, which cancels its offset")
        cell.nmos(gate, "enb", "vss", "0.5u", "0.13u", 1, "holds the gate low while en is low")
        cell.nmos(gate, "settle", amp, "1u", "0.13u", 1, "shorts gate to output until en_d, a fast start")
        cell.pmos(gate, "settle_b", amp, "1u", "0.13u", 1, "shorts gate to output until en_d, a fast start")
        cell.pmos(mid, amp, "vdd", "3u", "0.3u", 1, "long, its offset is divided by the first gain")
        cell.nmos(mid, amp, "vss", "3u", "0.6u", 1, "1.8 um2, its threshold against the slow rise of x sets the edge")
        cell.pmos(top, "off", "vdd", "4.5u", "0.13u", 1, "stacked pull-up of the output NOR")
        cell.pmos(out, mid, top, "4.5u", "0.13u", 1, "stacked pull-up, wide for a matched rising edge")
        cell.nmos(out, mid, "vss", "0.8u", "0.13u", 1, "output NOR, drives the buffer")
        cell.nmos(out, "off", "vss", "0.5u", "0.13u", 1, "holds the output low while disabled")
    return cell


def buffer():
    ports = [("a", "in"), ("y", "out"), ("vdd", "inout"), ("vss", "inout")]
    cell = Cell("cesro_outbuf", "Output buffer", ports)

    cell.group("First stage")
    cell.pmos("mid", "a", "vdd", "4u", "0.26u", 1, "fanout of about 3 into the last stage")
    cell.nmos("mid", "a", "vss", "3u", "0.26u", 1, "long for matching, it times the rising edge of y")

    cell.group("Last stage")
    cell.pmos("y", "mid", "vdd", "6u", "0.13u", 2, "about 100 ps edges into 50 fF at ss_cold")
    cell.nmos("y", "mid", "vss", "3u", "0.13u", 2, "about 100 ps edges into 50 fF at ss_cold")
    return cell


if __name__ == "__main__":
    main([converter(), buffer()], __file__)
