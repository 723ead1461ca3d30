import os

import klayout.db as db

# SIZES
QUAD_NX = 3           # quads XQ3..XQ6 and XQ9..XQ12
GM_NX = 1             # transconductor units
GM_UNITS = 8          # units in each of XQ1, XQ2, XQ7, XQ8
LOAD_W = "4u"         # IF loads, 300 ohm
LOAD_L = "4.4u"

# PLACEMENT
# Rows from left to right, None is a dummy. Quads: collector, base, emitter.
QUADS = [
    None,
    ("ifip", "loip", "emip"),   # XQ3
    ("ifin", "loin", "emip"),   # XQ4
    ("ifqp", "loqp", "emqp"),   # XQ9
    ("ifqn", "loqn", "emqp"),   # XQ10
    ("ifqn", "loqp", "emqn"),   # XQ11
    ("ifqp", "loqn", "emqn"),   # XQ12
    ("ifin", "loip", "emin"),   # XQ5
    ("ifip", "loin", "emin"),   # XQ6
    None,
]
# Transconductors: collector, base, emitter.
GMS = {
    "XQ1": ("emip", "rfip", "taili"),
    "XQ2": ("emin", "rfin", "taili"),
    "XQ7": ("emqp", "rfqp", "tailq"),
    "XQ8": ("emqn", "rfqn", "tailq"),
}
# Columns of two stacked units, I and Q interleaved and mirrored about the
# centre. A column holds one device only: a column of two devices puts
# rfip beside rfin along the whole column, about 13 fF between them.
GM_PATTERN = ["XQ1", "XQ7", "XQ8", "XQ2", "XQ2", "XQ8", "XQ7", "XQ1"]
GM_COLUMNS = [None] + GM_PATTERN * (GM_UNITS // 4) + [None]
# IF loads: the net at the lower end, the upper end is vcc.
LOADS = [None, "ifip", "ifqp", "ifqn", "ifin", None]

LO_NETS = ["loip", "loin", "loqp", "loqn"]
# Collector wires and quad drops end at their own emitter tracks, so the
# track k places from the top collects 12 - 2k track pitches of wire. The I
# tracks take the outer places and the Q tracks the inner ones, which gives
# both cores the same average load.
EMITTER_NETS = ["emip", "emqp", "emqn", "emin"]
RF_NETS = ["rfip", "rfin", "rfqp", "rfqn"]
IF_NETS = ["ifip", "ifin", "ifqp", "ifqn"]
TAIL_NETS = ["taili", "tailq"]

# LAYERS
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
PIN = {METAL1: (8, 2), METAL3: (30, 2)}

# WIDTHS (um)
EMITTER_STEP = 1.85                   # emitter pitch inside the npn13G2 cell
RING_WIDTH = 0.5                      # substrate ring drawn by the npn13G2 cell
LOAD_PITCH = 6.5
SHIELD = 0.3
SIGNAL = 0.3
POWER = 1.0
EMITTER = 0.8                         # 1.1 mA in the busiest segment
GAP = 0.4
EMITTER_GAP = 1.5                     # emitter tracks to their shields
SHIELD_GAP = 1.0                      # LO and RF tracks to their shields
BASE_TAP = 1.6                        # base tap, right of the device centre
COLLECTOR_TAP = -1.84                 # unit collector, midway between the wall and the emitter pad
UNIT_WIRE = 0.6                       # 0.38 mA a column

CUT = 0.19
CUT_PITCH = 0.41
ENCLOSURE = 0.05


# NPN13G2 CELL GEOMETRY
# Coordinates below are relative to the device centre; the cell's origin is
# its first emitter.
def npn_shape(nx):
    half = EMITTER_STEP * (nx - 1) / 2
    return {
        "origin": -half,
        "ring_half": 3.15 + half,
        "ring_bottom": -3.13,
        "ring_top": 3.58,
        "implant_bottom": -3.33,
        "implant_top": 3.78,
        "collector_y": 1.24 if nx > 1 else 1.13,
        "base_y": -1.14,
    }


QUAD = npn_shape(QUAD_NX)
GM = npn_shape(GM_NX)
QUAD_PITCH = 2 * QUAD["ring_half"] - RING_WIDTH   # neighbouring quads share one ring side
UNIT_PITCH = 2 * GM["ring_half"] - RING_WIDTH     # so do neighbouring units
ROW_PITCH = GM["ring_top"] - GM["ring_bottom"] - RING_WIDTH   # and the two unit rows
assert GM_UNITS % 4 == 0, "two rows and a mirrored pattern of four devices"


def um(value):
    return int(round(value * 1000))


def rect(cell, layer, x1, y1, x2, y2):
    box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    cell.shapes(layout.layer(*layer)).insert(box)


def via(cell, cut, lower, upper, x, y, columns=1, rows=1):
    width = (columns - 1) * CUT_PITCH + CUT
    height = (rows - 1) * CUT_PITCH + CUT
    for i in range(columns):
        for j in range(rows):
            cx = x - width / 2 + CUT / 2 + i * CUT_PITCH
            cy = y - height / 2 + CUT / 2 + j * CUT_PITCH
            rect(cell, cut, cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
    for metal in (lower, upper):
        rect(cell, metal, x - width / 2 - ENCLOSURE, y - height / 2 - ENCLOSURE,
             x + width / 2 + ENCLOSURE, y + height / 2 + ENCLOSURE)


def via12(cell, x, y, columns=1, rows=1):
    via(cell, VIA1, METAL1, METAL2, x, y, columns, rows)


def via23(cell, x, y, columns=1, rows=1):
    via(cell, VIA2, METAL2, METAL3, x, y, columns, rows)


def via34(cell, x, y, columns=1, rows=1):
    via(cell, VIA3, METAL3, METAL4, x, y, columns, rows)


def vertical(cell, layer, x, y1, y2, width):
    rect(cell, layer, x - width / 2, y1, x + width / 2, y2)


def horizontal(cell, layer, y, x1, x2, width):
    rect(cell, layer, x1, y - width / 2, x2, y + width / 2)


def label(cell, layer, net, x1, y1, x2, y2, port=True):
    pin = PIN[layer] if port else layer
    if port:
        rect(cell, pin, x1, y1, x2, y2)
    text = db.Text(net, db.Trans(db.Point(um((x1 + x2) / 2), um((y1 + y2) / 2))))
    cell.shapes(layout.layer(*pin)).insert(text)


def band(bottom, widths, gap=GAP):
    """Centres of tracks listed from the top, stacked gap apart on bottom, and the band's top."""
    y = bottom + sum(widths) + gap * (len(widths) - 1)
    top_edge = y
    centres = []
    for width in widths:
        centres.append(y - width / 2)
        y -= width + gap
    return centres, top_edge


def shielded(nets, width=SIGNAL):
    widths = [SHIELD]
    for _ in nets:
        widths += [width, SHIELD]
    return widths


def static(name, library_cell, params):
    variant = layout.create_cell(library_cell, "SG13_dev", params)
    if variant is None:
        raise RuntimeError(f"SG13_dev has no {library_cell}")
    index = layout.convert_cell_to_static(variant.cell_index())
    layout.cell(index).name = name
    return layout.cell(index)


def place(cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(um(x), um(y)))))


