# Ring core layout

import math
import os
import re
import sys
from pathlib import Path

import pya

ROOT = Path(os.environ.get("CESRO_ROOT", os.getcwd())).resolve()

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0),
    "Metal2.pin": (10, 2), "Metal3.pin": (30, 2), "Metal4.pin": (50, 2),
}


class FloorPlanError(Exception):
    """A floor plan that the delay cell does not fit.

    KLayout ends with status 0 and prints nothing for SystemExit with a message, so the script raises
    this instead, which KLayout reports and ends with status 1.
    """


# Wiring sizes, in um
GRID = 0.005
TRACK = 0.3
PITCH = 0.6
VIA = 0.19
PAD = 0.21
PAD_LENGTH = 0.29
CONT = 0.16
GATE_PAD = 0.26
BAR = 0.3
BAR_RISE = 0.25
ISLAND_GAP = 0.6
EDGE = 1.0
INSET = 0.3
TAP_PITCH = {"nmos": 0.6, "pmos": 0.8}
TAP_HEIGHT = {"nmos": 0.6, "pmos": 1.0}
TAP_INSET = {"nmos": 0.5, "pmos": 1.0}
RESISTOR_PITCH = 2.0
RING_PITCH = 1.2
CHANNEL_GAP = 1.0
CHANNEL_PITCH = 2.0
SHIFT_GAP = 2.4
RISER_GAP = 1.2
JUMPER_DROP = 1.0
RING_MARGIN = 1.5
RING_WIDTH = 0.6
LANE_GAP = 0.3


class Row:
    """Devices side by side; each name is one unit of that device, "dummy" an end dummy.

    lower and upper, when given, order the tracks below and above the row; a net named there that
    no terminal needs becomes a shield track, a net named twice splits its columns or units between
    its tracks, and an empty name leaves one pitch free. A dummy or a diode ties its gate to its own
    column and needs no gate track.
    """

    def __init__(self, name, kind, units, fingers=2, lower=None, upper=None, gap_below=0.0):
        self.name = name
        self.kind = kind
        self.units = units
        self.fingers = fingers
        self.lower = lower
        self.upper = upper
        self.gap_below = gap_below


class Resistors:
    """One resistor along the row wired down to its own tracks, one above it wired up."""

    def __init__(self, name, lower, upper, gap_below=0.0):
        self.name = name
        self.kind = "rppd"
        self.lower = lower
        self.upper = upper
        self.gap_below = gap_below


# Delay cell floor plan, bottom row first; the ring ports leave the cell at its top edge, so the pair,
# the only row that the inputs reach, comes last
ROWS = [
    Row("tail bottom", "nmos", ["dummy", "MF0", "SF0", "SL40", "ML40", "ML20", "SL20", "SF1", "MF1", "ML10", "SL10",
                                "ML41", "SL41", "SF2", "MF2", "dummy"], fingers=3),
    Row("tail top", "nmos", ["dummy", "MF3", "SF3", "SL42", "ML42", "MT", "ST", "MF4", "SF4", "SL21", "ML21",
                             "ML43", "SL43", "SF5", "MF5", "dummy"], fingers=3, gap_below=0.4),
    Row("loads", "pmos", ["dummy", "M3", "M5", "M6", "M4", "dummy"], fingers=3, lower=["outp", "outn"], gap_below=1.0),
    Resistors("resistors", lower="R2", upper="R1", gap_below=0.4),
    Row("capacitors", "nmos", ["M9", "M7", "M8", "M10"], fingers=4, lower=["outp", "outn"],
        upper=["outp", "outn", "hold_p", "hold_n"], gap_below=0.4),
    Row("pair", "nmos", ["dummy", "M1", "M2", "M2", "M1", "M1", "M2", "M2", "M1", "M1", "M2", "M2", "M1", "dummy"],
        lower=["outn", "outp", "", "tail"], upper=["inn", "inp", "inp", "inn"]),
]

# Spines across the cell, left to right; each pair of ring ports sits between ground spines, and nets
# not named here follow
SPINES = ["hold_p", "hold_n", "bus", "tail", "vdd", "vss", "", "inp", "", "", "outp", "", "vss", "", "outn", "", "",
          "inn", "", "vss"]

# Column and row of each delay cell of the ring, in netlist order, so that every ring node joins a cell
# below the channel to one above it
PLACES = [(0, "bottom"), (0, "top"), (1, "bottom"), (1, "top")]

# Ring node tracks in the channel from the bottom, in pairs. The drops of one cell run side by side, so a
# node gains coupling along the shorter of each two neighbouring drops; this order evens that out best.
CHANNEL = ["p0", "n0", "p2", "n2", "p1", "n1", "n3", "p3"]


class Device:
    def __init__(self, name, kind, nets, size):
        self.name = name
        self.kind = kind
        self.nets = nets
        self.size = size


