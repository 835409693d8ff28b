import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "layout")]

import kit  # noqa: E402
import measure_rules  # noqa: E402

TOP = "sar_latch"
OUTPUT = ROOT / "build" / "layout" / "sar_latch.gds"
GRID = 0.005
DBU = 0.001
DRAWN = ["activ", "psd", "nwell", "gatpoly", "cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4"]
TEXTS = ["metal1", "metal2", "metal3"]
NEEDED = ["Cnt_a", "Cnt_b", "Cnt_d", "M1_a", "M1_c1", "V1_a", "V1_c", "V1_c1", "Vn_a", "Vn_c1", "Mn_a", "pSD_c1"]

GAP = 0.4  # active to active in a row
COLUMN = 1.3  # logic column pitch
WIRE = 0.2

# ROW HEIGHTS, input row from 0 to 2
RING_BOTTOM = (-4.8, -4.2)
STACK_BOTTOM = -3.4
TAIL_BOTTOM = -2.1
INPUT_LEVELS = (-0.8, -0.35)
MID_LEVELS = (2.35, 2.8)
CROSS_N_BOTTOM = 3.5
LAT_LEVELS = (4.3, 4.75)
WELL_BOTTOM = 4.5
CROSS_P_BOTTOM = 5.1
CLK_TRACK = 5.95
NTAP_BOTTOM = 6.3
LOGIC_P_BOTTOM = 7.8
LAT_GATE_TRACK, SET_TRACK, Q_TRACK, QB_TRACK = 8.55, 9.0, 9.45, 9.9
WELL_TOP = 9.2
LOGIC_N_BOTTOM = 10.35
RING_TOP = (11.15, 11.75)
RING_X = (8.15, 8.75)
WELL_X = 7.85
CROSS = 0.5  # crossovers leave Metal2 this far from the axis
LANDING = 0.6  # Metal3 beyond a crossover's vias, for the minimum area
CLK_X = 7.6  # clk climbs outside the core, so no clk wire crosses the centre


def snap(value):
    return round(value / GRID) * GRID


def nmos(w, l, ng=1):
    return "nmos", {"model": "sg13_lv_nmos", "w": f"{w}u", "l": f"{l}u", "ng": ng}


def pmos(w, l, ng=1):
    return "pmos", {"model": "sg13_lv_pmos", "w": f"{w}u", "l": f"{l}u", "ng": ng}


# DRAWING

class Device:
    """A placed PCell: strip centres and gate spans from left to right, active and poly extent, in um."""

    def __init__(self, cell, layers, transform):
        def boxes(layer):
            region = db.Region(cell.begin_shapes_rec(layers[layer])).merged()
            found = [(transform * polygon.to_dtype(DBU)).bbox() for polygon in region.each()]
            return sorted(found, key=lambda box: box.left)

        active = boxes("activ")[0]
        self.bottom, self.top = active.bottom, active.top
        self.strips = [snap((box.left + box.right) / 2) for box in boxes("metal1")]
        poly = boxes("gatpoly")
        self.gate = (poly[0].left, poly[0].right)
        self.gates = [(box.left, box.right) for box in poly]
        self.poly_bottom = min(box.bottom for box in poly)
        self.poly_top = max(box.top for box in poly)

    @property
    def gate_centre(self):
        return sum(self.gate) / 2

    def inner(self, side):
        """The strip nearer the block's axis."""
        return self.strips[-1] if side < 0 else self.strips[0]

    def outer(self, side):
        return self.strips[0] if side < 0 else self.strips[-1]