def ring_contacts(x1, x2, y1, y2, sides):
    """Contacts and Metal1 on a substrate ring: bars at y1 and y2, sides at the given x."""
    inset = RING_WIDTH / 2
    for y in (y1 + inset, y2 - inset):
        horizontal(top, METAL1, y, x1, x2, RING_WIDTH)
        count = int((x2 - x1 - 0.34) / 0.34)
        start = (x1 + x2) / 2 - (count - 1) * 0.34 / 2
        for i in range(count):
            cx = start + i * 0.34
            rect(top, CONT, cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
    for x in sides:
        cx = x + inset
        vertical(top, METAL1, cx, y1, y2, RING_WIDTH)
        low = y1 + RING_WIDTH + 0.18
        high = y2 - RING_WIDTH - 0.18
        count = int((high - low + 0.18) / 0.34)
        start = (low + high) / 2 - (count - 1) * 0.34 / 2
        for i in range(count):
            cy = start + i * 0.34
            rect(top, CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


def tie_dummy(shape, x, y, ring_side):
    """Collector, base and emitter of a dummy onto its grounded ring."""
    vertical(top, METAL1, x, y + shape["collector_y"], y + shape["ring_top"] - RING_WIDTH, 0.6)
    vertical(top, METAL1, x, y + shape["ring_bottom"] + RING_WIDTH, y + shape["base_y"], 0.6)
    horizontal(top, METAL2, y, ring_side, x, 0.6)
    via12(top, ring_side, y)


layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("iq_mixer_core")

quad_cell = static(f"npn13G2_nx{QUAD_NX}", "npn13G2", {"Nx": QUAD_NX})
gm_cell = static(f"npn13G2_nx{GM_NX}", "npn13G2", {"Nx": GM_NX})
load_cell = static("rppd_load", "rppd", {"w": LOAD_W, "l": LOAD_L, "b": 0})
load_width = float(LOAD_W.rstrip("u"))
load_length = float(LOAD_L.rstrip("u"))

# VERTICAL PLAN
# From the bottom: tail band, RF band, two transconductor rows, emitter
# band, LO band, quad row, IF band, load row, vcc.
cell_bottom = 0.0
tail_centres, tail_top = band(cell_bottom, shielded(TAIL_NETS, POWER))
rf_centres, rf_top = band(tail_top + 0.6, shielded(RF_NETS), SHIELD_GAP)
lower_y = rf_top + 0.3 - GM["implant_bottom"]
upper_y = lower_y + ROW_PITCH
emitter_centres, emitter_top = band(upper_y + GM["ring_top"] + 0.2, shielded(EMITTER_NETS, EMITTER), EMITTER_GAP)
lo_centres, lo_top = band(emitter_top + 0.6, shielded(LO_NETS), SHIELD_GAP)
quad_y = lo_top + 0.3 - QUAD["implant_bottom"]
if_bottom = quad_y + QUAD["implant_top"] + 0.3
if_centres, if_top = band(if_bottom, shielded(IF_NETS, POWER))
load_y = if_top + 0.3 + 0.61
vcc_y = load_y + load_length + 0.61 + 0.3 + POWER / 2
cell_top = vcc_y + POWER / 2

lo_track = dict(zip(LO_NETS, lo_centres[1::2]))
rf_track = dict(zip(RF_NETS, rf_centres[1::2]))
if_track = dict(zip(IF_NETS, if_centres[1::2]))
tail_track = dict(zip(TAIL_NETS, tail_centres[1::2]))
emitter_track = dict(zip(EMITTER_NETS, emitter_centres[1::2]))
lo_last = lo_centres[-1] - SIGNAL / 2
rf_last = rf_centres[-1] - SIGNAL / 2


def centres(count, pitch):
    return [(i - (count - 1) / 2) * pitch for i in range(count)]


quad_x = centres(len(QUADS), QUAD_PITCH)
unit_x = centres(len(GM_COLUMNS), UNIT_PITCH)
load_x = centres(len(LOADS), LOAD_PITCH)
STRAP = max(quad_x[-1] + QUAD["ring_half"], unit_x[-1] + GM["ring_half"]) + 1.5   # ground strap centres
EDGE = STRAP + 1.0                                                            # half width of the cell

for name in GMS:
    spots = [x for x, device in zip(unit_x, GM_COLUMNS) if device == name]
    assert 2 * len(spots) == GM_UNITS, f"{name} has {2 * len(spots)} units"
    assert abs(sum(spots)) < 1e-6, f"{name} is off the array centre"

# Load and collector taps share Metal2 in the IF band.
for x, net in zip(load_x, LOADS):
    if net is not None:
        assert min(abs(x - q) for q in quad_x) >= 0.8 + 0.21, "load tap on a collector tap"

# QUAD ROW
for x, nets in zip(quad_x, QUADS):
    place(quad_cell, x + QUAD["origin"], quad_y)
    if nets is None:
        side = x - QUAD["ring_half"] + RING_WIDTH / 2 if x < 0 else x + QUAD["ring_half"] - RING_WIDTH / 2
        tie_dummy(QUAD, x, quad_y, side)
        continue
    collector, base, emitter = nets

    # Collector to its IF track, across the whole IF band
    via12(top, x, quad_y + QUAD["collector_y"], columns=2)
    vertical(top, METAL2, x, quad_y + QUAD["collector_y"] - 0.1, if_top, 0.8)
    via23(top, x, if_track[collector], columns=2, rows=2)

    # Base to its LO track; every base stub crosses the whole band so that
    # the four LO nets see the same crossings.
    bx = x + BASE_TAP
    via12(top, bx, quad_y + QUAD["base_y"])
    vertical(top, METAL2, bx, lo_last, quad_y + QUAD["base_y"] + 0.1, SIGNAL)
    via23(top, bx, lo_track[base])

    # Emitter down to its own track on Metal4
    via23(top, x, quad_y, columns=2, rows=2)
    via34(top, x, quad_y, columns=2, rows=2)
    vertical(top, METAL4, x, emitter_track[emitter] - 0.35, quad_y + 0.35, 0.8)
    via34(top, x, emitter_track[emitter], columns=2, rows=2)

ring_contacts(quad_x[0] - QUAD["ring_half"], quad_x[-1] + QUAD["ring_half"],
              quad_y + QUAD["ring_bottom"], quad_y + QUAD["ring_top"],
              [x - QUAD["ring_half"] for x in quad_x] + [quad_x[-1] + QUAD["ring_half"] - RING_WIDTH])

# TRANSCONDUCTOR ROWS
for y in (lower_y, upper_y):
    for x, name in zip(unit_x, GM_COLUMNS):
        place(gm_cell, x + GM["origin"], y)
        if name is None:
            side = x - GM["ring_half"] + RING_WIDTH / 2 if x < 0 else x + GM["ring_half"] - RING_WIDTH / 2
            tie_dummy(GM, x, y, side)
    ring_contacts(unit_x[0] - GM["ring_half"], unit_x[-1] + GM["ring_half"],
                  y + GM["ring_bottom"], y + GM["ring_top"],
                  [x - GM["ring_half"] for x in unit_x] + [unit_x[-1] + GM["ring_half"] - RING_WIDTH])

# Grounded Metal2 walls on the shared ring sides keep each base wire away
# from the next column's collector wire. Without them that coupling follows
# the pattern and gives the I core more of it than the Q core. They end just
# above the base wires, because higher up they would only load the emitter
# nets through the collector wires.
wall_bottom = lower_y + GM["ring_bottom"]
wall_top = upper_y + GM["base_y"] + 0.6
for x in unit_x[:-1]:
    boundary = x + UNIT_PITCH / 2
    vertical(top, METAL2, boundary, wall_bottom, wall_top, SHIELD)
    for y in (wall_bottom, upper_y + GM["ring_bottom"]):
        via12(top, boundary, y + RING_WIDTH / 2)

# The two units of a column share one collector, base and tail wire. Base
# and tail wires cross their whole bands, and collector wires end at their
# own tracks.
for x, name in zip(unit_x, GM_COLUMNS):
    if name is None:
        continue
    collector, base, emitter = GMS[name]

    cx = x + COLLECTOR_TAP
    for y in (lower_y, upper_y):
        cy = y + GM["collector_y"]
        rect(top, METAL1, cx, cy - 0.12, x, cy + 0.12)
        via12(top, cx, cy, columns=2)
    vertical(top, METAL2, cx, lower_y + GM["collector_y"] - 0.1, emitter_track[collector] + 0.35, UNIT_WIRE)
    via23(top, cx, emitter_track[collector], columns=2, rows=2)

    bx = x + BASE_TAP
    for y in (lower_y, upper_y):
        by = y + GM["base_y"]
        rect(top, METAL1, x, by - 0.12, bx, by + 0.12)
        via12(top, bx, by)
    vertical(top, METAL2, bx, rf_last, upper_y + GM["base_y"] + 0.1, SIGNAL)
    via23(top, bx, rf_track[base])

    for y in (lower_y, upper_y):
        via23(top, x, y, columns=2, rows=2)
        via34(top, x, y, columns=2, rows=2)
    vertical(top, METAL4, x, cell_bottom, upper_y + 0.35, UNIT_WIRE)
    via34(top, x, tail_track[emitter], columns=2, rows=2)

# LOAD ROW
for x, net in zip(load_x, LOADS):
    x0 = x - load_width / 2
    place(load_cell, x0, load_y)
    low = load_y - 0.28
    high = load_y + load_length + 0.28
    if net is None:
        # Dummy loads: both ends grounded through Metal1 to the strap
        outward = -EDGE + 1.0 if x < 0 else EDGE - 1.0
        for y in (low, high):
            horizontal(top, METAL1, y, x, outward, 0.3)
        continue
    via12(top, x, low, columns=2)
    vertical(top, METAL2, x, if_bottom, low + 0.1, 0.8)
    via23(top, x, if_track[net], columns=2, rows=2)
    via12(top, x, high, columns=2)
    vertical(top, METAL2, x, high - 0.1, vcc_y + POWER / 2, 0.8)
    via23(top, x, vcc_y, columns=2, rows=2)

# TRACKS AND PINS
# LO and RF leave on the left edge and IF, tails and vcc on the right. Every
# LO and RF track has the same length as the others of its band, and every
# track a ground shield on each side. An emitter track runs only as far as
# its taps, but the I and Q tracks of the same polarity share one extent.
lo_end = quad_x[-2] + BASE_TAP + 0.5
for net in LO_NETS:
    horizontal(top, METAL3, lo_track[net], -EDGE, lo_end, SIGNAL)
    label(top, METAL3, net, -EDGE, lo_track[net] - SIGNAL / 2, -EDGE + 0.5, lo_track[net] + SIGNAL / 2)
rf_end = unit_x[-2] + BASE_TAP + 0.5
for net in RF_NETS:
    horizontal(top, METAL3, rf_track[net], -EDGE, rf_end, SIGNAL)
    label(top, METAL3, net, -EDGE, rf_track[net] - SIGNAL / 2, -EDGE + 0.5, rf_track[net] + SIGNAL / 2)
taps = {net: [] for net in EMITTER_NETS}
for x, name in zip(unit_x, GM_COLUMNS):
    if name is not None:
        taps[GMS[name][0]].append(x + COLLECTOR_TAP)
for x, nets in zip(quad_x, QUADS):
    if nets is not None:
        taps[nets[2]].append(x)
for pair in (("emip", "emqp"), ("emin", "emqn")):
    start = min(min(taps[net]) for net in pair) - 0.4
    end = max(max(taps[net]) for net in pair) + 0.4
    for net in pair:
        horizontal(top, METAL3, emitter_track[net], start, end, EMITTER)
for net in EMITTER_NETS:
    label(top, METAL3, net, -1.0, emitter_track[net] - 0.3, 1.0, emitter_track[net] + 0.3, port=False)
shields = lo_centres[0::2] + rf_centres[0::2] + if_centres[0::2] + tail_centres[0::2] + emitter_centres[0::2]
for y in shields:
    horizontal(top, METAL3, y, -STRAP - 0.5, STRAP + 0.5, SHIELD)
    for x in (-STRAP, STRAP):
        via12(top, x, y, columns=2)
        via23(top, x, y, columns=2)

if_start = quad_x[1] - 0.4
for net in IF_NETS:
    horizontal(top, METAL3, if_track[net], if_start, EDGE, POWER)
    label(top, METAL3, net, EDGE - 0.5, if_track[net] - POWER / 2, EDGE, if_track[net] + POWER / 2)
tail_start = unit_x[1] - 0.5
for net in TAIL_NETS:
    horizontal(top, METAL3, tail_track[net], tail_start, EDGE, POWER)
    label(top, METAL3, net, EDGE - 0.5, tail_track[net] - POWER / 2, EDGE, tail_track[net] + POWER / 2)
horizontal(top, METAL3, vcc_y, load_x[1] - 0.4, EDGE, POWER)
label(top, METAL3, "vcc", EDGE - 0.5, vcc_y - POWER / 2, EDGE, vcc_y + POWER / 2)

# GROUND
for side in (-1, 1):
    vertical(top, METAL1, side * STRAP, cell_bottom, cell_top, POWER)
    for y in (quad_y + QUAD["ring_bottom"], quad_y + QUAD["ring_top"] - RING_WIDTH):
        rect(top, METAL1, side * (quad_x[-1] + QUAD["ring_half"] - RING_WIDTH), y, side * STRAP, y + RING_WIDTH)
    for y in (lower_y + GM["ring_bottom"], upper_y + GM["ring_bottom"], upper_y + GM["ring_top"] - RING_WIDTH):
        rect(top, METAL1, side * (unit_x[-1] + GM["ring_half"] - RING_WIDTH), y, side * STRAP, y + RING_WIDTH)
label(top, METAL1, "gnd", -STRAP - POWER / 2, cell_bottom, -STRAP + POWER / 2, cell_bottom + 1.0)

output = globals().get("output", "build/gds/iq_mixer_core.gds")
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)

# PICTURE
picture = globals().get("png")
if picture:
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(output, "sg13g2")
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"].split(":")[0], "tech", "sg13g2.lyp"))
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current().dup()
        properties.visible = properties.source_layer not in (51, 52, 63)   # heat and kit text
        view.set_layer_properties(layer, properties)
        layer.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, 1200, 820)
