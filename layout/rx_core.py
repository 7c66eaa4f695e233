# ----------------------------------------------------------------------------
# rx_core.py    Receiver core cells drawn from the SG13G2 PCells
# ----------------------------------------------------------------------------

import math
import os
import re
import sys

import pya

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------

LAYERS = {
    "activ":     (1, 0),
    "poly":      (5, 0),
    "cont":      (6, 0),
    "nwell":     (31, 0),
    "metal1":    (8, 0),
    "via1":      (19, 0),
    "metal2":    (10, 0),
    "via2":      (29, 0),
    "metal3":    (30, 0),
    "via3":      (49, 0),
    "metal4":    (50, 0),
    "via4":      (66, 0),
    "metal5":    (67, 0),
    "topvia1":   (125, 0),
    "topmetal1": (126, 0),
}

CUT        = 0.19   # via1 to via4
PAD_METAL1 = 0.30   # square, for the 0.09 um2 metal1 area
PAD_SHORT  = 0.26   # metal2 to metal5 pads, for the 0.144 um2 area
PAD_LONG   = 0.56
TRACK      = 0.26   # metal3 channel tracks, as tall as the via pads
PITCH      = 0.80   # track pitch, wider than the rule for less coupling
RAIL       = 0.78   # supply rails over the tap strips
TAP_GAP    = 0.52   # active edge to the tap strip
DEVICE_GAP = 0.80   # active to active along a row
STUB       = 0.20   # metal2 and metal4 drops to the tracks
PICKUP     = 0.80   # columns of wire ends beside a cell
JUMPER     = -0.22  # metal1 joints under a row, 0.22 clear of the wide rail

layout = pya.Layout()
layout.dbu = 0.001
library = "SG13_dev"


def layer(name):
    return layout.layer(*LAYERS[name])


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

class Device:
    def __init__(self, name, nodes, model, values):
        self.name, self.nodes, self.model, self.values = name, nodes, model, values

    def um(self, key):
        return float(self.values[key].rstrip("u"))


def read_text(cell):
    """The cell's SPICE file with continuation lines joined."""
    return re.sub(r"\n\+", " ", open(f"cells/{cell}.sp").read())


def subckt_words(cell):
    """The words after the cell's name on its .subckt line: ports, then parameters."""
    return re.search(rf"^\.subckt {cell} (.*)$", read_text(cell), re.M).group(1).split()


def read_ports(cell):
    return [word for word in subckt_words(cell) if "=" not in word]


def instance_params(cell, instance):
    """The parameters that the cell gives one of its instances."""
    line = re.search(rf"^{instance} (.*)$", read_text(cell), re.M).group(1)
    return dict(word.split("=") for word in line.split() if "=" in word)


def read_params(cell):
    """The defaults of the cell's subcircuit parameters."""
    return dict(word.split("=") for word in subckt_words(cell) if "=" in word)


def read_devices(cell, params=None):
    """The cell's devices, with {name} values taken from params or the subcircuit's defaults."""
    text = read_text(cell)
    known = {**read_params(cell), **(params or {})}
    devices = {}
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line.startswith("X"):
            continue
        words = line.split()
        values = dict(word.split("=") for word in words if "=" in word)
        values = {key: known[value[1:-1]] if value.startswith("{") else value for key, value in values.items()}
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        devices[words[0]] = Device(words[0], nodes, model, values)
    return devices


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pad(cell, name, x, y, width, height):
    box(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def wire(cell, name, x1, y1, x2, y2, width):
    """A straight wire whose ends reach past both centre points by half its width."""
    half = width / 2
    box(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(cell, x, y, bottom, top, flat=()):
    """Via stack between metal levels; pads on the levels in flat run along x."""
    for level in range(bottom, top + 1):
        if level == 1:
            pad(cell, "metal1", x, y, PAD_METAL1, PAD_METAL1)
        else:
            width, height = (PAD_LONG, PAD_SHORT) if level in flat else (PAD_SHORT, PAD_LONG)
            pad(cell, f"metal{level}", x, y, width, height)
        if level < top:
            pad(cell, f"via{level}", x, y, CUT, CUT)


def label(cell, level, x, y, text, size=0.3):
    """Port label and pin shape on a metal level."""
    number = LAYERS[f"metal{level}"][0]
    pin = layout.layer(number, 2)
    cell.shapes(pin).insert(pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    cell.shapes(pin).insert(pya.DText(text, x, y))


def place(cell, name, params, x, y, mirror=False):
    pcell = layout.create_cell(name, library, params)
    trans = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))
    cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))


# ----------------------------------------------------------------------------
# Transistor rows and channel
# ----------------------------------------------------------------------------

