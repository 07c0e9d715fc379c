import math
import os
import pathlib
import subprocess

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT_CELLS = KIT / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
MAGICRC = KIT / "libs.tech/magic/sky130A.magicrc"

# LAYERS
LAYER = {
    "nwell": (64, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

ROW_HEIGHT = 2.72


# SHAPES
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    layer_number, datatype = LAYER[layer]
    x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer_number, datatype=datatype))


def box(cell, layer, x, y, width, height):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def hline(cell, layer, x0, x1, y, width):
    rect(cell, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vline(cell, layer, x, y0, y1, width):
    rect(cell, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def pin(cell, net, layer, x0, y0, x1, y1):
    layer_number, datatype = PIN[layer]
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer_number, datatype=datatype))
    cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer_number, texttype=datatype))


def via1(cell, x, y, tall=False):
    box(cell, "via1", x, y, 0.15, 0.15)
    width, height = (0.26, 0.32) if tall else (0.32, 0.26)
    box(cell, "met1", x, y, width, height)
    box(cell, "met2", x, y, width, height)


def via2(cell, x, y, met3=(0.5, 0.5)):
    box(cell, "via2", x, y, 0.2, 0.2)
    box(cell, "met2", x, y, 0.37, 0.28)
    box(cell, "met3", x, y, *met3)


def via3(cell, x, y, met3=(0.5, 0.5)):
    box(cell, "via3", x, y, 0.2, 0.2)
    box(cell, "met3", x, y, *met3)
    box(cell, "met4", x, y, 0.5, 0.5)


def stack(cell, x, y, low, high):
    metals = ["met1", "met2", "met3", "met4"]
    for step in (via1, via2, via3)[metals.index(low):metals.index(high)]:
        step(cell, x, y)


def mcon(cell, x, y, width=0.26, height=0.35):
    box(cell, "mcon", x, y, 0.17, 0.17)
    box(cell, "met1", x, y, width, height)


# KIT GENERATORS
def magic_cells(lib, prefix, specs):
    """Draw each spec with Magic's device generator in batch mode and read it back.

    specs maps a cell name to (device, parameters) for a MOS, or to ("tap", (type, length)).
    """
    work = BUILD / "layout" / prefix
    work.mkdir(parents=True, exist_ok=True)
    script = []
    for name, (device, parameters) in specs.items():
        script.append(f"load {prefix}_{name} -silent")
        script.append("box values 0 0 0 0")
        if device == "tap":
            contact, length = parameters
            if contact == "nsc":
                script.append(f"box -0.3um -0.3um {length + 0.3}um 0.71um")
                script.append("paint nwell")
            script.append(f"box 0um 0um {length}um 0.41um")
            script.append(f"paint {contact}")
            script.append(f"box 0um 0um {length}um 0.41um")
            script.append("paint mcon")
        else:
            script.append(f"set p [sky130::{device}_defaults]")
            for key, value in parameters.items():
                script.append(f"dict set p {key} {value}")
            script.append(f"sky130::{device}_draw $p")
        script.append(f"gds write {prefix}_{name}.gds")
    script.append("quit -noprompt")
    (work / "draw.tcl").write_text("\n".join(script) + "\n")
    with open(work / "magic.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "draw.tcl"],
                       cwd=work, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                       check=True)
    cells = {}
    for name in specs:
        cell = gdstk.read_gds(str(work / f"{prefix}_{name}.gds")).top_level()[0]
        lib.add(cell)
        cells[name] = cell
    return cells


_kit = {}


def kit_cell(lib, name):
    if not _kit:
        for cell in gdstk.read_gds(str(KIT_CELLS)).cells:
            _kit[cell.name] = cell
    full = f"sky130_fd_sc_hd__{name}"
    cell = _kit[full]
    if cell not in lib.cells:
        lib.add(cell)
    return cell


def kit_width(cell):
    rails = [p for p in cell.get_polygons(include_paths=True) if (p.layer, p.datatype) == LAYER["met1"]]
    return max(p.bounding_box()[1][0] for p in rails)


class Device:
    """A one-finger MOS from Magic: its diffusion, its two contact columns and its gate pad."""

    def __init__(self, cell):
        self.cell = cell
        diffusion = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (65, 20)][0]
        self.bottom, self.top = diffusion[0][1], diffusion[1][1]
        metal = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYER["met1"]]
        columns = sorted((b for b in metal if b[0][1] < self.top and b[1][1] > self.bottom),
                         key=lambda b: b[0][0])
        self.columns = [((b[0][0] + b[1][0]) / 2) for b in columns]
        pads = [b for b in metal if b[0][1] >= self.top or b[1][1] <= self.bottom]
        self.pad = pads[0]


class Placed:
    """A device placed with its gate pad up, or reflected with it down."""

    def __init__(self, top, device, x, y, down=False):
        sy = -1 if down else 1
        top.add(gdstk.Reference(device.cell, (x, y), x_reflection=down))
        self.columns = sorted(x + c for c in device.columns)
        ends = sorted((y + sy * device.bottom, y + sy * device.top))
        self.bottom, self.top = ends
        pad_x = [x + device.pad[0][0], x + device.pad[1][0]]
        pad_y = [y + sy * device.pad[0][1], y + sy * device.pad[1][1]]
        self.pad = (min(pad_x), min(pad_y), max(pad_x), max(pad_y))
        self.gate = (self.pad[0] + self.pad[2]) / 2
        self.down = down

    @property
    def middle(self):
        return (self.bottom + self.top) / 2

    def pad_edge(self):
        """Outer edge of the gate pad, away from the diffusion."""
        return self.pad[1] if self.down else self.pad[3]