class Netlist:
    """The delay cell as xschem netlists it, so that the schematic alone sets every size."""

    PINS = {"nmos": ["D", "G", "S", "B"], "pmos": ["D", "G", "S", "B"], "rppd": ["P", "M"]}

    def __init__(self, path, name, vdd="vdd", vss="vss"):
        self.vdd = vdd
        self.vss = vss
        self.ports = []
        self.items = []
        if not Path(path).is_file():
            raise FloorPlanError(f"{path}: no netlist of {name}, run make netlists")
        directions = {}
        names = None
        for line in Path(path).read_text().splitlines():
            fields = line.split()
            if not fields:
                continue

            # Read the port list and each port's direction
            if fields[0] in (".subckt", "**.subckt") and fields[1:2] == [name]:
                names = fields[2:]
            elif fields[0] in ("*.ipin", "*.opin", "*.iopin") and len(fields) == 2:
                directions[fields[1]] = {"*.ipin": "in", "*.opin": "out", "*.iopin": "inout"}[fields[0]]
            elif fields[0].startswith("X"):
                self.items.append(self.device(path, fields))
            elif not fields[0].startswith("*") and fields[0] != ".end":
                raise FloorPlanError(f"{path}: cannot read {line!r}")
        if names is None:
            raise FloorPlanError(f"{path}: no .subckt {name}")
        self.ports = [(port, directions.get(port, "inout")) for port in names]

    def device(self, path, fields):
        # Name arrays as the floor plan does: XMF[5] is MF5
        name = fields[0][1:].replace("[", "").replace("]", "")
        size = dict(field.split("=", 1) for field in fields if "=" in field)
        words = [field for field in fields[1:] if "=" not in field]
        if words[-1] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            kind = words[-1][len("sg13_lv_"):]
            nets = words[:-1]
        elif words[-1] == "rppd":
            kind = "rppd"
            nets = words[:-2]
            size["body"] = words[-2]
        else:
            raise FloorPlanError(f"{path}: device {fields[0]} of model {words[-1]} has no place in the floor plan")
        if len(nets) != len(self.PINS[kind]):
            raise FloorPlanError(f"{path}: device {fields[0]} has {len(nets)} nets")
        return Device(name, kind, dict(zip(self.PINS[kind], nets)), size)

    def devices(self):
        return list(self.items)


def snap(value):
    return round(value / GRID) * GRID


def um(text):
    return float(str(text).rstrip("u"))


def box(x0, y0, x1, y1):
    return pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


class Drawing:
    def __init__(self, layout):
        self.layout = layout
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.variants = {}

    def rect(self, cell, layer, shape):
        cell.shapes(self.index[layer]).insert(shape)

    def via(self, cell, layer, x, y):
        half = VIA / 2
        self.rect(cell, layer, box(x - half, y - half, x + half, y + half))

    def pin(self, cell, layer, text, shape):
        self.rect(cell, layer, shape)
        self.rect(cell, f"{layer}.pin", shape)
        centre = shape.center()
        cell.shapes(self.index[f"{layer}.pin"]).insert(pya.DText(text, pya.DTrans(pya.DVector(centre.x, centre.y))))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            variant = self.layout.create_cell(name, "SG13_dev", params)
            if variant is None:
                raise FloorPlanError(f"no PCell {name} in SG13_dev: set KLAYOUT_PATH to the kit's klayout folder")
            self.variants[key] = variant
        return self.variants[key]

    def boxes(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.index[layer]))
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]


class Geometry:
    """Columns, fingers and diffusion of one PCell variant, in its own frame."""

    def __init__(self, drawing, variant):
        strips = drawing.boxes(variant, "Metal1")
        self.columns = sorted({round(s.center().x, 4): s.bottom for s in strips}.items())
        self.fingers = sorted((f.left, f.right, f.top) for f in drawing.boxes(variant, "GatPoly"))
        activ = drawing.boxes(variant, "Activ")
        self.left = min(a.left for a in activ)
        self.right = max(a.right for a in activ)
        self.top = max(a.top for a in activ)


class Unit:
    """One PCell of a row, with the net on each contact column from left to right once placed."""

    def __init__(self, device, kind, width, length, fingers, gate, nets):
        self.device = device
        self.kind = kind
        self.width = width
        self.length = length
        self.fingers = fingers
        self.gate = gate
        self.nets = nets
        self.flip = False
        self.x = 0.0

    def columns(self):
        nets = self.nets[::-1] if self.flip else self.nets
        xs = [self.x - c for c, _ in reversed(self.geometry.columns)] if self.flip \
            else [self.x + c for c, _ in self.geometry.columns]
        bottoms = [b for _, b in (reversed(self.geometry.columns) if self.flip else self.geometry.columns)]
        return list(zip(xs, nets, bottoms))

    def span(self):
        g = self.geometry
        return (self.x - g.right, self.x - g.left) if self.flip else (self.x + g.left, self.x + g.right)

    def fingers_x(self):
        g = self.geometry
        if self.flip:
            return sorted((self.x - right, self.x - left, top) for left, right, top in g.fingers)
        return [(self.x + left, self.x + right, top) for left, right, top in g.fingers]


def unit_fingers(device, fingers):
    total = int(device.size["ng"])
    return fingers if total % fingers == 0 else 1


