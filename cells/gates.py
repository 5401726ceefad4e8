#!/usr/bin/env python3
# Static CMOS gates for the leaf cell scripts

LOGIC_LENGTH = "0.13u"


def inverter(cell, a, y, reason, wn="0.5u", wp="1u", l=LOGIC_LENGTH, nmos_reason="half the PMOS width"):
    cell.pmos(y, a, "vdd", wp, l, 1, reason)
    cell.nmos(y, a, "vss", wn, l, 1, nmos_reason)


def nand(cell, inputs, y, reason, wn="1u", wp="1u", nmos_reason="stacked, twice the minimum"):
    for index, a in enumerate(inputs):
        cell.pmos(y, a, "vdd", wp, LOGIC_LENGTH, 1, reason if index == 0 else "parallel pull-up")

    # Stack the pull-down from y to vss
    node = y
    for index, a in enumerate(inputs):
        low = "vss" if index == len(inputs) - 1 else f"{y}_nand{index}"
        cell.nmos(node, a, low, wn, LOGIC_LENGTH, 1, nmos_reason)
        node = low


def nor(cell, inputs, y, reason, wn="1u", wp="2u", pmos_reason="stacked, wide"):
    # Stack the pull-up from vdd to y
    node = "vdd"
    for index, a in enumerate(inputs):
        low = y if index == len(inputs) - 1 else f"{y}_nor{index}"
        cell.pmos(low, a, node, wp, LOGIC_LENGTH, 1, reason if index == 0 else pmos_reason)
        node = low

    for a in inputs:
        cell.nmos(y, a, "vss", wn, LOGIC_LENGTH, 1, "parallel pull-down")
