# prints "label found expected" for the neighbours in the arrays of the
# abutment check, read from folder; aon and gated name the cells of each site
import os

import pya

FLIPS = ("N", "FN")
UPRIGHT = {"N": "N", "FN": "FN", "FS": "N", "S": "FN"}
ROW = 3.78
SITE = 0.48


def load(name):
    layout = pya.Layout()
    layout.read(os.path.join(folder, name + ".gds"))
    outline = layout.find_layer(189, 4)
    placed = []
    for instance in layout.top_cell().each_inst():
        trans = instance.dcplx_trans
        box = trans * instance.cell.dbbox_per_layer(outline)
        orientation = {(0, False): "N", (180, True): "FN", (0, True): "FS", (180, False): "S"}[
            (int(round(trans.angle)) % 360, trans.is_mirror())]
        placed.append((instance.cell.name, orientation, box))
    return placed


def rows_of(cell):
    first = int(round(cell[2].bottom / ROW))
    return range(first, first + int(round(cell[2].height() / ROW)))


def beside(placed):
    junctions = []
    for row in set(row for cell in placed for row in rows_of(cell)):
        cells = sorted((cell for cell in placed if row in rows_of(cell)), key=lambda cell: cell[2].left)
        for left, right in zip(cells, cells[1:]):
            if abs(left[2].right - right[2].left) < 1e-6:
                junctions.append((row, left, right))
    return junctions


def across(placed):
    pairs = []
    for lower in placed:
        for upper in placed:
            if abs(lower[2].top - upper[2].bottom) < 1e-6 and lower[2].left < upper[2].right - 1e-6 \
                    and upper[2].left < lower[2].right - 1e-6:
                rail = "VSS" if lower[1] in ("FS", "S") or lower[2].height() > ROW + 1e-6 else "VDD"
                pairs.append((rail, lower, upper))
    return pairs


# rows of one flip each, alternating, and double-height cells on unflipped rows
def misplaced(placed):
    count = 0
    flipped = {}
    for cell in placed:
        if abs(cell[2].left / SITE - round(cell[2].left / SITE)) > 1e-6 \
                or abs(cell[2].bottom / ROW - round(cell[2].bottom / ROW)) > 1e-6:
            count += 1
        rows = list(rows_of(cell))
        for offset, row in enumerate(rows):
            state = (cell[1] in ("FS", "S")) != (offset % 2 == 1)
            if flipped.setdefault(row, state) != state:
                count += 1
    for row in flipped:
        if row + 1 in flipped and flipped[row] == flipped[row + 1]:
            count += 1
    return count


def report(label, found, expected):
    print("%s %d %d" % (label, found, expected))


aon_cells = aon.split()
gated_cells = gated.split()

placed = load("abutment_twg_aon")
pairs = set((left[0], left[1], right[0], right[1]) for row, left, right in beside(placed)
            if left[1] in FLIPS and right[1] in FLIPS)
report("aon pairs", len(pairs), (len(aon_cells) * len(FLIPS)) ** 2)
for rail in ("VSS", "VDD"):
    meetings = [(lower, upper) for side, lower, upper in across(placed) if side == rail]
    report("aon across " + rail, len(set((lower[0], upper[0]) for lower, upper in meetings)), len(aon_cells) ** 2)
    itself = set((lower[0], lower[1], upper[1]) for lower, upper in meetings
                 if lower[0] == upper[0] and abs(lower[2].left - upper[2].left) < 1e-6)
    report("aon itself across " + rail, len(itself), len(aon_cells) * len(FLIPS) ** 2)
report("aon foreign", len([cell for cell in placed if cell[0] not in aon_cells]), 0)
report("aon misplaced", misplaced(placed), 0)

placed = load("abutment_CoreSite")
kits = set(cell[0] for cell in placed if cell[0].startswith("sg13g2_"))
sides = set()
pairs = set()
for row, left, right in beside(placed):
    if left[0] in gated_cells and right[0] in kits:
        sides.add((row % 2, "right", left[0], left[1], right[0], UPRIGHT[right[1]]))
    elif right[0] in gated_cells and left[0] in kits:
        sides.add((row % 2, "left", right[0], right[1], left[0], UPRIGHT[left[1]]))
    elif left[0] in gated_cells and right[0] in gated_cells:
        pairs.add((left[0], left[1], right[0], right[1]))
report("CoreSite kit sides", len(sides), len(gated_cells) * len(kits) * 2 * 2 * len(FLIPS) ** 2)
report("CoreSite pairs", len(pairs), (len(gated_cells) * len(FLIPS)) ** 2)
meetings = [(lower, upper) for rail, lower, upper in across(placed) if rail == "VSS"]
for label, offset in (("aligned", 0), ("one site apart", SITE)):
    stacked = set((lower[0], lower[1], upper[0], upper[1]) for lower, upper in meetings
                  if lower[0] in gated_cells and upper[0] in gated_cells
                  and abs(abs(upper[2].left - lower[2].left) - offset) < 1e-6)
    report("CoreSite stacked " + label, len(stacked), (len(gated_cells) * len(FLIPS)) ** 2)
met = set(kit[0] for lower, upper in meetings for cell, kit in ((lower, upper), (upper, lower))
          if cell[0] in gated_cells and kit[0] in kits)
report("CoreSite kit across VSS", len(met), len(kits))
report("CoreSite foreign", len([cell for cell in placed if cell[0] not in gated_cells and cell[0] not in kits]), 0)
report("CoreSite misplaced", misplaced(placed), 0)