class Row:
    """MOS devices in a row over their supply rail and tap strip.

    Local y runs from the rail into the channel, so the PMOS row is the NMOS
    row turned over. NMOS terminals rise on metal2 and PMOS terminals fall on
    metal4, so the two sets of stubs never meet in the channel.
    """

    def __init__(self, cell, kind, base, supply, finger):
        self.cell, self.kind, self.base, self.supply, self.finger = cell, kind, base, supply, finger
        self.sign = 1 if kind == "nmos" else -1
        self.level = 2 if kind == "nmos" else 4
        self.right = 0.0
        self.terminals = []
        self.drops = []

    def y(self, local):
        return self.base + self.sign * local

    def box(self, name, x1, local1, x2, local2):
        box(self.cell, name, x1, self.y(local1), x2, self.y(local2))

    def add(self, device, x):
        width, length, fingers = device.um("w"), device.um("l"), int(device.values.get("ng", 1))
        step = length + 0.38
        right = x + fingers * step + 0.30
        drain, gate, source, bulk = device.nodes
        assert bulk == self.supply, device.name

        # Every device meets the channel at the same line and narrow ones stand
        # off the rail instead, which keeps the signal stubs short.
        top = self.finger
        low = top - width / fingers
        place(self.cell, self.kind, {"w": device.values["w"], "l": device.values["l"], "ng": fingers},
              x, self.y(low), mirror=self.sign < 0)

        # gate strap and contact
        self.box("poly", x + 0.34, top + 0.18, right + 0.55, top + 0.40)
        self.box("poly", right + 0.25, top + 0.10, right + 0.55, top + 0.40)
        self.box("cont", right + 0.32, top + 0.17, right + 0.48, top + 0.33)
        if gate == self.supply:
            self.box("metal1", right + 0.32, -TAP_GAP, right + 0.48, top + 0.40)
            self.drops.append(right + 0.40)
        else:
            self.terminal(gate, right + 0.40, top + 0.25)

        # source and drain columns
        for column in range(fingers + 1):
            net = source if column % 2 == 0 else drain
            centre = x + 0.15 + column * step
            if net == self.supply:
                self.box("metal1", centre - 0.08, -TAP_GAP, centre + 0.08, low + 0.10)
                self.drops.append(centre)
            else:
                self.terminal(net, centre, top - 0.20, low)

        self.right = right + 0.55
        return right + DEVICE_GAP

    def dummy(self, model, x, width, length):
        """One-finger device with every terminal on the rail, at an array end."""
        values = {"w": f"{width:.2f}u", "l": f"{length:.2f}u", "ng": "1"}
        return self.add(Device("dummy", [self.supply] * 4, model, values), x)

    def terminal(self, net, x, local, low=None):
        self.terminals.append((net, x, self.y(local), low))

    def join(self, net):
        """Two neighbouring columns joined on metal1 between the devices and the rail."""
        (_, left, _, left_low), (_, right, _, right_low) = sorted(
            (terminal for terminal in self.terminals if terminal[0] == net), key=lambda terminal: terminal[1])
        columns = self.drops + [x for other, x, _, low in self.terminals if low is not None and other != net]
        assert not any(left < x < right for x in columns), net
        for x, low in ((left, left_low), (right, right_low)):
            self.box("metal1", x - 0.08, JUMPER - 0.08, x + 0.08, low + 0.10)
        self.box("metal1", left - 0.08, JUMPER - 0.08, right + 0.08, JUMPER + 0.08)
        self.terminals = [terminal for terminal in self.terminals if terminal[0] != net]

    def rail(self, left, right):
        """Supply rail on its tap strip, with the tap PCell under it."""
        tap = "ptap1" if self.kind == "nmos" else "ntap1"
        outer = self.y(-TAP_GAP - RAIL) if self.sign > 0 else self.y(-TAP_GAP)
        place(self.cell, tap, {"w": f"{right - left:.2f}u", "l": f"{RAIL:.2f}u"}, left, outer)
        self.box("metal1", left, -TAP_GAP, right, -TAP_GAP - RAIL)
        return self.y(-TAP_GAP - RAIL / 2)


class Channel:
    """Metal3 tracks, one per net, between the two rows."""

    def __init__(self, cell, nets, bottom, pitch=PITCH, width=TRACK):
        self.cell, self.width = cell, width
        self.tracks = {net: bottom + pitch * index for index, net in enumerate(nets)}
        self.top = bottom + pitch * (len(nets) - 1)
        self.spans = {}

    def drop(self, net, x, y, level):
        """Vertical stub on metal2 or metal4 from a via pad to the net's track."""
        track = self.tracks[net]
        wire(self.cell, f"metal{level}", x, y, x, track, STUB)
        bottom, top = sorted((level, 3))
        via(self.cell, x, track, bottom, top, flat=(3,))
        self.spans.setdefault(net, []).append(x)

    def reach(self, net, x):
        self.spans.setdefault(net, []).append(x)

    def draw(self, rows=()):
        for row in rows:
            for net, x, y, _ in row.terminals:
                via(self.cell, x, y, 1, row.level)
                self.drop(net, x, y, row.level)
        for net, xs in self.spans.items():
            wire(self.cell, "metal3", min(xs), self.tracks[net], max(xs), self.tracks[net], self.width)


def logic_cell(source, nmos, pmos, tracks, joints=(), name=None):
    """Two facing rows of the cell's MOS devices and the channel between them.

    The nets in joints link two neighbouring columns of one row and take no track.
    """
    devices = read_devices(source)
    cell = layout.create_cell(name or source)
    nmos_finger = max(finger(devices[n]) for n in nmos)
    pmos_finger = max(finger(devices[n]) for n in pmos)
    channel = Channel(cell, tracks, nmos_finger + 1.10)
    lower = Row(cell, "nmos", 0.0, "gnd", nmos_finger)
    upper = Row(cell, "pmos", channel.top + 1.10 + pmos_finger, "vdd", pmos_finger)

    for row, names in ((lower, nmos), (upper, pmos)):
        x = 0.0
        for n in names:
            x = row.add(devices[n], x)
    for net in joints:
        row = lower if any(terminal[0] == net for terminal in lower.terminals) else upper
        row.join(net)
    return cell, devices, lower, upper, channel


