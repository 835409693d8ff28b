import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "layout")]

import kit  # noqa: E402
import measure_rules  # noqa: E402

TOP = "sar_preamp"
OUTPUT = ROOT / "build" / "layout" / "sar_preamp.gds"
GRID = 0.005
MARGIN = 0.05  # kept beyond the rule where a space is set by hand
DRAWN = ["activ", "gatpoly", "cont", "psd", "nwell", "metal1", "via1", "metal2", "via2", "metal3"]
TEXTS = ["metal1", "metal2"]
NEEDED = ["Act_b", "Gat_b", "Gat_c", "Gat_d", "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_g1", "M1_a", "M1_b",
          "M1_c1", "M1_d", "V1_a", "V1_c1", "Vn_a", "Mn_b", "Mn_d", "NW_b1", "NW_c", "NW_d", "NW_e", "pSD_c1",
          "pSD_d1", "pSD_j"]

# DEVICES
# Sizes as in circuits/sar_preamp.spice. Each PMOS row is one PCell of ten 8 um fingers, the outer two dummies.
PMOS_ROW = {"model": "sg13_lv_pmos", "w": "80u", "l": "1u", "ng": 10}
LOAD = {"model": "sg13_lv_nmos", "w": "0.5u", "l": "6u", "ng": 1}
STACK = {"model": "sg13_lv_nmos", "w": "2u", "l": "0.13u", "ng": 2}  # its two fingers are the two series switches
PARK = {"model": "sg13_lv_pmos", "w": "0.22u", "l": "0.13u", "ng": 1}

# nets of each row's gates and diffusions, left to right; inp drives xinputp (A), inn drives xinputn (B)
INPUT_GATES = ["tail", "inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp", "tail"]
INPUT_DIFFUSIONS = ["tail", "tail", "outn", "tail", "outp", "tail", "outp", "tail", "outn", "tail", "tail"]
TAIL_GATES = ["vdd"] + ["vbp"] * 8 + ["vdd"]
TAIL_DIFFUSIONS = ["vdd", "vdd", "tail", "vdd", "tail", "vdd", "tail", "vdd", "tail", "vdd", "vdd"]

# Load columns from the centre outwards: kind, side of the left column, side of the right column. The cross
# pair sits in the middle, because the offset follows each side's sum of positions, and each diode pair is
# centred. The dummies' poly adds about 0.4 fF on the outer pair's output, which takes outn here because that
# order also gave the least coupling between the outputs.
LOADS = [("cross", "p", "n"), ("diode", "p", "p"), ("diode", "n", "n")]


def up(value):
    return math.ceil(value / GRID - 1e-6) * GRID


# SHEET

class Device:
    """Boxes of a placed PCell: its Activ, gates and contacted diffusions (left to right, then bottom to top)."""

    def __init__(self, shapes, numbers, dbu):
        def boxes(name):
            region = shapes.get(numbers[name], db.Region()).merged()
            return sorted((polygon.bbox().to_dtype(dbu) for polygon in region.each()), key=lambda box: (box.left, box.bottom))

        self.activ = db.DBox()
        for box in boxes("activ"):
            self.activ += box
        self.psd = db.DBox()
        for box in boxes("psd"):
            self.psd += box
        self.gates = boxes("gatpoly")
        self.strips = boxes("metal1")


class Sheet:
    def __init__(self, layers, texts):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(TOP)
        self.numbers = {name: layers[name + "_drw"] for name in DRAWN}
        self.text = {name: self.layout.layer(*texts[name]) for name in TEXTS}
        self.regions = {}
        self.library = db.Layout()
        self.library.dbu = self.layout.dbu

    def region(self, number):
        return self.regions.setdefault(number, db.Region())

    def box(self, name, left, bottom, right, top):
        box = db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.region(self.numbers[name]).insert(box.to_itype(self.layout.dbu))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, name, text, x, y):
        self.cell.shapes(self.text[name]).insert(db.DText(text, db.DTrans(x, y)))

    def device(self, name, params, transform=None):
        """A kit PCell, flattened into the sheet; without a transform it is only measured.

        Pin shapes are left out, so that only the labels of this script make ports."""
        cell = self.library.create_cell(name, "SG13_dev", params)
        shapes = {}
        for index in self.library.layer_indexes():
            info = self.library.get_info(index)
            if info.datatype != 0:
                continue
            region = db.Region(cell.begin_shapes_rec(index))
            if transform is not None:
                region = region.transformed(transform.to_itrans(self.layout.dbu))
                self.region((info.layer, info.datatype)).insert(region)
            shapes[info.layer, info.datatype] = region
        return Device(shapes, self.numbers, self.layout.dbu)

    def write(self, path):
        for (layer, datatype), region in self.regions.items():
            self.cell.shapes(self.layout.layer(layer, datatype)).insert(region.merged())
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# OUTPUT TRACKS

