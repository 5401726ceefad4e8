# Leaf cell schematic writer

import sys
from pathlib import Path

VERSION = "v {xschem version=3.4.8RC file_version=1.3}"
COLUMN_PITCH = 520
ROW_PITCH = 170
PORT_PITCH = 20

SYMBOLS = {
    "nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "rhigh": "sg13g2_pr/rhigh.sym",
    "cmim": "sg13g2_pr/cap_cmim.sym",
}
PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
    "rhigh": {"P": (0, -30), "M": (0, 30)},
    "cmim": {"c0": (0, -30), "c1": (0, 30)},
}
PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
PREFIXES = {"nmos": "M", "pmos": "M", "rppd": "R", "rhigh": "R", "cmim": "C"}
RESISTORS = ("rppd", "rhigh")


class Device:
    def __init__(self, kind, name, nets, size, reason):
        self.kind = kind
        self.name = name
        self.nets = nets
        self.size = size
        self.reason = reason

    def attributes(self):
        size = self.size
        if self.kind in RESISTORS:
            return (f"name={self.name} w={size['w']} l={size['l']} model={self.kind} body={size['body']} "
                    f"spiceprefix=X b={size['b']} m=1")
        if self.kind == "cmim":
            return f"name={self.name} model=cap_cmim w={size['w']} l={size['l']} m=1 spiceprefix=X"
        return (f"name={self.name} l={size['l']} w={size['w']} ng={size['ng']} m=1 "
                f"model=sg13_lv_{self.kind} spiceprefix=X")


class Cell:
    def __init__(self, name, title, ports, vdd="vdd", vss="vss"):
        self.name = name
        self.title = title
        self.ports = list(ports)
        self.vdd = vdd
        self.vss = vss
        self.groups = []
        self.names = set()
        self.count = {prefix: 0 for prefix in PREFIXES.values()}

        # Check the port list
        for port, direction in self.ports:
            if direction not in PORT_SYMBOLS:
                raise ValueError(f"{name}: port {port} has direction {direction}")
        if len({port for port, _ in self.ports}) != len(self.ports):
            raise ValueError(f"{name}: repeated port")

    def group(self, label):
        self.groups.append((label, []))

    def nmos(self, drain, gate, source, w, l, ng, reason, body=None, name=None):
        nets = {"D": drain, "G": gate, "S": source, "B": body or self.vss}
        self._add("nmos", name, nets, {"w": w, "l": l, "ng": ng}, reason)

    def pmos(self, drain, gate, source, w, l, ng, reason, body=None, name=None):
        nets = {"D": drain, "G": gate, "S": source, "B": body or self.vdd}
        self._add("pmos", name, nets, {"w": w, "l": l, "ng": ng}, reason)

    def rppd(self, plus, minus, w, l, b, reason, body=None, name=None):
        size = {"w": w, "l": l, "b": b, "body": body or self.vss}
        self._add("rppd", name, {"P": plus, "M": minus}, size, reason)

    def rhigh(self, plus, minus, w, l, b, reason, body=None, name=None):
        size = {"w": w, "l": l, "b": b, "body": body or self.vss}
        self._add("rhigh", name, {"P": plus, "M": minus}, size, reason)

    def cmim(self, top, bottom, w, l, reason, name=None):
        self._add("cmim", name, {"c0": top, "c1": bottom}, {"w": w, "l": l}, reason)

    def devices(self):
        return [device for _, devices in self.groups for device in devices]

    def _add(self, kind, name, nets, size, reason):
        if not reason:
            raise ValueError(f"{self.name}: every device needs a reason")
        if name is None:
            prefix = PREFIXES[kind]
            self.count[prefix] += 1
            name = f"{prefix}{self.count[prefix]}"
        if name in self.names:
            raise ValueError(f"{self.name}: repeated instance name {name}")
        self.names.add(name)
        if not self.groups:
            self.group("")
        self.groups[-1][1].append(Device(kind, name, nets, size, reason))


def text(value, x, y, size, attributes=""):
    return f"T {{{value}}} {x} {y} 0 0 {size} {size} {{{attributes}}}"


def banner(script):
    return f"Typed out by cells/{Path(script).name}; edit that script, not this file."