def finger(device):
    return device.um("w") / int(device.values.get("ng", 1))


def finish_logic(cell, lower, upper, channel, ports, right, rail_right=None, outer=(), inner=()):
    """Tracks, rails, well and port labels.

    Nets in outer and inner reach past the left and right cell edges, one
    column each, for wires drawn by the level above.
    """
    left = -0.60
    pickups = {}
    for index, net in enumerate(outer):
        pickups[net] = left - 1.0 - PICKUP * index
    for index, net in enumerate(inner):
        pickups[net] = right + 1.0 + PICKUP * index
    for net, x in pickups.items():
        channel.reach(net, x)
    channel.draw([lower, upper])
    gnd_y = lower.rail(left, rail_right or right)
    vdd_y = upper.rail(left, right)
    well_bottom = upper.y(upper.finger + 0.60)
    box(cell, "nwell", left - 0.30, well_bottom, right + 0.30, upper.y(-TAP_GAP - RAIL - 0.30))
    label(cell, 1, left + 0.4, gnd_y, "gnd")
    label(cell, 1, left + 0.4, vdd_y, "vdd")
    for port in ports:
        x = pickups.get(port, min(channel.spans[port]))
        label(cell, 3, x, channel.tracks[port], port, size=0.2)
    return Block(cell, left, rail_right or right, gnd_y, vdd_y,
                 {net: (x, channel.tracks[net]) for net, x in pickups.items()})


class Block:
    """A drawn cell as the level above sees it: edges, rails and wire ends."""

    def __init__(self, cell, left, right, gnd_y, vdd_y, pins, vdd_x=None):
        self.cell, self.left, self.right, self.gnd_y, self.vdd_y, self.pins = cell, left, right, gnd_y, vdd_y, pins
        self.vdd_x = vdd_x
        box = cell.dbbox()
        self.bottom, self.top = box.bottom, box.top


# ----------------------------------------------------------------------------
# rx_latch
# ----------------------------------------------------------------------------

def draw_latch():
    nmos = ["XMdrv_n", "XMbuf_np", "XMbuf_nq", "XMpor_n", "XMq_np", "XMq_nq", "XMq_ns", "XMqb_nr", "XMqb_nq"]
    pmos = ["XMdrv_p", "XMbuf_pp", "XMbuf_pq", "XMpor_p", "XMq_ps", "XMq_pq", "XMqb_pq", "XMqb_pr"]
    tracks = ["por", "reset_n", "q", "por_n", "out", "set_n", "out_n", "qb"]
    joints = ["q_1", "qb_1", "buf_1"]
    ports = ["set_n", "reset_n", "por_n", "out"]
    cell, devices, lower, upper, channel = logic_cell("rx_latch", nmos, pmos, tracks, joints)
    right = max(lower.right, upper.right) + 0.6
    return finish_logic(cell, lower, upper, channel, ports, right, outer=ports)


# ----------------------------------------------------------------------------
# Passive helpers
# ----------------------------------------------------------------------------

def resistor(cell, device, x, y, segments=1):
    """rppd in series segments of equal length; returns the x of its two end pads.

    With an even count both ends sit at the bottom, at y - 0.28. Segments are
    rounded to 10 nm to keep the heads on the 5 nm grid.
    """
    width, length = device.um("w"), device.um("l")
    pitch = width + 1.0
    params = {"w": device.values["w"], "l": f"{length / segments:.2f}u",
              "NumberOfSegments": segments, "SegmentConnection": "Serial", "SegmentSpacing": f"{pitch:.2f}u"}
    place(cell, "rppd", params, x, y)
    return [x + width / 2, x + (segments - 1) * pitch + width / 2]


def dummy_resistor(cell, width, length, x, y, tie_y=None):
    """rppd strip at an array end with both heads tied together, and to the rail at tie_y if given."""
    place(cell, "rppd", {"w": f"{width}u", "l": f"{length:.2f}u"}, x, y)
    box(cell, "metal1", x + 0.02, y - 0.43 if tie_y is None else tie_y, x + width - 0.02, y + length + 0.43)
    return x + width / 2


def capacitor(cell, device, x, y):
    """cap_cmim with its bottom-left MIM corner at x, y."""
    place(cell, "cmim", {"w": device.values["w"], "l": device.values["l"]}, x, y)
    return device.um("w"), device.um("l")


def top_plate(cell, x, y, reach_x=None, reach_y=None):
    """Metal3 to TopMetal1 at x, y, with a TopMetal1 bar over to the plate at reach_x or reach_y."""
    via(cell, x, y, 3, 5, flat=(3,))
    pad(cell, "metal5", x, y, 1.00, 1.00)
    pad(cell, "topvia1", x, y, 0.42, 0.42)
    if reach_x is not None:
        box(cell, "topmetal1", x - 0.82, y - 0.82, reach_x, y + 0.82)
    else:
        box(cell, "topmetal1", x - 0.82, y + (0.82 if reach_y < y else -0.82), x + 0.82, reach_y)