class Sheet:
    def __init__(self, rule, layers, texts):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(TOP)
        self.layer = {name: self.layout.layer(*layers[name + "_drw"]) for name in DRAWN}
        self.text = {name: self.layout.layer(*texts[name]) for name in TEXTS}
        self.regions = {name: db.Region() for name in DRAWN}
        self.variants = {}

        self.cut = rule["Cnt_a"]
        self.cut_step = rule["Cnt_a"] + rule["Cnt_b"] + 0.02
        self.pad = rule["Cnt_a"] + 2 * max(rule["Cnt_d"], rule["M1_c1"])
        self.strip_width = rule["M1_a"]
        self.implant = rule["pSD_c1"]
        self.via = rule["V1_a"]
        self.via1_across = rule["V1_a"] + 2 * rule["V1_c"]
        self.via1_along = rule["V1_a"] + 2 * rule["V1_c1"]
        self.track = rule["Mn_a"]
        self.via2_along = rule["Vn_a"] + 2 * rule["Vn_c1"]

    def box(self, name, x0, y0, x1, y1):
        self.regions[name].insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)).to_itype(DBU))

    def at(self, name, x, y, width, height):
        self.box(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def vline(self, name, x, y0, y1, width=WIRE):
        self.box(name, x - width / 2, y0, x + width / 2, y1)

    def hline(self, name, y, x0, x1, width=WIRE):
        self.box(name, x0, y - width / 2, x1, y + width / 2)

    def strip(self, x, y0, y1):
        self.vline("metal1", x, y0, y1, self.strip_width)

    def label(self, name, text, x, y):
        self.cell.shapes(self.text[name]).insert(db.DText(text, db.DTrans(x, y)))

    def place(self, device, left, bottom, flip=False):
        """A PCell with its active's lower left corner at (left, bottom), mirrored left to right if flip."""
        kind, params = device
        key = (kind, tuple(sorted(params.items())))
        if key not in self.variants:
            proxy = self.layout.create_cell(kind, "SG13_dev", params)
            if proxy is None:
                raise measure_rules.RuleError(f"SG13_dev has no PCell {kind}")
            self.variants[key] = self.layout.cell(self.layout.convert_cell_to_static(proxy.cell_index()))
        cell = self.variants[key]
        active = db.Region(cell.begin_shapes_rec(self.layer["activ"])).bbox().to_dtype(DBU)
        if flip:
            transform = db.DTrans(db.DTrans.M90, db.DVector(left + active.right, bottom - active.bottom))
        else:
            transform = db.DTrans(db.DVector(left - active.left, bottom - active.bottom))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), transform))
        return Device(cell, self.layer, transform)

    # CONTACTS AND VIAS

    def gate_contact(self, x, y):
        self.at("gatpoly", x, y, self.pad, self.pad)
        self.at("cont", x, y, self.cut, self.cut)
        self.at("metal1", x, y, self.pad, self.pad)

    def via1(self, x, y, metal1_vertical=True):
        self.at("via1", x, y, self.via, self.via)
        if metal1_vertical:
            self.at("metal1", x, y, self.via1_across, self.via1_along)
        else:
            self.at("metal1", x, y, self.via1_along, self.via1_across)
        self.at("metal2", x, y, self.via2_along, self.track)

    def via2(self, x, y):
        self.at("via2", x, y, self.via, self.via)
        self.at("metal2", x, y, self.via2_along, self.track)
        self.at("metal3", x, y, self.track, self.via2_along)

    def stack(self, x, y, metal2_box):
        """Via1 under Via2; metal2_box is a Metal2 pad of at least the minimum area."""
        self.at("via1", x, y, self.via, self.via)
        self.at("via2", x, y, self.via, self.via)
        self.at("metal1", x, y, self.via1_across, self.via1_along)
        self.at("metal3", x, y, self.track, self.via2_along)
        self.box("metal2", *metal2_box)

    def track_line(self, y, x0, x1):
        """Metal2 from via centre x0 to via centre x1."""
        self.hline("metal2", y, min(x0, x1) - self.via2_along / 2, max(x0, x1) + self.via2_along / 2, self.track)

    def trunk(self, x, y0, y1):
        self.vline("metal3", x, min(y0, y1) - self.via2_along / 2, max(y0, y1) + self.via2_along / 2, self.track)

    def twisted_pair(self, levels, low_end, high_end):
        """Tracks of a pair from the axis out to x = +-low_end (low level, left) and +-high_end (high level)."""
        low, high = levels
        self.track_line(low, -low_end, -CROSS)
        self.track_line(high, CROSS, high_end)
        self.track_line(high, -high_end, -CROSS)
        self.track_line(low, CROSS, low_end)
        self.crossover(levels)

    def crossover(self, levels):
        """Two Metal2 tracks exchange their nets at the axis, so each net runs half its length on either.

        Both nets leave Metal2 at x = -CROSS and come back at x = CROSS, so the Metal2 stays the exact
        mirror image. The net that is low on the left crosses in Metal4 and the other in Metal3, and
        each has the same Metal3 landings and Metal4 over them, to keep their capacitance equal."""
        low, high = levels
        end = CROSS + LANDING
        self.hline("metal4", low, -end, WIRE / 2)
        self.vline("metal4", 0.0, low - WIRE / 2, high + WIRE / 2)
        self.hline("metal4", high, -WIRE / 2, end)
        self.hline("metal3", high, -end, WIRE / 2)
        self.vline("metal3", 0.0, low - WIRE / 2, high + WIRE / 2)
        self.hline("metal3", low, -WIRE / 2, end)
        for x in (-CROSS, CROSS):
            outward = LANDING if x > 0 else -LANDING
            inward = -self.via2_along / 2 if x > 0 else self.via2_along / 2
            for y in levels:
                self.hline("metal3", y, x + inward, x + outward)
                self.at("via2", x, y, self.via, self.via)
                self.at("via3", x, y, self.via, self.via)
                self.at("metal2", x, y, self.via2_along, self.track)
            self.hline("metal4", high if x < 0 else low, x + inward, x + outward)

    def write(self, path):
        for name, region in self.regions.items():
            self.cell.shapes(self.layer[name]).insert(region.merged())
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(path), options)