def plan_units(row, devices, tie):
    units = []
    for name in row.units:
        if name == "dummy":
            units.append(None)
            continue
        device = devices.get(name)
        if device is None:
            raise FloorPlanError(f"row {row.name}: the delay cell has no device {name}")
        if device.kind != row.kind:
            raise FloorPlanError(f"row {row.name}: {name} is {device.kind}, the row is {row.kind}")
        fingers = unit_fingers(device, row.fingers)
        nets = [device.nets["S"] if k % 2 == 0 else device.nets["D"] for k in range(fingers + 1)]
        width = um(device.size["w"]) / int(device.size["ng"])
        units.append(Unit(name, row.kind, width, um(device.size["l"]), fingers, device.nets["G"], nets))

    # Size each dummy like its neighbour and tie all of it to the column it shares
    for index, unit in enumerate(units):
        if unit is not None:
            continue
        after = next((u for u in units[index + 1:] if u is not None), None)
        if after is not None:
            net, like = after.nets[0], after
        else:
            like = next(u for u in reversed(units[:index]) if u is not None)
            net = like.nets[-1]
        units[index] = Unit(None, row.kind, like.width, like.length, 1, net, [net, net])
    return units


def check_placement(rows, devices):
    placed = {}
    for row in rows:
        if isinstance(row, Resistors):
            for name in (row.lower, row.upper):
                placed[name] = placed.get(name, 0) + 1
            continue
        for name in getattr(row, "units", []):
            if name not in devices and name != "dummy":
                raise FloorPlanError(f"row {row.name}: the delay cell has no device {name}")
            if name != "dummy":
                placed[name] = placed.get(name, 0) + unit_fingers(devices[name], row.fingers)
    for name, device in devices.items():
        want = int(device.size["ng"]) if device.kind in ("nmos", "pmos") else 1
        if placed.get(name, 0) != want:
            raise FloorPlanError(f"device {name}: the floor plan places {placed.get(name, 0)} of its {want} fingers")


class Track:
    def __init__(self, net, y, group):
        self.net = net
        self.y = y
        self.group = group
        self.points = []
        self.local = False


class PlacedRow:
    def __init__(self, row):
        self.row = row
        self.units = []
        self.lower = []
        self.upper = []
        self.tap = None
        self.bottom = 0.0
        self.top = 0.0
        self.left = 0.0
        self.right = 0.0


def internal_nets(units, devices, ports):
    """Nets whose every terminal in the cell lies on one shared column of this row."""
    terminals = {}
    for device in devices.values():
        for pin, net in device.nets.items():
            if pin != "B":
                terminals.setdefault(net, set()).add((device.name, pin))
    columns = {}
    for unit in units:
        if unit.device is None:
            continue
        for k, (x, net, _) in enumerate(unit.columns()):
            index = len(unit.nets) - 1 - k if unit.flip else k
            pin = "S" if index % 2 == 0 else "D"
            columns.setdefault(net, {}).setdefault(round(x, 3), set()).add((unit.device, pin))
    internal = set()
    for net, places in columns.items():
        if net in ports or len(places) != 1:
            continue
        if next(iter(places.values())) == terminals.get(net):
            internal.add(net)
    return internal


def local_nets(units, devices, ports):
    """Nets whose every terminal in the cell is a contact column of this row."""
    own = set()
    for unit in units:
        if unit.device is not None:
            own |= {(unit.device, pin) for pin in ("S", "D")}
    local = set()
    for net in {net for unit in units for net in unit.nets}:
        if net in ports:
            continue
        pins = {(device.name, pin) for device in devices.values() for pin, name in device.nets.items()
                if name == net and pin != "B"}
        if pins and pins <= own:
            local.add(net)
    return local


def pack_lanes(units, nets):
    """Share lanes among local nets whose column spans do not overlap, first fit from the left."""
    spans = {}
    for unit in units:
        for x, net, _ in unit.columns():
            if net in nets:
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
    lanes = []
    for net in sorted(spans, key=lambda n: spans[n][0]):
        for lane in lanes:
            if spans[net][0] - spans[lane[-1]][1] >= PITCH + LANE_GAP:
                lane.append(net)
                break
        else:
            lanes.append([net])
    return lanes


def local_gate(unit):
    """A unit whose gate shares the net of one of its columns, wired there instead of to a gate track."""
    return unit.gate in unit.nets


def step(net, previous, ring, pitch=PITCH):
    """Track pitch before net: wider next to a ring port, whose wiring is every stage's load."""
    if net != previous and (net in ring or previous in ring):
        return RING_PITCH
    return pitch