# TICK_LATCH
def draw_latch(lib):
    # device sizes, as in cells/tick_latch.spice
    size = {
        "pair_n": ("sky130_fd_pr__nfet_01v8_lvt", 3.0, 0.25),
        "pair_p": ("sky130_fd_pr__pfet_01v8_lvt", 7.0, 0.45),
        "eq_n": ("sky130_fd_pr__nfet_01v8_lvt", 1.0, 0.15),
        "eq_p": ("sky130_fd_pr__pfet_01v8_lvt", 1.0, 0.35),
        "collapse_n": ("sky130_fd_pr__nfet_01v8_lvt", 2.0, 0.15),
        "collapse_p": ("sky130_fd_pr__pfet_01v8_lvt", 2.0, 0.35),
        "foot": ("sky130_fd_pr__nfet_01v8", 8.0, 0.15),
        "head": ("sky130_fd_pr__pfet_01v8", 16.0, 0.15),
    }
    pair_fingers = 2  # a pair device, even, half of them each side of the axis
    fingers = {"pair_n": pair_fingers, "pair_p": pair_fingers, "foot": 4, "head": 4}
    pitch = 2.4  # pair column pitch, room for a gate jog between columns
    rail_pitch = 1.4  # keeps the fingers' implant edges 0.38 um apart

    specs = {}
    for name, (kind, w, l) in size.items():
        specs[name] = (kind, {"w": w / fingers.get(name, 1), "l": l, "nf": 1, "guard": 0, "botc": 0})
    cells = magic_cells(lib, "tick_latch", specs)
    device = {name: Device(cell) for name, cell in cells.items()}
    top = lib.new_cell("tick_latch")

    def strap(layer, x0, x1, y, height=0.3):
        rect(top, layer, min(x0, x1) - 0.13, y - height / 2, max(x0, x1) + 0.13, y + height / 2)

    def column_via(x, y):
        via1(top, x, y, tall=True)

    def trunk(x, y0, y1):
        rect(top, "met4", x - 0.2, min(y0, y1) - 0.25, x + 0.2, max(y0, y1) + 0.25)

    # PAIR COLUMNS
    # Column i is one n finger under one p finger. ABBA with a dummy at each end: A is Mn1/Mp1
    # (drain q), B is Mn2/Mp2 (drain qb). Neighbouring A and B columns mirror about their common
    # centre, where their drains face each other, and the row mirrors about the axis.
    order = ["dummy"] + ["a", "b", "b", "a"] * (pair_fingers // 2) + ["dummy"]
    xs = [(i - (len(order) - 1) / 2) * pitch for i in range(len(order))]
    centres = [None] + [(xs[1 + k] + xs[1 + (k ^ 1)]) / 2 for k in range(len(order) - 2)] + [None]
    pad_gap = 1.0
    n_dev, p_dev = device["pair_n"], device["pair_p"]
    n_row = [Placed(top, n_dev, x, -pad_gap - n_dev.pad[1][1]) for x in xs]
    p_row = [Placed(top, p_dev, x, pad_gap + p_dev.pad[1][1], down=True) for x in xs]
    bus_y = {"q": -0.45, "qb": 0.45}
    bus = (0.5, 0.38)  # met3 at a bus via, as thin as the via enclosures allow, to widen the gap
    gate_net = {"a": "qb", "b": "q"}
    drain_net = {"a": "q", "b": "qb"}
    bus_x = {"q": [], "qb": []}

    n_source_y = n_row[0].bottom + 0.25
    n_drain_y = n_row[0].top - 0.25
    p_source_y = p_row[0].top - 0.25
    p_drain_y = p_row[0].bottom + 0.25
    for x, centre, role, n, p in zip(xs, centres, order, n_row, p_row):
        toward_centre = 1 if centre is not None and centre > x else 0
        for placed, source_y, drain_y, toward in ((n, n_source_y, n_drain_y, 1), (p, p_source_y, p_drain_y, -1)):
            drain = placed.columns[toward_centre]
            source = placed.columns[1 - toward_centre]
            column_via(source, source_y)
            if role == "dummy":
                # source, drain and gate on the virtual rail, so LVS drops it as shorted
                column_via(drain, source_y)
                # via beyond the pad, clear of the contact columns
                gate_y = placed.pad_edge() + toward * 0.08
                via1(top, placed.gate, gate_y)
                rect(top, "met2", min(placed.columns) - 0.16, source_y, max(placed.columns) + 0.16, gate_y)
            else:
                column_via(drain, drain_y)
        if role == "dummy":
            continue
        n_drain, p_drain = n.columns[toward_centre], p.columns[toward_centre]
        # the riser keeps to the outer edge of the drain columns, clear of its own gate line
        outward = 1 if n_drain > n.gate else -1
        drain = max(n_drain, p_drain, key=lambda c: outward * c) + outward * 0.04
        rect(top, "met2", drain - 0.12, n_drain_y - 0.13, drain + 0.12, p_drain_y + 0.13)
        via2(top, drain, bus_y[drain_net[role]], met3=bus)
        bus_x[drain_net[role]].append(drain)
        rect(top, "met1", n.gate - 0.145, n.pad[3], n.gate + 0.145, p.pad[1])
        away = 1 if drain < n.gate else -1  # the jog leaves on the source side
        jog = n.gate + away * 0.6
        net = gate_net[role]
        rect(top, "met1", jog, bus_y[net] - 0.13, n.gate, bus_y[net] + 0.13)
        via1(top, jog, bus_y[net])
        via2(top, jog, bus_y[net], met3=bus)
        bus_x[net].append(jog)

    strap("met2", n_row[0].columns[0], n_row[-1].columns[1], n_source_y)
    strap("met2", p_row[0].columns[0], p_row[-1].columns[1], p_source_y)

    # AUXILIARY ROWS
    # Switch rows stack outward from the pair on both sides, gate pads facing away from it.
    # Each row is centred on the axis, with its own gate strap in the band beyond its pads.
    # Vertical nets run on met4 trunks. The virtual rails' trunks stand between the outer A columns
    # and the dummies, beyond the ends of the q and qb buses, because alongside the q and qb trunks
    # they loaded each node with about 1.7 fF more.
    rail_trunk = (xs[-2] + xs[-1]) / 2
    trunk_x = {"q": [-1.25], "qb": [1.25], "vref": [0.0], "vddx": [-rail_trunk, rail_trunk],
               "vssx": [-rail_trunk - 0.8, rail_trunk + 0.8]}
    landings = {net: [] for net in trunk_x}
    straps = {}
    row_gap = 0.55

    def aux_row(name, placement, inner_edge, side, gate):
        dev = device[name]
        down = side < 0
        y = inner_edge + dev.bottom if down else inner_edge - dev.bottom
        row = [Placed(top, dev, x, y, down=down) for x, _ in placement]
        first = row[0]
        inner = first.top - 0.25 if down else first.bottom + 0.25
        outer = first.bottom + 0.25 if down else first.top - 0.25
        middle = first.middle
        pads = [placed.pad for placed in row]
        pad_y = (pads[0][1] + pads[0][3]) / 2
        rect(top, "met1", pads[0][0], pads[0][1], pads[-1][2], pads[0][3])
        straps[gate] = (pads[0][0], pad_y)
        columns = {}
        for placed, (_, nets) in zip(row, placement):
            for column, net in zip(placed.columns, nets):
                columns.setdefault(net, []).append(column)
        outer_edge = min(p[1] for p in pads) if down else max(p[3] for p in pads)
        return columns, {"inner": inner, "outer": outer, "middle": middle}, outer_edge + side * row_gap

    def land(net, y):
        for x in trunk_x[net]:
            stack(top, x, y, "met2", "met4")
        landings[net].append(y)

    def rows(side, eq_name, collapse_name, rail_name, start, rail, gate):
        eq_x = 1.6
        collapse_x = 1.2
        rail_x = 1.6
        # EQUALISER, vref | q, q | qb, qb | vref
        columns, track, edge = aux_row(eq_name, [(-eq_x, ("vref", "q")), (0.0, ("q", "qb")),
                                                   (eq_x, ("qb", "vref"))], start, side, gate["eq"])
        for net in ("q", "qb"):
            for x in columns[net]:
                column_via(x, track["inner"])
            strap("met2", min(columns[net]), max(columns[net]), track["inner"])
            land(net, track["inner"])
        for x in columns["vref"]:
            column_via(x, track["outer"])
        strap("met2", min(columns["vref"]), max(columns["vref"]), track["outer"])
        land("vref", track["outer"])

        # COLLAPSE, vddx | vref and vref | vssx
        columns, track, edge = aux_row(collapse_name, [(-collapse_x, ("vddx", "vref")),
                                                         (collapse_x, ("vref", "vssx"))], edge, side, gate["collapse"])
        for x in columns["vref"]:
            column_via(x, track["middle"])
        strap("met2", min(columns["vref"]), max(columns["vref"]), track["middle"])
        land("vref", track["middle"])
        for net, y in (("vddx", track["inner"]), ("vssx", track["outer"])):
            column_via(columns[net][0], y)
            strap("met2", min(trunk_x[net]), max(trunk_x[net]), y)
            land(net, y)

        # RAIL SWITCH, two halves mirrored about the axis
        virtual = "vssx" if side < 0 else "vddx"
        offsets = [rail_x + k * rail_pitch for k in range(fingers[rail_name] // 2)]
        placement = sorted([(-x, (rail, virtual)) for x in offsets] + [(x, (virtual, rail)) for x in offsets])
        columns, track, edge = aux_row(rail_name, placement, edge, side, gate["rail"])
        for x in columns[virtual]:
            column_via(x, track["inner"])
        ends = columns[virtual] + trunk_x[virtual]
        strap("met2", min(ends), max(ends), track["inner"])
        land(virtual, track["inner"])
        rail_columns = [(x, track["outer"]) for x in columns[rail]]
        for x, y in rail_columns:
            column_via(x, y)
        return edge, rail_columns

    # wider gap next to the pair, so the lvtn and implant edges of neighbouring rows keep 0.38 um
    pair_gap = 0.9
    n_edge = n_row[0].bottom - pair_gap
    p_edge = p_row[0].top + pair_gap
    n_gates = {"eq": "eq_int", "collapse": "bias_int", "rail": "en_late"}
    p_gates = {"eq": "eq_b", "collapse": "bias_b", "rail": "en_b"}
    bottom_edge, vss_columns = rows(-1, "eq_n", "collapse_n", "foot", n_edge, "vss", n_gates)
    top_edge, vdd_columns = rows(1, "eq_p", "collapse_p", "head", p_edge, "vdd", p_gates)

    # virtual rails reach the pair rows
    land("vssx", n_source_y)
    land("vddx", p_source_y)

    # q and qb trunks on their buses
    for net in ("q", "qb"):
        via3(top, trunk_x[net][0], bus_y[net], met3=bus)
        landings[net].append(bus_y[net])

    # TAPS AND WELL
    # The pair's pfets are too far from the top strip for the latch-up rule, so a short n-tap
    # stands at each end of the p row and reaches vdd on met2.
    tap_length = 2 * xs[-1] + 1.0
    side_length = p_row[0].top - p_row[0].bottom
    taps = magic_cells(lib, "tick_latch_tap", {"p": ("tap", ("psc", tap_length)),
                                               "n": ("tap", ("nsc", tap_length)),
                                               "side": ("tap", ("nsc", side_length))})
    vss_y = bottom_edge - 0.3
    vdd_y = top_edge + 0.3
    top.add(gdstk.Reference(taps["p"], (-tap_length / 2, vss_y - 0.205)))
    top.add(gdstk.Reference(taps["n"], (-tap_length / 2, vdd_y - 0.205)))
    side_x = xs[-1] + 1.2
    for sign in (-1, 1):
        x = sign * side_x
        top.add(gdstk.Reference(taps["side"], (x + 0.205, p_row[0].bottom), rotation=math.pi / 2))
        via1(top, x, p_row[0].top - 0.2, tall=True)
        rect(top, "met2", x - 0.13, p_row[0].top - 0.2, x + 0.13, vdd_y)
        via1(top, x, vdd_y)
    for x, y in vss_columns:
        rect(top, "met2", x - 0.13, vss_y, x + 0.13, y)
        via1(top, x, vss_y)
    for x, y in vdd_columns:
        rect(top, "met2", x - 0.13, y, x + 0.13, vdd_y)
        via1(top, x, vdd_y)
    well_x = side_x + 0.205 + 0.5
    # the well stops at the pair's gate pads, clear of both channel buses alike
    rect(top, "nwell", -well_x, p_row[0].pad[1] - 0.1, well_x, vdd_y + 0.6)
    rect(top, "met1", -well_x + 0.2, vdd_y - 0.205, well_x - 0.2, vdd_y + 0.205)

    # DRIVERS
    # One row of kit cells below the core on the right, outside the symmetric part. Outputs rise on
    # met2 to the gate straps, which run out to the right beside the core.
    row = [("tapvpwrvgnd_1", None), ("buf_1", "eq"), ("buf_2", "bias"), ("inv_1", "startb"),
           ("nor2_1", "en"), ("inv_2", "enb"), ("inv_2", "foot"), ("inv_1", "eqb"), ("inv_1", "biasb"),
           ("tapvpwrvgnd_1", None)]
    pins = {
        "buf_1": {"A": (0.23, 1.19), "X": (1.14, 1.87), "X_low": (1.14, 0.51)},
        "buf_2": {"A": (0.23, 1.19), "X": (1.145, 1.87), "X_low": (1.145, 0.51)},
        "inv_1": {"A": (0.445, 1.19), "Y": (0.905, 1.53), "Y_low": (0.905, 1.19)},
        "inv_2": {"A": (0.23, 1.19), "Y": (0.69, 1.53), "Y_low": (0.69, 1.19)},
        "nor2_1": {"A": (1.15, 1.19), "B": (0.23, 1.19), "Y": (0.235, 2.21)},
    }
    # first riser clear of the widest strap, ground riser clear of the footers' drops
    row_x = max(max(max(x) for x in trunk_x.values()) - 0.8, max(x for x, _ in vss_columns) + 0.5)
    row_y = vss_y - 1.2 - ROW_HEIGHT - 0.24
    at = {}
    x = row_x
    for kind, name in row:
        cell = kit_cell(lib, kind)
        top.add(gdstk.Reference(cell, (x, row_y)))
        if name:
            at[name] = {pin_name: (x + px, row_y + py) for pin_name, (px, py) in pins[kind].items()}
        x += kit_width(cell)
    row_end = x

    def contact(point, wide=False):
        if wide:
            mcon(top, *point, width=0.29, height=0.23)
        else:
            mcon(top, *point)

    # inputs
    for net, point in (("eq", at["eq"]["A"]), ("bias", at["bias"]["A"]), ("start", at["startb"]["A"])):
        contact(point)
        pin(top, net, "met1", point[0] - 0.13, point[1] - 0.175, point[0] + 0.13, point[1] + 0.175)

    # start_b, en and en_b inside the row
    source, target = at["startb"]["Y_low"], at["en"]["B"]
    contact(source)
    contact(target)
    rect(top, "met1", source[0], source[1] - 0.115, target[0], source[1] + 0.115)
    source, target = at["enb"]["Y"], at["foot"]["A"]
    contact(target)
    rect(top, "met1", source[0], source[1] - 0.115, target[0] + 0.13, source[1] + 0.115)
    rect(top, "met1", target[0] - 0.13, target[1], target[0] + 0.13, source[1] + 0.115)
    source, target = at["en"]["Y"], at["enb"]["A"]
    contact(source, wide=True)
    contact(target)
    rect(top, "met1", source[0], source[1] - 0.115, target[0] + 0.13, source[1] + 0.115)
    rect(top, "met1", target[0] - 0.13, target[1], target[0] + 0.13, source[1] + 0.115)

    # outputs and second loads up to the gate straps
    risers = [("eq_int", at["eq"]["X"]), ("bias_int", at["bias"]["X"]), ("bias_int", at["en"]["A"]),
              ("en_late", at["foot"]["Y"]), ("en_b", at["enb"]["Y"]), ("eq_int", at["eqb"]["A"]),
              ("eq_b", at["eqb"]["Y"]), ("bias_int", at["biasb"]["A"]), ("bias_b", at["biasb"]["Y"])]
    for net, point in risers:
        contact(point)
        via1(top, point[0], point[1], tall=True)
        _, strap_y = straps[net]
        rect(top, "met2", point[0] - 0.13, point[1], point[0] + 0.13, strap_y)
        via1(top, point[0], strap_y, tall=True)
    for net, (strap_x, strap_y) in straps.items():
        reach = max(point[0] for name, point in risers if name == net)
        rect(top, "met1", strap_x, strap_y - 0.115, reach, strap_y + 0.115)

    # row rails to the core's vss and vdd
    vgnd_x = row_x + 0.23
    via1(top, vgnd_x, row_y)
    rect(top, "met2", vgnd_x - 0.13, row_y, vgnd_x + 0.13, vss_y)
    via1(top, vgnd_x, vss_y)
    vpwr_x = row_end + 0.5
    vpwr_y = row_y + ROW_HEIGHT
    rect(top, "met1", row_end, vpwr_y - 0.24, vpwr_x + 0.16, vpwr_y + 0.24)
    via1(top, vpwr_x, vpwr_y)
    rect(top, "met2", vpwr_x - 0.13, vpwr_y, vpwr_x + 0.13, vdd_y)
    via1(top, vpwr_x, vdd_y)
    rect(top, "met1", tap_length / 2 - 0.1, vdd_y - 0.205, vpwr_x + 0.16, vdd_y + 0.205)
    pin(top, "vss", "met1", -tap_length / 2, vss_y - 0.205, -tap_length / 2 + 0.5, vss_y + 0.205)
    pin(top, "vdd", "met1", -tap_length / 2, vdd_y - 0.205, -tap_length / 2 + 0.5, vdd_y + 0.205)

    # q and qb buses span the pair alike, and both leave on their trunks at the top edge
    reach = max(abs(x) for points in bus_x.values() for x in points) + 0.25
    for net in ("q", "qb"):
        rect(top, "met3", -reach, bus_y[net] - bus[1] / 2, reach, bus_y[net] + bus[1] / 2)
    exit_y = vdd_y + 1.2
    for net in ("q", "qb"):
        landings[net].append(exit_y)
        x = trunk_x[net][0]
        pin(top, net, "met4", x - 0.2, exit_y - 0.25, x + 0.2, exit_y + 0.25)

    # vref leaves at the bottom edge
    vref_low = row_y - 0.5
    landings["vref"].append(vref_low)
    pin(top, "vref", "met4", -0.2, vref_low - 0.25, 0.2, vref_low + 0.25)

    for net, ys in landings.items():
        for x in trunk_x[net]:
            trunk(x, min(ys), max(ys))

    return top


# TICK_INJECT
# The array's vias and contacts take square pads.
def array_mcon(cell, x, y):
    box(cell, "mcon", x, y, 0.17, 0.17)
    box(cell, "met1", x, y, 0.3, 0.3)


def array_via1(cell, x, y):
    box(cell, "via1", x, y, 0.15, 0.15)
    box(cell, "met1", x, y, 0.32, 0.32)
    box(cell, "met2", x, y, 0.32, 0.32)


def array_via2(cell, x, y):
    box(cell, "via2", x, y, 0.2, 0.2)
    box(cell, "met2", x, y, 0.38, 0.38)
    box(cell, "met3", x, y, 0.38, 0.38)


class Mos:
    """A one-finger MOS in its guard ring, placed unturned: contact columns left and right, gate pads
    above and below."""

    def __init__(self, top, cell, x, y):
        top.add(gdstk.Reference(cell, (x, y)))
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.x, self.y = x, y
        self.box = (x + x0, y + y0, x + x1, y + y1)
        metal = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYER["met1"]]
        columns = sorted((b for b in metal if abs(b[0][0] + b[1][0]) > 0.1), key=lambda b: b[0][0])
        self.left, self.right = [x + (b[0][0] + b[1][0]) / 2 for b in columns]
        pads = sorted((b for b in metal if abs(b[0][0] + b[1][0]) <= 0.1), key=lambda b: b[0][1])
        self.low_pad = (x + pads[0][0][0], y + pads[0][0][1], x + pads[0][1][0], y + pads[0][1][1])
        self.high_pad = (x + pads[-1][0][0], y + pads[-1][0][1], x + pads[-1][1][0], y + pads[-1][1][1])


PITCH = 2.48  # along a row, 1 um unit and 1.2 um plate to plate
PLATE = 0.14  # met3 around capm
TAB = (-PLATE, -0.405, 1 + PLATE, -PLATE)  # met3 below each plate, for its vias
ROW_PITCH = 2.75  # along a column, tab 1.34 um from the capm below
VIA_X, VIA_Y = 0.05, -0.24  # vias in the tab, 0.14 um clear of capm
UNITS = 16

# Full rows, each bit's rows mirrored about the centre
FULL_ROWS = {7: [1, 3, 5, 7, 8, 10, 12, 14], 6: [2, 6, 9, 13], 5: [4, 11]}

# Outer rows as runs of (first column, units, bit) from the west, "t" the termination unit
SOUTH_ROW = [(0, 1, 1), (1, 1, 2), (2, 2, 3), (4, 8, 4), (12, 2, 3), (14, 1, 2), (15, 1, 0)]
NORTH_ROW = [(0, 1, "t"), (1, 1, 2), (2, 2, 3), (4, 8, 4), (12, 2, 3), (14, 1, 2), (15, 1, 1)]

# Switch sizes from cells/tick_inject.spice
SWITCH_W = {7: 24, 6: 12, 5: 6, 4: 3, 3: 1.5, 2: 1.5, 1: 1.5, 0: 1.5}
RESET_W = 8


def unit(top, x, y):
    rect(top, "capm", x, y, x + 1, y + 1)
    rect(top, "met3", x - PLATE, y - PLATE, x + 1 + PLATE, y + 1 + PLATE)
    rect(top, "met3", x + TAB[0], y + TAB[1], x + TAB[2], y + TAB[3])
    box(top, "via3", x + 0.5, y + 0.5, 0.2, 0.2)


def draw_inject(lib):
    top = lib.new_cell("tick_inject")
    lanes = {}  # met2 runs by net, each ending on the net's bus

    # ARRAY
    # Every unit has the same plate and tab, so each sees the same parasitic to f. A run of one bit's
    # units joins on a met2 line under its tabs, which goes on past the last unit's top-plate column.
    def at(column, row):
        return column * PITCH, row * ROW_PITCH

    def join(row, first, count):
        x0, y0 = at(first, row)
        x1 = at(first + count - 1, row)[0]
        # no met3 pad: the tab encloses the via2, and a pad would reach toward the capm below
        for k in range(count):
            box(top, "via2", x0 + k * PITCH + VIA_X, y0 + VIA_Y, 0.2, 0.2)
            box(top, "met2", x0 + k * PITCH + VIA_X, y0 + VIA_Y, 0.38, 0.38)
        hline(top, "met2", x0 + VIA_X, x1 + 1.0, y0 + VIA_Y, 0.3)
        return x0 + VIA_X, y0 + VIA_Y

    for row in range(UNITS):
        for column in range(UNITS):
            unit(top, *at(column, row))
    for bit, rows in FULL_ROWS.items():
        for row in rows:
            lanes.setdefault(f"bot{bit}", []).append(join(row, 0, UNITS))

    # Outer rows: each run drops from its west unit to its own lane beyond the dummy ring, and runs
    # further east take lanes further out, so that no drop crosses a lane.
    lane_pitch = 1.4
    south_lane = -ROW_PITCH + TAB[1] - 0.5
    north_lane = UNITS * ROW_PITCH + 1 + PLATE + 0.5
    drops = []
    for runs, row, side in ((SOUTH_ROW, 0, -1), (NORTH_ROW, UNITS - 1, 1)):
        for index, (column, count, bit) in enumerate(runs):
            x, y = join(row, column, count)
            lane_y = south_lane - lane_pitch * index if side < 0 else north_lane + lane_pitch * index
            net = "tap_lo" if bit == "t" else f"bot{bit}"
            vline(top, "met2", x, y, lane_y, 0.14)
            lanes.setdefault(net, []).append((x, lane_y))
            drops.append(lane_y)

    # TOP PLATES
    # f joins on met4 columns over the units and on a strip in every gap between rows, the outer gaps
    # included. A strip along the north gap alone loads the north row's plates 0.04 fF a unit more than
    # the others, about 0.2 LSB of DNL on the outer-row bits.
    gap_offset = -TAB[1] + (ROW_PITCH - 1 - PLATE + TAB[1]) / 2
    strips = [snap(row * ROW_PITCH - gap_offset) for row in range(UNITS + 1)]
    spine_y = strips[-1]
    for column in range(UNITS):
        x = at(column, 0)[0]
        rect(top, "met4", x + 0.3, strips[0] - 0.25, x + 0.7, spine_y + 0.25)
    west_end = -(1.2 / 2 + PLATE)
    east_end = (UNITS - 1) * PITCH + 1 + PLATE + 0.6
    for y in strips[:-1]:
        rect(top, "met4", west_end, y - 0.25, east_end, y + 0.25)
    spine_east = UNITS * PITCH + 1 + PLATE + 1.6
    rect(top, "met4", west_end, spine_y - 0.25, spine_east, spine_y + 0.25)

    # DUMMY RING
    # Both plates of each dummy on vss through a via3 in its tab, so LVS drops them as shorted.
    ring_low = -ROW_PITCH
    ring_high = UNITS * ROW_PITCH
    ring_west = -PITCH
    ring_east = UNITS * PITCH
    rows_of_ring = [(x * PITCH, y) for x in range(-1, UNITS + 1) for y in (ring_low, ring_high)]
    columns_of_ring = [(x, row * ROW_PITCH) for x in (ring_west, ring_east) for row in range(UNITS)]
    for x, y in rows_of_ring + columns_of_ring:
        unit(top, x, y)
        box(top, "via3", x + VIA_X, y + VIA_Y, 0.2, 0.2)
    for x, y in rows_of_ring:
        rect(top, "met4", x + VIA_X - 0.165, y + VIA_Y - 0.165, x + 0.7, y + 0.7)
    for x, y in columns_of_ring:
        rect(top, "met4", x + VIA_X - 0.165, y + VIA_Y - 0.165, x + 0.7, y + VIA_Y + 0.165)
    for y in (ring_low, ring_high):
        rect(top, "met4", ring_west - 0.1, y + 0.3, ring_east + 0.7, y + 0.7)
    rect(top, "met4", ring_west + 0.3, ring_low + 0.3, ring_west + 0.7, ring_high + 0.7)
    # east side open at the north corner for f
    rect(top, "met4", ring_east + 0.3, ring_low + 0.3, ring_east + 0.7, (UNITS - 1) * ROW_PITCH + 0.7)

    # SERIES CAPACITOR
    cs_side = 3.75
    cs_x = ring_east + 1 + 1.82
    cs_y = spine_y - cs_side / 2
    rect(top, "capm", cs_x, cs_y, cs_x + cs_side, cs_y + cs_side)
    f_west = ring_east + 1 + 1.36
    rect(top, "met3", f_west, cs_y - PLATE, cs_x + cs_side + PLATE, cs_y + cs_side + PLATE)
    # via3 on the plate without a pad, 0.2 um clear of Cs
    box(top, "via3", f_west + 0.16, spine_y, 0.2, 0.2)
    rect(top, "met4", ring_east + 0.7 + 0.6, spine_y - 0.3, f_west + 0.45, spine_y + 0.3)
    for i in range(3):
        for j in range(3):
            box(top, "via3", cs_x + 0.9 + 1.175 * i, cs_y + 0.9 + 1.175 * j, 0.2, 0.2)
    out_west = f_west + 0.45 + 0.6

    # RESET SWITCH AND ITS DRIVERS
    mos = magic_cells(lib, "tick_inject_mos", {
        "reset_p": ("sky130_fd_pr__pfet_01v8_lvt", {"w": RESET_W, "l": 0.35, "nf": 1}),
        "reset_n": ("sky130_fd_pr__nfet_01v8_lvt", {"w": RESET_W, "l": 0.15, "nf": 1}),
        **{f"switch_p{bit}": ("sky130_fd_pr__pfet_01v8_lvt", {"w": w, "l": 0.35, "nf": 1}) for bit, w in SWITCH_W.items()},
        **{f"switch_n{bit}": ("sky130_fd_pr__nfet_01v8_lvt", {"w": w, "l": 0.15, "nf": 1}) for bit, w in SWITCH_W.items()},
    })
    p_box = mos["reset_p"].bounding_box()
    n_box = mos["reset_n"].bounding_box()
    east_row_y = 19.0
    device_bottom = east_row_y + ROW_HEIGHT + 1.2
    reset_p = Mos(top, mos["reset_p"], f_west + 1.6 - p_box[0][0], device_bottom - p_box[0][1])
    reset_n = Mos(top, mos["reset_n"], reset_p.box[2] + 0.8 - n_box[0][0], device_bottom - n_box[0][1])
    block_east = max(cs_x + cs_side + 2.0, reset_n.box[2] + 1.0)
    rect(top, "met4", out_west, cs_y + 0.3, block_east, cs_y + cs_side - 0.3)
    f_x = f_west + 0.2
    vline(top, "met3", f_x, cs_y, reset_p.y + 1.0, 0.4)
    array_via2(top, f_x, reset_p.y + 1.0)
    hline(top, "met2", f_x, reset_n.left, reset_p.y + 1.0, 0.32)
    array_via1(top, reset_p.left, reset_p.y + 1.0)
    array_via1(top, reset_n.left, reset_p.y + 1.0)
    hline(top, "met2", reset_p.right, block_east, reset_p.y - 1.0, 0.32)
    array_via1(top, reset_p.right, reset_p.y - 1.0)
    array_via1(top, reset_n.right, reset_p.y - 1.0)
    pin(top, "vref", "met2", block_east - 0.5, reset_p.y - 1.16, block_east, reset_p.y - 0.84)
    for placed in (reset_p, reset_n):
        x0, y0, x1, y1 = placed.high_pad
        rect(top, "met1", x0, y0, x1, y1 + 0.15)

    # eq_b and eq_d rise on met2 from two inverters below to the low gate pads
    row_x = reset_p.box[0]
    tap = kit_cell(lib, "tapvpwrvgnd_1")
    inv = kit_cell(lib, "inv_1")
    top.add(gdstk.Reference(tap, (row_x, east_row_y)))
    eq_b_x = row_x + 0.46
    eq_d_x = eq_b_x + 1.38
    top.add(gdstk.Reference(inv, (eq_b_x, east_row_y)))
    top.add(gdstk.Reference(inv, (eq_d_x, east_row_y)))
    row_east = eq_d_x + 1.38
    rect(top, "nwell", reset_p.box[0], east_row_y + 1.5, reset_p.box[2], reset_p.box[1] + 0.3)
    array_mcon(top, eq_b_x + 0.905, east_row_y + 1.19)
    array_mcon(top, eq_d_x + 0.445, east_row_y + 1.19)
    hline(top, "met1", eq_b_x + 0.905, eq_d_x + 0.445, east_row_y + 1.19, 0.23)
    vline(top, "met1", eq_b_x + 0.905, east_row_y + 1.19, east_row_y + 1.85, 0.3)
    array_via1(top, eq_b_x + 0.905, east_row_y + 1.85)
    # vias a little below the low pads' centres, clear of the contact columns
    pad_y = (reset_p.low_pad[1] + reset_p.low_pad[3]) / 2 - 0.05
    array_via1(top, reset_p.x, pad_y)
    vline(top, "met2", eq_b_x + 0.905, east_row_y + 1.85, pad_y, 0.32)
    hline(top, "met2", reset_p.x, eq_b_x + 0.905, pad_y, 0.32)
    array_mcon(top, eq_d_x + 0.905, east_row_y + 1.6)
    array_via1(top, eq_d_x + 0.905, east_row_y + 1.6)
    pad_y = (reset_n.low_pad[1] + reset_n.low_pad[3]) / 2 - 0.05
    array_via1(top, reset_n.x, pad_y)
    vline(top, "met2", eq_d_x + 0.905, east_row_y + 1.6, pad_y, 0.32)
    hline(top, "met2", reset_n.x, eq_d_x + 0.905, pad_y, 0.32)

    # eq
    array_mcon(top, eq_b_x + 0.445, east_row_y + 1.19)
    eq_x = eq_b_x + 0.445
    vline(top, "met1", eq_x, east_row_y + 1.19, east_row_y + 0.6, 0.3)
    array_via1(top, eq_x, east_row_y + 0.6)
    array_via2(top, eq_x, east_row_y + 0.6)

    # SWITCH COLUMN
    # One slice a bit, with Mlp, Mhp, Mhn and Mln in guard rings from west to east, and channels for
    # tap_lo, bot, tap_hi, bot and tap_lo beside and between them.
    bus_x = {}
    # The small bits' 0.75 um switches settle slowest, so their buses sit nearest the array and apart
    # from each other. The rest follow by the length of met2 that each brings across the field.
    bus_order = ["bot0", "bot1", "bot2", "bot3", "bot7", "bot6", "bot5", "bot4", "tap_lo"]
    x = ring_west - PLATE - 2.0
    for net in bus_order:
        bus_x[net] = x
        x -= 2.4 if net in ("bot0", "bot1", "bot2", "bot3") else 1.6
    gap = 0.8
    p_width = mos["switch_p0"].bounding_box()[1][0] - mos["switch_p0"].bounding_box()[0][0]
    n_width = mos["switch_n0"].bounding_box()[1][0] - mos["switch_n0"].bounding_box()[0][0]
    channel_east = min(bus_x.values()) - 1.6
    channels = [channel_east]
    for width in (n_width, n_width, p_width, p_width):
        channels.insert(0, channels[0] - gap - width)
    centres = [(a + b) / 2 for a, b in zip(channels, channels[1:])]
    tap_lo_west, bottom_west, tap_hi_x, bottom_east, tap_lo_east = channels
    row_west = tap_lo_west - 1.2 - 2.76
    supply_x = {"vdd": row_west - 1.2, "vss": row_west - 2.0}
    inj_x = row_west + 0.26
    block_west = row_west - 2.6

    slice_top = spine_y + 6.0
    landings = {net: [] for net in ("tap_lo", "tap_hi", "vdd", "vss", "inj")}
    bars = []
    wells = []
    kit_rows = []
    for bit in (7, 6, 5, 4, 3, 2, 1, 0):
        p_cell, n_cell = mos[f"switch_p{bit}"], mos[f"switch_n{bit}"]
        p_box, n_box = p_cell.bounding_box(), n_cell.bounding_box()
        height = p_box[1][1] - p_box[0][1]
        top_y = slice_top - 1.84
        mid = top_y - height / 2
        low_p = Mos(top, p_cell, centres[0], mid)
        high_p = Mos(top, p_cell, centres[1], mid)
        high_n = Mos(top, n_cell, centres[2], mid)
        low_n = Mos(top, n_cell, centres[3], mid)
        wells.append((low_p.box[0], low_p.box[1], high_p.box[2], low_p.box[3]))

        # taps
        tap_y = mid + 0.6
        hline(top, "met1", tap_lo_west, low_p.left, mid, 0.26)
        vline(top, "met1", tap_lo_west, mid, tap_y, 0.26)
        array_via1(top, tap_lo_west, tap_y)
        array_via2(top, tap_lo_west, tap_y)
        hline(top, "met1", low_p.right, high_p.left, mid, 0.26)
        hline(top, "met1", high_p.right, high_n.left, mid, 0.26)
        vline(top, "met1", tap_hi_x, mid, tap_y, 0.26)
        array_via1(top, tap_hi_x, tap_y)
        array_via2(top, tap_hi_x, tap_y)
        hline(top, "met1", high_n.right, low_n.left, mid, 0.26)
        hline(top, "met1", low_n.right, tap_lo_east, mid, 0.26)
        vline(top, "met1", tap_lo_east, mid, tap_y, 0.26)
        array_via1(top, tap_lo_east, tap_y)
        array_via2(top, tap_lo_east, tap_y)
        landings["tap_lo"].append(tap_y)
        landings["tap_hi"].append(tap_y)

        # bottom plate
        array_via1(top, bottom_west, mid)
        array_via1(top, bottom_east, mid)
        exit_x = tap_lo_east + 0.8
        hline(top, "met2", bottom_west, exit_x, mid, 0.26)
        array_via1(top, exit_x, mid)
        bars.append((f"bot{bit}", exit_x, mid))

        # gates
        sel_b_y = top_y + 0.05
        sel_y = sel_b_y + 1.58
        for placed, y in ((high_p, sel_b_y), (low_n, sel_b_y), (low_p, sel_y), (high_n, sel_y)):
            x0, y0, x1, y1 = placed.high_pad
            rect(top, "met1", x0, y0, x1, y + 0.16)
            array_via1(top, placed.x, y)
            x0, y0, x1, y1 = placed.low_pad
            rect(top, "met1", x0, y0 - 0.12, x1, y1)

        # DRIVERS
        row_y = sel_b_y - 0.57
        kit_rows.append(row_y)
        top.add(gdstk.Reference(tap, (row_west - 0.46, row_y)))
        top.add(gdstk.Reference(kit_cell(lib, "nand2_1"), (row_west, row_y)))
        top.add(gdstk.Reference(inv, (row_west + 1.38, row_y)))
        array_mcon(top, row_west + 0.95, row_y + 0.57)
        array_via1(top, row_west + 0.95, row_y + 0.57)
        hline(top, "met2", row_west + 0.95, low_n.x, sel_b_y, 0.3)
        array_mcon(top, row_west + 0.7, row_y + 1.95)
        rect(top, "met1", row_west + 0.55, row_y + 1.835, row_west + 1.98, row_y + 2.065)
        box(top, "mcon", row_west + 1.865, row_y + 1.195, 0.17, 0.17)
        rect(top, "met1", row_west + 1.75, row_y + 1.05, row_west + 1.98, row_y + 2.065)
        array_mcon(top, row_west + 2.3, row_y + 2.15)
        array_via1(top, row_west + 2.3, row_y + 2.15)
        hline(top, "met2", row_west + 2.3, high_n.x, sel_y, 0.3)

        # code and inj
        array_mcon(top, row_west + 1.11, row_y + 1.2)
        rect(top, "met1", row_west + 0.95, row_y + 1.04, row_west + 1.27, row_y + 1.36)
        array_via1(top, row_west + 1.11, row_y + 1.2)
        hline(top, "met2", block_west, row_west + 1.11, row_y + 1.2, 0.3)
        pin(top, f"code{bit}", "met2", block_west, row_y + 1.05, block_west + 0.5, row_y + 1.35)
        array_mcon(top, inj_x, row_y + 1.19)
        vline(top, "met1", inj_x, row_y + 1.19, row_y + 0.6, 0.3)
        array_via1(top, inj_x, row_y + 0.6)
        array_via2(top, inj_x, row_y + 0.6)
        landings["inj"].append(row_y + 0.6)

        # rails
        for net, y in (("vss", row_y), ("vdd", row_y + ROW_HEIGHT)):
            rect(top, "met1", supply_x["vss"] - 0.2, y - 0.24, row_west, y + 0.24)
            array_via1(top, supply_x[net], y)
            array_via2(top, supply_x[net], y)
            landings[net].append(y)

        slice_top = min(low_p.box[1] - 0.6, row_y - 2.0)
        lowest = min(low_p.box[1], row_y - 0.24)

    # one well over every pfet, tied through the lowest driver row's well
    rect(top, "nwell", min(w[0] for w in wells), min(w[1] for w in wells),
         max(w[2] for w in wells), max(w[3] for w in wells) + 2.2)
    rect(top, "nwell", row_west + 2.76, kit_rows[-1] + 1.5, wells[0][0] + 0.2, kit_rows[-1] + 2.7)

    # BUSES
    # A slice's met1 bar lands on its bus where no met2 run passes.
    crossings = []  # (x_west, x_east, y) of met2 runs in the bus field
    for net, ends in lanes.items():
        for x, y in ends:
            hline(top, "met2", bus_x[net], x, y, 0.14)
            array_via2(top, bus_x[net], y)
            crossings.append((bus_x[net], x, y))
    bus_ys = {net: [y for _, y in ends] for net, ends in lanes.items()}

    for net, x_west, y in bars:
        x = bus_x[net]
        landing = y
        for shift in [0.0] + [s * d for s in (0.5, 1.0, 1.5, 2.0) for d in (1, -1)]:
            candidate = y + shift
            if all(not (x0 - 0.5 <= x <= x1 + 0.5) or abs(candidate - cy) > 0.6 for x0, x1, cy in crossings):
                landing = candidate
                break
        hline(top, "met1", x_west, x, y, 0.26)
        vline(top, "met1", x, y, landing, 0.26)
        array_via1(top, x, landing)
        array_via2(top, x, landing)
        bus_ys[net].append(landing)

    # termination unit's bus to the tap_lo lines
    link_y = min(lowest, min(drops)) - 1.2
    bus_ys["tap_lo"].append(link_y)
    array_via2(top, bus_x["tap_lo"], link_y)
    hline(top, "met2", tap_lo_west, bus_x["tap_lo"], link_y, 0.3)
    for x in (tap_lo_west, tap_lo_east):
        array_via2(top, x, link_y)
    landings["tap_lo"].append(link_y)
    for net, ys in bus_ys.items():
        vline(top, "met3", bus_x[net], min(ys), max(ys), 0.3)

    # SUPPLIES
    vss_y = link_y - 1.5
    vdd_y = vss_y - 1.0
    for net, y in (("vss", vss_y), ("vdd", vdd_y)):
        array_via2(top, supply_x[net], y)
        landings[net].append(y)
        east_x = block_east - (0.5 if net == "vss" else 1.3)
        hline(top, "met2", supply_x[net], east_x, y, 0.4)
        array_via2(top, east_x, y)
        rail_y = east_row_y + (0 if net == "vss" else ROW_HEIGHT)
        vline(top, "met3", east_x, y, rail_y, 0.4)
        array_via2(top, east_x, rail_y)
        array_via1(top, east_x, rail_y)
        rect(top, "met1", row_east, rail_y - 0.24, east_x + 0.2, rail_y + 0.24)
    tie_x = ring_west + VIA_X
    vline(top, "met3", tie_x, ring_low + TAB[1] + 0.15, vss_y, 0.3)
    array_via2(top, tie_x, vss_y)

    # eq pin
    block_south = vdd_y - 1.0
    vline(top, "met3", eq_x, east_row_y + 0.6, block_south, 0.4)
    pin(top, "eq", "met3", eq_x - 0.2, block_south, eq_x + 0.2, block_south + 0.5)

    # PINS
    top_y = max(max(kit_rows) + ROW_HEIGHT + 1.0, ring_high + 3.0)
    for net, x in (("vdd", supply_x["vdd"]), ("vss", supply_x["vss"]), ("inj", inj_x),
                   ("tap_hi", tap_hi_x), ("tap_lo", tap_lo_west)):
        ys = landings[net]
        vline(top, "met3", x, min(ys), top_y, 0.4)
        pin(top, net, "met3", x - 0.2, top_y - 0.3, x + 0.2, top_y + 0.2)
    vline(top, "met3", tap_lo_east, min(landings["tap_lo"]), max(landings["tap_lo"]), 0.4)
    pin(top, "out", "met4", block_east - 0.5, cs_y + 0.3, block_east, cs_y + cs_side - 0.3)
    return top


def main():
    out = BUILD / "gds"
    out.mkdir(parents=True, exist_ok=True)
    for name, draw in (("tick_latch", draw_latch), ("tick_inject", draw_inject)):
        lib = gdstk.Library(name, unit=1e-6, precision=1e-9)
        draw(lib)
        lib.write_gds(str(out / f"{name}.gds"))


if __name__ == "__main__":
    main()