def bottom_plate(cell, x, plate_y, y, level=3):
    """Metal5 tab from a bottom plate edge at plate_y to a via stack at x, y."""
    box(cell, "metal5", x - 0.5, plate_y, x + 0.5, y + (0.4 if y > plate_y else -0.4))
    via(cell, x, y, level, 5, flat=(3,))


# ----------------------------------------------------------------------------
# rx_frontend
# ----------------------------------------------------------------------------

AXIS = 42.0   # x of the E column that the Schmitt pair is centred on


def draw_frontend():
    devices = read_devices("rx_frontend")
    cell = layout.create_cell("rx_frontend")
    channel = Channel(cell, ["vdd", "mid", "e", "coil_p", "coil_n", "gnd"], 27.5, pitch=2.0, width=1.0)
    tracks = channel.tracks
    gnd_y = -TAP_GAP - RAIL / 2
    cap_y, base = 1.6, 39.5

    # capacitors: MIM x, top plate landing x, bottom plate tab x
    placement = {
        "XCtop": (0.0,  4.0,   19.5),
        "XChp":  (26.5, 29.5,  37.5),
        "XCsh":  (43.5, 46.75, 46.75),
        "XCbot": (53.0, 56.0,  62.0),
    }
    for name, (x, landing, tab) in placement.items():
        device = devices[name]
        plus, minus = device.nodes
        width, length = capacitor(cell, device, x, cap_y)
        top_plate(cell, landing, tracks[plus], reach_y=cap_y + length - 1.0)
        channel.reach(plus, landing)
        if minus == "gnd":
            bottom_plate(cell, tab, cap_y - 0.5, gnd_y, level=1)
        else:
            bottom_plate(cell, tab, cap_y + length + 0.5, tracks[minus])
            channel.reach(minus, tab)

    # divider pair between dummies
    segments, pitch = 8, 1.5
    length = devices["XRtop"].um("l") / segments
    top_ends = resistor(cell, devices["XRtop"], 1.5, base, segments)
    bottom_ends = resistor(cell, devices["XRbot"], 1.5 + segments * pitch, base, segments)
    dummies = [dummy_resistor(cell, 0.5, length, x, base) for x in (0.0, 1.5 + 2 * segments * pitch)]
    ends = list(zip(("vdd", "mid"), top_ends)) + list(zip(("mid", "gnd"), bottom_ends))
    ends += [("gnd", x) for x in dummies]

    # high-pass resistor, E leaves upwards at the axis
    channel.reach("e", AXIS)
    ends += list(zip(("e", "mid"), resistor(cell, devices["XRhp"], 38.0, base, segments=2)))
    for net, x in ends:
        via(cell, x, base - 0.28, 1, 2)
        channel.drop(net, x, base - 0.28, 2)

    # termination, several stubs on each head for the coil current
    term = devices["XRterm"]
    resistor(cell, term, 28.0, base)
    for x in (30.0, 32.0, 34.0):
        via(cell, x, base - 0.28, 1, 2)
        channel.drop("coil_p", x, base - 0.28, 2)
    head = base + term.um("l") + 0.28
    for x in (31.0, 33.0):
        via(cell, x, head, 1, 4)
        channel.drop("coil_n", x, head, 4)

    # gnd track down to the tap rail
    down = 25.0
    wire(cell, "metal2", down, tracks["gnd"], down, gnd_y, 0.6)
    via(cell, down, tracks["gnd"], 2, 3, flat=(3,))
    via(cell, down, gnd_y, 1, 2)
    channel.reach("gnd", down)
    channel.draw()

    # tap rail and labels
    left, right = -1.0, 72.5
    place(cell, "ptap1", {"w": f"{right - left:.2f}u", "l": f"{RAIL:.2f}u"}, left, gnd_y - RAIL / 2)
    box(cell, "metal1", left, gnd_y - RAIL / 2, right, gnd_y + RAIL / 2)
    label(cell, 1, left + 0.4, gnd_y, "gnd")
    for port in ("coil_p", "coil_n", "e", "vdd"):
        label(cell, 3, min(channel.spans[port]), tracks[port], port)
    pins = {net: (min(channel.spans[net]), tracks[net]) for net in ("coil_p", "coil_n", "vdd")}
    pins["e"] = (AXIS, tracks["e"])
    return Block(cell, left, right, gnd_y, None, pins)


# ----------------------------------------------------------------------------
# rx_stretch
# ----------------------------------------------------------------------------