def place_row(drawing, row, devices, tie, ports, ring):
    placed = PlacedRow(row)
    previous = None
    units = plan_units(row, devices, tie)
    if len(units) > 1:
        first, second = units[0], units[1]
        ends = (second.nets[0], second.nets[-1])
        if first.nets[0] in ends and first.nets[-1] not in ends:
            first.flip = True
    for unit in units:
        params = {"w": f"{unit.width * unit.fingers:.4g}u", "l": f"{unit.length:.4g}u", "ng": unit.fingers}
        unit.variant = drawing.pcell(unit.kind, params)
        unit.geometry = Geometry(drawing, unit.variant)
        g = unit.geometry
        if previous is None:
            unit.x = g.right if unit.flip else -g.left
        else:
            # Flip a unit when that lets it share its first column with the one before
            end_x, end_net, _ = previous.columns()[-1]

            # Tie a dummy after a device to the column it shares once that device's flip is known,
            # because a device of odd fingers ends on its drain when flipped one way and its source
            # the other
            if unit.device is None:
                unit.gate = end_net
                unit.nets = [end_net, end_net]
            if unit.nets[0] != end_net and unit.nets[-1] == end_net:
                unit.flip = True
            same = previous.width == unit.width
            first_net = unit.nets[-1] if unit.flip else unit.nets[0]
            if same and first_net == end_net:
                unit.x = end_x + g.columns[-1][0] if unit.flip else end_x - g.columns[0][0]
            else:
                edge = previous.span()[1] + ISLAND_GAP
                unit.x = edge + g.right if unit.flip else edge - g.left
        unit.x = snap(unit.x)
        placed.units.append(unit)
        previous = unit
    placed.left = min(u.span()[0] for u in placed.units)
    placed.right = max(u.span()[1] for u in placed.units)
    placed.middle = (placed.left + placed.right) / 2

    # Lower band: one track per column net, the tap's net last; a net that only joins two abutted
    # devices stays in its shared column
    placed.internal = internal_nets(placed.units, devices, ports)
    local = local_nets(placed.units, devices, ports) - placed.internal - {tie}
    nets = []
    for unit in placed.units:
        for _, net, _ in unit.columns():
            if net not in nets and net != tie and net not in placed.internal and net not in local:
                nets.append(net)
    nets = band_order(row, "lower", row.lower, nets)
    y = 0.0
    previous = None

    # Put the local nets nearest the row, several to a lane, each track over its own columns only
    for lane in pack_lanes(placed.units, local):
        y -= PITCH
        for net in lane:
            track = Track(net, y, f"{row.name} lower")
            track.local = True
            placed.lower.append(track)
        previous = lane[-1]
    for net in nets:
        if not net:
            y -= PITCH
            continue
        y -= PITCH if previous is None else step(net, previous, ring)
        placed.lower.append(Track(net, y, f"{row.name} lower"))
        previous = net
    y -= step(tie, previous, ring, TAP_PITCH[row.kind]) if nets else PITCH + TAP_HEIGHT[row.kind] / 2
    placed.lower.append(Track(tie, y, f"{row.name} lower"))
    placed.tap = y
    placed.bottom = y - TAP_HEIGHT[row.kind] / 2 - 0.3

    # Upper band: one track per gate net
    placed.bar = max(max(u.geometry.top + BAR_RISE, max(f[2] for f in u.geometry.fingers)) for u in placed.units)
    gates = []
    for unit in placed.units:
        if not local_gate(unit) and unit.gate not in gates:
            gates.append(unit.gate)
    y = placed.bar + BAR + 0.45
    previous = None
    for net in band_order(row, "upper", row.upper, gates):
        if not net:
            y += PITCH
            continue
        if previous is not None:
            y += step(net, previous, ring)
        placed.upper.append(Track(net, y, f"{row.name} upper"))
        previous = net
    placed.top = placed.upper[-1].y + 0.4
    return placed


def band_order(row, band, order, needed):
    if order is None:
        return needed
    missing = [net for net in needed if net not in order]
    if missing:
        raise FloorPlanError(f"row {row.name}: the {band} tracks {order} leave out {missing}")
    return list(order)


def draw_row(drawing, cell, placed, dx, dy, width):
    row = placed.row
    tie_track = placed.lower[-1]

    # A net named on several tracks of a band splits its columns or units, in order, between them, so
    # that two nets that share a band can have the same mean distance to their tracks
    columns = {}
    for unit in placed.units:
        for x, net, _ in unit.columns():
            if net not in placed.internal and snap(x) not in columns.setdefault(net, []):
                columns[net].append(snap(x))
    lower = {}
    for net, places in columns.items():
        own = [t for t in placed.lower[:-1] if t.net == net]
        if net == tie_track.net or not own:
            own = [tie_track]
        for k, x in enumerate(sorted(places)):
            lower[(net, x)] = own[k * len(own) // len(places)]
    gate_units = {}
    for unit in placed.units:
        if not local_gate(unit):
            gate_units.setdefault(unit.gate, []).append(unit)
    upper = {}
    for net, units in gate_units.items():
        own = [t for t in placed.upper if t.net == net]
        for k, unit in enumerate(units):
            upper[id(unit)] = own[k * len(own) // len(units)]
    for unit in placed.units:
        trans = pya.DTrans(pya.DTrans.M90 if unit.flip else pya.DTrans.R0, pya.DVector(unit.x + dx, dy))
        cell.insert(pya.DCellInstArray(unit.variant.cell_index(), trans))

    # Wire each column down to its net's track
    done = set()
    for unit in placed.units:
        for x, net, bottom in unit.columns():
            key = (net, snap(x))
            x = snap(x + dx)
            if x in done or net in placed.internal:
                continue
            done.add(x)
            track = lower[key]
            y = track.y + dy
            drawing.rect(cell, "Metal1", box(x - 0.08, y, x + 0.08, bottom + dy + 0.05))
            if net != tie_track.net:
                drawing.rect(cell, "Metal1", box(x - PAD / 2, y - PAD_LENGTH / 2, x + PAD / 2, y + PAD_LENGTH / 2))
                drawing.via(cell, "Via1", x, y)
                track.points.append(x)

    # Join each unit's fingers with a poly bar and wire it up to its gate track
    bar = placed.bar + dy
    for unit in placed.units:
        fingers = unit.fingers_x()
        left, right = fingers[0][0] + dx, fingers[-1][1] + dx
        centre = snap((left + right) / 2)
        left, right = min(left, centre - BAR / 2), max(right, centre + BAR / 2)
        drawing.rect(cell, "GatPoly", box(left, bar, right, bar + BAR))
        for x0, x1, top in fingers:
            if top + dy < bar:
                drawing.rect(cell, "GatPoly", box(x0 + dx, top + dy, x1 + dx, bar + 0.01))
        drawing.rect(cell, "Cont", box(centre - CONT / 2, bar + 0.07, centre + CONT / 2, bar + 0.07 + CONT))
        drawing.rect(cell, "Metal1", box(centre - GATE_PAD / 2, bar + 0.02, centre + GATE_PAD / 2, bar + 0.28))

        # Tie the gate of a dummy or a diode to its column of the same net, the outer one of a dummy
        if local_gate(unit):
            columns = [c[0] for c in unit.columns() if c[1] == unit.gate]
            x = snap(max(columns, key=lambda c: abs(c - placed.middle)) + dx)
            drawing.rect(cell, "Metal1", box(min(x, centre) - 0.08, bar + 0.02, max(x, centre) + 0.08, bar + 0.28))
            drawing.rect(cell, "Metal1", box(x - 0.08, unit.geometry.top - 0.1 + dy, x + 0.08, bar + 0.28))
            continue
        track = upper[id(unit)]
        y = track.y + dy
        drawing.rect(cell, "Metal1", box(centre - PAD / 2, bar + 0.02, centre + PAD / 2, y + PAD_LENGTH / 2))
        drawing.via(cell, "Via1", centre, y)
        track.points.append(centre)

    # Tie the row to the substrate or to its well
    tap_name = "ptap1" if row.kind == "nmos" else "ntap1"
    height = TAP_HEIGHT[row.kind]
    start = TAP_INSET[row.kind]
    length = snap(width - 2 * start)
    tap = drawing.pcell(tap_name, {"w": f"{length:.4g}u", "l": f"{height:.4g}u"})
    y = placed.tap + dy
    cell.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(start, y - height / 2))))
    x = start + 0.4
    while x < start + length - 0.4:
        drawing.via(cell, "Via1", snap(x), y)
        x += 0.8

    # Wells and implant of a PMOS row
    if row.kind == "pmos":
        drawing.rect(cell, "NWell", box(0, placed.bottom + dy, width, placed.top + dy))
        top = max(u.geometry.top for u in placed.units)
        drawing.rect(cell, "pSD", box(placed.left + dx - 0.18, dy - 0.3, placed.right + dx + 0.18, dy + top + 0.3))
    return placed.lower + placed.upper


