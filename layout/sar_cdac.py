import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "layout")]

import kit  # noqa: E402
import measure_rules  # noqa: E402
from giebel import placement, write_cdac  # noqa: E402

TOP = "sar_cdac"
OUTPUT = ROOT / "build" / "layout" / "sar_cdac.gds"
GRID = 0.005
MARGIN = 0.3  # frame metals stop short of the block's edge
LABELS = [*reversed(range(placement.BITS)), placement.TERMINATION]
DRAWN = ["activ", "psd", "cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4",
         "metal5", "mim", "topvia1", "topmetal1", "topvia2", "topmetal2"]
TEXTS = ["metal4", "metal5", "topmetal2"]
NEEDED = ["Mim_c", "Mim_d", "TV1_a", "TV1_b", "TV1_d", "TM1_b", "TV2_a", "TV2_c", "TV2_d", "TM2_a", "Mn_a",
          "Mn_b", "Mn_d", "Mn_e", "Vn_a", "Vn_b", "Vn_b1", "Vn_c1", "V1_a", "V1_b", "M1_c1", "Cnt_a", "Cnt_b",
          "Cnt_c", "pSD_a", "pSD_c1"]


def up(value):
    return math.ceil(value / GRID - 1e-6) * GRID


def column_labels(grid):
    """Labels of the P half in each column, heaviest first. The N half mirrors them."""
    return [[label for label in LABELS if any(cells[column] == ("p", label) for cells in grid)]
            for column in range(len(grid[0]))]


# PITCH AND CHANNELS

class Plan:
    def __init__(self, rule, grid):
        self.rule = rule
        self.slots = max(map(len, column_labels(grid)))
        self.unit = write_cdac.UNIT_UM
        self.plate = self.unit + 2 * rule["Mim_c"]
        self.top_space = rule["TM1_b"]
        self.top_pad = rule["TV2_a"] + 2 * max(rule["TV2_c"], rule["TV2_d"])
        self.line = rule["Mn_a"]
        self.track = rule["Mn_a"] + rule["Mn_b"]

        # a ring dummy's TopVia1 sits as far out on its MIM as MIM.d lets it
        self.ring_shift = up(self.unit / 2 - rule["Mim_d"] - rule["TV1_a"] / 2)
        self.ring_reach = up(rule["TV1_a"] / 2 + rule["TV1_d"] - self.ring_shift)

        # The top-plate sheet covers the whole plate of every edge unit, as it does an inner one,
        # and keeps the TopMetal1 space to the ring's TopMetal1 and between the halves.
        self.pitch = up(max(
            self.plate + rule["Mn_e"],
            self.plate / 2 + self.top_space + self.ring_reach,
            rule["TV1_a"] + 2 * rule["TV1_d"] + self.top_space,
            self.slots * self.track,
        ))
        self.gap = self.pitch - self.plate
        self.join_reach = (self.pitch - self.top_space) / 2
        self.dummy_keepout = self.top_pad / 2 + self.top_space

        # channels: column tracks on Metal3 under the plates, Metal4 shields in the row and column gaps,
        # bit buses on Metal4 outside the ring under a Metal5 sheet
        self.shield = self.gap + 2 * self.line
        self.column_shield = self.pitch - (self.slots - 1) * self.track - self.line - 2 * rule["Mn_b"]  # between two columns' pads
        self.via_step = (rule["Vn_a"] + rule["Vn_b"]) / 2
        self.pad_half = up(max(self.via_step + rule["Vn_a"] / 2 + rule["Vn_c1"], rule["Mn_d"] / self.line / 2))
        self.bus_start = self.shield / 2 + rule["Mn_e"]
        self.tie = up(rule["Cnt_a"] + 2 * rule["Cnt_c"])
        self.tie_centre = up(self.bus_start + len(LABELS) * self.track + 1.0)
        self.frame = up(self.tie_centre + 2 * MARGIN)


class Sheet:
    def __init__(self, layers, texts):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(TOP)
        self.layer = {name: self.layout.layer(*layers[name + "_drw"]) for name in DRAWN}
        self.text = {name: self.layout.layer(*texts[name]) for name in TEXTS}
        self.regions = {name: db.Region() for name in DRAWN}

    def box(self, name, left, bottom, right, top):
        self.regions[name].insert(db.DBox(left, bottom, right, top).to_itype(self.layout.dbu))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, name, text, x, y):
        self.cell.shapes(self.text[name]).insert(db.DText(text, db.DTrans(x, y)))

    def row_of_vias(self, name, size, space, start, end, across, vertical):
        """Vias of one size, evenly along a line from start to end."""
        count = max(1, int((end - start - size) / (size + space)) + 1)
        first = (start + end - count * size - (count - 1) * space) / 2
        for n in range(count):
            along = up(first + n * (size + space) - GRID / 2)
            if vertical:
                self.box(name, across - size / 2, along, across + size / 2, along + size)
            else:
                self.box(name, along, across - size / 2, along + size, across + size / 2)

    def write(self, path):
        for name, region in self.regions.items():
            # Merged grids are polygons of thousands of points, more than a GDS record holds.
            pieces = region.merged()
            pieces.break_(64, 0)
            self.cell.shapes(self.layer[name]).insert(pieces)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# THE ARRAY