def draw_stretch(name="rx_stretch", timer=True):
    """The stretcher, or without its RC timer for the core, which draws both timers together."""
    nmos = ["XMinv_n", "XMout_np", "XMout_nf", "XMout_nd", "XMout_nr", "XMst_np", "XMst_nf", "XMst_nr", "XMrun_nd",
            "XMrun_ns", "XMdone_n", "XMdone_nn", "XMdet_n"]
    pmos = ["XMinv_p", "XMout_pp", "XMout_pf", "XMst_pp", "XMst_pf", "XMout_pd", "XMout_pr", "XMst_pr", "XMrun_ps",
            "XMrun_pd", "XMfill", "XMdone_p", "XMkick", "XMdone_np", "XMdet_p"]
    tracks = ["out_1", "out_2", "blank_n", "ramp", "fire_n", "por_n", "done", "run_n", "ramp_n", "blank", "done_n",
              "state"]
    joints = ["st_1", "st_2", "run_1", "out_p"]
    ports = ["fire_n", "por_n", "blank", "blank_n"]
    devices = read_devices("rx_stretch")
    capacitor_model = devices["XCtime"].model
    if capacitor_model.endswith("pmos"):
        pmos = pmos + ["XCtime"]
    elif timer and capacitor_model.endswith("nmos"):
        nmos = nmos + ["XCtime"]
    cell, devices, lower, upper, channel = logic_cell("rx_stretch", nmos, pmos, tracks, joints, name=name)
    right = max(lower.right, upper.right) + 0.6
    if not timer:
        return finish_logic(cell, lower, upper, channel, ports + ["ramp"], right,
                            inner=["fire_n", "por_n", "blank", "blank_n", "ramp"])

    # timer resistor between dummies, next to the rows
    gnd_y = -TAP_GAP - RAIL / 2
    timer = devices["XRtime"]
    pitch = timer.um("w") + 1.0
    res_x, res_y = right + 1.0 + pitch, 1.5
    ends = resistor(cell, timer, res_x, res_y, segments=2)
    for x in (res_x - pitch, res_x + 2 * pitch):
        dummy_resistor(cell, timer.um("w"), timer.um("l") / 2, x, res_y, gnd_y)
    for net, x in zip(("blank_n", "ramp"), ends):
        via(cell, x, res_y - 0.28, 1, 2)
        channel.drop(net, x, res_y - 0.28, 2)
    edge = res_x + 3 * pitch + 0.5

    # timer capacitor at the cell edge, top plate to ramp
    if capacitor_model == "cap_cmim":
        landing = edge + 0.8
        cap_x, cap_y = landing + 1.8, 1.6
        cap_w, _ = capacitor(cell, devices["XCtime"], cap_x, cap_y)
        top_plate(cell, landing, channel.tracks["ramp"], cap_x + 1.0)
        channel.reach("ramp", landing)
        bottom_plate(cell, cap_x + cap_w / 2, cap_y - 0.5, gnd_y, level=1)
        edge = cap_x + cap_w + 1.0

    return finish_logic(cell, lower, upper, channel, ports, right, rail_right=edge)


# ----------------------------------------------------------------------------
# rx_schmitt
# ----------------------------------------------------------------------------

SEGMENT  = 40.0                    # longest rppd segment of the ladders
SHARED   = ["e", "nbias", "vdd"]   # tracks that cross the axis, lowest first
CAP_GAP  = 3.0

HALVES = {
    "high": {"prefix": "H", "bias": ["XMpref", "XMpbias", "XCpbias"],
             "nmos": ["XMHr", "XMH1"], "pmos": ["XMHrs", "XMH4"],
             "ports": ["fire_h_n", "blank_h_n", "blank_l_n", "hold_h_n"]},
    "low":  {"prefix": "L", "bias": ["XRbias", "XMbias", "XCnbias"],
             "nmos": ["XMLrs", "XML4"], "pmos": ["XMLr", "XML1"],
             "ports": ["fire_l_n", "blank_h", "blank_l", "hold_h_n"]},
}


def segments(device):
    count = math.ceil(device.um("l") / SEGMENT - 1e-6)
    return count + count % 2


def half_devices(devices, side):
    spec = HALVES[side]
    own = ("XM" + spec["prefix"], "XR" + spec["prefix"], "XC" + spec["prefix"])
    return [n for n in devices if n[:3] in own] + spec["bias"]