def place_resistors(drawing, row, devices, ring):
    placed = PlacedRow(row)
    placed.resistors = []
    for level, name in enumerate((row.lower, row.upper)):
        device = devices.get(name)
        if device is None or device.kind != "rppd":
            raise FloorPlanError(f"row {row.name}: no resistor {name} in the delay cell")
        variant = drawing.pcell("rppd", {"w": device.size["w"], "l": device.size["l"], "b": int(device.size["b"])})
        # Lay the body along the row, with its plus end to the right
        frame = variant.dbbox().transformed(pya.DTrans(pya.DTrans.R90))
        pins = sorted(b.transformed(pya.DTrans(pya.DTrans.R90)) for b in drawing.boxes(variant, "Metal1"))
        pins = sorted(pins, key=lambda b: b.center().x)
        placed.resistors.append((device, variant, frame, pins, level * RESISTOR_PITCH))
    frame = placed.resistors[0][2]
    placed.left, placed.right = frame.left, frame.right

    # Lower resistor wires down, upper one up
    lower_device, upper_device = placed.resistors[0][0], placed.resistors[1][0]
    y, previous = -PITCH, None
    for net in [lower_device.nets["M"], lower_device.nets["P"]]:
        if previous is not None:
            y -= step(net, previous, ring)
        placed.lower.append(Track(net, y, f"{row.name} lower"))
        previous = net
    y, previous = RESISTOR_PITCH + frame.height() + PITCH, None
    for net in [upper_device.nets["M"], upper_device.nets["P"]]:
        if previous is not None:
            y += step(net, previous, ring)
        placed.upper.append(Track(net, y, f"{row.name} upper"))
        previous = net
    placed.bottom = placed.lower[-1].y - 0.4
    placed.top = placed.upper[-1].y + 0.4
    return placed


def draw_resistors(drawing, cell, placed, dx, dy):
    frame_bottom = placed.resistors[0][2].bottom
    for level, (device, variant, frame, pins, rise) in enumerate(placed.resistors):
        y0 = dy + rise - frame_bottom
        cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(pya.DTrans.R90, pya.DVector(dx, y0))))
        tracks = placed.lower if level == 0 else placed.upper
        for pin, net in zip(pins, [device.nets["M"], device.nets["P"]]):
            track = next(t for t in tracks if t.net == net)
            x = snap(pin.center().x + dx)
            y = track.y + dy
            end = pin.bottom + y0 if level == 0 else pin.top + y0
            drawing.rect(cell, "Metal1", box(pin.left + dx, y - PAD_LENGTH / 2 if level == 0 else y + PAD_LENGTH / 2,
                                             pin.right + dx, end))
            drawing.via(cell, "Via1", x, y)
            track.points.append(x)
    return placed.lower + placed.upper