class Outputs:
    """Two Metal2 tracks under the input row. Each output takes the upper track on its own side (outp on
    the left, outn on the right) and the lower one on the other side, so both see the same wiring."""

    def __init__(self, upper, lower):
        self.upper = upper
        self.lower = lower
        self.taps = {}

    def tap(self, net, x):
        own = -1 if net == "outp" else 1
        y = self.upper if x * own > 0 else self.lower
        self.taps.setdefault((net, y), []).append(x)
        return y


# DRAWING

class Preamp:
    def __init__(self, rule, sheet):
        self.rule = rule
        self.sheet = sheet
        self.contact = rule["Cnt_a"]
        self.line = rule["M1_a"]
        self.pad = up(rule["V1_a"] + 2 * rule["V1_c1"])  # a via's landing on either metal, and every track's width
        self.island = up(max(self.pad, math.sqrt(rule["Mn_d"])))  # a Metal2 piece between two vias meets Mn.d
        self.track = up(self.pad + rule["Mn_b"] + 0.02)
        self.tie_width = up(self.contact + 2 * rule["Cnt_c"] + 0.1)

    # PRIMITIVES

    def via1(self, x, y):
        self.sheet.square("metal1", x, y, self.pad)
        self.sheet.square("via1", x, y, self.rule["V1_a"])
        self.sheet.square("metal2", x, y, self.pad)

    def via2(self, x, y):
        self.sheet.square("via2", x, y, self.rule["Vn_a"])
        self.sheet.square("metal3", x, y, self.pad)

    def contacts(self, left, bottom, right, top):
        """As many contacts as fit in the box, spread evenly along its longer side."""
        size, space = self.contact, self.rule["Cnt_b"]
        vertical = top - bottom > right - left
        start, end = (bottom, top) if vertical else (left, right)
        across = (left + right) / 2 if vertical else (bottom + top) / 2
        count = max(1, int((end - start - size) / (size + space)) + 1)
        first = (start + end - count * size - (count - 1) * space) / 2
        for n in range(count):
            along = round((first + n * (size + space)) / GRID) * GRID
            if vertical:
                self.sheet.box("cont", across - size / 2, along, across + size / 2, along + size)
            else:
                self.sheet.box("cont", along, across - size / 2, along + size, across + size / 2)

    def tie(self, left, bottom, right, top, substrate):
        """A well or substrate tie: Activ, contacts along it and Metal1 over it. Returns the Metal1 box."""
        rule, sheet = self.rule, self.sheet
        sheet.box("activ", left, bottom, right, top)
        if substrate:
            grow = rule["pSD_c1"]
            sheet.box("psd", left - grow, bottom - grow, right + grow, top + grow)
        inset = rule["Cnt_c"]
        self.contacts(left + inset, bottom + inset, right - inset, top - inset)
        metal = db.DBox(left + inset - rule["M1_c1"], bottom + inset - rule["M1_c1"],
                        right - inset + rule["M1_c1"], top - inset + rule["M1_c1"])
        sheet.box("metal1", metal.left, metal.bottom, metal.right, metal.top)
        return metal

    def tie_gap(self, device):
        """Activ space from a PMOS to a well tie beside it, clear of the PCell's pSD."""
        rule = self.rule
        overhang = device.activ.left - device.psd.left
        return up(max(rule["Act_b"], overhang + rule["pSD_d1"], overhang + rule["Cnt_g1"] - rule["Cnt_c"]) + 0.02)

    def gate_level(self, level):
        """Distances out from the Activ edge to a gate pad's start and end, and to the end of its poly.

        Each level is one Metal1 track further out, so that two gate buses can run side by side."""
        start = self.rule["M1_b"] + level * (self.pad + self.rule["M1_b"])
        return start, start + self.pad, start + (self.pad + self.contact) / 2 + self.rule["Cnt_d"]

    def gate_contact(self, gate, edge, sign, level):
        """Poly from a gate's end out to a row of contacts under Metal1 as wide as the gate."""
        start, end, poly = self.gate_level(level)
        middle = edge + sign * (start + end) / 2
        inset = self.rule["Cnt_d"]
        self.sheet.box("gatpoly", gate.left, edge, gate.right, edge + sign * poly)
        self.contacts(gate.left + inset, middle - self.contact / 2, gate.right - inset, middle + self.contact / 2)
        self.sheet.box("metal1", gate.left, edge + sign * start, gate.right, edge + sign * end)
        return middle

    def bus(self, name, left, right, y):
        self.sheet.box(name, left, y - self.pad / 2, right, y + self.pad / 2)

    def stub(self, x, low, high):
        self.sheet.box("metal1", x - self.line / 2, low, x + self.line / 2, high)

    # PMOS ROWS

    def pmos_row(self, bottom):
        width = self.sheet.device("pmos", PMOS_ROW).activ.width()
        return self.sheet.device("pmos", PMOS_ROW, db.DCplxTrans(1, 0, False, -width / 2, bottom))

    def tail_row(self, bottom):
        """Tail fingers on vbp, dummies on vdd, and the vdd tie along the top."""
        rule, sheet = self.rule, self.sheet
        row = self.pmos_row(bottom)
        top = row.activ.top
        start, end, poly = self.gate_level(0)
        for gate, net in zip(row.gates, TAIL_GATES):
            if net == "vbp":
                vbp_y = self.gate_contact(gate, row.activ.bottom, -1, 0)
            else:
                self.gate_contact(gate, top, 1, 0)

        # vdd tie, with the sources and the dummies' gates up to it
        tie_bottom = up(top + max(poly + rule["Gat_d"], row.psd.top - top + rule["pSD_d1"]) + MARGIN)
        tie = self.tie(row.activ.left, tie_bottom, row.activ.right, tie_bottom + self.tie_width, substrate=False)
        for strip, net in zip(row.strips, TAIL_DIFFUSIONS):
            if net == "vdd":
                sheet.box("metal1", strip.left, top, strip.right, tie.bottom)
        for n, net in enumerate(TAIL_GATES):
            if net == "vdd":
                sheet.box("metal1", row.strips[n].left, top + start, row.strips[n + 1].right, tie.bottom)

        # tail drains on Metal2 across the middle
        middle = row.activ.center().y
        drains = [strip.center().x for strip, net in zip(row.strips, TAIL_DIFFUSIONS) if net == "tail"]
        for x in drains:
            self.via1(x, middle)
        self.bus("metal2", drains[0], drains[-1], middle)
        well = db.DBox(row.activ.left - rule["NW_c"], row.activ.bottom - rule["NW_c"],
                       row.activ.right + rule["NW_c"], tie_bottom + self.tie_width + rule["NW_e"])
        sheet.box("nwell", well.left, well.bottom, well.right, well.top)
        return row, vbp_y, middle, tie.center().y, well

    def input_row(self, bottom):
        """The input quad in its own well on tail, tied at both ends of the row."""
        rule, sheet = self.rule, self.sheet
        row = self.pmos_row(bottom)
        top = row.activ.top
        start, end, _ = self.gate_level(0)
        levels = {"inn": 0, "inp": 1}
        for gate, net in zip(row.gates, INPUT_GATES):
            if net == "tail":
                self.gate_contact(gate, row.activ.bottom, -1, 0)
            else:
                self.gate_contact(gate, top, 1, levels[net])
        buses = {}
        for net, level in levels.items():
            gates = [gate for gate, name in zip(row.gates, INPUT_GATES) if name == net]
            low, high, _ = self.gate_level(level)
            sheet.box("metal1", gates[0].left, top + low, gates[-1].right, top + high)
            buses[net] = top + (low + high) / 2

        # well ties at the ends, joined to the dummies under the row
        gap = self.tie_gap(row)
        ties = []
        for side, strips in ((-1, row.strips[:2]), (1, row.strips[-2:])):
            inner = (row.activ.right if side > 0 else row.activ.left) + side * gap
            outer = inner + side * self.tie_width
            tie = self.tie(min(inner, outer), row.activ.bottom, max(inner, outer), top, substrate=False)
            ties.append(outer)
            sheet.box("metal1", tie.left, row.activ.bottom - end, tie.right, tie.bottom)
            reach = [tie.left, tie.right] + [strip.left for strip in strips] + [strip.right for strip in strips]
            sheet.box("metal1", min(reach), row.activ.bottom - end, max(reach), row.activ.bottom - start)
            for strip in strips:
                sheet.box("metal1", strip.left, row.activ.bottom - end, strip.right, row.activ.bottom)

        # tail sources on Metal2 across the middle
        middle = row.activ.center().y
        sources = [strip.center().x for strip, net in zip(row.strips, INPUT_DIFFUSIONS) if net == "tail"]
        for x in sources:
            self.via1(x, middle)
        self.bus("metal2", sources[0], sources[-1], middle)
        well = db.DBox(ties[0] - rule["NW_e"], row.activ.bottom - rule["NW_c"], ties[1] + rule["NW_e"], top + rule["NW_c"])
        sheet.box("nwell", well.left, well.bottom, well.right, well.top)
        return row, buses, middle, well

    # NMOS LOADS

    def load_column(self, x, bottom, facing):
        """One load stood upright, drain on top, with a gate tab at the drain end on the side it faces."""
        rule, sheet = self.rule, self.sheet
        half = sheet.device("nmos", LOAD).activ.height() / 2
        device = sheet.device("nmos", LOAD, db.DCplxTrans(1, 90, False, x + half, bottom))
        gate = device.gates[0]
        source, drain = sorted(device.strips, key=lambda box: box.bottom)

        # the tab's Metal1 keeps M1.b from the drain's, beside it
        reach = half + rule["M1_b"] + rule["M1_c1"]
        contact_x = x + facing * (reach + self.contact / 2)
        contact_y = gate.top - rule["Cnt_d"] - self.contact / 2
        sheet.box("gatpoly", x, gate.top - self.contact - 2 * rule["Cnt_d"],
                  x + facing * (reach + self.contact + rule["Cnt_d"]), gate.top)
        sheet.square("cont", contact_x, contact_y, self.contact)
        grow = self.contact / 2 + rule["M1_c1"]
        tab = db.DBox(contact_x - grow, contact_y - grow, contact_x + grow, contact_y + grow)
        sheet.box("metal1", tab.left, tab.bottom, tab.right, tab.top)
        return device, source, drain, tab

    def loads(self, top, outputs, foot_tracks, rail_top):
        """Six loads in one row with a dummy at each end. Each diode pair is centred, the cross pair is in the middle."""
        rule, sheet = self.rule, self.sheet
        size = sheet.device("nmos", LOAD).activ
        bottom = top - size.width()
        half = size.height() / 2
        tab_reach = half + rule["M1_b"] + rule["M1_c1"] + self.contact + rule["Cnt_d"]
        pitch = up(half + rule["Gat_c"] + tab_reach + rule["Gat_b"] + 0.02)
        first = up(tab_reach + rule["Gat_b"] / 2 + 0.02)
        columns = []
        for side in (-1, 1):
            for n, (kind, left, right) in enumerate(LOADS):
                columns.append((side * (first + n * pitch), kind, left if side < 0 else right, -side))
            columns.append((side * (first + len(LOADS) * pitch), "dummy", None, side))

        foot_taps = {"footp": [], "footn": []}
        for x, kind, name, facing in columns:
            device, source, drain, tab = self.load_column(x, bottom, facing)
            if kind == "dummy":
                # tied on its outer side, so that no vss metal runs beside the end loads
                sheet.box("metal1", tab.left, rail_top, tab.right, drain.top)
                for pad in (source, drain):
                    sheet.box("metal1", min(pad.left, tab.left), pad.bottom, max(pad.right, tab.right), pad.top)
                outer_metal = max(abs(tab.left), abs(tab.right))
                continue

            # drain up to its output track
            out = "out" + name
            out_y = outputs.tap(out, x)
            self.stub(x, drain.bottom, out_y)
            sheet.box("metal1", x - self.pad / 2, drain.bottom, x + self.pad / 2, drain.top)
            self.via1(x, out_y)

            # gate onto the drain, or up to the other output
            if kind == "diode":
                sheet.box("metal1", min(drain.left, tab.left), tab.bottom, max(drain.right, tab.right), drain.top)
            else:
                other = "outn" if name == "p" else "outp"
                gate_x = tab.center().x
                gate_y = outputs.tap(other, gate_x)
                self.stub(gate_x, tab.bottom, gate_y)
                self.via1(gate_x, gate_y)

            # source down to its foot track
            foot = "foot" + name
            self.stub(x, foot_tracks[foot], source.top)
            sheet.box("metal1", x - self.pad / 2, source.bottom, x + self.pad / 2, source.top)
            self.via1(x, foot_tracks[foot])
            foot_taps[foot].append(x)
        edge = max(abs(x) for x, kind, *_ in columns if kind == "dummy") + half
        return foot_taps, edge, outer_metal

    # POWER-DOWN

    def stack(self, side, en_y, foot_x, foot_y, rail_top):
        """footp or footn to vss through the two switches in series, gates joined over the middle diffusion."""
        rule, sheet = self.rule, self.sheet
        shape = sheet.device("nmos", STACK)
        start, end, _ = self.gate_level(0)
        bottom = en_y - (start + end) / 2 - shape.activ.height()
        offset = shape.strips[0].center().x
        if side > 0:
            transform = db.DCplxTrans(1, 0, False, foot_x - offset, bottom)
        else:
            transform = db.DCplxTrans(1, 180, True, foot_x + offset, bottom)
        device = sheet.device("nmos", STACK, transform)
        foot, middle, ground = sorted(device.strips, key=lambda box: side * box.center().x)
        top = device.activ.top

        # en contact on a poly bar over both gates
        poly = self.contact / 2 + rule["Cnt_d"]
        x = middle.center().x
        sheet.box("gatpoly", min(gate.left for gate in device.gates), top + rule["Gat_d"] + 0.03,
                  max(gate.right for gate in device.gates), en_y + poly)
        sheet.square("cont", x, en_y, self.contact)
        self.via1(x, en_y)
        wide = up(rule["M1_d"] / self.pad / 2 + GRID)  # a via pad alone is under M1.d
        sheet.box("metal1", x - wide, en_y - self.pad / 2, x + wide, en_y + self.pad / 2)

        # foot up to its track, vss down to the rail
        sheet.box("metal1", foot.left, top, foot.right, foot_y)
        self.via1(foot.center().x, foot_y)
        sheet.box("metal1", ground.left, rail_top, ground.right, device.activ.bottom)

    def park(self, side, inner_edge, well_top, out_y, en_y):
        """The PMOS that holds an output at vdd in power-down, in its own small vdd well with a tie."""
        rule, sheet = self.rule, self.sheet
        shape = sheet.device("pmos", PARK)
        inner = inner_edge + rule["NW_c"]
        bottom = well_top - rule["NW_c"] - shape.activ.height()
        if side > 0:
            transform = db.DCplxTrans(1, 0, False, inner, bottom)
        else:
            transform = db.DCplxTrans(1, 180, True, -inner, bottom)
        device = sheet.device("pmos", PARK, transform)
        activ = device.activ
        drain, source = sorted(device.strips, key=lambda box: side * box.center().x)
        gate = device.gates[0]

        # gate pad under the device, down to the en track
        start, end, _ = self.gate_level(0)
        pad_y = activ.bottom - (start + end) / 2
        poly = self.contact / 2 + rule["Cnt_d"]
        x = gate.center().x
        sheet.box("gatpoly", x - poly, pad_y - poly, x + poly, gate.bottom + GRID)
        sheet.square("cont", x, pad_y, self.contact)
        sheet.square("metal1", x, pad_y, self.pad)
        self.stub(x, en_y, pad_y)
        self.via1(x, en_y)

        # drain up to its output track
        sheet.box("metal1", drain.left, drain.bottom, drain.right, out_y)
        self.via1(drain.center().x, out_y)

        # tie beside the source, with the vdd via stack on it
        near = (activ.right if side > 0 else activ.left) + side * self.tie_gap(device)
        far = near + side * self.tie_width
        middle = activ.center().y
        self.tie(min(near, far), middle - self.tie_width / 2, max(near, far), middle + self.tie_width / 2, substrate=False)
        tie_x = (near + far) / 2
        sheet.box("metal1", source.center().x, middle - self.pad / 2, tie_x, middle + self.pad / 2)
        sheet.box("nwell", side * inner_edge, activ.bottom - rule["NW_c"], far + side * rule["NW_e"], activ.top + rule["NW_c"])
        return tie_x, middle, x, drain.center().x

    def vdd_drop(self, x, low, high):
        """vdd from the top tie down to a park well on Metal3."""
        sheet = self.sheet
        for y in (low, high):
            self.via1(x, y)
            sheet.square("metal2", x, y, self.island)
            self.via2(x, y)
        sheet.box("metal3", x - self.pad / 2, low, x + self.pad / 2, high)

    def cross_outputs(self, outputs, edge):
        """Track pieces and ports. outn steps between the tracks on Metal2 at its innermost lower tap, and
        outp bridges over it on Metal3."""
        sheet, half = self.sheet, self.pad / 2
        step = max(outputs.taps["outn", outputs.lower])
        outputs.taps["outn", outputs.upper].append(step)
        sheet.box("metal2", step - half, outputs.lower, step + half, outputs.upper)
        start = max(outputs.taps["outp", outputs.upper])
        end = min(outputs.taps["outp", outputs.lower])
        middle = (outputs.upper + outputs.lower) / 2
        for x, y in ((start, outputs.upper), (end, outputs.lower)):
            self.via2(x, y)
            sheet.box("metal3", x - half, min(y, middle) - half, x + half, max(y, middle) + half)
        self.bus("metal3", start - half, end + half, middle)

        # the upper pieces run out to the sides, where the ports are
        for (net, y), xs in outputs.taps.items():
            if y == outputs.upper:
                xs.append(edge - half if net == "outn" else half - edge)
            self.bus("metal2", min(xs) - half, max(xs) + half, y)
        for side, net in ((-1, "outp"), (1, "outn")):
            sheet.label("metal2", net, side * (edge - half), outputs.upper)

    # WHOLE BLOCK

    def draw(self):
        rule, sheet = self.rule, self.sheet

        # INPUT AND TAIL ROWS
        # the rows' wells are on different nets, NW.b1 apart
        input_row, input_buses, input_middle, input_well = self.input_row(0.0)
        tail_bottom = up(input_row.activ.top + 2 * rule["NW_c"] + rule["NW_b1"] + 0.02)
        tail_row, vbp_y, tail_middle, vdd_y, tail_well = self.tail_row(tail_bottom)
        edge = max(input_well.right, tail_well.right)
        sheet.box("metal2", -self.pad / 2, input_middle, self.pad / 2, tail_middle)
        sheet.label("metal2", "tail", 0.0, input_middle)
        self.bus("metal1", -edge, edge, vbp_y)
        sheet.label("metal1", "vbp", self.pad / 2 - edge, vbp_y)
        sheet.label("metal1", "vdd", 0.0, vdd_y)

        # inputs in from the sides on Metal2, dropped onto their gate buses at mirrored points
        entry_y = (input_row.activ.top + self.gate_level(1)[2] + tail_bottom - self.gate_level(0)[2]) / 2
        drop = [gate for gate, net in zip(input_row.gates, INPUT_GATES) if net == "inn"][-1].center().x
        for side, net in ((-1, "inp"), (1, "inn")):
            x = side * drop
            self.via1(x, input_buses[net])
            sheet.box("metal2", x - self.pad / 2, input_buses[net], x + self.pad / 2, entry_y)
            self.bus("metal2", side * edge, x, entry_y)
            sheet.label("metal2", net, side * (edge - self.pad / 2), entry_y)

        # OUTPUTS
        # tracks below the end ties' Metal1, which the park drains pass
        upper = input_row.activ.bottom - up(self.gate_level(0)[1] + rule["M1_b"] + self.pad / 2)
        outputs = Outputs(upper, upper - self.track)
        for strip, net in zip(input_row.strips, INPUT_DIFFUSIONS):
            if net.startswith("out"):
                y = outputs.tap(net, strip.center().x)
                sheet.box("metal1", strip.left, y, strip.right, input_row.activ.bottom)
                self.via1(strip.center().x, y)

        # LOADS AND POWER-DOWN
        # from the top: loads, two foot tracks, the en track, the switch stacks and the vss rail
        load = sheet.device("nmos", LOAD)
        drain_inset = load.activ.right - load.strips[-1].right
        loads_top = up(outputs.lower - self.pad / 2 - rule["M1_b"] + drain_inset)
        loads_top = min(loads_top, input_well.bottom - rule["NW_d"] - 0.02)
        loads_bottom = loads_top - load.activ.width()
        foot_tracks = {"footp": loads_bottom - up(self.pad / 2 + rule["M1_b"] - drain_inset + 0.02)}
        foot_tracks["footn"] = foot_tracks["footp"] - self.track
        en_y = foot_tracks["footn"] - self.track
        start, end, _ = self.gate_level(0)
        stack_bottom = en_y - (start + end) / 2 - sheet.device("nmos", STACK).activ.height()
        rail_top_activ = up(stack_bottom - rule["pSD_j"] - rule["pSD_c1"] - 0.07)
        rail_bottom_activ = rail_top_activ - self.tie_width
        rail_top = rail_top_activ - rule["Cnt_c"] + rule["M1_c1"]

        foot_taps, loads_edge, loads_metal = self.loads(loads_top, outputs, foot_tracks, rail_top)

        # each switch stack's foot rises between the two innermost source stubs
        xs = sorted({round(abs(x), 3) for x in foot_taps["footp"] + foot_taps["footn"]})
        between = up((xs[0] + xs[1]) / 2)
        for side, name in ((-1, "footp"), (1, "footn")):
            self.stack(side, en_y, side * between, foot_tracks[name], rail_top)
            foot_taps[name].append(side * between)
        for name, xs in foot_taps.items():
            self.bus("metal2", min(xs) - self.pad / 2, max(xs) + self.pad / 2, foot_tracks[name])

        # park devices beside the loads, with vdd brought down on Metal3
        park_edge = loads_edge + rule["NW_d"] + MARGIN
        park_top = input_well.bottom - rule["NW_b1"] - MARGIN
        en_reach = 0.0
        for side, out in ((-1, "outp"), (1, "outn")):
            tie_x, tie_y, gate_x, drain_x = self.park(side, park_edge, park_top, outputs.upper, en_y)
            outputs.tap(out, drain_x)
            en_reach = max(en_reach, abs(gate_x))
            self.vdd_drop(tie_x, tie_y, vdd_y)
            sheet.box("metal1", tie_x, vdd_y - self.pad / 2, 0.0, vdd_y + self.pad / 2)
        self.cross_outputs(outputs, edge)
        self.bus("metal2", -en_reach - self.pad / 2, en_reach + self.pad / 2, en_y)
        sheet.label("metal2", "en", 0.0, en_y)

        # vss rail along the bottom
        self.tie(-loads_metal, rail_bottom_activ, loads_metal, rail_top_activ, substrate=True)
        sheet.label("metal1", "vss", 0.0, (rail_bottom_activ + rail_top_activ) / 2)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sar_preamp")
    parser.add_argument("output", nargs="?", default=str(OUTPUT))
    args = parser.parse_args(argv)
    try:
        rule, layers = kit.rules_and_layers(NEEDED, DRAWN)
        kit.load_devices()
        sheet = Sheet(layers, kit.text_layers(TEXTS))
        Preamp(rule, sheet).draw()
    except measure_rules.RuleError as error:
        print(f"sar_preamp: {error}", file=sys.stderr)
        return 1
    sheet.write(Path(args.output))
    box = sheet.cell.dbbox()
    print(f"sar_preamp: {box.width():.2f} x {box.height():.2f} um, {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