def schmitt_half(side, devices, finger_n, finger_p):
    """One comparator, drawn outwards from the axis: ladder, capacitors over it, then the rows."""
    spec = HALVES[side]
    names = half_devices(devices, side)
    model = {n: devices[n].model for n in names}
    nmos = [n for n in names if model[n].endswith("nmos")]
    pmos = [n for n in names if model[n].endswith("pmos")]
    resistors = [n for n in names if model[n] == "rppd"]
    capacitors = sorted((n for n in names if model[n] == "cap_cmim"), key=lambda n: "e" not in devices[n].nodes)
    matched_resistor = "XR" + spec["prefix"] + "a"
    resistors.remove(matched_resistor)

    # one track per net, the shared ones at the same height in both halves
    tracks = list(SHARED)
    for n in names:
        device = devices[n]
        nodes = device.nodes[:3] if n in nmos + pmos else device.nodes[:2]
        supply = "gnd" if n in nmos else "vdd" if n in pmos else None
        for net in nodes:
            if net not in tracks and net not in ("gnd", supply):
                tracks.append(net)

    cell = layout.create_cell(f"rx_schmitt_{side}")
    gnd_y = -TAP_GAP - RAIL / 2
    channel = Channel(cell, tracks, finger_n + 1.10)
    lower = Row(cell, "nmos", 0.0, "gnd", finger_n)
    upper = Row(cell, "pmos", channel.top + 1.10 + finger_p, "vdd", finger_p)

    # ladder, V_t resistor against the axis
    res_y, x = 1.5, 1.0
    matched = devices[matched_resistor]
    width = matched.um("w")
    pitch = width + 1.0
    length = matched.um("l") / segments(matched)
    ends = []
    for n in [matched_resistor, None] + resistors + [None]:
        if n is None:
            dummy_resistor(cell, width, length, x, res_y, gnd_y)
            x += pitch
            continue
        device = devices[n]
        count = segments(device)
        length = device.um("l") / count
        ends += zip(device.nodes[:2], resistor(cell, device, x, res_y, count))
        x += count * pitch
    ladder_end = x
    for net, x in ends:
        if net == "gnd":
            box(cell, "metal1", x - 0.15, gnd_y, x + 0.15, res_y - 0.28)
        else:
            via(cell, x, res_y - 0.28, 1, 2)
            channel.drop(net, x, res_y - 0.28, 2)

    # capacitors over the ladder, plates brought down to the tracks
    cap_y, cap_x = res_y + SEGMENT + 3.0, 1.0
    for n in capacitors:
        device = devices[n]
        plus, minus = device.nodes
        width, length = capacitor(cell, device, cap_x, cap_y)
        landing, tab = cap_x + 1.5, cap_x + width - 1.0
        top_plate(cell, landing, channel.tracks[plus], reach_y=cap_y + 1.0)
        channel.reach(plus, landing)
        if minus == "gnd":
            bottom_plate(cell, tab, cap_y - 0.5, gnd_y, level=1)
        else:
            bottom_plate(cell, tab, cap_y - 0.5, channel.tracks[minus])
            channel.reach(minus, tab)
        cap_x += width + CAP_GAP

    # rows, matched pair between dummies, then the rest
    rows_x = ladder_end + 2.0
    for row, pair, members in ((lower, spec["nmos"], nmos), (upper, spec["pmos"], pmos)):
        first = devices[pair[0]]
        size = (finger(first), first.um("l"))
        x = row.dummy(first.model, rows_x, *size)
        for n in pair:
            x = row.add(devices[n], x)
        x = row.dummy(first.model, x, *size)
        for n in members:
            if n not in pair:
                x = row.add(devices[n], x)
    rows_right = max(lower.right, upper.right) + 0.6
    edge = max(rows_right, cap_x)

    # vdd track up to the PMOS rail
    vdd_y = upper.rail(rows_x - 0.60, rows_right)
    link = rows_x - 0.35
    via(cell, link, vdd_y, 1, 2)
    channel.drop("vdd", link, vdd_y, 2)

    # wire ends at the axis, and for the ports between the capacitors and the rows
    for net in SHARED:
        channel.reach(net, 0.0)
    pins = {net: (0.0, channel.tracks[net]) for net in SHARED}
    for index, net in enumerate(spec["ports"]):
        pins[net] = (rows_x - 1.0 - PICKUP * index, channel.tracks[net])
        channel.reach(net, pins[net][0])
    assert pins[spec["ports"][-1]][0] > cap_x - CAP_GAP + 1.0, side
    channel.draw([lower, upper])

    # rails and well
    gnd_y = lower.rail(0.0, edge)
    box(cell, "nwell", rows_x - 0.90, upper.y(upper.finger + 0.60), rows_right + 0.30, upper.y(-TAP_GAP - RAIL - 0.30))
    half = Block(cell, 0.0, edge, gnd_y, vdd_y, pins, vdd_x=rows_right - 1.0)
    half.tracks_top = channel.top
    return half, names


def draw_schmitt():
    devices = read_devices("rx_schmitt")
    finger_n = max(finger(device) for device in devices.values() if device.model.endswith("nmos"))
    finger_p = max(finger(device) for device in devices.values() if device.model.endswith("pmos"))
    cell = layout.create_cell("rx_schmitt")
    used = []
    pins = {}
    edges = {}
    tops = []

    # ST_H mirrored to the left of E, ST_L to the right
    for side, sign in (("high", -1), ("low", 1)):
        half, names = schmitt_half(side, devices, finger_n, finger_p)
        used += names
        tops.append(half.tracks_top)
        trans = pya.DTrans(pya.DTrans.M90 if sign < 0 else pya.DTrans.R0, pya.DVector(0, 0))
        cell.insert(pya.DCellInstArray(half.cell.cell_index(), trans))
        for net, (x, y) in half.pins.items():
            spot = (sign * x, y)
            pins[net if pins.get(net, spot) == spot else f"{net}@{side}"] = spot
        edges[side] = sign * half.right
        gnd_y = half.gnd_y
        if sign < 0:
            vdd_x, vdd_y = -half.vdd_x, half.vdd_y
    missing = set(devices) - set(used)
    assert not missing and len(used) == len(set(used)), missing

    # a net that both halves use, joined on metal4 over the tracks
    link_y = max(tops) + 1.0
    for net in [n for n in pins if "@" in n]:
        ends = [pins[net], pins[net.split("@")[0]]]
        for x, y in ends:
            via(cell, x, y, 3, 4, flat=(3,))
            wire(cell, "metal4", x, y, x, link_y, TRACK)
        wire(cell, "metal4", ends[0][0], link_y, ends[1][0], link_y, TRACK)

    # port labels
    ports = read_ports("rx_schmitt")
    for net, (x, y) in pins.items():
        if net.split("@")[0] in ports:
            pad(cell, "metal3", x, y, 0.30, TRACK)
            label(cell, 3, x, y, net.split("@")[0], size=0.2)
    box(cell, "metal1", -0.5, gnd_y - RAIL / 2, 0.5, gnd_y + RAIL / 2)
    label(cell, 1, 0.0, gnd_y, "gnd")
    return Block(cell, edges["high"], edges["low"], gnd_y, vdd_y, pins, vdd_x=vdd_x)