def read_core(path, ports):
    """Instance connections of the ring core, by delay cell port."""
    text = Path(path).read_text()
    header = re.search(r"^\.subckt\s+cesro_core\s+(.*)$", text, re.MULTILINE)
    if header is None:
        raise FloorPlanError(f"{path}: no .subckt cesro_core")
    core_ports = header.group(1).split()
    instances = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == "cesro_delay":
            nets = fields[1:-1]
            if len(nets) != len(ports):
                raise FloorPlanError(f"{path}: {fields[0]} has {len(nets)} nets, cesro_delay has {len(ports)} ports")
            instances.append(dict(zip(ports, nets)))
    if len(instances) != 4:
        raise FloorPlanError(f"{path}: {len(instances)} delay cells, the ring has 4")
    return core_ports, instances


def classify(core_ports, instances):
    """Split the cell's ports into shared lines, ring nodes and per-cell ties."""
    shared, ring, tied = [], [], []
    for port in instances[0]:
        nets = [inst[port] for inst in instances]
        if all(re.fullmatch(r"[pn]\d", net) for net in nets):
            ring.append(port)
        elif len(set(nets)) == 1 and nets[0] == port:
            shared.append(port)
        else:
            tied.append(port)
    return shared, ring, tied


def partner(net):
    """The other half of a ring port pair (inp and inn, outp and outn)."""
    return net[:-1] + {"p": "n", "n": "p"}[net[-1]]


def track_spans(placed, tracks, shared, ring, width):
    """Span of every track, in cell x.

    Shared lines run to both edges so that abutting cells join them. A ring port track covers its own
    points, lengthened to match its partner's in the same row, and the other tracks of a band cover
    the whole band, so a ring port track has the same neighbours along all of its length.
    """
    bands = {}
    for t in tracks:
        if t.net not in shared:
            low, high = bands.get(t.group, (width, 0.0))
            bands[t.group] = (min(low, min(t.points)), max(high, max(t.points)))
    spans = {}
    for t in tracks:
        if t.net in shared:
            spans[id(t)] = (0.0, width)
        elif t.net in ring or t.local:
            spans[id(t)] = (min(t.points) - PITCH / 2, max(t.points) + PITCH / 2)
        else:
            low, high = bands[t.group]
            spans[id(t)] = (low - PITCH / 2, high + PITCH / 2)

    # Pair each row's ring port tracks with their partners', in band order, and pad the shorter
    for p in placed:
        own = [t for t in p.lower + p.upper if t.net in ring]
        for net in sorted({t.net for t in own}):
            if net[-1] != "p":
                continue
            first = [t for t in own if t.net == net]
            second = [t for t in own if t.net == partner(net)]
            if len(first) != len(second):
                raise FloorPlanError(f"row {p.row.name}: {len(first)} tracks of {net} against {len(second)} of "
                                 f"{partner(net)}, so the ring nodes would differ")
            for one, other in zip(first, second):
                length = max(spans[id(t)][1] - spans[id(t)][0] for t in (one, other))
                for t in (one, other):
                    low, high = spans[id(t)]
                    extra = (length - (high - low)) / 2
                    spans[id(t)] = (snap(low - extra), snap(high + extra))
    return spans


def build_cell(drawing, devices, schematic, shared, ring, tied):
    layout = drawing.layout
    cell = layout.create_cell("cesro_delay")
    vss, vdd = schematic.vss, schematic.vdd
    ports = {port for port, _ in schematic.ports}
    check_placement(ROWS, devices)

    placed = []
    for row in ROWS:
        if isinstance(row, Resistors):
            placed.append(place_resistors(drawing, row, devices, set(ring)))
        else:
            placed.append(place_row(drawing, row, devices, vss if row.kind == "nmos" else vdd, ports, set(ring)))

    # Spines: nets on several tracks, and ports that leave the cell
    counts = {}
    for p in placed:
        for t in p.lower + p.upper:
            counts[t.net] = counts.get(t.net, 0) + 1
    up = set(ring)
    down = set(tied) | {vss}
    def wanted(net):
        return counts.get(net, 0) > 1 or net in up | down

    # Drop the nets that need no spine, each with the empty slot after it
    spines = []
    skip = False
    for net in SPINES:
        if net and not wanted(net):
            skip = True
        elif net or not skip:
            spines.append(net)
            skip = False
        else:
            skip = False
    spines += sorted(net for net in counts if net not in spines and wanted(net))
    missing = [net for net in up | down if net not in counts]
    if missing:
        raise FloorPlanError(f"ports {missing} reach no track of the delay cell")
    while spines and not spines[0]:
        spines.pop(0)
    while spines and not spines[-1]:
        spines.pop()
    spine_span = PITCH * (len(spines) - 1)
    width = snap(math.ceil(10 * (max(max(p.right - p.left for p in placed), spine_span) + 2 * EDGE)) / 10)

    # Stack the rows
    tracks = []
    y = 0.0
    for p in placed:
        dy = snap(y + p.row.gap_below - p.bottom)
        dx = snap((width - (p.right - p.left)) / 2 - p.left)
        if isinstance(p.row, Resistors):
            row_tracks = draw_resistors(drawing, cell, p, dx, dy)
        else:
            row_tracks = draw_row(drawing, cell, p, dx, dy, width)
        for t in row_tracks:
            t.y = snap(t.y + dy)
        tracks += row_tracks
        y = dy + p.top
    height = snap(y)

    # Place the spines and join their tracks; ring ports run on to the top edge
    xs = [(net, snap(width / 2 + (k - (len(spines) - 1) / 2) * PITCH)) for k, net in enumerate(spines) if net]
    for net, x in xs:
        ys = [t.y for t in tracks if t.net == net]
        for t in tracks:
            if t.net == net:
                t.points.append(x)
                drawing.via(cell, "Via2", x, t.y)
        low = 0.0 if net in down else min(ys) - TRACK / 2
        high = height if net in up else max(ys) + TRACK / 2
        drawing.rect(cell, "Metal3", box(x - TRACK / 2, low, x + TRACK / 2, high))

    # Draw the tracks
    spans = track_spans(placed, tracks, shared, set(ring), width)
    for t in tracks:
        x0, x1 = spans[id(t)]
        drawing.rect(cell, "Metal2", box(x0, t.y - TRACK / 2, x1, t.y + TRACK / 2))
    return cell, width, height, xs, tracks