def draw(plan, sheet):
    rule, pitch = plan.rule, plan.pitch
    grid = placement.array_map()
    rows, columns = len(grid), len(grid[0])
    width, height = columns * pitch, rows * pitch
    middle = rows // 2

    def centre(row, column):
        return (column + 0.5) * pitch, (rows - row - 0.5) * pitch

    # Column tracks spread evenly under the plates, which keeps the bit lines' coupling to each
    # other, and so the drivers' load, low where a column holds few bits.
    slot = {}
    span = (plan.slots - 1) / 2 * plan.track
    for column, present in enumerate(column_labels(grid)):
        step = 2 * span / (len(present) - 1) if len(present) > 1 else 0.0
        for n, label in enumerate(present):
            slot[column, label] = round((n * step - span * (len(present) > 1)) / GRID) * GRID

    # UNITS AND DUMMIES
    for row, cells in enumerate(grid):
        for column, (side, label) in enumerate(cells):
            x, y = centre(row, column)
            sheet.square("metal5", x, y, plan.plate)
            sheet.square("mim", x, y, plan.unit)
            ring = row in (0, rows - 1) or column in (0, columns - 1)
            if ring:
                shift_x = plan.ring_shift * ((column == columns - 1) - (column == 0))
                shift_y = plan.ring_shift * ((row == 0) - (row == rows - 1))
                sheet.square("topvia1", x + shift_x, y + shift_y, rule["TV1_a"])
            else:
                sheet.square("topvia1", x, y, rule["TV1_a"])

            if side is None:
                # the bottom plate ties to the shield in the row gap above
                half = rule["Vn_a"] / 2
                sheet.square("via4", x, y, rule["Vn_a"])
                sheet.box("metal4", x - plan.line / 2, y - half - rule["Vn_c1"], x + plan.line / 2, y + pitch / 2)
                continue

            track = x + slot[column, label]
            sheet.box("metal4", track - plan.line / 2, y - plan.pad_half, track + plan.line / 2, y + plan.pad_half)
            sheet.square("via4", track, y + plan.via_step, rule["Vn_a"])
            sheet.square("via3", track, y - plan.via_step, rule["Vn_a"])

    # GAP SHIELDS AND SPINES ON METAL4
    spine = plan.frame - MARGIN
    for k in range(rows + 1):
        sheet.box("metal4", -spine, k * pitch - plan.shield / 2, width + spine, k * pitch + plan.shield / 2)
    for k in range(columns + 1):
        sheet.box("metal4", k * pitch - plan.column_shield / 2, -plan.shield / 2, k * pitch + plan.column_shield / 2, height + plan.shield / 2)
    for left in (-spine, width):
        sheet.box("metal4", left, -plan.shield / 2, left + spine, height + plan.shield / 2)

    # BIT TRACKS AND BUSES
    endcap = rule["Vn_a"] / 2 + rule["Vn_c1"]
    for side, sign in (("p", 1), ("n", -1)):
        edge = height if sign > 0 else 0.0
        boundary = middle * pitch + sign * rule["Mn_b"] / 2
        for n, label in enumerate(LABELS):
            bus = edge + sign * (plan.bus_start + n * plan.track + plan.line / 2)
            reach = -spine
            for column in range(columns):
                if (column, label) not in slot:
                    continue
                x = centre(0, column)[0] + slot[column, label]
                far = bus + sign * endcap
                sheet.box("metal3", x - plan.line / 2, min(boundary, far), x + plan.line / 2, max(boundary, far))
                sheet.square("via3", x, bus, rule["Vn_a"])
                reach = x + endcap
            sheet.box("metal4", -plan.frame, bus - plan.line / 2, reach, bus + plan.line / 2)
            sheet.label("metal4", write_cdac.bit_line(side, label), -plan.frame + plan.line / 2, bus)

    # METAL5 FRAME OVER THE BUSES
    outer = db.Region(db.DBox(-spine, -spine, width + spine, height + spine).to_itype(sheet.layout.dbu))
    inner = db.Region(db.DBox(-plan.gap / 2, -plan.gap / 2, width + plan.gap / 2, height + plan.gap / 2).to_itype(sheet.layout.dbu))
    sheet.regions["metal5"].insert(outer - inner)
    for left in (-spine + MARGIN, width + MARGIN):
        right = left + spine - plan.gap / 2 - 2 * MARGIN
        for k in range(rows):
            y = (k + 0.5) * pitch
            sheet.row_of_vias("via4", rule["Vn_a"], rule["Vn_b1"], left, right, y, vertical=False)
    sheet.label("metal5", "vss", -plan.frame / 2, middle * pitch)

    # SUBSTRATE TIE RING
    tie, psd = plan.tie, plan.tie + 2 * rule["pSD_c1"]
    metal1 = rule["Cnt_a"] + 2 * rule["M1_c1"]
    t = plan.tie_centre
    for name, size in (("activ", tie), ("psd", max(psd, rule["pSD_a"])), ("metal1", metal1)):
        sheet.box(name, -t - size / 2, -t - size / 2, width + t + size / 2, -t + size / 2)
        sheet.box(name, -t - size / 2, height + t - size / 2, width + t + size / 2, height + t + size / 2)
        sheet.box(name, -t - size / 2, -t - size / 2, -t + size / 2, height + t + size / 2)
        sheet.box(name, width + t - size / 2, -t - size / 2, width + t + size / 2, height + t + size / 2)
    for across, vertical, start, end in ((-t, True, -t, height + t), (width + t, True, -t, height + t),
                                         (-t, False, -t + tie, width + t - tie), (height + t, False, -t + tie, width + t - tie)):
        sheet.row_of_vias("cont", rule["Cnt_a"], rule["Cnt_b"], start - rule["Cnt_a"] / 2, end + rule["Cnt_a"] / 2, across, vertical)

    # tie ring up to the Metal4 spines
    strip = up(rule["Vn_a"] + 2 * rule["Vn_c1"])
    for x in (-t, width + t):
        for name in ("metal2", "metal3"):
            sheet.box(name, x - strip / 2, 0, x + strip / 2, height)
        sheet.row_of_vias("via1", rule["V1_a"], rule["V1_b"], 0, height, x, vertical=True)
        for name in ("via2", "via3"):
            sheet.row_of_vias(name, rule["Vn_a"], rule["Vn_b"], 0, height, x, vertical=True)

    # TOP PLATES ON TOPMETAL1
    for side, sign in (("p", 1), ("n", -1)):
        half_rows = range(1, middle) if side == "p" else range(middle, rows - 1)
        outer_row, inner_row = (half_rows[0], half_rows[-1]) if side == "p" else (half_rows[-1], half_rows[0])
        x_first, x_last = centre(0, 1)[0] - plan.plate / 2, centre(0, columns - 2)[0] + plan.plate / 2
        y_outer = centre(outer_row, 0)[1] + sign * plan.plate / 2
        y_inner = centre(inner_row, 0)[1] - sign * plan.join_reach
        top = db.Region(db.DBox(x_first, min(y_outer, y_inner), x_last, max(y_outer, y_inner)).to_itype(sheet.layout.dbu))

        # inner dummies: own pad, tied to the ring through TopMetal2
        for row in half_rows:
            for column in range(1, columns - 1):
                if grid[row][column][0] is not None:
                    continue
                x, y = centre(row, column)
                clear = plan.dummy_keepout
                top -= db.Region(db.DBox(x - clear, y - clear, x + clear, y + clear).to_itype(sheet.layout.dbu))
                sheet.square("topmetal1", x, y, plan.top_pad)
                sheet.square("topvia2", x, y, rule["TV2_a"])
                ring_y = (height + plan.frame / 2) if sign > 0 else -plan.frame / 2
                sheet.square("topvia2", x, ring_y, rule["TV2_a"])
                sheet.box("topmetal2", x - rule["TM2_a"] / 2, min(y, ring_y) - plan.top_pad / 2,
                          x + rule["TM2_a"] / 2, max(y, ring_y) + plan.top_pad / 2)

        # port on TopMetal2 at the left edge
        x, y = centre((outer_row + inner_row) // 2, 1)
        sheet.square("topvia2", x, y, rule["TV2_a"])
        sheet.box("topmetal2", -plan.frame, y - rule["TM2_a"] / 2, x + plan.top_pad / 2, y + rule["TM2_a"] / 2)
        sheet.label("topmetal2", f"top{side}", -plan.frame + rule["TM2_a"] / 2, y)
        sheet.regions["topmetal1"].insert(top)

    # ring of dummy top plates, tied down to the Metal5 frame
    x0, y0 = centre(rows - 1, 0)
    x1, y1 = centre(0, columns - 1)
    ring = outer - db.Region(db.DBox(x0 + plan.ring_reach, y0 + plan.ring_reach, x1 - plan.ring_reach, y1 - plan.ring_reach).to_itype(sheet.layout.dbu))
    sheet.regions["topmetal1"].insert(ring)
    middle_frame = (spine + plan.gap / 2) / 2
    for across, vertical, start, end in ((-middle_frame, True, 0, height), (width + middle_frame, True, 0, height),
                                         (-middle_frame, False, 0, width), (height + middle_frame, False, 0, width)):
        sheet.row_of_vias("topvia1", rule["TV1_a"], 4 * rule["TV1_b"], start, end, across, vertical)
    return sheet


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sar_cdac")
    parser.add_argument("output", nargs="?", default=str(OUTPUT))
    args = parser.parse_args(argv)
    try:
        rule, layers = kit.rules_and_layers(NEEDED, DRAWN)
        plan = Plan(rule, placement.array_map())
        sheet = draw(plan, Sheet(layers, kit.text_layers(TEXTS)))
    except measure_rules.RuleError as error:
        print(f"sar_cdac: {error}", file=sys.stderr)
        return 1
    sheet.write(Path(args.output))
    print(f"sar_cdac: pitch {plan.pitch:g} um, {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