# ----------------------------------------------------------------------------
# rx_core
# ----------------------------------------------------------------------------

BUS       = ["fire_h_n", "blank_h_n", "ramp_h", "blank_h", "por_n", "blank_l", "ramp_l", "blank_l_n", "fire_l_n"]
BUS_PITCH = 1.50   # the bus runs are the longest, so its tracks stand further apart
LATCH_BUS = {"set_n": "fire_h_n", "reset_n": "fire_l_n", "por_n": "por_n"}
STRAP     = 1.0    # supply straps and bars
BAND      = 1.5    # clearance between stacked parts
TIMER_Y   = 35.0   # timer row base, clear of the front end's E track


class Placed:
    """A block instance in the core, mirrored about its own origin when sign is -1."""

    def __init__(self, top, block, x, y, sign=1):
        self.block, self.x, self.y, self.sign = block, x, y, sign
        trans = pya.DTrans(pya.DTrans.M90 if sign < 0 else pya.DTrans.R0, pya.DVector(x, y))
        top.insert(pya.DCellInstArray(block.cell.cell_index(), trans))

    def at(self, x, y):
        return self.x + self.sign * x, self.y + y

    def pin(self, net):
        return self.at(*self.block.pins[net])

    def edge(self, local):
        return self.x + self.sign * local


def rail_to(top, x_from, x_to, y):
    box(top, "metal1", x_from, y - RAIL / 2, x_to, y + RAIL / 2)
    via(top, x_to, y, 1, 2)


def pickup(top, bus, placed, net, name):
    x, y = placed.pin(net)
    via(top, x, y, 3, 4, flat=(3,))
    bus.drop(name, x, y, 4)


