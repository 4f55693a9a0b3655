import os
import re
import sys
from collections import Counter
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
import geometry  # noqa: E402

ROOT = Path.cwd()
GDS = ROOT / "build/layout/kl_integrator4.gds"
PNG = ROOT / "doc/kl_integrator4_layout.png"
STDCELL_GDS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
TOP = "kl_integrator4"

# LAYERS
LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "mim": (36, 0), "tv1": (125, 0), "tm1": (126, 0),
    "tm2": (134, 0),
}
PIN = {"m2": (10, 2), "m3": (30, 2)}
TEXT = {"m2": (10, 25), "m3": (30, 25)}

# ROUTING GRID
# All sizes are in nm. Stubs, tracks and risers are narrow lines, so the wide-line spacing
# rules only meet rails, straps and capacitor plates.
STUB = 200           # Metal2 stubs from devices, Metal4 stubs from capacitors
TRACK = 240          # Metal3 channel tracks
TRACK_PITCH = 500
RISER = 200          # Metal4 risers between channels
RISER_PITCH = 500
CHANNEL_MARGIN = 450
CHANNEL_MIN = 2600
VIA = 190
VIA_END = 50         # metal endcap beyond a via
RAIL = 480

# POWER STRAPS
# A VDD and a VSS strap on each side, mirror images about the centre line, outside the widest
# band by these distances.
VDD_STRAP_GAP = (5000, 6000)
VSS_STRAP_GAP = (3000, 4000)
STRAPS = {}

# LATCH-UP AND WIDE-LINE LIMITS
LU_B_LIMIT = 20.0
WIDE_RULES = [
    # layers, width above, run above, smallest space
    (["m1"], 300, 1000, 220),
    (["m1"], 10000, 10000, 600),
    (["m2", "m3", "m4", "m5"], 390, 1000, 240),
    (["m2", "m3", "m4", "m5"], 10000, 10000, 600),
    (["tm2"], 5000, 50000, 5000),
]


def fail(message):
    """Stop with a non-zero status. KLayout returns 0 after sys.exit, so the process ends here."""
    print(message, file=sys.stderr)
    sys.stdout.flush()
    sys.stderr.flush()
    os._exit(1)


layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(TOP)
layer_index = {name: layout.layer(*number) for name, number in LAYER.items()}


def rect(cell, name, x0, y0, x1, y1):
    cell.shapes(layer_index[name]).insert(pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, name, x, y, size):
    rect(cell, name, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def um(value):
    return f"{value / 1000:g}u"


_pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        cell = layout.create_cell(name, "SG13_dev", {parameter: str(value) for parameter, value in params.items()})
        if cell is None:
            fail(f"the kit's PCell {name} could not be made")
        _pcells[key] = cell
    return _pcells[key]


def boxes(cell, name):
    """The merged boxes of one layer of a cell, sorted by x then y."""
    region = pya.Region(cell.begin_shapes_rec(layer_index[name])).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def place(cell, child, x, y, rotation=0, mirror=False):
    cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(rotation, mirror, x, y)))


DRAWN = []
DUMMY_MIM = [0]


class Pin:
    def __init__(self, net, x, y):
        self.net, self.x, self.y = net, x, y


# VIAS AND TIES

def via1(cell, x, y):
    rect(cell, "v1", x - 95, y - 95, x + 95, y + 95)


def tie_strip(cell, kind, x0, x1, y0):
    """A tie row under a rail: Activ with a contact every 400 nm; P+ for the substrate."""
    rect(cell, "activ", x0, y0, x1, y0 + 300)
    for x in range(x0 + 70, x1 - 229, 400):
        rect(cell, "cont", x, y0 + 70, x + 160, y0 + 230)
    if kind == "p":
        rect(cell, "psd", x0 - 30, y0 - 30, x1 + 30, y0 + 330)


def strap_vias(cell, strap, y0, y1, layer="v1"):
    """Two vias where a rail or track of y0..y1 crosses a power strap."""
    y = (y0 + y1) // 2
    for x in (strap[0] + 250, strap[1] - 250):
        rect(cell, layer, x - 95, y - 95, x + 95, y + 95)


# ============================================================================
# SWITCH
# ============================================================================
# One kl_switch: the NMOS low in the row, the PMOS in the NWell band above it, both turned so
# that their gates run along the row. a and b leave on Metal2 columns through both devices.

SWITCH_PITCH = 4400
SWITCH_NWELL = (2190, 4260)
SWITCH_VDD_RAIL = (3630, 4110)
SWITCH_NTAP = 3720


def switch(band, x0, a, b, on, off, mirrored=False):
    """One switch in its own cell, drawn mirror-imaged on the N side of the row."""
    DRAWN.append(("kl_switch", (a, b, on, off)))
    cell = layout.create_cell(f"switch_{len(DRAWN)}")
    if mirrored:
        place(band, cell, x0 + SWITCH_PITCH, 0, rotation=2, mirror=True)
    else:
        place(band, cell, x0, 0)
    pins = switch_shapes(cell, a, b, on, off)
    for pin in pins:
        pin.x = x0 + (SWITCH_PITCH - pin.x if mirrored else pin.x)
    return pins


def switch_shapes(cell, a, b, on, off):
    x0 = 0
    nmos = pcell("nmos", w=um(1500), l=um(500), ng=1)
    pmos = pcell("pmos", w=um(3000), l=um(180), ng=1)
    place(cell, nmos, x0 + 2400, 700, rotation=1)
    place(cell, pmos, x0 + 3900, 2500, rotation=1)

    # gate contacts
    rect(cell, "poly", x0 + 420, 1040, x0 + 730, 1540)
    rect(cell, "cont", x0 + 490, 1210, x0 + 650, 1370)
    rect(cell, "m1", x0 + 420, 1110, x0 + 720, 1470)
    via1(cell, x0 + 570, 1290)
    rect(cell, "poly", x0 + 4000, 2840, x0 + 4380, 3020)
    rect(cell, "poly", x0 + 4080, 2780, x0 + 4380, 3080)
    rect(cell, "cont", x0 + 4150, 2850, x0 + 4310, 3010)
    rect(cell, "m1", x0 + 4080, 2750, x0 + 4380, 3110)
    via1(cell, x0 + 4230, 2930)

    # source and drain columns
    for x, y in ((1200, 850), (2000, 1730), (1200, 2650), (2000, 3210)):
        rect(cell, "m1", x0 + x - 145, y - 105, x0 + x + 145, y + 105)
        via1(cell, x0 + x, y)

    return [Pin(on, x0 + 570, 1145), Pin(a, x0 + 1200, 705), Pin(b, x0 + 2000, 1585), Pin(off, x0 + 4230, 2785)]


