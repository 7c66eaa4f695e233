# ----------------------------------------------------------------------------
# rx_core.py    Receiver core cells drawn from the SG13G2 PCells
# ----------------------------------------------------------------------------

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
PITCH      = 0.50
RAIL       = 0.78   # supply rails over the tap strips
TAP_GAP    = 0.52   # active edge to the tap strip
DEVICE_GAP = 0.80   # active to active along a row
STUB       = 0.20   # metal2 and metal4 drops to the tracks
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


def read_devices(cell):
    text = open(f"cells/{cell}.sp").read()
    text = re.sub(r"\n\+", " ", text)
    devices = {}
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line.startswith("X"):
            continue
        words = line.split()
        values = dict(word.split("=") for word in words if "=" in word)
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


def logic_cell(name, nmos, pmos, tracks, joints=()):
    """Two facing rows of the cell's MOS devices and the channel between them.

    The nets in joints link two neighbouring columns of one row and take no track.
    """
    devices = read_devices(name)
    cell = layout.create_cell(name)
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


def finish_logic(cell, lower, upper, channel, ports, right, rail_right=None):
    """Tracks, rails, well and port labels."""
    channel.draw([lower, upper])
    left = -0.60
    gnd_y = lower.rail(left, rail_right or right)
    vdd_y = upper.rail(left, right)
    well_bottom = upper.y(upper.finger + 0.60)
    box(cell, "nwell", left - 0.30, well_bottom, right + 0.30, upper.y(-TAP_GAP - RAIL - 0.30))
    label(cell, 1, left + 0.4, gnd_y, "gnd")
    label(cell, 1, left + 0.4, vdd_y, "vdd")
    for port in ports:
        label(cell, 3, min(channel.spans[port]), channel.tracks[port], port, size=0.2)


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
    finish_logic(cell, lower, upper, channel, ports, max(lower.right, upper.right) + 0.6)
    return cell


# ----------------------------------------------------------------------------
# Passive helpers
# ----------------------------------------------------------------------------

def resistor(cell, device, x, y, segments=1):
    """rppd in series segments of equal length; returns the x of its two end pads.

    With an even count both ends sit at the bottom, at y - 0.28.
    """
    width, length = device.um("w"), device.um("l")
    pitch = width + 1.0
    params = {"w": device.values["w"], "l": f"{length / segments:.3f}u",
              "NumberOfSegments": segments, "SegmentConnection": "Serial", "SegmentSpacing": f"{pitch:.2f}u"}
    place(cell, "rppd", params, x, y)
    return [x + width / 2, x + (segments - 1) * pitch + width / 2]


def dummy_resistor(cell, width, length, x, y, tie_y=None):
    """rppd strip at an array end with both heads tied together, and to the rail at tie_y if given."""
    place(cell, "rppd", {"w": f"{width}u", "l": f"{length:.3f}u"}, x, y)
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
        box(cell, "topmetal1", x - 0.82, y + 0.82, x + 0.82, reach_y)


def bottom_plate(cell, x, plate_y, y, level=3):
    """Metal5 tab from a bottom plate edge at plate_y to a via stack at x, y."""
    box(cell, "metal5", x - 0.5, plate_y, x + 0.5, y + (0.4 if y > plate_y else -0.4))
    via(cell, x, y, level, 5, flat=(3,))


# ----------------------------------------------------------------------------
# rx_frontend
# ----------------------------------------------------------------------------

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

    # high-pass resistor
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
    return cell


# ----------------------------------------------------------------------------
# rx_stretch
# ----------------------------------------------------------------------------

def draw_stretch():
    nmos = ["XMinv_n", "XMout_np", "XMout_nf", "XMout_nd", "XMout_nr", "XMst_np", "XMst_nf", "XMst_nr", "XMrun_nd",
            "XMrun_ns", "XMdone_n", "XMdone_nn", "XMdet_n"]
    pmos = ["XMinv_p", "XMout_pp", "XMout_pf", "XMst_pp", "XMst_pf", "XMout_pd", "XMout_pr", "XMst_pr", "XMrun_ps",
            "XMrun_pd", "XMfill", "XMdone_p", "XMkick", "XMdone_np", "XMdet_p"]
    tracks = ["out_1", "out_2", "blank_n", "ramp", "fire_n", "por_n", "done", "run_n", "ramp_n", "blank", "done_n",
              "state"]
    joints = ["st_1", "st_2", "run_1", "out_p"]
    ports = ["fire_n", "por_n", "blank", "blank_n"]
    cell, devices, lower, upper, channel = logic_cell("rx_stretch", nmos, pmos, tracks, joints)
    right = max(lower.right, upper.right) + 0.6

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

    # timer capacitor at the cell edge, top plate to ramp
    landing = res_x + 3 * pitch + 1.3
    cap_x, cap_y = landing + 1.8, 1.6
    cap_w, _ = capacitor(cell, devices["XCtime"], cap_x, cap_y)
    top_plate(cell, landing, channel.tracks["ramp"], cap_x + 1.0)
    channel.reach("ramp", landing)
    bottom_plate(cell, cap_x + cap_w / 2, cap_y - 0.5, gnd_y, level=1)

    edge = cap_x + cap_w + 1.0
    finish_logic(cell, lower, upper, channel, ports, right, rail_right=edge)
    return cell


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/rx_core.gds"
    os.makedirs(os.path.dirname(target), exist_ok=True)
    draw_frontend()
    draw_latch()
    draw_stretch()
    layout.write(target)
