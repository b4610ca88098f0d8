# Row cells beside the neighbours that their rows allow, through the kit's DRC
# decks. Run as
#   klayout -b -r layout/abutment.py -rd cells="..." -rd gds_dir=build/gds
#       -rd lef_dir=build/lef -rd kit=$PDK_ROOT/ihp-sg13g2 -rd out_dir=build/abutment
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

import pya


# KLayout turns sys.exit with a message into exit code 0, so the message and the
# code are given apart
def fail(message):
    sys.stderr.write("abutment.py: " + message + "\n")
    sys.stderr.flush()
    sys.exit(1)


TAP = "twg_tap"
SITE_WIDTH = 0.48
OUTLINE = pya.LayerInfo(189, 4)
KIT_FILLER = "sg13g2_fill_1"

# besides a flip-flop, an inverter and the filler, the kit cells whose NWell
# (slgcp_1, 0.30 um past the side), GatPoly and Metal1 (and2_1, 0.105 um
# inside) or Activ and Cont (o21ai_1, xor2_1, decap_4) come nearest their sides
KIT_NEIGHBOURS = ["sg13g2_dfrbpq_1", "sg13g2_inv_1", "sg13g2_fill_1", "sg13g2_decap_4",
                  "sg13g2_slgcp_1", "sg13g2_and2_1", "sg13g2_o21ai_1", "sg13g2_xor2_1"]

# The kit's runner adds the maximal deck unless told not to, and in this kit
# only that deck holds TGO.b, TGO.e, NW.c1, NW.d1 and pSD.k. It is the longer
# run, so it starts first.
DECKS = [("maximal", "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"),
         ("main", "libs.tech/klayout/tech/drc/ihp-sg13g2.drc")]
DECK_TIMEOUT = 3600

MIRRORED = {"N": "FS", "FN": "S", "FS": "N", "S": "FN"}


def parameter(name):
    if not globals().get(name):
        fail("missing -rd " + name)
    return globals()[name]


def read_lef(path):
    if not os.path.isfile(path):
        fail("no LEF " + path)
    macros = {}
    name = None
    with open(path) as lef:
        for number, line in enumerate(lef, 1):
            words = line.replace(";", " ").split()
            if not words:
                continue
            if words[0] == "MACRO" and len(words) == 2:
                name = words[1]
                macros[name] = {}
            elif name is None:
                continue
            elif words[0] == "SIZE":
                try:
                    macros[name]["size"] = (float(words[1]), float(words[3]))
                except (IndexError, ValueError):
                    fail("%s:%d: unreadable SIZE" % (path, number))
            elif words[0] == "SYMMETRY":
                macros[name]["symmetry"] = set(words[1:])
            elif words[0] == "SITE" and len(words) == 2:
                macros[name]["site"] = words[1]
            elif words[0] == "END" and words[1:] == [name]:
                name = None
    return macros


def macro(macros, name, path):
    if name not in macros:
        fail("no MACRO %s in %s" % (name, path))
    for key in ("size", "symmetry", "site"):
        if key not in macros[name]:
            fail("MACRO %s in %s has no %s" % (name, path, key.upper()))
    return macros[name]