def draw_core(frontend, schmitt, stretch, latch):
    top = layout.create_cell("rx_core")
    timers = {side: read_devices("rx_stretch", instance_params("rx_core", f"Xstretch_{side}")) for side in "hl"}

    # front end, E on the axis
    front = Placed(top, frontend, -AXIS, 0.0)
    front_right = front.edge(frontend.right)

    # both timers right of E, segments H L L H between dummies, each timer in
    # two segments of half its length, the dummies as long as the outer pair
    resistor_device, capacitor_device = timers["h"]["XRtime"], timers["h"]["XCtime"]
    lengths = {side: timers[side]["XRtime"].um("l") / 2 for side in "hl"}
    assert timers["l"]["XRtime"].values["w"] == resistor_device.values["w"], "both timers share one width"
    width = resistor_device.um("w")
    pitch = width + 1.0
    res_y = TIMER_Y + 1.5
    cap_finger = finger(capacitor_device)
    row = Row(top, "nmos", TIMER_Y, "gnd", cap_finger)
    gnd_y = TIMER_Y - TAP_GAP - RAIL / 2
    first = 2.0
    heads = {}
    for index, owner in enumerate("dhllhd"):
        x = first + index * pitch
        if owner == "d":
            dummy_resistor(top, width, lengths["h"], x, res_y, gnd_y)
            continue
        place(top, "rppd", {"w": resistor_device.values["w"], "l": f"{lengths[owner]:.2f}u"}, x, res_y)
        heads.setdefault(owner, []).append(x + width / 2)
    # an NMOS timer capacitor joins the row, a PMOS one sits in its stretcher's n-well
    x = first + 6 * pitch + 0.5
    if capacitor_device.model.endswith("nmos"):
        x = row.dummy(capacitor_device.model, x, cap_finger, capacitor_device.um("l"))
        for side in "hl":
            drain, gate, source, bulk = capacitor_device.nodes
            nodes = [drain, f"{gate}_{side}", source, bulk]
            x = row.add(Device(f"XCtime_{side}", nodes, capacitor_device.model, capacitor_device.values), x)
        row.dummy(capacitor_device.model, x, cap_finger, capacitor_device.um("l"))
    else:
        row.right = x
    timer_gnd = row.rail(first - 0.5, row.right + 0.6)

    # series joints under the segments, the outer pair on metal2 over the inner pair's metal1
    low = res_y - 0.28
    outer, inner = heads["h"], heads["l"]
    for x in outer:
        via(top, x, low, 1, 2)
    wire(top, "metal2", outer[0], low, outer[1], low, PAD_SHORT)
    wire(top, "metal1", inner[0], low, inner[1], low, PAD_METAL1)

    # timer ground down beside the front end
    link = front_right + 1.5
    rail_to(top, row.right, link, timer_gnd)
    rail_to(top, front_right, link, front.y + frontend.gnd_y)
    wire(top, "metal2", link, timer_gnd, link, front.y + frontend.gnd_y, STRAP)

    # bus over the front end
    bus = Channel(top, BUS, front.y + frontend.top + BAND, pitch=BUS_PITCH)
    for side in "hl":
        high = res_y + lengths[side] + 0.28
        for net, x in zip((f"blank_{side}_n", f"ramp_{side}"), heads[side]):
            via(top, x, high, 1, 2)
            bus.drop(net, x, high, 2)

    # stretchers beside the front end, ST_L's mirrored, wires up from their inner edges
    last = stretch.pins["ramp"][0]
    stretch_y = bus.tracks[BUS[0]] - BAND - TRACK - stretch.top
    stretchers = {"h": Placed(top, stretch, front.edge(frontend.left) - 1.5 - last, stretch_y),
                  "l": Placed(top, stretch, link + 1.5 + last, stretch_y, -1)}
    for side, placed in stretchers.items():
        names = {"fire_n": f"fire_{side}_n", "por_n": "por_n", "blank": f"blank_{side}",
                 "blank_n": f"blank_{side}_n", "ramp": f"ramp_{side}"}
        for net, name in names.items():
            pickup(top, bus, placed, net, name)

    # latch under ST_L's stretcher, mirrored, wires up past its outer edge
    beside = stretchers["l"].edge(stretch.left)
    output = Placed(top, latch, beside, stretch_y + stretch.bottom - BAND - latch.top, -1)
    for net, name in LATCH_BUS.items():
        pickup(top, bus, output, net, name)

    # Schmitt pair over the bus, wires down from between its capacitors and rows
    pair = Placed(top, schmitt, 0.0, bus.top + BAND + TRACK - schmitt.bottom)
    for name in ("fire_h_n", "blank_h_n", "blank_l_n", "fire_l_n", "blank_h", "blank_l"):
        pickup(top, bus, pair, name, name)
    bus.draw([row])
    e_from, e_to = front.pin("e"), pair.pin("e")
    via(top, *e_from, 3, 4, flat=(3,))
    via(top, *e_to, 3, 4, flat=(3,))
    wire(top, "metal4", e_from[0], e_from[1], e_to[0], e_to[1], 0.30)

    # supply straps on both sides, bars over the Schmitt pair
    left = min(pair.edge(schmitt.left), stretchers["h"].edge(stretch.left))
    right = max(pair.edge(schmitt.right), output.pin("out")[0])
    gnd_left, vdd_left = left - 3.0, left - 5.0
    gnd_right, vdd_right = right + 3.0, right + 5.0
    gnd_bar, vdd_bar = pair.y + schmitt.top + 2.0, pair.y + schmitt.top + 4.0
    bottom = front.y + frontend.gnd_y
    low_right = output.y + latch.gnd_y
    for x, y_from, y_to in ((gnd_left, bottom, gnd_bar), (vdd_left, bottom, vdd_bar),
                            (gnd_right, low_right, gnd_bar), (vdd_right, low_right, vdd_bar)):
        wire(top, "metal2", x, y_from, x, y_to, STRAP)
    for x_from, x_to, y in ((gnd_left, gnd_right, gnd_bar), (vdd_left, vdd_right, vdd_bar)):
        wire(top, "metal1", x_from, y, x_to, y, STRAP)
        via(top, x_from, y, 1, 2)
        via(top, x_to, y, 1, 2)

    # rails out to the straps
    rail_to(top, front.edge(frontend.left), gnd_left, front.y + frontend.gnd_y)
    x, y = front.pin("vdd")
    wire(top, "metal3", x, y, vdd_left, y, 1.0)
    via(top, vdd_left, y, 2, 3, flat=(3,))
    rail_to(top, pair.edge(schmitt.left), gnd_left, pair.y + schmitt.gnd_y)
    rail_to(top, pair.edge(schmitt.vdd_x), vdd_left, pair.y + schmitt.vdd_y)
    for placed, block, gnd, vdd in ((stretchers["h"], stretch, gnd_left, vdd_left),
                                    (stretchers["l"], stretch, gnd_right, vdd_right),
                                    (output, latch, gnd_right, vdd_right)):
        rail_to(top, placed.edge(block.left), gnd, placed.y + block.gnd_y)
        rail_to(top, placed.edge(block.left), vdd, placed.y + block.vdd_y)

    # port labels
    for net in ("coil_p", "coil_n"):
        x, y = front.pin(net)
        pad(top, "metal3", x, y, 0.5, 0.5)
        label(top, 3, x, y, net)
    x = min(bus.spans["por_n"])
    pad(top, "metal3", x, bus.tracks["por_n"], 0.3, TRACK)
    label(top, 3, x, bus.tracks["por_n"], "por_n", size=0.2)
    x, y = output.pin("out")
    pad(top, "metal3", x, y, 0.3, TRACK)
    label(top, 3, x, y, "out", size=0.2)
    label(top, 1, vdd_left, vdd_bar, "vdd")
    label(top, 1, gnd_left + 2.0, gnd_bar, "gnd")
    return top


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/rx_core.gds"
    os.makedirs(os.path.dirname(target), exist_ok=True)
    frontend = draw_frontend()
    latch = draw_latch()
    draw_stretch()
    schmitt = draw_schmitt()
    draw_core(frontend, schmitt, draw_stretch("rx_stretch_logic", timer=False), latch)
    layout.write(target)