def spine_x(spines, net):
    return [x for name, x in spines if name == net]


def channel_lines(nodes, vss):
    """Channel tracks from the bottom: the node pairs of CHANNEL, with a shield beside every pair."""
    if sorted(CHANNEL) != sorted(nodes):
        raise FloorPlanError(f"the channel order {CHANNEL} does not hold the ring nodes {nodes}")
    lines = [vss]
    for k in range(0, len(CHANNEL), 2):
        lines += CHANNEL[k:k + 2] + [vss]
    return lines


def stack(drawing, cell, x, y):
    """Vias from Metal1 up to Metal4 at one point."""
    for via, metal in (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", None)):
        drawing.via(cell, via, x, y)
        if metal:
            drawing.rect(cell, metal, box(x - TRACK / 2, y - 0.25, x + TRACK / 2, y + 0.25))


def build_core(drawing, cell, width, height, xs, tracks, core_ports, instances, shared, ring, tied, vss):
    layout = drawing.layout
    top = layout.create_cell("cesro_core")
    nodes = [port for port in core_ports if re.fullmatch(r"[pn]\d", port)]
    lines = channel_lines(nodes, vss)
    channel = snap(2 * CHANNEL_GAP + (len(lines) - 1) * CHANNEL_PITCH)
    ceiling = snap(2 * height + channel)

    # Shift the upper row so that its drops into the channel pass beside those of the lower row
    ring_x = [x for net, x in xs if net in ring]
    shift = snap(max(ring_x) - min(ring_x) + SHIFT_GAP)
    if width - (max(ring_x) - min(ring_x)) - SHIFT_GAP < shift:
        raise FloorPlanError(f"the delay cell is {width} um wide, too narrow to interleave its ring ports")

    # Place the cells, the upper row mirrored about the channel
    transforms = []
    for column, row in PLACES:
        if row == "bottom":
            trans = pya.DTrans(pya.DTrans.R0, pya.DVector(column * width, 0))
        else:
            trans = pya.DTrans(pya.DTrans.M0, pya.DVector(column * width + shift, ceiling))
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        transforms.append(trans)
    right = 2 * width + shift

    # Outline: shared line risers at the left, jumpers above and below, then the guard ring
    risers = [net for net in shared if net != vss]
    riser_x = {net: snap(-RISER_GAP - k * PITCH) for k, net in enumerate(risers)}
    left = min(riser_x.values(), default=0.0) - TRACK / 2 - RING_MARGIN
    ring_right = right + RING_MARGIN
    bottom = -2 * JUMPER_DROP - RING_MARGIN
    ring_top = ceiling + 2 * JUMPER_DROP + RING_MARGIN
    inner = (snap(left - RING_WIDTH / 2), snap(ring_right + RING_WIDTH / 2))

    # Channel: each ring node on one track beside its complement and a shield, all of one length;
    # every node drops from one cell below and one above, so its drops add up to the channel height
    line_y = {}
    for j, net in enumerate(lines):
        line_y.setdefault(net, []).append(snap(height + CHANNEL_GAP + j * CHANNEL_PITCH))
    drops = []
    for inst, trans, (_, row) in zip(instances, transforms, PLACES):
        for port in ring:
            x = snap((trans * pya.DPoint(spine_x(xs, port)[0], 0)).x)
            drops.append((x, inst[port], row == "bottom"))
    x0 = min(x for x, _, _ in drops) - PITCH / 2
    x1 = max(x for x, _, _ in drops) + PITCH / 2
    for node in nodes:
        y = line_y[node][0]
        drawing.rect(top, "Metal4", box(x0, y - TRACK / 2, x1, y + TRACK / 2))
    for x, node, below in drops:
        y = line_y[node][0]
        low, high = (height, y + TRACK / 2) if below else (y - TRACK / 2, height + channel)
        drawing.rect(top, "Metal3", box(x - TRACK / 2, low, x + TRACK / 2, high))
        drawing.via(top, "Via3", x, y)

    # Run the shields out to the guard ring on both sides
    for y in line_y[vss]:
        drawing.rect(top, "Metal4", box(inner[0] - TRACK / 2, y - TRACK / 2, inner[1] + TRACK / 2, y + TRACK / 2))
        for x in inner:
            stack(drawing, top, x, y)

    # Join each shared line of the two rows at the left
    for net, x in riser_x.items():
        y = min(t.y for t in tracks if t.net == net)
        ends = []
        for trans in (transforms[0], transforms[1]):
            start = trans * pya.DPoint(0, y)
            ends.append(start.y)
            drawing.rect(top, "Metal2", box(x - PITCH / 2, start.y - TRACK / 2, start.x + 0.3, start.y + TRACK / 2))
            drawing.via(top, "Via2", x, start.y)
        drawing.rect(top, "Metal3", box(x - TRACK / 2, min(ends) - TRACK / 2, x + TRACK / 2, max(ends) + TRACK / 2))

    # Tie each cell's own control ports beyond its outer edge
    for inst, trans in zip(instances, transforms):
        def put(layer, x_a, y_a, x_b, y_b):
            drawing.rect(top, layer, box(x_a, y_a, x_b, y_b).transformed(trans))

        ground = spine_x(xs, vss)[0]
        ends = [ground]
        jumper = -JUMPER_DROP
        for port in tied:
            x = spine_x(xs, port)[0]
            net = inst[port]
            if net == vss:
                put("Metal3", x - TRACK / 2, jumper - TRACK / 2 - 0.1, x + TRACK / 2, 0.5)
                centre = trans * pya.DPoint(x, jumper)
                drawing.via(top, "Via3", centre.x, centre.y)
                ends.append(x)
            else:
                low = jumper - JUMPER_DROP
                put("Metal3", x - TRACK / 2, low, x + TRACK / 2, 0.5)
                drawing.pin(top, "Metal3", net, box(x - TRACK / 2, low, x + TRACK / 2, low + 0.6).transformed(trans))
        if len(ends) > 1:
            put("Metal3", ground - TRACK / 2, jumper - TRACK / 2 - 0.1, ground + TRACK / 2, 0.5)
            centre = trans * pya.DPoint(ground, jumper)
            drawing.via(top, "Via3", centre.x, centre.y)
            put("Metal4", min(ends) - TRACK / 2, jumper - TRACK / 2, max(ends) + TRACK / 2, jumper + TRACK / 2)

    # Guard ring around the core, tied to ground through every ground track
    sides = [
        (left - RING_WIDTH, bottom - RING_WIDTH, ring_right + RING_WIDTH, bottom),
        (left - RING_WIDTH, ring_top, ring_right + RING_WIDTH, ring_top + RING_WIDTH),
        (left - RING_WIDTH, bottom, left, ring_top),
        (ring_right, bottom, ring_right + RING_WIDTH, ring_top),
    ]
    for x_a, y_a, x_b, y_b in sides:
        tap = drawing.pcell("ptap1", {"w": f"{snap(x_b - x_a):.4g}u", "l": f"{snap(y_b - y_a):.4g}u"})
        top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(snap(x_a), snap(y_a)))))
        drawing.rect(top, "Metal1", box(x_a + 0.06, bottom - RING_WIDTH + 0.06, x_b - 0.06, ring_top + RING_WIDTH - 0.06)
                     if x_b - x_a < 2 * RING_WIDTH else box(x_a + 0.06, y_a + 0.06, x_b - 0.06, y_b - 0.06))
    for trans in transforms[:2]:
        start = (trans * pya.DPoint(0, 0)).x
        for t in tracks:
            if t.net != vss:
                continue
            y = (trans * pya.DPoint(0, t.y)).y
            drawing.rect(top, "Metal2", box(left - RING_WIDTH + 0.1, y - TRACK / 2, start + 0.3, y + TRACK / 2))
            drawing.rect(top, "Metal2", box(start + 2 * width - 0.3, y - TRACK / 2, ring_right + RING_WIDTH - 0.1,
                                            y + TRACK / 2))
            for x in inner:
                drawing.via(top, "Via1", x, y)

    # Label every port in the top cell
    for node in nodes:
        y = line_y[node][0]
        drawing.pin(top, "Metal4", node, box(x0, y - TRACK / 2, x0 + 0.6, y + TRACK / 2))
    for port in shared:
        net = instances[0][port]
        y = min(t.y for t in tracks if t.net == port)
        x = riser_x.get(port, left - RING_WIDTH / 2)
        drawing.pin(top, "Metal2", net, box(x - 0.3, y - TRACK / 2, x + 0.3, y + TRACK / 2))
    return top


def main():
    gds = Path(globals().get("gds", "build/layout/cesro_core.gds"))
    core_path = ROOT / "spice" / "cesro_core.spice"
    schematic = Netlist(ROOT / "build" / "cells" / "cesro_delay.spice", "cesro_delay")
    devices = {device.name: device for device in schematic.devices()}
    ports = [port for port, _ in schematic.ports]
    core_ports, instances = read_core(core_path, ports)
    shared, ring, tied = classify(core_ports, instances)
    print(f"delay cell: {len(devices)} devices, shared lines {shared}, ring ports {ring}, per-cell ports {tied}")

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    drawing = Drawing(layout)
    cell, width, height, xs, tracks = build_cell(drawing, devices, schematic, shared, ring, tied)
    print(f"delay cell: {width:.2f} um by {height:.2f} um, {len(tracks)} tracks, spines {[n for n, _ in xs]}")
    top = build_core(drawing, cell, width, height, xs, tracks, core_ports, instances, shared, ring, tied,
                     schematic.vss)
    frame = top.dbbox()
    print(f"cesro_core: {frame.width():.2f} um by {frame.height():.2f} um")

    gds.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(gds), options)
    print(f"wrote {gds}")


main()