# cells are placed by the size of their abstract and checked by their layout
class Library:
    def __init__(self, cells, gds_dir, lef_dir, kit):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.outline = self.layout.layer(OUTLINE)
        self.indices = {}
        self.macros = {}
        for name in cells:
            path = os.path.join(gds_dir, name + ".gds")
            if not os.path.isfile(path):
                fail("no GDS for %s: %s" % (name, path))
            source = pya.Layout()
            try:
                source.read(path)
            except RuntimeError as error:
                fail("cannot read %s: %s" % (path, error))
            self.take(source, name, path)
            lef = os.path.join(lef_dir, name + ".lef")
            self.macros[name] = macro(read_lef(lef), name, lef)

        self.kit_gds = os.path.join(kit, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
        self.kit_lef = os.path.join(kit, "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
        if not os.path.isfile(self.kit_gds):
            fail("no kit GDS " + self.kit_gds)
        self.kit_macros = read_lef(self.kit_lef)
        self.kit_source = None

    def take(self, source, name, path):
        cell = source.cell(name)
        if cell is None:
            fail("%s holds no cell %s" % (path, name))
        target = self.layout.create_cell(name)
        target.copy_tree(cell)
        if target.bbox_per_layer(self.outline).empty():
            fail("%s in %s has no outline on %s" % (name, path, OUTLINE))
        self.indices[name] = target.cell_index()

    def kit(self, name):
        if name not in self.indices:
            self.macros[name] = macro(self.kit_macros, name, self.kit_lef)
            if self.kit_source is None:
                self.kit_source = pya.Layout()
                self.kit_source.read(self.kit_gds)
            self.take(self.kit_source, name, self.kit_gds)
        return name

    def size(self, name):
        return self.macros[name]["size"]

    def symmetry(self, name):
        return self.macros[name]["symmetry"]

    def site(self, name):
        return self.macros[name]["site"]

    # in a row that is not flipped
    def flips(self, name):
        return ["N", "FN"] if "Y" in self.symmetry(name) else ["N"]


class Placed:
    def __init__(self, name, orientation, box, trans):
        self.name = name
        self.orientation = orientation
        self.box = box
        self.trans = trans

    def __str__(self):
        return "%s %s at (%g, %g)" % (self.name, self.orientation, self.box.left, self.box.bottom)


class Array:
    def __init__(self, name, library):
        self.name = name
        self.library = library
        self.top = library.layout.create_cell(name)
        self.placed = []

    def place(self, name, orientation, x, y):
        width, height = self.library.size(name)
        trans = {"N": pya.DTrans(0, False, x, y),
                 "FN": pya.DTrans(2, True, x + width, y),
                 "FS": pya.DTrans(0, True, x, y + height),
                 "S": pya.DTrans(2, False, x + width, y + height)}[orientation]
        self.top.insert(pya.DCellInstArray(self.library.indices[name], trans))
        self.placed.append(Placed(name, orientation, pya.DBox(x, y, x + width, y + height), trans))
        return width

    # a layout that reaches past its abstract overlaps its neighbour
    def overlaps(self):
        layout = self.library.layout
        outlines = pya.Region()
        outlines.merged_semantics = False
        for placed in self.placed:
            box = layout.cell(self.library.indices[placed.name]).dbbox_per_layer(self.library.outline)
            outlines.insert((placed.trans * box).to_itype(layout.dbu))
        lines = []
        for polygon in outlines.merged(False, 2).each():
            box = polygon.bbox().to_dtype(layout.dbu)
            cells = " and ".join(str(placed) for placed in self.nearest(box))
            lines.append("outline: %s overlap by %g x %g um" % (cells, box.width(), box.height()))
        return lines

    def nearest(self, box, count=2):
        def distance(index):
            other = self.placed[index].box
            dx = max(other.left - box.right, box.left - other.right, 0.0)
            dy = max(other.bottom - box.top, box.bottom - other.top, 0.0)
            return (dx * dx + dy * dy, index)
        ranked = sorted(range(len(self.placed)), key=distance)
        return [self.placed[index] for index in ranked[:count]]

    def write(self, path):
        if not self.placed:
            fail("the array %s is empty" % self.name)
        options = pya.SaveLayoutOptions()
        options.select_cell(self.top.cell_index())
        self.library.layout.write(path, options)


def place_row(array, units, x, y, mirrored):
    for name, orientation in units:
        x += array.place(name, MIRRORED[orientation] if mirrored else orientation, x, y)
    return x


def ordered_pairs(library, cells):
    pairs = []
    for first in cells:
        for second in cells:
            for first_flip in library.flips(first):
                for second_flip in library.flips(second):
                    pairs.append(((first, first_flip), (second, second_flip)))
    return pairs


# The rows below and above, across VSS and VDD, hold the same pairs swapped, so
# a cell meets every other cell across both rails, and itself wherever a pair
# is one cell twice in one flip.
def aon_array(library, cells):
    if TAP not in cells:
        fail("no tap %s among the always-on cells" % TAP)
    height = library.size(TAP)[1]
    for name in cells:
        if library.size(name)[1] != height:
            fail("%s is not one always-on row high" % name)
        if "X" not in library.symmetry(name):
            fail("%s has no SYMMETRY X, which the flipped rows need" % name)

    forward = []
    swapped = []
    for first, second in ordered_pairs(library, cells):
        forward += [(TAP, "N"), first, second]
        swapped += [(TAP, "N"), second, first]

    array = Array("abutment_twg_aon", library)
    for row, (units, mirrored) in enumerate([(swapped, True), (forward, False), (swapped, True)]):
        place_row(array, units + [(TAP, "N")], 0.0, row * height, mirrored)
    return array


# a double-height cell spans the R0 row at y and the MX row above it, and any
# other cell stands in both
def gated(array, name, orientation, x, y, height):
    width, cell_height = array.library.size(name)
    array.place(name, orientation, x, y)
    if abs(cell_height - height) < 1e-6:
        array.place(name, MIRRORED[orientation], x, y + height)
    return width


def kit_row(array, start, end, y, mirrored):
    library = array.library
    x = start
    count = 0
    while True:
        name = KIT_NEIGHBOURS[count % len(KIT_NEIGHBOURS)]
        flips = library.flips(name)
        if x + library.size(name)[0] > end + 1e-6:
            break
        x = place_row(array, [(name, flips[(count // len(KIT_NEIGHBOURS)) % len(flips)])], x, y, mirrored)
        count += 1
    while x + SITE_WIDTH <= end + 1e-6:
        x = place_row(array, [(KIT_FILLER, "N")], x, y, mirrored)


# Kit rows meet the cells between kit cells across both VSS rails. The pairs
# of gated cells meet the same pairs swapped, aligned above and one site to the
# right below.
def coresite_array(library, cells):
    for name in KIT_NEIGHBOURS + [KIT_FILLER]:
        library.kit(name)
    height = library.size(KIT_FILLER)[1]
    for name in cells:
        if min(abs(library.size(name)[1] - rows * height) for rows in (1, 2)) > 1e-6:
            fail("%s is neither one nor two CoreSite rows high" % name)

    array = Array("abutment_CoreSite", library)

    # between kit cells
    x = 0.0
    for name in cells:
        for kit in KIT_NEIGHBOURS:
            for orientation in library.flips(name):
                for kit_orientation in library.flips(kit):
                    x += gated(array, kit, kit_orientation, x, 0, height)
                    x += gated(array, name, orientation, x, 0, height)
                    x += gated(array, kit, kit_orientation, x, 0, height)
    pairs = x

    # beside each other
    forward = []
    swapped = []
    for first, second in ordered_pairs(library, cells):
        forward += [first, second]
        swapped += [second, first]
    for units, x, y in ((forward, pairs, 0), (swapped, pairs, 2 * height),
                        (swapped, pairs + SITE_WIDTH, -2 * height)):
        for name, orientation in units:
            x += gated(array, name, orientation, x, y, height)

    kit_row(array, 0, pairs, 2 * height, False)
    kit_row(array, 0, pairs + SITE_WIDTH, -height, True)
    return array


# a cell a line, as "name orientation x y"
def case_array(library, path):
    if not os.path.isfile(path):
        fail("no case " + path)
    array = Array("abutment_case", library)
    with open(path) as case:
        for number, line in enumerate(case, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            try:
                if len(words) != 4 or words[1] not in MIRRORED:
                    raise ValueError
                x, y = float(words[2]), float(words[3])
            except ValueError:
                fail("%s:%d: not 'name orientation x y': %s" % (path, number, line.strip()))
            if words[0] not in library.indices:
                if words[0] not in library.kit_macros:
                    fail("%s:%d: no cell %s" % (path, number, words[0]))
                library.kit(words[0])
            array.place(words[0], words[1], x, y)
    return array


def run_decks(runs, jobs):
    pending = list(runs)
    running = []

    def stop(message):
        for process, log, log_path, start in running:
            if process.poll() is None:
                process.kill()
                process.wait()
        fail(message)

    while pending or running:
        while pending and len(running) < jobs:
            command, log_path = pending.pop(0)
            log = open(log_path, "w")
            log.write(" ".join(command) + "\n")
            log.flush()
            try:
                process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
            except OSError as error:
                stop("cannot run %s: %s" % (command[0], error))
            running.append((process, log, log_path, time.time()))
        time.sleep(0.2)
        for entry in list(running):
            process, log, log_path, start = entry
            if process.poll() is None:
                if time.time() - start > DECK_TIMEOUT:
                    stop("a deck ran out of time (%d s), see %s" % (DECK_TIMEOUT, log_path))
                continue
            log.close()
            running.remove(entry)
            if process.returncode != 0:
                stop("a deck exited with %d, see %s" % (process.returncode, log_path))


NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
POINT = re.compile(r"(%s),(%s)" % (NUMBER, NUMBER))
VALUE = re.compile(r"^(polygon|edge-pair|edge|box|path): \((.*)\)$")


# rule, description, cell and marker box in the array of each item
def read_report(path, top):
    if not os.path.isfile(path):
        fail("no report " + path)
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        fail("unreadable report %s: %s" % (path, error))
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        fail("%s is not a report database with categories and items" % path)
    if root.findtext("top-cell") != top:
        fail("%s is a report on %s, not on %s" % (path, root.findtext("top-cell"), top))

    rules = {}
    for category in categories.iter("category"):
        name = (category.findtext("name") or "").strip()
        if not name:
            fail("%s has a category without a name" % path)
        rules[name] = " ".join((category.findtext("description") or "").split())
    if not rules:
        fail("%s holds no rule categories" % path)

    # a deep run reports an error of a cell's own in that cell, once
    frames = {top: pya.DCplxTrans()}
    for cell in root.iter("cell"):
        name = (cell.findtext("name") or "").strip()
        variant = (cell.findtext("variant") or "").strip()
        for reference in cell.iter("ref"):
            if (reference.findtext("parent") or "").strip() == top:
                key = name + ":" + variant if variant else name
                frames.setdefault(key, pya.DCplxTrans.from_s(reference.findtext("trans") or ""))

    markers = []
    for number, item in enumerate(items.findall("item"), 1):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in rules:
            fail("%s: item %d is of no category of the report: '%s'" % (path, number, rule))
        cell = (item.findtext("cell") or "").strip()
        if cell not in frames:
            fail("%s: item %d of %s is in %s, which the array does not place" % (path, number, rule, cell))
        values = [value.text or "" for value in item.iter("value")]
        if not values:
            fail("%s: item %d of %s has no marker" % (path, number, rule))
        box = pya.DBox()
        for value in values:
            match = VALUE.match(value.strip())
            points = POINT.findall(match.group(2)) if match else []
            if not points:
                fail("%s: item %d of %s has an unreadable marker: %s" % (path, number, rule, value))
            for x, y in points:
                box += pya.DPoint(float(x), float(y))
        markers.append((rule, rules[rule], cell, frames[cell] * box))
    return markers


def judge(array, report, deck):
    lines = []
    for rule, description, cell, box in read_report(report, array.name):
        cells = " and ".join(str(placed) for placed in array.nearest(box))
        inside = ", found inside %s" % cell if cell != array.name else ""
        lines.append("%s %s: %s, marker (%g, %g; %g, %g)%s [%s]" % (
            deck, rule, cells, box.left, box.bottom, box.right, box.top, inside, description))
    return lines


started = time.time()
cells = parameter("cells").split()
out_dir = os.path.abspath(parameter("out_dir"))
kit = parameter("kit")
library = Library(cells, parameter("gds_dir"), parameter("lef_dir"), kit)
try:
    jobs = max(int(globals().get("jobs") or 1), 1)
except ValueError:
    fail("-rd jobs is not a number")
os.makedirs(out_dir, exist_ok=True)

# a case is one array of its own, for the tests
if globals().get("case"):
    arrays = [case_array(library, case)]
else:
    sites = {"twg_aon": [], "CoreSite": []}
    for name in cells:
        if library.site(name) not in sites:
            fail("%s is on site %s, which has no array" % (name, library.site(name)))
        sites[library.site(name)].append(name)
    arrays = [aon_array(library, sites["twg_aon"]), coresite_array(library, sites["CoreSite"])]
for array in arrays:
    array.write(os.path.join(out_dir, array.name + ".gds"))

# A given report stands in for the decks, for the tests. A deck writes its
# report only at its end, and exits with 0 when that write fails, so every
# report is removed first and must be there afterwards.
reports = []
runs = []
if globals().get("report"):
    reports = [(array, "given", os.path.abspath(report)) for array in arrays]
else:
    for deck, deck_path in DECKS:
        deck_path = os.path.join(kit, deck_path)
        if not os.path.isfile(deck_path):
            fail("no deck " + deck_path)
        for array in arrays:
            path = os.path.join(out_dir, "%s.%s.lyrdb" % (array.name, deck))
            if os.path.exists(path):
                os.remove(path)
            command = [globals().get("klayout_bin") or "klayout", "-b", "-r", deck_path,
                       "-rd", "input=" + os.path.join(out_dir, array.name + ".gds"),
                       "-rd", "report=" + path, "-rd", "topcell=" + array.name,
                       "-rd", "threads=1", "-rd", "run_mode=deep"]
            runs.append((command, os.path.join(out_dir, "%s.%s.log" % (array.name, deck))))
            reports.append((array, deck, path))
run_decks(runs, jobs)

count = 0
for array in arrays:
    lines = array.overlaps()
    for owner, deck, path in reports:
        if owner is array:
            lines += judge(array, path, deck)
    for line in lines:
        print(line)
    print("%s: %d cells, %d violations" % (array.name, len(array.placed), len(lines)))
    count += len(lines)
print("abutment: %d violations, %.0f s" % (count, time.time() - started))
if count:
    sys.exit(1)