def check(cell):
    nets = {net for device in cell.devices() for net in device.nets.values()}
    bodies = {device.size["body"] for device in cell.devices() if device.kind in RESISTORS}
    ports = {port for port, _ in cell.ports}

    # Catch resistor bodies on nets that exist only as text
    stray = sorted(bodies - nets - ports)
    if stray:
        raise ValueError(f"{cell.name}: resistor body on {stray}, which is no net of the cell")

    # Catch ports that no device reaches
    unused = sorted(ports - nets - bodies)
    if unused:
        raise ValueError(f"{cell.name}: ports {unused} reach no device")


def schematic(cell, script):
    lines = [VERSION, text(banner(script), 0, -620, 0.3), text(cell.title, 0, -560, 0.5),
             "G {}", "K {}", "V {}", "S {}", "E {}"]
    label = 0

    # Place the devices, one group a column
    for column, (group, devices) in enumerate(cell.groups):
        left = column * COLUMN_PITCH
        if group:
            lines.append(text(group, left - 60, -420, 0.3))
        for row, device in enumerate(devices):
            x, y = left, -300 + row * ROW_PITCH
            lines.append(f"C {{{SYMBOLS[device.kind]}}} {x} {y} 0 0 {{{device.attributes()}}}")

            # Label every pin on its coordinate
            for pin, (dx, dy) in PINS[device.kind].items():
                label += 1
                flip = 0 if dx < 0 else 1
                net = device.nets[pin]
                lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
            lines.append(text(device.reason, x + 110, y - 20, 0.15))

    # Add the ports in port order
    for index, (port, direction) in enumerate(cell.ports):
        y = -300 + PORT_PITCH * index
        lines.append(f"C {{{PORT_SYMBOLS[direction]}}} -500 {y} 0 0 {{name=p{index + 1} lab={port}}}")
    return "\n".join(lines) + "\n"


def symbol(cell, script):
    left = [port for port, direction in cell.ports if direction == "in"]
    right = [port for port, direction in cell.ports
             if direction != "in" and port not in (cell.vdd, cell.vss)]
    half = PORT_PITCH * max(len(left), len(right), 1) // 2 + 20
    top = -half

    # Write the header and the frame
    lines = [VERSION, text(banner(script), -80, top - 80, 0.1, "hide=instance"),
             text(cell.title, -80, top - 65, 0.15, "hide=instance"), "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 -80 {top} 80 {top} {{}}", f"L 4 80 {top} 80 {half} {{}}",
             f"L 4 80 {half} -80 {half} {{}}", f"L 4 -80 {half} -80 {top} {{}}"]

    # Place inputs left, outputs right, supplies top and bottom
    places = {}
    for index, port in enumerate(left):
        places[port] = (-100, top + 30 + PORT_PITCH * index)
    for index, port in enumerate(right):
        places[port] = (100, top + 30 + PORT_PITCH * index)
    places[cell.vdd] = (0, top - 20)
    places[cell.vss] = (0, half + 20)

    # Write pin boxes in port order, since they set the subcircuit's pin order
    for port, direction in cell.ports:
        x, y = places[port]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")

    # Draw pin stubs and names
    for port, _ in cell.ports:
        x, y = places[port]
        if x < 0:
            lines += [f"L 4 {x} {y} -80 {y} {{}}", f"T {{{port}}} -75 {y - 6} 0 0 0.15 0.15 {{}}"]
        elif x > 0:
            lines += [f"L 4 80 {y} {x} {y} {{}}", f"T {{{port}}} 75 {y - 6} 0 1 0.15 0.15 {{}}"]
        elif y < 0:
            lines += [f"L 4 0 {y} 0 {top} {{}}", f"T {{{port}}} 5 {top + 2} 0 0 0.15 0.15 {{}}"]
        else:
            lines += [f"L 4 0 {half} 0 {y} {{}}", f"T {{{port}}} 5 {half - 14} 0 0 0.15 0.15 {{}}"]
    lines.append(text("@symname", -40, top - 40, 0.2))
    lines.append(text("@name", 85, top - 20, 0.2))
    return "\n".join(lines) + "\n"


def main(cells, script):
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(script).resolve().parent
    for cell in cells:
        check(cell)
        for suffix, writer in ((".sch", schematic), (".sym", symbol)):
            path = folder / f"{cell.name}{suffix}"
            path.write_text(writer(cell, script))
            print(f"wrote {path}")