def twisted(levels, left_low, right_low):
    """Track height of each net on each side: the left's low net is high on the right."""
    low, high = levels
    return {(-1, left_low): low, (-1, right_low): high, (1, right_low): low, (1, left_low): high}


def p_side(side, position):
    """In the matched rows the outer device of the left half and the inner one of the right are p side."""
    return (side < 0) == (position == "outer")


def row(sheet, device, width, lefts, bottom):
    """Devices of one row by name and side; lefts are the left half's, the right half is their mirror."""
    placed = {}
    for name, left in lefts.items():
        placed[-1, name] = sheet.place(device, left, bottom)
        placed[1, name] = sheet.place(device, -left - width, bottom, flip=True)
    return placed


# THE BLOCK

def draw(sheet):
    # PLACEMENT
    # The matched rows read dummy P N | P N dummy, with P the p side (inp, midp, latp) and N the n side,
    # so the right half is the mirror image of the left with p and n exchanged.
    inputs = row(sheet, nmos(2, 1), 1.68, {"inner": -1.88, "outer": -3.96, "dummy": -6.04}, 0.0)
    cross_lefts = {"inner": -1.88, "outer": -3.46, "dummy": -5.04}
    cross_n = row(sheet, nmos(0.5, 0.5), 1.18, cross_lefts, CROSS_N_BOTTOM)
    cross_p = row(sheet, pmos(0.5, 0.5), 1.18, cross_lefts, CROSS_P_BOTTOM)
    precharge = row(sheet, pmos(0.5, 0.13), 0.81, {"lat": -6.25, "mid": -7.46}, CROSS_P_BOTTOM)
    tail = sheet.place(nmos(1, 0.13, 2), -0.66, TAIL_BOTTOM)
    stack = sheet.place(nmos(1, 0.13, 2), -0.66, STACK_BOTTOM)

    # logic columns: isolation, reset NOR inputs q and setp, driver, set NOR inputs setn and qb, isolation
    columns = {}
    for n in range(1, 8):
        left = -0.435 + (n - 4) * COLUMN
        flip = n > 4
        if flip:
            left = -(-0.435 + (4 - n) * COLUMN) - 0.87
        columns[n] = (sheet.place(pmos(0.15, 0.13), left, LOGIC_P_BOTTOM, flip),
                      sheet.place(nmos(0.15, 0.13), left, LOGIC_N_BOTTOM, flip))

    # WELLS AND TAPS
    # one pSD over each PMOS row, so the PCells' own implants leave no narrow gaps
    sheet.box("psd", -7.64, CROSS_P_BOTTOM - 0.3, 7.64, CROSS_P_BOTTOM + 0.8)
    sheet.box("psd", -4.515, LOGIC_P_BOTTOM - 0.225, 4.515, LOGIC_P_BOTTOM + 0.525)
    sheet.box("nwell", -WELL_X, WELL_BOTTOM, WELL_X, WELL_TOP)

    ring = db.Region()
    for y0, y1 in (RING_BOTTOM, RING_TOP):
        ring.insert(db.DBox(-RING_X[1], y0, RING_X[1], y1).to_itype(DBU))
    for x0, x1 in (RING_X, (-RING_X[1], -RING_X[0])):
        ring.insert(db.DBox(x0, RING_BOTTOM[0], x1, RING_TOP[1]).to_itype(DBU))
    ring.merge()
    sheet.regions["activ"].insert(ring)
    sheet.regions["psd"].insert(ring.sized(round(sheet.implant / DBU)))
    sheet.regions["metal1"].insert(ring.sized(-50))
    step = sheet.cut_step
    ring_x = sum(RING_X) / 2
    count = int(2 * ring_x / step)
    for y in (sum(RING_BOTTOM) / 2, sum(RING_TOP) / 2):
        for k in range(count + 1):
            sheet.at("cont", snap(-count * step / 2 + k * step), y, sheet.cut, sheet.cut)
    first = RING_BOTTOM[1] + step
    count = int((RING_TOP[0] - step - first) / step)
    for x in (-ring_x, ring_x):
        for k in range(count + 1):
            sheet.at("cont", x, snap(first + k * step), sheet.cut, sheet.cut)
    ring_metal = RING_X[0] + 0.1  # inside the ring's Metal1

    # well tap, its Metal1 widened to the outer precharge sources
    proxy = sheet.layout.create_cell("ntap1", "SG13_dev", {"w": "14u", "l": "1u"})
    ntap = sheet.layout.cell(sheet.layout.convert_cell_to_static(proxy.cell_index()))
    sheet.cell.insert(db.DCellInstArray(ntap.cell_index(), db.DTrans(db.DVector(-7.0, NTAP_BOTTOM))))
    vdd_metal = (NTAP_BOTTOM + 0.03, NTAP_BOTTOM + 0.97)
    sheet.box("metal1", -7.4, vdd_metal[0], 7.4, vdd_metal[1])
    vdd_reach = vdd_metal[0] + 0.1

    # TAIL
    bar = -2.5
    for x in (tail.strips[0], tail.strips[2]):
        sheet.strip(x, bar - WIRE / 2, tail.top)
        sheet.strip(x, RING_BOTTOM[1] - 0.1, stack.bottom + 0.1)
    sheet.hline("metal1", bar, tail.strips[0] - 0.08, tail.strips[2] + 0.08)
    sheet.strip(stack.strips[1], stack.top - 0.1, bar + WIRE / 2)
    for gate in tail.gates:
        sheet.box("gatpoly", gate[0], stack.poly_top, gate[1], tail.poly_bottom)

    # tail node up between the inner input devices, and across the row in Metal2
    middle = 1.0
    inner = inputs[1, "inner"].inner(1)
    sheet.strip(0.0, tail.top - 0.1, middle)
    sheet.hline("metal1", middle, -inner - 0.08, inner + 0.08, 0.3)
    sheet.via1(0.0, middle, metal1_vertical=False)
    outer = inputs[1, "outer"].outer(1)
    for x in (-outer, outer):
        sheet.via1(x, middle)
    sheet.track_line(middle, -outer, outer)
    sheet.label("metal2", "tail", 0.0, middle)

    # CLOCK
    # port at the bottom, to the tail gates, then out to both sides and up to the precharge gates
    clk_pad = stack.bottom - 0.33
    sheet.box("gatpoly", stack.gates[0][0], clk_pad - sheet.pad / 2, stack.gates[1][1], stack.poly_bottom)
    sheet.gate_contact(0.0, clk_pad)
    sheet.stack(0.0, clk_pad, (-0.2, clk_pad - 0.2, 0.2, clk_pad + 0.2))
    sheet.trunk(0.0, RING_BOTTOM[0], clk_pad)
    sheet.label("metal3", "clk", 0.0, RING_BOTTOM[0])
    sheet.track_line(clk_pad, -CLK_X, CLK_X)
    sheet.track_line(CLK_TRACK, -CLK_X, CLK_X)
    for x in (-CLK_X, CLK_X):
        sheet.trunk(x, clk_pad, CLK_TRACK)
        sheet.via2(x, clk_pad)
        sheet.via2(x, CLK_TRACK)

    # INPUTS
    level = twisted(INPUT_LEVELS, "inp", "inn")
    for side in (-1, 1):
        for position in ("outer", "inner"):
            device = inputs[side, position]
            y = level[side, "inp" if p_side(side, position) else "inn"]
            sheet.box("gatpoly", device.gate[0], y - sheet.pad / 2, device.gate[1], device.poly_bottom)
            sheet.gate_contact(device.gate_centre, y)
            sheet.via1(device.gate_centre, y)
    low = INPUT_LEVELS[0]
    gate = inputs[1, "inner"].gate_centre
    sheet.twisted_pair(INPUT_LEVELS, RING_X[1] - sheet.via2_along / 2, gate)
    sheet.label("metal2", "inp", -RING_X[1] + 0.1, low)
    sheet.label("metal2", "inn", RING_X[1] - 0.1, low)

    # DUMMIES
    # gate, source and drain on the supply of their row
    for side in (-1, 1):
        for dummy, y in ((inputs[side, "dummy"], INPUT_LEVELS[1]), (cross_n[side, "dummy"], CROSS_N_BOTTOM - 0.3)):
            sheet.box("gatpoly", dummy.gate[0], y - sheet.pad / 2, dummy.gate[1], dummy.poly_bottom)
            sheet.gate_contact(dummy.gate_centre, y)
            for x in dummy.strips:
                sheet.strip(x, y, dummy.bottom + 0.1)
            sheet.hline("metal1", y, side * ring_metal, dummy.inner(side) - side * 0.08, 0.3)
        dummy = cross_p[side, "dummy"]
        y = dummy.top + 0.3
        sheet.box("gatpoly", dummy.gate[0], dummy.poly_top, dummy.gate[1], y + sheet.pad / 2)
        sheet.gate_contact(dummy.gate_centre, y)
        sheet.vline("metal1", dummy.gate_centre, y, vdd_reach, sheet.pad)
        for x in dummy.strips:
            sheet.strip(x, dummy.top - 0.1, vdd_reach)

    # MID NODES
    # each input drain runs straight up to the source of the cross-coupled NMOS above it
    level = twisted(MID_LEVELS, "midn", "midp")
    for side in (-1, 1):
        for position in ("outer", "inner"):
            device = inputs[side, position]
            x = device.inner(side) if position == "outer" else device.outer(side)
            sheet.strip(x, 2.0 - 0.1, CROSS_N_BOTTOM + 0.1)
            sheet.via1(x, level[side, "midp" if p_side(side, position) else "midn"])
    high = MID_LEVELS[1]
    drain = inputs[1, "inner"].outer(1)
    mid_trunk = precharge[1, "mid"].inner(1)
    sheet.twisted_pair(MID_LEVELS, drain, mid_trunk)
    sheet.label("metal2", "midp", -mid_trunk, high)
    sheet.label("metal2", "midn", mid_trunk, high)

    # CROSS-COUPLED PAIRS
    # each column is an inverter, its NMOS and PMOS gates joined in poly and drains in Metal1
    lat_level = twisted(LAT_LEVELS, "latp", "latn")
    for side in (-1, 1):
        for position in ("outer", "inner"):
            gate_net, drain_net = ("latn", "latp") if p_side(side, position) else ("latp", "latn")
            lower, upper = cross_n[side, position], cross_p[side, position]
            sheet.box("gatpoly", lower.gate[0], lower.poly_top, lower.gate[1], upper.poly_bottom)
            sheet.gate_contact(lower.gate_centre, lat_level[side, gate_net])
            sheet.via1(lower.gate_centre, lat_level[side, gate_net])
            drain = lower.outer(side) if position == "outer" else lower.inner(side)
            source = lower.inner(side) if position == "outer" else lower.outer(side)
            sheet.strip(drain, lower.top - 0.1, upper.bottom + 0.1)
            sheet.via1(drain, lat_level[side, drain_net])
            sheet.strip(source, upper.top - 0.1, vdd_reach)
    low = LAT_LEVELS[0]
    gate = cross_n[1, "outer"].gate_centre
    lat_drain = precharge[1, "lat"].inner(1)
    sheet.twisted_pair(LAT_LEVELS, lat_drain, gate)
    sheet.label("metal2", "latp", -lat_drain, low)
    sheet.label("metal2", "latn", lat_drain, low)

    # SHIELDS
    # Supply lines in Metal2 above and below each twisted pair. The crossovers are the only places where
    # the p and n nets differ, and without shields they coupled unequally to clk and tail: the extracted
    # latch then needed about 1 mV more on one input.
    vdd_ties, vss_cross, vss_input = [], [], []
    for side in (-1, 1):
        vdd_ties += [cross_p[side, "outer"].inner(side), cross_p[side, "inner"].outer(side),
                     *cross_p[side, "dummy"].strips,
                     precharge[side, "lat"].outer(side), precharge[side, "mid"].outer(side)]
        vss_cross += cross_n[side, "dummy"].strips
        vss_input += inputs[side, "dummy"].strips
    for y, ties in ((5.35, vdd_ties), (3.75, vss_cross), (1.65, vss_input), (0.35, vss_input),
                    (-1.3, [-ring_x, ring_x])):
        sheet.track_line(y, min(ties), max(ties))
        for x in ties:
            sheet.via1(x, y)

    # PRECHARGE
    # drains down to their nodes; gate pads above the row, over the drain, clear of the source
    low = LAT_LEVELS[0]
    for side in (-1, 1):
        for name in ("lat", "mid"):
            device = precharge[side, name]
            drain, source = device.inner(side), device.outer(side)
            sheet.strip(source, device.top - 0.1, vdd_reach)
            pad = drain - side * 0.03
            sheet.box("gatpoly", min(device.gate[0], pad - sheet.pad / 2), device.poly_top,
                      max(device.gate[1], pad + sheet.pad / 2), CLK_TRACK + sheet.pad / 2)
            sheet.gate_contact(pad, CLK_TRACK)
            sheet.via1(pad, CLK_TRACK)
            sheet.strip(drain, low - 0.1, device.bottom + 0.1)
            if name == "lat":
                sheet.via1(drain, low)
            else:
                sheet.stack(drain, low, (drain - 0.2, low - 0.2, drain + 0.2, low + 0.2))
                sheet.trunk(drain, MID_LEVELS[1], low)
                sheet.via2(drain, MID_LEVELS[1])

    # LOGIC
    def pad_x(n):
        gate = columns[n][0].gate
        return gate[0] - 0.12 if n <= 4 else gate[1] + 0.12

    def column_side(n):
        return -1 if n <= 4 else 1

    pad_level = {1: LAT_GATE_TRACK, 2: Q_TRACK, 3: SET_TRACK, 4: QB_TRACK, 5: SET_TRACK, 6: QB_TRACK,
                 7: LAT_GATE_TRACK}
    for n, (upper_p, lower_n) in columns.items():
        side = column_side(n)
        sheet.box("gatpoly", upper_p.gate[0], upper_p.poly_top, upper_p.gate[1], lower_n.poly_bottom)
        x, y = pad_x(n), pad_level[n]
        sheet.box("gatpoly", min(x - sheet.pad / 2, upper_p.gate[0]), y - sheet.pad / 2,
                  max(x + sheet.pad / 2, upper_p.gate[1]), y + sheet.pad / 2)
        sheet.gate_contact(x, y)
        if n not in (1, 7):
            sheet.via1(x, y)

        # sources: PMOS down to the well tap, NMOS up to the ring; the NOR's inner PMOS are in series
        if n not in (3, 5):
            sheet.strip(upper_p.outer(side), vdd_metal[1] - 0.1, upper_p.top - 0.05)
        sheet.strip(lower_n.outer(side), lower_n.bottom + 0.05, RING_TOP[0] + 0.15)

        # drains
        drain = upper_p.inner(side)
        if n == 2:
            sheet.strip(drain, QB_TRACK, lower_n.bottom + 0.05)
            sheet.via1(drain, QB_TRACK)
        elif n == 6:
            sheet.strip(drain, Q_TRACK, lower_n.bottom + 0.05)
            sheet.via1(drain, Q_TRACK)
        else:
            sheet.strip(drain, upper_p.top - 0.05, lower_n.bottom + 0.05)

    # series PMOS of each NOR
    for a, b in ((2, 3), (5, 6)):
        y = (columns[a][0].bottom + columns[a][0].top) / 2
        sheet.hline("metal1", y, columns[a][0].strips[1] - 0.08, columns[b][0].strips[0] + 0.08)

    # setp and setn to the NOR inputs; q and qb across
    for own, nor in ((1, 3), (7, 5)):
        x = columns[own][0].inner(column_side(own))
        sheet.via1(x, SET_TRACK)
        sheet.track_line(SET_TRACK, x, pad_x(nor))
    sheet.via1(columns[5][0].inner(1), Q_TRACK)
    sheet.track_line(Q_TRACK, pad_x(2), columns[6][1].inner(1))
    sheet.via1(columns[3][0].inner(-1), QB_TRACK)
    sheet.track_line(QB_TRACK, columns[2][1].inner(-1), pad_x(6))

    # latp and latn up to the isolation inverters
    for side, n, net in ((-1, 1, "latp"), (1, 7, "latn")):
        x = pad_x(n)
        y = LAT_GATE_TRACK
        sheet.stack(x, y, (x + 0.445 * side, y - 0.125, x - 0.145 * side, y + 0.125))
        sheet.trunk(x, lat_level[side, net], y)
        sheet.via2(x, lat_level[side, net])

    # comp up to the top edge
    driver = columns[4][1]
    x, y = driver.inner(-1), (driver.bottom + driver.top) / 2
    sheet.stack(x, y, (x - 0.2, y - 0.2, x + 0.2, y + 0.2))
    sheet.trunk(x, y, RING_TOP[1])
    sheet.label("metal3", "comp", x, RING_TOP[1])

    # SUPPLY LABELS
    sheet.label("metal1", "vdd", 0.0, sum(vdd_metal) / 2)
    sheet.label("metal1", "vss", 0.0, sum(RING_BOTTOM) / 2)
    return sheet


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sar_latch")
    parser.add_argument("output", nargs="?", default=str(OUTPUT))
    args = parser.parse_args(argv)
    try:
        rule, layers = kit.rules_and_layers(NEEDED, DRAWN)
        kit.load_devices()
        sheet = draw(Sheet(rule, layers, kit.text_layers(TEXTS)))
    except measure_rules.RuleError as error:
        print(f"sar_latch: {error}", file=sys.stderr)
        return 1
    sheet.write(Path(args.output))
    print(f"sar_latch: {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