def switch_row(cell, x0, switches):
    """Switches side by side, with the substrate tie and VSS rail below and the NWell tie and VDD rail above.
    The left half is drawn mirror-imaged, so that each switch is the mirror image of its twin."""
    pins = []
    for k, (a, b, on, off) in enumerate(switches):
        pins += switch(cell, x0 + k * SWITCH_PITCH, a, b, on, off, mirrored=k < len(switches) // 2)
    x1 = x0 + len(switches) * SWITCH_PITCH
    tie_strip(cell, "p", x0 + 200, x1 - 200, 90)
    tie_strip(cell, "n", x0 + 200, x1 - 200, SWITCH_NTAP)
    rect(cell, "nwell", x0 - 100, SWITCH_NWELL[0], x1 + 100, SWITCH_NWELL[1])
    rail(cell, "vss", x0, x1, 0)
    rail(cell, "vdd", x0, x1, SWITCH_VDD_RAIL[0])
    return pins, x1


RAILS = []


def rail(cell, net, x0, x1, y0, height=RAIL):
    """A Metal1 rail; VDD and VSS rails are run on to both their straps once the band is placed."""
    rect(cell, "m1", x0, y0, x1, y0 + height)
    if net in ("vdd", "vss"):
        RAILS.append((cell, net, x0, x1, y0, height))


def set_straps(width):
    half = width // 2
    for net, gap in (("vdd", VDD_STRAP_GAP), ("vss", VSS_STRAP_GAP)):
        STRAPS[net] = [(-half - gap[1], -half - gap[0]), (half + gap[0], half + gap[1])]


def rails_to_straps(band, x_band, y_band):
    for cell, net, x0, x1, y0, height in RAILS:
        if cell.cell_index() != band.cell.cell_index():
            continue
        (left, _), (_, right) = STRAPS[net]
        rect(top, "m1", left, y_band + y0, x_band + x0, y_band + y0 + height)
        rect(top, "m1", x_band + x1, y_band + y0, right, y_band + y0 + height)
        for strap in STRAPS[net]:
            strap_vias(top, strap, y_band + y0, y_band + y0 + height)


# ============================================================================
# MOS ROWS
# ============================================================================
# A row of PCell units with vertical fingers over a tie rail. Every finger strip leaves on its
# own Metal2 column, except those on the rail's net, which drop onto the rail in Metal1. The
# gate fingers meet in a poly bar above the unit, whose column sits between two strips.

ROW_ACTIV = 900
UNIT_GAP = 700


def mos_unit(cell, kind, w, l, ng, x0, net_s, net_d, net_g, rail_net):
    device = pcell("nmos" if kind == "n" else "pmos", w=um(w), l=um(l), ng=ng)
    place(cell, device, x0, ROW_ACTIV)
    finger = w // ng
    top_edge = ROW_ACTIV + finger
    strips = [box.moved(x0, ROW_ACTIV) for box in boxes(device, "m1")]
    gates = [box.moved(x0, ROW_ACTIV) for box in boxes(device, "poly")]
    if len(strips) != ng + 1 or len(gates) != ng:
        fail(f"unexpected {kind}mos PCell: {len(strips)} strips and {len(gates)} gates for ng={ng}")
    pins = []
    dummy = net_s == net_d == net_g == rail_net

    # source and drain strips
    for k, strip in enumerate(strips):
        net = net_s if k % 2 == 0 else net_d
        centre = strip.center().x
        if net == rail_net:
            rect(cell, "m1", strip.left, RAIL // 2, strip.right, ROW_ACTIV + 10)
        else:
            rect(cell, "m1", centre - 105, top_edge - 355, centre + 105, top_edge - 65)
            via1(cell, centre, top_edge - 210)
            pins.append(Pin(net, centre, top_edge - 355))

    # gate bar
    centres = [gate.center().x for gate in gates]
    left, right = min(gates[0].left, centres[0] - 150), max(gates[-1].right, centres[-1] + 150)
    if l >= 500:
        gate_x = centres[len(centres) // 2]
    else:
        gate_x = strips[-1].right + 450
        right = gate_x + 150
    rect(cell, "poly", left, top_edge + 170, right, top_edge + 480)
    for centre in centres:
        rect(cell, "cont", centre - 80, top_edge + 250, centre + 80, top_edge + 410)
    rect(cell, "m1", left, top_edge + 200, right, top_edge + 460)
    if dummy:
        rect(cell, "m1", strips[0].left, top_edge - 10, strips[0].right, top_edge + 460)
        rect(cell, "m1", strips[0].left, top_edge + 200, left, top_edge + 460)
    else:
        via1(cell, gate_x, top_edge + 330)
        pins.append(Pin(net_g, gate_x, top_edge + 185))
    right_edge = max(right, strips[-1].right + 70)
    return pins, right_edge, top_edge


def mos_row(cell, kind, rail_net, x0, units):
    """units: (w, l, ng, source, drain, gate, mirrored), dummies having every net on the rail.
    A mirrored unit is drawn in its own cell and placed mirror-imaged about its own centre."""
    pins, x, tops = [], x0 + 600, []
    for w, l, ng, net_s, net_d, net_g, mirrored in units:
        if not mirrored:
            unit_pins, right, top_edge = mos_unit(cell, kind, w, l, ng, x, net_s, net_d, net_g, rail_net)
        else:
            unit = layout.create_cell(f"unit_{len(tops)}_{net_d.replace('.', '_')}")
            unit_pins, right, top_edge = mos_unit(unit, kind, w, l, ng, 0, net_s, net_d, net_g, rail_net)
            box = unit.bbox()
            axis = x + box.left + right
            place(cell, unit, axis, 0, rotation=2, mirror=True)
            for pin in unit_pins:
                pin.x = axis - pin.x
            right = x + right
        pins += unit_pins
        tops.append(top_edge)
        x = right + UNIT_GAP
    x1 = x - UNIT_GAP + 600
    tie_strip(cell, "p" if kind == "n" else "n", x0 + 200, x1 - 200, 90)
    rail(cell, rail_net, x0, x1, 0)
    if rail_net not in ("vdd", "vss"):
        via1(cell, x0 + 250, 240)
        pins.append(Pin(rail_net, x0 + 250, 95))
    if kind == "p":
        rect(cell, "psd", x0 + 600 - 180, ROW_ACTIV - 300, x1 - 600 + 180, max(tops) + 780)
        rect(cell, "nwell", x0 - 100, -150, x1 + 100, max(tops) + 1100)
    return pins, x1


# ============================================================================
# INVERTERS
# ============================================================================

INVERTER_WIDTH = 1440


def inverter_row(cell, x0, y0, inverters):
    """sg13g2_inv_1 cells abutted on the kit's row; (input, output) each."""
    kit = pya.Layout()
    kit.read(str(STDCELL_GDS))
    source = kit.cell("sg13g2_inv_1")
    inverter = layout.create_cell("sg13g2_inv_1")
    inverter.copy_tree(source)
    pins = []
    for k, (net_a, net_y) in enumerate(inverters):
        x = x0 + k * INVERTER_WIDTH
        place(cell, inverter, x, y0)
        DRAWN.append(("sg13g2_inv_1", (net_a, net_y)))
        via1(cell, x + 470, y0 + 1685)
        via1(cell, x + 970, y0 + 1995)
        pins += [Pin(net_a, x + 470, y0 + 1540), Pin(net_y, x + 970, y0 + 1850)]
    x1 = x0 + len(inverters) * INVERTER_WIDTH
    rail(cell, "vss", x0, x1, y0 - 220, 440)
    rail(cell, "vdd", x0, x1, y0 + 3560, 440)
    return pins, x1


# ============================================================================
# CAPACITORS
# ============================================================================
# A unit is the kit's cmim with its own plates brought down to the channel below the row: the
# bottom plate through Via4 in its Metal5 margin, the top plate through a TopMetal1 tab, TopVia1
# and a Metal5 island. A dummy has its island joined to its plate and both on VSS.

TAB = 1840
ISLAND = (1520, 900)         # below the MIM edge
TOP_PIN = -700               # island via, from the unit centre
CAP_GAP = 1800               # TopMetal1 to TopMetal1 beside a unit


def cap_half(w):
    return max(w // 2 + 20, 820)


def cap_unit(cell, cx, y_bottom, w, l, top_net, bottom_net, mirrored=False):
    """One unit centred on cx; a mirrored unit is drawn in its own cell and placed mirror-imaged."""
    if mirrored:
        unit = layout.create_cell(f"cap_{len(DRAWN)}_{cx}_{y_bottom}")
        place(cell, unit, cx, 0, rotation=2, mirror=True)
        pins = cap_unit(unit, 0, y_bottom, w, l, top_net, bottom_net)
        for pin in pins:
            pin.x = cx - pin.x
        return pins
    mim = pcell("cmim", w=um(w), l=um(l))
    place(cell, mim, cx - w // 2, y_bottom)
    half = cap_half(w)
    rect(cell, "tm1", cx - half, y_bottom - 20, cx + half, y_bottom + max(l + 20, 1640 - TAB))
    rect(cell, "tm1", cx - 820, y_bottom - TAB, cx + 820, y_bottom)
    rect(cell, "tv1", cx - 210, y_bottom - TAB + 420, cx + 210, y_bottom - TAB + 840)
    rect(cell, "m5", cx - 900, y_bottom - ISLAND[0], cx + 310, y_bottom - ISLAND[1])
    island_via = y_bottom - (ISLAND[0] + ISLAND[1]) // 2
    square(cell, "v4", cx + TOP_PIN, island_via, VIA)
    if top_net == bottom_net:
        DUMMY_MIM[0] += w * l
        rect(cell, "m5", cx - 900, y_bottom - ISLAND[0], cx + 310, y_bottom - 500)
        return [Pin(top_net, cx + TOP_PIN, island_via + 95 + VIA_END)]
    DRAWN.append(("cap_cmim", (top_net, bottom_net), (w, l)))
    bottom_x = cx + w // 2 + 300
    square(cell, "v4", bottom_x, y_bottom - 300, VIA)
    return [Pin(top_net, cx + TOP_PIN, island_via + 95 + VIA_END), Pin(bottom_net, bottom_x, y_bottom - 300 + 95 + VIA_END)]


def cap_row(cell, x0, units, pitch=None):
    """units: (w, l, top, bottom); on a fixed pitch, or packed by their TopMetal1. The left half
    is drawn mirror-imaged."""
    pins, cx, previous = [], x0, None
    y_bottom = ISLAND[0] + 100
    for k, (w, l, top_net, bottom_net) in enumerate(units):
        if pitch:
            cx = x0 + pitch // 2 if previous is None else cx + pitch
        else:
            cx = x0 + cap_half(w) if previous is None else cx + cap_half(previous) + CAP_GAP + cap_half(w)
        pins += cap_unit(cell, cx, y_bottom, w, l, top_net, bottom_net, mirrored=k < len(units) // 2)
        previous = w
    x1 = cx + (pitch // 2 if pitch else cap_half(previous))
    return pins, x1


# ============================================================================
# NETLIST
# ============================================================================

def read_subcircuits(*files):
    """{name: (ports, [words of each x line])} from the project's SPICE files."""
    found = {}
    for file in files:
        text = re.sub(r"\n\+", " ", (ROOT / "circuit" / file).read_text())
        current = None
        for line in text.splitlines():
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = found[words[1]] = (words[2:], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0].lower() == "x":
                current[1].append(words)
    return found


LEAVES = ("kl_switch", "sg13g2_inv_1", "cap_cmim", "sg13_lv_nmos", "sg13_lv_pmos")


def flatten(subcircuits, name, nets=None, prefix="", path=""):
    """[(instance path, model, nets, parameters)] down to switches, inverters and devices.
    Inner nets of xcmfb are named cmfb.NET, and so on."""
    ports, elements = subcircuits[name]
    mapping = dict(zip(ports, nets or ports))
    found = []
    for words in elements:
        nodes = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model, nodes = nodes[-1], [mapping.get(node, prefix + node) for node in nodes[:-1]]
        here = path + words[0]
        if model in LEAVES:
            found.append((here, model, nodes, parameters))
        elif model in subcircuits:
            found += flatten(subcircuits, model, nodes, prefix + words[0][1:] + ".", here + ".")
        else:
            fail(f"{here}: no subcircuit {model}")
    return found


SUBCIRCUITS = read_subcircuits("kl_integrator4.spice", "kl_ota.spice", "kl_cmfb.spice", "kl_switch.spice", "kl_trim.spice")
NETLIST = flatten(SUBCIRCUITS, "kl_integrator4")
PORTS = SUBCIRCUITS["kl_integrator4"][0]
BY_PATH = {path: (model, nodes, parameters) for path, model, nodes, parameters in NETLIST}


def nanometres(value):
    return round(float(re.sub("u$", "", value)) * 1000)


def switches(paths):
    """(a, b, on, off) of each switch, in the order given."""
    found = []
    for path in paths:
        model, nodes, _ = BY_PATH.get(path, (None, None, None))
        if model != "kl_switch":
            fail(f"{path} is no kl_switch in the netlist")
        found.append(tuple(nodes[:4]))
    return found


# SWITCH ORDER
# Each row mirrors its N half on the left onto its P half on the right.
SWITCHES_INTEGRATOR = ["xcmfb.xs1n", "xcmfb.xs3n", "xcmfb.xs2n", "xcmfb.xs4n",
                       "xsrsp", "xsrpn1", "xsrpn2", "xsf3n1", "xsf3n2", "xsdan1", "xsdan2", "xsrso",
                       "xsdap2", "xsdap1", "xsf3p2", "xsf3p1", "xsrpp2", "xsrpp1", "xsrsn",
                       "xcmfb.xs4p", "xcmfb.xs2p", "xcmfb.xs3p", "xcmfb.xs1p"]
SWITCHES_TRIM = []
for bit in reversed(range(6)):
    SWITCHES_TRIM += [f"xtrim.xsv{bit}n", f"xtrim.xsb{bit}n"]
SWITCHES_TRIM += ["xtrim.xssn2", "xtrim.xssn1", "xtrim.xsrb2", "xtrim.xsrb1",
                  "xtrim.xsra1", "xtrim.xsra2", "xtrim.xssp1", "xtrim.xssp2"]
for bit in range(6):
    SWITCHES_TRIM += [f"xtrim.xsb{bit}p", f"xtrim.xsv{bit}p"]

# TWIN NETS
# The mirror image of each net of the P half; every other net is its own twin.
PAIRS = [("outp", "outn"), ("vgn", "vgp"), ("rpp", "rpn"), ("lf3p", "lf3n"), ("ldap", "ldan"),
         ("fromn3", "fromp3"), ("vrefp", "vrefn"), ("cmfb.lp", "cmfb.ln"), ("cmfb.rp", "cmfb.rn"),
         ("trim.sp", "trim.sn"), ("trim.ra", "trim.rb"),
         ("ota.foldp", "ota.foldn"), ("ota.topp", "ota.topn"), ("ota.gp", "ota.gn"),
         ("ota.atp", "ota.atn"), ("ota.adp", "ota.adn")]
PAIRS += [(f"trim.l{bit}p", f"trim.l{bit}n") for bit in range(6)]
TWIN = {p: n for p, n in PAIRS} | {n: p for p, n in PAIRS}
PAIRS_P = {p: True for p, _ in PAIRS} | {n: False for _, n in PAIRS}


def twin(net):
    return TWIN.get(net, net)
INVERTERS = [f"xtrim.xinv{bit}" for bit in range(6)] + ["xtrim.xinvs"]


def inverters(paths):
    """(input, output) of each inverter; the kit's pin order is Y A VDD VSS."""
    found = []
    for path in paths:
        model, nodes, _ = BY_PATH.get(path, (None, None, None))
        if model != "sg13g2_inv_1":
            fail(f"{path} is no sg13g2_inv_1 in the netlist")
        found.append((nodes[1], nodes[0]))
    return found


# CAPACITOR UNITS
# A 150.02 fF unit (9.95 x 9.945 um) builds the integrating, branch and termination capacitors
# with two smaller units each where the ratio is not whole. These sizes are the ones in
# circuit/kl_integrator4.spice.
UNIT = (9950, 9945)
CI_PART = (8630, 8635)
CF3_PART = (4490, 4490)
MAIN_PITCH = 11800
TRIM_UNIT = (1320, 1405)
TRIM_PITCH = 3300
CMFB_CAP = (11500, 11500)


def quads(rows, columns):
    """Positions in four-fold groups: (r, c), (R - r, C - c) for one side, (r, C - c), (R - r, c) for the other."""
    for r in range(rows // 2):
        for c in range(columns // 2):
            yield (r, c), (rows - 1 - r, columns - 1 - c), (r, columns - 1 - c), (rows - 1 - r, c)


def main_array():
    """4 x 14 units of the integrating, branch and termination capacitors in a ring of dummies.
    Each quad of positions holds two units of a P capacitor on one diagonal and two of its N
    twin on the other, so every capacitor's centroid is the array's centre."""
    kinds = {
        "ci": (UNIT, ("vgn", "outp"), ("vgp", "outn")),
        "ci_part": (CI_PART, ("vgn", "outp"), ("vgp", "outn")),
        "cf3": (UNIT, ("rpp", "lf3p"), ("rpn", "lf3n")),
        "cf3_part": (CF3_PART, ("rpp", "lf3p"), ("rpn", "lf3n")),
        "cda": (UNIT, ("rpp", "ldap"), ("rpn", "ldan")),
    }
    # quads by (row pair, column), from the left edge in towards the centre
    order = ["ci", "ci", "cf3", "ci", "cda", "ci", "cf3_part",
             "ci", "ci_part", "cda", "ci", "cf3", "ci", "ci"]
    grid = {}
    for kind, (p_one, p_two, n_one, n_two) in zip(order, quads(4, 14)):
        size, p_nets, n_nets = kinds[kind]
        for position in (p_one, p_two):
            grid[position] = (size, p_nets)
        for position in (n_one, n_two):
            grid[position] = (size, n_nets)
    rows = []
    for r in range(-1, 5):
        units = []
        for c in range(-1, 15):
            size, nets = grid.get((r, c), (UNIT, ("vss", "vss")))
            units.append((*size, *nets))
        rows.append(units)
    return rows


def trim_array():
    """Per side 4 x 16 units of 3 fF: bits 5 to 2 in whole quads, bit 1 on one diagonal and bit 0
    with one dummy on the other, then a ring of dummies. The P side on the right mirrors the N side."""
    side = {}
    bits = [5] * 8 + [4] * 4 + [3] * 2 + [2] + [None]
    for bit, (one, two, three, four) in zip(bits, quads(4, 16)):
        if bit is None:
            side[one], side[two] = 1, 1
            side[three], side[four] = 0, None
        else:
            for position in (one, two, three, four):
                side[position] = bit
    rows = []
    for r in range(-1, 5):
        units = []
        for half in ("n", "p"):
            for c in range(-1, 17):
                column = c if half == "n" else 15 - c
                bit = side.get((r, column))
                if bit is None:
                    units.append((*TRIM_UNIT, "vss", "vss"))
                else:
                    units.append((*TRIM_UNIT, "rpp" if half == "p" else "rpn", f"trim.l{bit}{half}"))
        rows.append(units)
    return rows


# ============================================================================
# OTA
# ============================================================================
# Device sizes of circuit/kl_ota.spice, checked against that file before anything is drawn.
# name: kind, w, l, fingers, drain, gate, source, bulk (nm)

OTA = {
    "tail": ("p", 160000, 1000, 16, "tail", "vbp", "vdd", "vdd"),
    "inp": ("p", 120000, 1000, 12, "foldn", "inp", "tail", "tail"),
    "inn": ("p", 120000, 1000, 12, "foldp", "inn", "tail", "tail"),
    "topp": ("p", 20000, 1000, 2, "topp", "cmfb", "vdd", "vdd"),
    "topn": ("p", 20000, 1000, 2, "topn", "cmfb", "vdd", "vdd"),
    "pcp": ("p", 20000, 500, 2, "outp", "vbpc", "topp", "vdd"),
    "pcn": ("p", 20000, 500, 2, "outn", "vbpc", "topn", "vdd"),
    "ncp": ("n", 8000, 1000, 1, "outp", "gp", "foldp", "vss"),
    "ncn": ("n", 8000, 1000, 1, "outn", "gn", "foldn", "vss"),
    "snkp": ("n", 90000, 3000, 10, "foldp", "vbn", "vss", "vss"),
    "snkn": ("n", 90000, 3000, 10, "foldn", "vbn", "vss", "vss"),
    "reff": ("n", 9000, 3000, 1, "vdd", "vbnc", "fref", "vss"),
    "refs": ("n", 9000, 3000, 1, "fref", "vbn", "vss", "vss"),
    "atp": ("p", 10000, 1000, 1, "atp", "vbp", "vdd", "vdd"),
    "a1p": ("p", 4000, 2000, 1, "gp", "foldp", "atp", "vdd"),
    "a2p": ("p", 4000, 2000, 1, "adp", "fref", "atp", "vdd"),
    "a3p": ("n", 4000, 4000, 1, "adp", "adp", "vss", "vss"),
    "a4p": ("n", 4000, 4000, 1, "gp", "adp", "vss", "vss"),
    "atn": ("p", 10000, 1000, 1, "atn", "vbp", "vdd", "vdd"),
    "a1n": ("p", 4000, 2000, 1, "gn", "foldn", "atn", "vdd"),
    "a2n": ("p", 4000, 2000, 1, "adn", "fref", "atn", "vdd"),
    "a3n": ("n", 4000, 4000, 1, "adn", "adn", "vss", "vss"),
    "a4n": ("n", 4000, 4000, 1, "gn", "adn", "vss", "vss"),
}
OTA_CAPS = {"cgp": (7200, 7200, "gp", "vss"), "cgn": (7200, 7200, "gn", "vss")}
OTA_PORTS = {"inp": "vgp", "inn": "vgn", "outp": "outp", "outn": "outn", "cmfb": "cmfb",
             "vbp": "vbp", "vbpc": "vbpc", "vbnc": "vbnc", "vbn": "vbn", "vdd": "vdd", "vss": "vss"}


def check_ota_table():
    """Exit if circuit/kl_ota.spice no longer holds the sizes in OTA and OTA_CAPS."""
    text = re.sub(r"\n\+", " ", (ROOT / "circuit/kl_ota.spice").read_text())
    found = {}
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        name = words[0][1:].lower()
        size = lambda key: round(float(re.sub("u$", "", values[key])) * 1000)
        if nodes[-1] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            found[name] = (nodes[-1][-4], size("w"), size("l"), int(values.get("ng", 1)), *nodes[:4])
        elif nodes[-1] == "cap_cmim":
            found[name] = (size("w"), size("l"), *nodes[:2])
    wanted = {name: (kind, w, l, ng, d, g, s, b) for name, (kind, w, l, ng, d, g, s, b) in OTA.items()}
    wanted |= OTA_CAPS
    if found != wanted:
        for name in sorted(set(found) | set(wanted)):
            if found.get(name) != wanted.get(name):
                print(f"kl_ota.spice {name}: {found.get(name)}, table {wanted.get(name)}")
        fail("the OTA table differs from circuit/kl_ota.spice; update it and redraw")


def ota_net(net):
    return OTA_PORTS.get(net, "ota." + net)


def ota_unit(name, fingers=None, width=None, mirrored=False):
    kind, w, l, ng, d, g, s, b = OTA[name]
    return (width or w, l, fingers or ng, ota_net(s), ota_net(d), ota_net(g), mirrored)


def mirrored_row(names):
    """Units in the order given, the left half drawn mirror-imaged; the P half sits on the right."""
    return [ota_unit(name, mirrored=k < len(names) // 2) for k, name in enumerate(names)]


def ota_pair_row():
    """The input pair in eight units of alternating halves with a dummy finger at each end, in
    its own NWell on tail. Alternation, unlike A B B A, makes each half the mirror image of the
    other, so the two folding nodes get equal wiring. The centroids sit one unit apart."""
    kind, w, l, ng, d, g, s, b = OTA["inp"]
    quarter = ng // 4
    dummy = (w // ng, l, 1, "ota.tail", "ota.tail", "ota.tail")
    units = [(dummy, True)]
    for k in range(8):
        name = "inp" if k % 2 == 0 else "inn"
        units.append((ota_unit(name, quarter, w // 4)[:6], k < 4))
    units.append((dummy, False))
    return [(*unit, mirrored) for unit, mirrored in units]


def ota_p_row():
    """PMOS on VDD, mirrored about the tail."""
    return mirrored_row(["atn", "a1n", "a2n", "topn", "pcn", "tail", "pcp", "topp", "a2p", "a1p", "atp"])


def ota_n_row():
    """NMOS on VSS, sinks and cascodes mirrored about the folding reference."""
    return mirrored_row(["a3n", "a4n", "ncn", "snkn", "reff", "refs", "snkp", "ncp", "a4p", "a3p"])


# ============================================================================
# PLACEMENT
# ============================================================================
# Bands are stacked from the bottom; a channel of Metal3 tracks lies between each two. Device
# bands send their pins up into the channel above, capacitor rows down into the channel below.

class Band:
    def __init__(self, name, kind):
        self.name, self.kind = name, kind
        self.cell = layout.create_cell(name)
        self.pins, self.x1, self.x = [], 0, 0

    def extent(self):
        box = self.cell.bbox()
        return box.bottom, box.top

    def centre(self):
        """Move the band so that its middle sits on the centre line at x = 0."""
        self.x = -(self.x1 // 2)
        for pin in self.pins:
            pin.x += self.x


def build_bands():
    bands = []
    check_ota_table()

    band = Band("inverters", "device")
    band.pins, band.x1 = inverter_row(band.cell, 0, RAIL // 2, inverters(INVERTERS))
    bands.append(band)

    for name, kind, rail_net, units in (("ota_nmos", "n", "vss", ota_n_row()), ("ota_pmos", "p", "vdd", ota_p_row()),
                                        ("ota_pair", "p", "ota.tail", ota_pair_row())):
        band = Band(name, "device")
        band.pins, band.x1 = mos_row(band.cell, kind, rail_net, 0, units)
        bands.append(band)

    for name, paths in (("switches", SWITCHES_INTEGRATOR), ("trim_switches", SWITCHES_TRIM)):
        band = Band(name, "device")
        band.pins, band.x1 = switch_row(band.cell, 0, switches(paths))
        bands.append(band)

    band = Band("small_caps", "cap")
    cgp, cgn = ((w, l, ota_net(top_net), ota_net(bottom_net)) for w, l, top_net, bottom_net in (OTA_CAPS["cgp"], OTA_CAPS["cgn"]))
    dummy = (*CMFB_CAP, "vss", "vss")
    units = [dummy, cgn, (*CMFB_CAP, "cmfb", "outn"), (*CMFB_CAP, "cmfb.rn", "cmfb.ln"),
             (*CMFB_CAP, "cmfb.rp", "cmfb.lp"), (*CMFB_CAP, "cmfb", "outp"), cgp, dummy]
    band.pins, band.x1 = cap_row(band.cell, 0, units)
    bands.append(band)

    for k, units in enumerate(trim_array()):
        band = Band(f"trim_row{k}", "cap")
        band.pins, band.x1 = cap_row(band.cell, 0, units, TRIM_PITCH)
        bands.append(band)

    for k, units in enumerate(main_array()):
        band = Band(f"main_row{k}", "cap")
        band.pins, band.x1 = cap_row(band.cell, 0, units, MAIN_PITCH)
        bands.append(band)

    for band in bands:
        band.centre()
    set_straps(max(band.x1 for band in bands))
    return bands


# ============================================================================
# ROUTING
# ============================================================================

def channel_pins(bands):
    """{channel: [(pin, band, direction)]}; channel k lies above band k."""
    found = {}
    for k, band in enumerate(bands):
        channel = k if band.kind == "device" else k - 1
        if not 0 <= channel < len(bands) - 1:
            fail(f"band {band.name} has no channel for its pins")
        for pin in band.pins:
            found.setdefault(channel, []).append((pin, k, "up" if band.kind == "device" else "down"))
    return found


def choose_risers(bands, pins):
    """Metal4 risers, clear of capacitor rows, for each net that reaches several channels. A net
    and its twin take mirror-image columns, and a net that is its own twin takes a mirror-image
    pair of risers, so that both halves see the same wiring."""
    spans = {}
    for channel, entries in pins.items():
        for pin, _, _ in entries:
            if pin.net in STRAPS:
                continue
            low, high = spans.setdefault(pin.net, {}).setdefault(channel, [pin.x, pin.x])
            spans[pin.net][channel] = [min(low, pin.x), max(high, pin.x)]
    blocked = [(k, band.x - 600, band.x + band.x1 + 600) for k, band in enumerate(bands) if band.kind == "cap"]
    reach_columns = (max(band.x1 for band in bands) // 2 + 20000) // RISER_PITCH
    columns = [k * RISER_PITCH for k in range(-reach_columns, reach_columns + 1)]
    used = {}

    def free(net, x, low, high):
        if any(low + 1 <= k <= high + 1 and a <= x <= b for k, a, b in blocked):
            return False
        for column in reached(net, x):
            if any(not (high < other_low or low > other_high) for other_low, other_high in used.get(column, [])):
                return False
        return True

    def reached(net, x):
        reach = QUIET_KEEP_OUT if net in QUIET else 0
        return [x + k * RISER_PITCH for k in range(-reach, reach + 1)]

    def claim(net, x, low, high):
        for column in reached(net, x):
            used.setdefault(column, []).append((low, high))

    def release(net, x, low, high):
        for column in reached(net, x):
            used[column].remove((low, high))

    def cost(net, x):
        return sum(max(0, a - x, x - b) for a, b in spans[net].values())

    risers = {}
    multi = [net for net in spans if len(spans[net]) > 1]
    for net in sorted(multi, key=lambda net: (-(max(spans[net]) - min(spans[net])), net)):
        if net in risers:
            continue
        other = twin(net)
        if other != net and other not in spans:
            fail(f"{net} reaches several channels but its twin {other} does not")
        low, high = min(spans[net]), max(spans[net])
        best = None
        for x in sorted(columns, key=lambda x: (cost(net, x) + cost(other, -x), abs(x), x)):
            if x == 0 or not free(net, x, low, high):
                continue
            claim(net, x, low, high)
            if free(other, -x, low, high):
                best = x
                break
            release(net, x, low, high)
        if best is None:
            fail(f"no mirror-image columns are free for the risers of {net}")
        claim(other, -best, low, high)
        if other == net:
            risers[net] = [(best, low, high), (-best, low, high)]
        else:
            risers[net] = [(best, low, high)]
            risers[other] = [(-best, low, high)]
    return risers


# Summing nodes, the common-mode loop's plates and the boost gates. A line beside one of these
# adds its own capacitance to a branch or an integrating capacitor, or couples a clock edge into
# the CMFB's charge or a cascode gate, so they take the lowest tracks of a channel between VSS shields, twin beside twin, and
# their risers keep two empty columns on either side.
QUIET = ("vgn", "vgp", "rpp", "rpn", "cmfb", "cmfb.rp", "cmfb.rn", "cmfb.lp", "cmfb.ln", "ota.gp", "ota.gn")
QUIET_KEEP_OUT = 2


def strap_span(net):
    (left, _), (_, right) = STRAPS[net]
    return [left, right]


def pack_tracks(entries, risers, channel):
    """{net: (track, left, right)}, the track count and the extra VSS shields as (track, left, right).
    Quiet nets and their shields come first. Each other net then takes the lowest free track,
    a net and its twin together, and on one track where their spans leave room."""
    spans = {}
    for pin, _, _ in entries:
        spans.setdefault(pin.net, []).append(pin.x)
    for net, columns in risers.items():
        for x, low, high in columns:
            if low <= channel <= high:
                spans.setdefault(net, []).append(x)
    for net in spans:
        if net in STRAPS:
            spans[net] += strap_span(net)
    intervals = {net: (min(xs) - 300, max(max(xs) + 300, min(xs) + 400)) for net, xs in spans.items()}
    # Where twins need two tracks, the lower one goes to the P net in even channels and to the
    # N net in odd ones, so that over the array both get the same stub lengths.
    def in_order(net, other):
        return (net, other) if PAIRS_P.get(net, False) == (channel % 2 == 0) else (other, net)

    def apart(net, other):
        (a0, a1), (b0, b1) = intervals[net], intervals[other]
        return a0 >= b1 + 500 or a1 + 500 <= b0

    tracks, shields, base = {}, [], 0
    groups, grouped = [], set()
    for net in QUIET:
        if net not in intervals or net in grouped:
            continue
        other = twin(net)
        if other == net or other not in intervals:
            groups.append([net])
        elif apart(net, other):
            groups.append([net, other])
        else:
            groups.extend([name] for name in in_order(net, other))
        grouped |= {net, other}
    if groups:
        left, right = strap_span("vss")
        left, right = left - 300, right + 300
        tracks["vss"] = (0, left, right)
        for k, group in enumerate(groups):
            for net in group:
                tracks[net] = (2 * k + 1, *intervals[net])
            shields.append((2 * k + 2, left, right))
        base = 2 * len(groups) + 1

    occupied = {}

    def fits(k, span):
        return all(span[0] >= right + 500 or span[1] + 500 <= left for left, right in occupied.get(k, []))

    def take(net, k):
        occupied.setdefault(k, []).append(intervals[net])
        tracks[net] = (k, *intervals[net])

    for left, right, net in sorted((left, right, net) for net, (left, right) in intervals.items()):
        if net in tracks:
            continue
        other = twin(net)
        k = base
        if other != net and other in intervals and other not in tracks:
            span, other_span = intervals[net], intervals[other]
            apart = span[0] >= other_span[1] + 500 or span[1] + 500 <= other_span[0]
            if apart:
                while not (fits(k, span) and fits(k, other_span)):
                    k += 1
                take(net, k)
                take(other, k)
                continue
            while not (fits(k, span) and fits(k + 1, other_span) and fits(k, other_span) and fits(k + 1, span)):
                k += 1
            lower, upper = in_order(net, other)
            take(lower, k)
            take(upper, k + 1)
            continue
        while not fits(k, intervals[net]):
            k += 1
        take(net, k)
    count = max((k for k, _, _ in tracks.values()), default=-1) + 1
    return tracks, max(count, base), shields


WIRES = {}


def wire(net, name, x0, y0, x1, y1):
    rect(top, name, x0, y0, x1, y1)
    WIRES.setdefault(net, []).append((name, abs(x1 - x0), abs(y1 - y0)))


def route(bands):
    pins = channel_pins(bands)
    risers = choose_risers(bands, pins)
    tracks, counts, shields = {}, {}, {}
    for channel in range(len(bands) - 1):
        tracks[channel], counts[channel], shields[channel] = pack_tracks(pins.get(channel, []), risers, channel)

    # stack the bands and channels
    y = 0
    band_y, channel_y = [], []
    for k, band in enumerate(bands):
        bottom, height_top = band.extent()
        if k:
            y = channel_y[-1] + max(CHANNEL_MIN, 2 * CHANNEL_MARGIN + (counts[k - 1] - 1) * TRACK_PITCH) - bottom
        band_y.append(y)
        place(top, band.cell, band.x, y)
        rails_to_straps(band, band.x, y)
        if k < len(bands) - 1:
            channel_y.append(y + height_top)
        y += height_top

    def track_y(channel, net):
        k = tracks[channel][net][0]
        return channel_y[channel] + CHANNEL_MARGIN + k * TRACK_PITCH

    # tracks
    for channel, found in tracks.items():
        for net, (k, left, right) in found.items():
            yy = track_y(channel, net)
            wire(net, "m3", left, yy - TRACK // 2, right, yy + TRACK // 2)
            for strap in STRAPS.get(net, []):
                strap_vias(top, strap, yy - TRACK // 2, yy + TRACK // 2, "v2")
        for k, left, right in shields[channel]:
            yy = channel_y[channel] + CHANNEL_MARGIN + k * TRACK_PITCH
            rect(top, "m3", left, yy - TRACK // 2, right, yy + TRACK // 2)
            for strap in STRAPS["vss"]:
                strap_vias(top, strap, yy - TRACK // 2, yy + TRACK // 2, "v2")

    # stubs
    for channel, entries in pins.items():
        for pin, k, direction in entries:
            yy = track_y(channel, pin.net)
            start = pin.y + band_y[k]
            if direction == "up":
                wire(pin.net, "m2", pin.x - STUB // 2, start, pin.x + STUB // 2, yy + 95 + VIA_END)
                square(top, "v2", pin.x, yy, VIA)
            else:
                wire(pin.net, "m4", pin.x - STUB // 2, yy - 95 - VIA_END, pin.x + STUB // 2, start)
                square(top, "v3", pin.x, yy, VIA)

    # risers
    for net, columns in risers.items():
        for x, low, high in columns:
            ys = [track_y(channel, net) for channel in range(low, high + 1) if net in tracks[channel]]
            wire(net, "m4", x - RISER // 2, min(ys) - 95 - VIA_END, x + RISER // 2, max(ys) + 95 + VIA_END)
            for yy in ys:
                square(top, "v3", x, yy, VIA)

    # straps
    y_bottom = band_y[0] + bands[0].extent()[0]
    y_top = band_y[-1] + bands[-1].extent()[1]
    for net in ("vdd", "vss"):
        for strap in STRAPS[net]:
            rect(top, "m2", strap[0], y_bottom, strap[1], y_top)

    # port labels
    labelled = set()
    for channel in sorted(tracks):
        for net, (k, left, right) in sorted(tracks[channel].items()):
            if net in PORTS and net not in labelled and net not in STRAPS:
                yy = track_y(channel, net)
                label(top, "m3", net, left + 150, yy - TRACK // 2, left + 450, yy + TRACK // 2)
                labelled.add(net)
    for net in ("vdd", "vss"):
        strap = STRAPS[net][0]
        label(top, "m2", net, strap[0], y_bottom, strap[1], y_bottom + 1000)
        labelled.add(net)

    # Internal nets get a text label without a pin, so that the extracted netlist names them as
    # the schematic's hierarchy does (xcmfb_lp for lp in xcmfb) and their wiring can be summed.
    named = set()
    for channel in sorted(tracks):
        for net, (k, left, right) in sorted(tracks[channel].items()):
            if net in PORTS or net in named:
                continue
            yy = track_y(channel, net)
            text = "x" + net.replace(".", "_") if "." in net else net
            top.shapes(layout.layer(*TEXT["m3"])).insert(pya.Text(text, pya.Trans(left + 300, yy)))
            named.add(net)
    missing = set(PORTS) - labelled
    if missing:
        fail(f"ports with no drawn net: {' '.join(sorted(missing))}")


def label(cell, name, net, x0, y0, x1, y1):
    cell.shapes(layout.layer(*PIN[name])).insert(pya.Box(x0, y0, x1, y1))
    cell.shapes(layout.layer(*TEXT[name])).insert(pya.Text(net, pya.Trans((x0 + x1) // 2, (y0 + y1) // 2)))


# ============================================================================
# OWN CHECKS
# ============================================================================

def check_drawn():
    """Exit unless the switches, inverters and capacitors drawn are those of the netlist."""
    wanted = Counter()
    for path, model, nodes, parameters in NETLIST:
        if model == "kl_switch":
            wanted[(model, tuple(nodes[:4]))] += 1
        elif model == "sg13g2_inv_1":
            wanted[(model, (nodes[1], nodes[0]))] += 1
        elif model == "cap_cmim":
            wanted[(model, tuple(nodes[:2]), (nanometres(parameters["w"]), nanometres(parameters["l"])))] += 1
    drawn = Counter(DRAWN)
    if drawn != wanted:
        for key in sorted(set(drawn) | set(wanted), key=str):
            if drawn[key] != wanted[key]:
                print(f"{key}: drawn {drawn[key]}, netlist {wanted[key]}")
        fail("the layout does not hold the netlist's switches, inverters and capacitors")


def flat_region(name):
    return pya.Region(top.begin_shapes_rec(layer_index[name])).merged()


def latchup_distance():
    """Worst distance in um from any point of an N+ area outside NWell to a substrate tie."""
    try:
        return geometry.latchup_distance(flat_region("activ"), flat_region("psd"), flat_region("nwell")) / 1000
    except ValueError as error:
        fail(f"LU.b: {error}")


def wide_spacing():
    """Smallest space drawn beside a wide line under each wide-line rule, within 2 um."""
    results = []
    for names, width, run, limit in WIDE_RULES:
        found = [(space, name) for name in names if (space := geometry.wide_space(flat_region(name), width, run)) is not None]
        results.append((names, width, run, limit, min(found) if found else None))
    return results


def mim_area():
    """Total MIM, dummy MIM and largest device, in um2. Dummies have both plates on VSS."""
    largest = max(polygon.area() for polygon in flat_region("mim").each())
    return flat_region("mim").area() / 1e6, DUMMY_MIM[0] / 1e6, largest / 1e6


# Capacitance to substrate of each routing layer, area in aF/um2 and edge in aF/um, as the kit's
# Magic extraction rules give them. Coupling between lines is left out of this estimate.
WIRE_CAPACITANCE = {"m2": (18.180, 34.798), "m3": (11.994, 31.352), "m4": (8.948, 29.083)}


def wiring_capacitance(net):
    total = 0.0
    for name, width, height in WIRES.get(net, []):
        area, edge = WIRE_CAPACITANCE[name]
        total += area * width * height / 1e6 + edge * 2 * (width + height) / 1e3
    return total / 1e3


def wiring_report():
    """P and N wiring of each twin pair, in fF, and the largest difference in percent."""
    worst = 0.0
    for p_net, n_net in PAIRS:
        p_cap, n_cap = wiring_capacitance(p_net), wiring_capacitance(n_net)
        if p_cap == n_cap == 0:
            continue
        difference = 100 * abs(p_cap - n_cap) / max(p_cap, n_cap)
        worst = max(worst, difference)
        print(f"wiring: {p_net} {p_cap:.2f} fF, {n_net} {n_cap:.2f} fF, difference {difference:.2f}%")
    return worst


# ============================================================================
# PICTURE
# ============================================================================

def picture():
    view = pya.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), 800, 1000)


# ============================================================================
# MAIN
# ============================================================================

def main():
    bands = build_bands()
    check_drawn()
    route(bands)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))

    failed = False
    lu = latchup_distance()
    print(f"LU.b: worst distance from N+ outside NWell to a substrate tie {lu:.2f} um (limit {LU_B_LIMIT:g} um)")
    failed |= lu > LU_B_LIMIT
    for names, width, run, limit, smallest in wide_spacing():
        rule = f"{'/'.join(names)} wider than {width / 1000:g} um, run above {run / 1000:g} um"
        if smallest is None:
            print(f"wide-line space: {rule}: no space under 2 um beside such a line (limit {limit / 1000:g} um)")
            continue
        print(f"wide-line space: {rule}: smallest {smallest[0] / 1000:.3f} um on {smallest[1]} (limit {limit / 1000:g} um)")
        failed |= smallest[0] < limit
    print(f"wiring: largest P/N difference {wiring_report():.2f}% (estimate to substrate, drawn routing only)")
    total, dummies, largest = mim_area()
    print(f"MIM area: {total:.1f} um2, of which {dummies:.1f} um2 in dummies; largest device {largest:.1f} um2 (MIM.g 5625 um2)")
    box = top.dbbox()
    print(f"size: {box.width():.1f} x {box.height():.1f} um")
    picture()
    if failed:
        fail("a latch-up or wide-line limit is broken")


main()
