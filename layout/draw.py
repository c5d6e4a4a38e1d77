import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}
PIN, TEXT = 2, 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

VIA = 0.19
PAD = 0.40          # via pad, above the Metal2 and Metal3 minimum area
CUT = 0.16
BAND = (0.22, 0.62)  # gate pad Metal1 from the Activ edge, 0.22 clear of the S/D columns


class DrawError(Exception):
    pass


# DEVICES

class Device:
    """Activ box, Metal1 columns and gate fingers of a placed PCell, in um."""

    def __init__(self, cell, trans):
        layout = cell.layout()

        def boxes(name):
            index = layout.find_layer(*LAYERS[name])
            if index is None:
                return []
            found = []
            for item in cell.begin_shapes_rec(index).each():
                box = item.shape().bbox().transformed(item.trans()).transformed(trans).to_dtype(layout.dbu)
                found.append((box.left, box.bottom, box.right, box.top))
            return found

        activ = boxes("Activ")
        if activ:
            self.left, self.bottom, self.right, self.top = max(activ, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.metal = sorted(boxes("Metal1"))
        self.columns = sorted({round((b[0] + b[2]) / 2, 3) for b in self.metal})
        self.gates = sorted({(b[0], b[2]) for b in boxes("GatPoly")})
        self.contacts = len(boxes("Cont"))

    def gate_x(self, finger=0):
        return sum(self.gates[finger]) / 2


class Block:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.library = db.Library.library_by_name(LIBRARY)
        if self.library is None:
            raise DrawError(f"PCell library {LIBRARY} is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, left, bottom, right, top):
        self.top.shapes(self.layer(name)).insert(db.DBox(left, bottom, right, top))

    def pcell(self, kind, x, y, rotation=0, **params):
        declaration = self.library.layout().pcell_declaration(kind)
        if declaration is None:
            raise DrawError(f"{LIBRARY} has no PCell {kind}")

        # A misspelt parameter is silently left at its default, so refuse it here.
        unknown = set(params) - {item.name for item in declaration.get_parameters()}
        if unknown:
            raise DrawError(f"PCell {kind} has no parameter {', '.join(sorted(unknown))}")

        # A PCell whose code fails comes back empty, and KLayout carries on.
        cell = self.layout.create_cell(kind, LIBRARY, {key: str(value) for key, value in params.items()})
        if cell is None or cell.bbox().empty():
            raise DrawError(f"PCell {kind} {params} did not build")
        dbu = self.layout.dbu
        trans = db.Trans(rotation // 90, False, round(x / dbu), round(y / dbu))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return Device(cell, trans)

    def mos(self, kind, x, y, w, l, ng=1):
        """nmosHV or pmosHV with the lower left corner of its Activ at (x, y)."""
        device = self.pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)
        if len(device.columns) != ng + 1 or len(device.gates) != ng or device.contacts < ng + 1:
            raise DrawError(f"{kind} w={w}u l={l}u ng={ng} is drawn without its contacts or fingers")
        return device

    # METAL

    def strap(self, level, x1, y1, x2, y2, width=PAD):
        """A straight wire whose ends reach half a width past both points."""
        if x1 != x2 and y1 != y2:
            raise DrawError(f"{self.name}: {level} from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
        half = width / 2
        self.box(level, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, x, y, lower, upper):
        """Via stack from Metal<lower> to Metal<upper> with a pad on every level."""
        for level in range(lower, upper + 1):
            self.strap(METALS[level - 1], x, y, x, y)
        for level in range(lower, upper):
            self.strap(VIAS[level - 1], x, y, x, y, VIA)

    def column(self, device, index, y, width=0.16):
        """Runs an S/D column on Metal1 from its Activ edge out to y."""
        x = device.columns[index]
        edge = device.top if y > device.top else device.bottom
        self.box("Metal1", x - width / 2, min(edge, y), x + width / 2, max(edge, y))
        return x

    def band(self, device, side="top"):
        """Centre line of the gate pads above or below a device."""
        edge, sign = (device.top, 1) if side == "top" else (device.bottom, -1)
        return edge + sign * sum(BAND) / 2

    def gate(self, device, finger=0, side="top"):
        """Poly extension, contact and Metal1 pad at one end of a gate finger."""
        left, right = device.gates[finger]
        x = (left + right) / 2
        edge, sign = (device.top, 1) if side == "top" else (device.bottom, -1)
        poly = sorted([edge + sign * 0.18, edge + sign * 0.55])
        cut = sorted([edge + sign * 0.32, edge + sign * 0.48])
        pad = sorted([edge + sign * BAND[0], edge + sign * BAND[1]])
        self.box("GatPoly", left, poly[0], right, poly[1])
        self.box("Cont", x - CUT / 2, cut[0], x + CUT / 2, cut[1])
        self.box("Metal1", x - PAD / 2, pad[0], x + PAD / 2, pad[1])
        return x, self.band(device, side)

    # TIES AND PORTS

    def ptap(self, x, y, width, height):
        return self.pcell("ptap1", x, y, w=f"{width}u", l=f"{height}u")

    def ntap(self, x, y, width, height):
        return self.pcell("ntap1", x, y, w=f"{width}u", l=f"{height}u")

    def label(self, net, level, x, y):
        """Port pin and text on metal already drawn at (x, y)."""
        number, _ = LAYERS[level]
        half = PAD / 2
        self.top.shapes(self.layout.layer(number, PIN)).insert(db.DBox(x - half, y - half, x + half, y + half))
        self.top.shapes(self.layout.layer(number, TEXT)).insert(db.DText(net, x, y))

    def cover(self, name, margin):
        """One shape over all Activ of the block plus a margin."""
        box = db.Region(self.top.begin_shapes_rec(self.layer("Activ"))).bbox().to_dtype(self.layout.dbu)
        self.box(name, box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)

    # OUTPUT

    def write(self):
        gds = ROOT / "build" / "gds" / f"{self.name}.gds"
        png = ROOT / "doc" / "layout" / f"{self.name}.png"
        partial = gds.with_name(f"{self.name}.partial.gds")
        gds.parent.mkdir(parents=True, exist_ok=True)
        png.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(partial))

        # The committed picture is made here from the GDS just written. The GDS takes its
        # final name only after that, so make never sees a block without its picture.
        view = lay.LayoutView()
        view.load_layout(str(partial), "sg13g2")
        properties = Path(os.environ.get("KLAYOUT_PATH", "")) / "tech" / "sg13g2.lyp"
        if not properties.is_file():
            raise DrawError(f"no layer properties at {properties}")
        view.load_layer_props(str(properties))
        view.max_hier()
        view.zoom_fit()
        view.save_image(str(png), 640, 800)
        partial.replace(gds)

        for path in (gds, png):
            if not path.is_file() or path.stat().st_size == 0:
                raise DrawError(f"{path} was not written")
        box = self.top.dbbox()
        print(f"{self.name}: {box.width():.2f} x {box.height():.2f} um in {gds.relative_to(ROOT)} and {png.relative_to(ROOT)}")


# BIAS

def draw_bias(b):
    # SUBSTRATE TIES
    # The left strip, S0 and S1 are kept 0.4 um apart and joined on Metal1, because abutted
    # ptap1 cells put their contact rows closer than Cnt.b.
    b.ptap(0, 0, 1, 24.4)
    b.ptap(1.4, 0, 31.6, 1)
    for y in (0.5, 23.9):
        b.strap("Metal1", 0.5, y, 1.9, y, 0.6)

    # RB
    rb = b.pcell("rppd", 31.8, 2.0, rotation=90, w="1u", l="26.4u", b=0)
    left_head, right_head = rb.metal[0], rb.metal[-1]
    b.box("Metal1", 0.5, left_head[1], left_head[2], left_head[3])
    src_x = (right_head[0] + right_head[2]) / 2
    src_bus, d2_bus = 6.2, 8.6
    b.strap("Metal1", src_x, (right_head[1] + right_head[3]) / 2, src_x, src_bus, 0.3)

    # MB1/MB2 ROW
    # D B B A O B B D, 8u/2u units. A is MB1, O its copy MBO for the output, B the four units of MB2,
    # D the dummies on vssa. A and O sit at the centre of the B units, mirrored about it.
    row = [b.mos("nmosHV", 2.4 + 3.4 * k, 4.6, 8, 2) for k in range(8)]
    dummies, units, mb1, mbo = [row[0], row[7]], [row[1], row[2], row[5], row[6]], row[3], row[4]
    for dummy in dummies:
        _, y = b.gate(dummy, side="bottom")
        b.strap("Metal1", dummy.columns[0], y, dummy.columns[1], y)
        for k in (0, 1):
            b.column(dummy, k, 0.6)
    b.column(mb1, 0, 0.6)
    b.column(mbo, 1, 0.6)

    for unit, (source, drain) in zip(units, [(0, 1), (0, 1), (1, 0), (1, 0)]):
        b.via(unit.columns[source], src_bus, 1, 2)
        b.via(unit.columns[drain], d2_bus, 1, 2)
    b.strap("Metal2", units[0].columns[0], src_bus, src_x, src_bus)
    b.via(src_x, src_bus, 1, 2)
    b.strap("Metal2", units[0].columns[1], d2_bus, units[3].columns[0], d2_bus)

    # vbn gate line, MB1 diode
    vbn_x = 4.75
    band_a = b.band(mb1)
    for device in units + [mb1, mbo]:
        b.gate(device)
    b.column(mb1, 1, band_a)
    b.strap("Metal1", vbn_x, band_a, units[3].gate_x(), band_a)
    b.via(vbn_x, band_a, 1, 3)

    # CASCODE AND START-UP NMOS
    # Tops in line, so the gate pads share one band.
    top = 22.2
    ms2 = b.mos("nmosHV", 2.4, top - 2, 2, 1)
    ms3 = b.mos("nmosHV", 4.6, top - 2, 2, 1)
    mb2c = b.mos("nmosHV", 7.6, top - 8, 16, 1, ng=2)
    mb8 = b.mos("nmosHV", 11.8, top - 1, 1, 1)
    mb9 = b.mos("nmosHV", 14.0, top - 1, 1, 4)
    band_b = b.band(mb2c)
    b.column(ms2, 0, 23.6)
    b.column(mb9, 1, 23.6)

    # st
    b.gate(ms2)
    st_x, _ = b.gate(ms3)
    b.column(ms2, 1, band_b)
    b.strap("Metal1", ms2.columns[1], band_b, st_x, band_b)
    b.via(st_x, band_b, 1, 3)

    # vbn
    b.via(ms2.gate_x(), band_b, 1, 2)
    b.strap("Metal2", ms2.gate_x(), band_b, vbn_x, band_b)
    b.via(vbn_x, band_b, 2, 3)
    b.via(vbn_x, 21.0, 1, 3)

    # vbp
    vbp_x = mb2c.columns[1]
    b.via(vbp_x, 18.0, 1, 3)
    b.via(ms3.columns[1], 21.0, 1, 2)
    b.strap("Metal2", ms3.columns[1], 21.0, vbp_x, 21.0)
    b.via(vbp_x, 21.0, 2, 3)

    # d2
    d2_y = b.band(mb2c, "bottom")
    for k in (0, 2):
        b.column(mb2c, k, d2_y)
    b.strap("Metal1", mb2c.columns[0], d2_y, mb2c.columns[2], d2_y)
    b.via(vbp_x, d2_y, 1, 3)
    b.strap("Metal3", vbp_x, d2_bus, vbp_x, d2_y)
    b.via(vbp_x, d2_bus, 2, 3)

    # vcn
    for finger in (0, 1):
        b.gate(mb2c, finger)
    b.gate(mb8)
    b.column(mb8, 0, band_b)
    b.strap("Metal1", mb2c.gate_x(0), band_b, mb8.gate_x(), band_b)
    vcn_x = 11.2
    b.via(vcn_x, band_b, 1, 3)

    # n9
    n9_y = b.band(mb8, "bottom")
    b.column(mb8, 1, n9_y)
    b.column(mb9, 0, n9_y)
    b.strap("Metal1", mb8.columns[1], n9_y, mb9.columns[0], n9_y)
    x9, _ = b.gate(mb9)
    b.column(mb9, 0, band_b)
    b.strap("Metal1", mb9.columns[0], band_b, x9, band_b)

    # OUTPUT CASCODE
    # MBOC is drawn as MB2c, top in line with it, east of MB9. ob leaves MBO on Metal3 over the vbn gate
    # line and lands on MBOC's source strap below it.
    mboc = b.mos("nmosHV", mb9.right + 0.9, top - 8, 16, 1, ng=2)
    b.ptap(1.4, 23.4, mboc.right + 0.3 - 1.4, 1)
    ob_y = b.band(mboc, "bottom")
    for k in (0, 2):
        b.column(mboc, k, ob_y)
    ob_x = mbo.columns[0]
    b.strap("Metal1", ob_x, ob_y, mboc.columns[2], ob_y)
    b.via(ob_x, 10.6, 1, 3)
    b.strap("Metal3", ob_x, 10.6, ob_x, ob_y)
    b.via(ob_x, ob_y, 1, 3)

    # vcn on Metal2 over MB9
    for finger in (0, 1):
        b.gate(mboc, finger)
    b.strap("Metal1", mboc.gate_x(0), band_b, mboc.gate_x(1), band_b)
    b.via(mboc.gate_x(0), band_b, 1, 2)
    b.strap("Metal2", vcn_x, band_b, mboc.gate_x(0), band_b)

    # ibias
    ibias_x, ibias_y = mboc.columns[1], 18.2
    b.via(ibias_x, ibias_y, 1, 3)

    # PMOS IN THE VDDA WELL
    # Every vdda source drops onto the ntap rail on Metal1.
    rail = b.ntap(1.0, 25.72, 21.0, 1)
    rail_y = (rail.bottom + rail.top) / 2
    p1 = 27.8
    mb4 = b.mos("pmosHV", 4.6, p1, 8, 1)
    mb3 = b.mos("pmosHV", 7.2, p1, 8, 1)
    mb5 = b.mos("pmosHV", 9.9, p1, 1, 2)
    ms6 = b.mos("pmosHV", 13.4, p1, 4, 4)
    for device, index in ((mb4, 1), (mb3, 0), (mb5, 0), (ms6, 0), (ms6, 1)):
        b.column(device, index, rail_y)

    # vbp
    band_p = b.band(mb3)
    x4, _ = b.gate(mb4)
    b.gate(mb3)
    b.column(mb3, 1, band_p)
    b.strap("Metal1", x4, band_p, vbp_x, band_p)
    b.via(vbp_x, band_p, 1, 3)
    x5, y5 = b.gate(mb5)
    b.via(x5, y5, 1, 2)
    b.strap("Metal2", x5, y5, vbp_x, y5)
    b.via(vbp_x, y5, 2, 3)
    b.strap("Metal3", vbp_x, 18.0, vbp_x, band_p)

    # vbn, vcn
    b.via(vbn_x, 31.8, 1, 3)
    b.via(mb5.columns[1], 28.3, 1, 2)
    b.strap("Metal2", mb5.columns[1], 28.3, vcn_x, 28.3)
    b.via(vcn_x, 28.3, 2, 3)

    # MS1 and MS5
    # MS5 sits in a well of its own at n1. The nBuLay of its ntap keeps 2.2 um from the vdda well (NBL.d).
    p2 = 37.0
    ms1 = b.mos("pmosHV", 1.6, p2, 0.5, 20)
    b.column(ms1, 0, rail_y)
    x1, y1 = b.gate(ms1)
    b.strap("Metal1", vcn_x, y1, x1, y1)
    b.via(vcn_x, y1, 1, 3)
    b.strap("Metal3", vcn_x, band_b, vcn_x, y1)
    b.box("NWell", 0.38, 25.1, ms1.right + 0.62, p2 + 0.5 + 0.62)

    b.ntap(25.42, 36.75, 1, 1)
    ms5 = b.mos("pmosHV", 27.0, p2, 0.5, 1)
    b.box("NWell", 24.8, 36.13, ms5.right + 0.62, 38.37)
    n1_y = p2 + 0.25
    b.strap("Metal1", ms1.columns[1], n1_y, ms5.columns[0], n1_y)

    # n1 to the MS6 gate
    x6, y6 = b.gate(ms6)
    n1_x = ms1.columns[1]
    b.via(n1_x, n1_y, 1, 3)
    b.strap("Metal3", n1_x, n1_y, n1_x, y6)
    b.via(n1_x, y6, 2, 3)
    b.strap("Metal2", x6, y6, n1_x, y6)
    b.via(x6, y6, 1, 2)

    # st along S1, then up the right side
    st_track = 23.9
    st_right = ms5.columns[1]
    b.strap("Metal3", st_x, band_b, st_x, st_track)
    b.via(st_x, st_track, 2, 3)
    b.strap("Metal2", st_x, st_track, st_right, st_track)
    b.via(st_right, st_track, 2, 3)
    b.strap("Metal3", st_right, st_track, st_right, n1_y)
    b.via(st_right, n1_y, 1, 3)

    # vbn over the top to the MS5 gate
    x5g, y5g = b.gate(ms5)
    vbn_track = 38.8
    b.strap("Metal1", x5g, y5g, x5g, vbn_track)
    b.via(x5g, vbn_track, 1, 2)
    b.strap("Metal2", vbn_x, vbn_track, x5g, vbn_track)
    b.via(vbn_x, vbn_track, 2, 3)
    b.strap("Metal3", vbn_x, band_a, vbn_x, vbn_track)

    # THICK OXIDE
    # One marker over the block. The PCells' own markers sit closer than TGO.e apart.
    b.cover("ThickGateOx", 0.3)

    # PORTS
    b.label("vssa", "Metal1", 0.5, 0.5)
    b.label("vdda", "Metal1", rail.left + 0.5, rail_y)
    b.label("ibias", "Metal3", ibias_x, ibias_y)
    b.label("n1", "Metal3", n1_x, n1_y)


# OTA

def draw_ota(b):
    # SIZES
    # Total w and l in um, and the fingers drawn. pair, mirror and cascode hold each device of M1/M2,
    # M3/M4 and M3c/M4c.
    size = {
        "m5": (64, 1, 8),
        "pair": (48, 0.8, 8),
        "mirror": (80, 2, 8),
        "cascode": (16, 0.6, 4),
        "m20": (1, 1, 1),
        "m21": (1, 8, 1),
        "m8": (2, 1, 1),
        "m9": (2, 2, 1),
        "m10": (12, 2, 3),
        "m11": (6, 0.5, 1),
        "m11c": (6, 0.5, 1),
        "m6": (60, 0.5, 10),
        "m6c": (60, 0.5, 10),
        "m7": (120, 0.6, 10),
    }
    cc_side = 14.6
    pair_rows = ("ABBA", "BAAB")   # upper and lower row, A is M1 and B is M2
    mirror_units = "ABBAABBA"      # A is M3, B is M4
    cascode_islands = (("D", 1), ("A", 2), ("B", 4), ("A", 2), ("D", 1))

    gap = 0.6
    wells = 2.0                    # NW.b1 asks 1.8, but a tie's nBuLay needs 2.2 to the next well (NBL.d)
    tie = 1.0

    def height(key):
        w, _, ng = size[key]
        return w / ng

    def span(key, fingers=None):
        _, l, ng = size[key]
        return round(0.3 + (fingers or ng) * (l + 0.38), 3)

    def place(kind, key, x, y, fingers=None):
        w, l, ng = size[key]
        total = round(w / ng * (fingers or ng), 3)
        return b.mos(kind, x, y, int(total) if total == int(total) else total, l, fingers or ng)

    def gates(device, fingers, side):
        xs = [b.gate(device, finger, side)[0] for finger in fingers]
        y = b.band(device, side)
        b.strap("Metal1", min(xs), y, max(xs), y)
        return y

    def short(device, finger, column, side):
        x, y = b.gate(device, finger, side)
        b.column(device, column, y)
        b.strap("Metal1", device.columns[column], y, x, y)

    def diode(device, side):
        x, y = b.gate(device, 0, side)
        b.column(device, 1, y)
        b.strap("Metal1", x, y, device.columns[1], y)
        return x, y

    def line(level, xs, y, width=PAD):
        b.strap(level, min(xs), y, max(xs), y, width)

    def stitch(left, right, y):
        b.strap("Metal2", left, y, right, y, 0.8)
        for k in range(int((right - left) // 2.0) + 1):
            b.via(left + 2.0 * k, y, 1, 2)

    # FLOORPLAN
    # Rows from the south: N1 (mirror, M7) on the vssa rail, N2 (cascodes, bias NMOS) under a substrate
    # strip, P1 (pair, M11c, M6c in wells of their own) and P2 (vdda devices) under the vdda rail.
    rail = 0.5
    n1 = 2.0
    n2 = n1 + height("mirror") + 1.6
    strip = n2 + height("cascode") + gap
    p1 = strip + tie + 1.4
    upper = p1 + height("pair") + 1.7
    p2 = upper + height("pair") + 0.62 + wells + 0.62

    mirror_x = 1.0
    m7_x = mirror_x + span("mirror", 2 * len(mirror_units) + 2) + 1.3
    east = m7_x + span("m7") + 0.3
    m6c_x = east - 0.62 - span("m6c")
    m11c_x = m6c_x - 0.62 - wells - 0.62 - span("m11c")
    vbp6_tap_x = m11c_x - gap - tie
    pair_x = vbp6_tap_x - 0.62 - wells - 0.62 - span("pair", 10)
    tail_tap_x = pair_x - gap - tie

    # SUBSTRATE TIES
    b.ptap(0, 0, east - 0.3, tie)
    b.ptap(0, strip, east - 0.3, tie)
    strip_y = strip + tie / 2
    stitch(0.5, east - 0.8, rail)

    # MIRROR M3/M4
    # One diffusion of two-finger units with the drain in the middle and a shorted finger at each end.
    mirror = place("nmosHV", "mirror", mirror_x, n1, 2 * len(mirror_units) + 2)
    last = len(mirror.columns) - 1
    short(mirror, 0, 0, "bottom")
    short(mirror, last - 1, last, "bottom")
    for index in [0, last] + list(range(1, last, 2)):
        b.column(mirror, index, rail)
    mir_y = gates(mirror, range(1, last - 1), "top")

    s3_y, s4_y = n1 + 2.5, n1 + 5.5
    for k, unit in enumerate(mirror_units):
        b.via(mirror.columns[2 + 2 * k], s3_y if unit == "A" else s4_y, 1, 2)

    # strip to rail
    b.strap("Metal1", 0.3, rail, 0.3, strip_y)
    b.strap("Metal1", mirror.right + 0.65, rail, mirror.right + 0.65, strip_y)

    # M7
    # M7 closes the east edge, where the nuller's M13 continues the row in the same orientation.
    m7 = place("nmosHV", "m7", m7_x, n1)
    for index in range(0, len(m7.columns), 2):
        b.column(m7, index, rail)
    x_y = gates(m7, range(len(m7.gates)), "top")
    out_low, out_high = n1 + 3.0, m7.top - 3.0
    out_tracks = [m7.columns[index] for index in range(1, len(m7.columns) - 2, 2)]
    for y in (out_low, out_high):
        for index in range(1, len(m7.columns), 2):
            b.via(m7.columns[index], y, 1, 2)
        line("Metal2", [m7.columns[1], east - 0.3], y, 0.6)
        for x in out_tracks:
            b.via(x, y, 2, 3)

    # M9 AND M10
    m9 = place("nmosHV", "m9", mirror_x, n2)
    m10 = place("nmosHV", "m10", m9.right + 1.0, n2)
    b.column(m9, 0, strip_y)
    local_y = diode(m9, "bottom")[1]
    gates(m10, range(len(m10.gates)), "bottom")
    b.strap("Metal1", m9.gate_x(), local_y, m10.gate_x(len(m10.gates) - 1), local_y)
    vbpc_low = n2 + height("m10") / 2
    for index in range(0, len(m10.columns), 2):
        b.column(m10, index, strip_y)
    for index in range(1, len(m10.columns), 2):
        b.via(m10.columns[index], vbpc_low, 1, 2)
    line("Metal2", m10.columns[1::2], vbpc_low)

    # CASCODES M3c/M4c
    # D A B B A D, in islands where the sources differ. The two B units share their middle source.
    islands = []
    total = sum(span("cascode", fingers) for _, fingers in cascode_islands) + gap * (len(cascode_islands) - 1)
    x = pair_x + span("pair", 10) / 2 - total / 2
    for name, fingers in cascode_islands:
        islands.append((name, place("nmosHV", "cascode", x, n2, fingers)))
        x = islands[-1][1].right + gap

    cascode_lines = {"s3": n2 + 1.1, "s4": n2 + 1.9, "mir": n2 + 2.7, "x": n2 + 3.5}
    reach = {net: [] for net in cascode_lines}
    for name, island in islands:
        if name == "D":
            short(island, 0, 0 if island is islands[0][1] else 1, "bottom")
            for index in (0, 1):
                b.column(island, index, strip_y)
            continue
        source, drain = ("s3", "mir") if name == "A" else ("s4", "x")
        for index, column in enumerate(island.columns):
            net = drain if index % 2 else source
            b.via(column, cascode_lines[net], 1, 2)
            reach[net].append(column)

    working = [island for name, island in islands if name != "D"]
    vcas_y = b.band(working[0], "bottom")
    pads = [b.gate(island, finger, "bottom")[0] for island in working for finger in range(len(island.gates))]
    b.strap("Metal1", pads[0], vcas_y, pads[-1], vcas_y)

    # M21
    m21 = place("nmosHV", "m21", islands[0][1].left - 1.3 - span("m21"), n2)
    b.column(m21, 0, strip_y)
    m21_x = diode(m21, "bottom")[0]
    for x in (m21_x, pads[0]):
        b.via(x, vcas_y, 1, 2)
    b.strap("Metal2", m21_x, vcas_y, pads[0], vcas_y)

    # TRACKS
    # Metal3 risers over the cascodes, from the mirror drains and gates up to the pair and M5.
    a1, bb, a2 = working
    track = {
        "s3": (a1.left + a1.right) / 2,
        "s4": a1.right + gap / 2,
        "mir": (bb.left + bb.right) / 2,
        "x": bb.right + gap / 2,
        "tail": (a2.left + a2.right) / 2,
    }
    for net, y in cascode_lines.items():
        line("Metal2", reach[net] + [track[net]], y)
        b.via(track[net], y, 2, 3)
    for net, y in (("s3", s3_y), ("s4", s4_y)):
        line("Metal2", [mirror.columns[2], mirror.columns[last - 2], track[net]], y)
        b.via(track[net], y, 2, 3)
        b.strap("Metal3", track[net], y, track[net], cascode_lines[net])
    b.via(track["mir"], mir_y, 1, 3)

    # x to the M7 gates and the east edge
    jog = m7.left - 0.7
    line("Metal2", reach["x"] + [jog], cascode_lines["x"])
    b.strap("Metal2", jog, cascode_lines["x"], jog, x_y)
    line("Metal2", [jog, east - 0.2], x_y)
    for finger in (0, len(m7.gates) - 1):
        b.via(m7.gate_x(finger), x_y, 1, 2)

    # INPUT PAIR M1/M2
    # Each row has its A gates on the outer band and its B gates on the inner one, so inp is one
    # Metal1 plate between the rows and the two inn bands meet on Metal3 east of the pair.
    rows = [place("pmosHV", "pair", pair_x, y, 2 * len(units) + 2) for y, units in zip((upper, p1), pair_rows)]
    top_row, bottom_row = rows
    tail_tap = b.ntap(tail_tap_x, p1, tie, top_row.top - p1)
    tap_x = (tail_tap.left + tail_tap.right) / 2
    inn_x, inp_x = top_row.right + 0.8, top_row.right + 1.7
    inn_ys, inner = [], []
    landings = {"tail": [], "mir": [], "x": []}
    for row, units, outer in zip(rows, pair_rows, ("top", "bottom")):
        last = len(row.columns) - 1
        short(row, 0, 0, outer)
        short(row, last - 1, last, outer)
        a_fingers = [f for k, unit in enumerate(units) if unit == "A" for f in (1 + 2 * k, 2 + 2 * k)]
        b_fingers = [f for k, unit in enumerate(units) if unit == "B" for f in (1 + 2 * k, 2 + 2 * k)]
        inner += [b.gate(row, finger, "bottom" if outer == "top" else "top")[0] for finger in b_fingers]

        # inn, on Metal2 over the dummy's pad
        inn_y = gates(row, a_fingers, outer)
        b.via(row.gate_x(a_fingers[-1]), inn_y, 1, 2)
        b.strap("Metal2", row.gate_x(a_fingers[-1]), inn_y, inn_x, inn_y)
        b.via(inn_x, inn_y, 2, 3)
        inn_ys.append(inn_y)

        # tail, mir, x
        tail_y, mir_line, x_line = row.bottom + 1.0, row.bottom + 3.0, row.bottom + 5.0
        for index in [0, last] + list(range(1, last, 2)):
            b.via(row.columns[index], tail_y, 1, 2)
        b.via(tap_x, tail_y, 1, 2)
        line("Metal2", [tap_x, row.columns[last]], tail_y, 0.6)
        for k, unit in enumerate(units):
            b.via(row.columns[2 + 2 * k], mir_line if unit == "A" else x_line, 1, 2)
        for net, y in (("mir", mir_line), ("x", x_line)):
            line("Metal2", [row.columns[2], row.columns[last - 2], track[net]], y)
        for net, y in (("tail", tail_y), ("mir", mir_line), ("x", x_line)):
            b.via(track[net], y, 2, 3)
            landings[net].append(y)

    b.strap("Metal3", inn_x, min(inn_ys), inn_x, max(inn_ys))
    b.box("Metal1", min(inner) - PAD / 2, bottom_row.top + BAND[0], inp_x + PAD / 2, top_row.bottom - BAND[0])
    inp_y = (bottom_row.top + top_row.bottom) / 2
    b.via(inp_x, inp_y, 1, 2)
    b.strap("Metal3", track["mir"], mir_y, track["mir"], max(landings["mir"]))
    b.strap("Metal3", track["x"], cascode_lines["x"], track["x"], max(landings["x"]))
    b.box("NWell", tail_tap.left - 0.62, p1 - 0.62, top_row.right + 0.62, top_row.top + 0.62)

    # M11c
    m11c = place("pmosHV", "m11c", m11c_x, p1)
    vbp6_tap = b.ntap(vbp6_tap_x, p1, tie, height("m11c"))
    vbp6_x = (vbp6_tap.left + vbp6_tap.right) / 2
    vbp6_low = p1 + height("m11c") / 2
    b.strap("Metal1", vbp6_x, vbp6_low, m11c.columns[0], vbp6_low)
    vbpc_x, vbpc_y = diode(m11c, "bottom")
    b.box("NWell", vbp6_tap.left - 0.62, p1 - 0.62, m11c.right + 0.62, m11c.top + 0.62)

    # M6c
    # Sources rise to the drain6 tie above, drains meet the out risers from M7.
    m6c = place("pmosHV", "m6c", m6c_x, p1)
    drain6_tap = b.ntap(m6c.left, m6c.top + gap, span("m6c"), tie)
    drain6_y = (drain6_tap.bottom + drain6_tap.top) / 2
    gates(m6c, range(len(m6c.gates)), "bottom")
    b.strap("Metal1", vbpc_x, vbpc_y, m6c.gate_x(0), vbpc_y)
    out_rows = (p1 + 1.5, p1 + height("m6c") - 1.5)
    for index in range(0, len(m6c.columns), 2):
        b.column(m6c, index, drain6_y)
    for y in out_rows:
        for index in range(1, len(m6c.columns), 2):
            b.via(m6c.columns[index], y, 1, 2)
        line("Metal2", [m6c.columns[1], m6c.columns[-2]] + out_tracks, y, 0.6)
        for x in out_tracks:
            b.via(x, y, 2, 3)
    for x in out_tracks:
        b.strap("Metal3", x, out_low, x, out_rows[-1])
    b.box("NWell", m6c.left - 0.62, p1 - 0.62, m6c.right + 0.62, drain6_tap.top + 0.62)

    # vbpc along the strip
    b.via(m10.columns[-1], vbpc_low, 2, 3)
    b.strap("Metal3", m10.columns[-1], vbpc_low, m10.columns[-1], strip_y)
    b.via(m10.columns[-1], strip_y, 2, 3)
    b.strap("Metal2", m10.columns[-1], strip_y, vbpc_x, strip_y)
    b.strap("Metal2", vbpc_x, strip_y, vbpc_x, vbpc_y)
    b.via(vbpc_x, vbpc_y, 1, 2)

    # P2 ROW
    # Bottoms in line, so every gate pad sits on one band. The sources rise to the vdda rail.
    top = p2 + max(height(key) for key in ("m5", "m20", "m8", "m11", "m6"))
    vdda_tap = b.ntap(mirror_x, top + gap, m6c.right - mirror_x, tie)
    vdda_y = (vdda_tap.bottom + vdda_tap.top) / 2
    m8 = place("pmosHV", "m8", mirror_x, p2)
    m20 = place("pmosHV", "m20", m21.columns[1] - 0.15 - size["m20"][1] - 0.38, p2)
    m5 = place("pmosHV", "m5", pair_x, p2)
    m11 = place("pmosHV", "m11", vbp6_x - 0.34 - size["m11"][1] / 2, p2)
    m6 = place("pmosHV", "m6", m6c_x, p2)
    for device in (m8, m20, m5, m11, m6):
        for index in range(0, len(device.columns), 2):
            b.column(device, index, vdda_y)
    b.box("NWell", m8.left - 0.62, p2 - 0.62, m6.right + 0.62, vdda_tap.top + 0.62)
    stitch(vdda_tap.left + 0.5, vdda_tap.right - 0.5, vdda_y)

    # vbp
    vbp_y = b.gate(m8, 0, "bottom")[1]
    b.gate(m20, 0, "bottom")
    gates(m5, range(len(m5.gates)), "bottom")
    b.strap("Metal1", 0.5, vbp_y, m5.gate_x(len(m5.gates) - 1), vbp_y)
    b.via(0.5, vbp_y, 1, 2)

    # local and vcas
    for device, y in ((m8, local_y), (m20, vcas_y)):
        x, drain_y = device.columns[1], p2 + (device.top - p2) / 2
        b.via(x, drain_y, 1, 3)
        b.strap("Metal3", x, y, x, drain_y)
    b.via(m8.columns[1], local_y, 1, 3)
    b.via(m20.columns[1], vcas_y, 2, 3)

    # tail
    m5_drain = p2 + height("m5") / 2
    for index in range(1, len(m5.columns), 2):
        b.via(m5.columns[index], m5_drain, 1, 2)
    line("Metal2", m5.columns[1::2] + [track["tail"]], m5_drain, 0.6)
    b.via(track["tail"], m5_drain, 2, 3)
    b.strap("Metal3", track["tail"], min(landings["tail"]), track["tail"], m5_drain, 0.6)

    # vbp6
    m11_x = diode(m11, "bottom")[0]
    gates(m6, range(len(m6.gates)), "bottom")
    b.strap("Metal1", m11_x, vbp_y, east - 0.4, vbp_y)
    b.via(east - 0.4, vbp_y, 1, 2)
    b.via(vbp6_x, vbp_y, 1, 3)
    b.strap("Metal3", vbp6_x, vbp6_low, vbp6_x, vbp_y)
    b.via(vbp6_x, vbp6_low, 1, 3)

    # drain6
    m6_drain = p2 + height("m6") / 2
    for index in range(1, len(m6.columns), 2):
        b.via(m6.columns[index], m6_drain, 1, 2)
    line("Metal2", m6.columns[1::2], m6_drain, 0.6)
    for x in m6.columns[1::4]:
        b.via(x, m6_drain, 2, 3)
        b.strap("Metal3", x, drain6_y, x, m6_drain)
        b.via(x, drain6_y, 1, 3)

    # COMPENSATION
    # The top plate is out, and its TopMetal1 leaves the cap northwards to a TopVia1 beside the bottom
    # plate. cz takes its Via4 on a widened bottom plate, more than Magic's 0.81 um from the MIM.
    cap_x, cap_y = east - 1.6 - cc_side, 0.6
    b.pcell("cmim", cap_x, cap_y, w=f"{cc_side}u", l=f"{cc_side}u")
    b.box("Metal5", cap_x + cc_side, cap_y - 0.6, east, cap_y + cc_side + 0.6)
    stack_x, stack_y = out_tracks[1], cap_y + cc_side + 1.5
    b.via(stack_x, stack_y, 3, 5)
    b.box("Metal5", stack_x - 0.5, stack_y - 0.5, stack_x + 0.5, stack_y + 0.5)
    b.box("TopVia1", stack_x - 0.21, stack_y - 0.21, stack_x + 0.21, stack_y + 0.21)
    b.strap("TopMetal1", stack_x, cap_y + cc_side - 1.0, stack_x, stack_y, 1.64)
    cz_y = cap_y + cc_side / 2
    b.via(east - 0.5, cz_y, 3, 5)

    # THICK OXIDE
    b.cover("ThickGateOx", 0.3)

    # PORTS
    b.label("vssa", "Metal2", 1.0, rail)
    b.label("vdda", "Metal2", vdda_tap.left + 1.0, vdda_y)
    b.label("inp", "Metal2", inp_x, inp_y)
    b.label("inn", "Metal3", inn_x, inp_y)
    b.label("out", "Metal2", east - 0.4, out_low)
    b.label("x", "Metal2", east - 0.4, x_y)
    b.label("cz", "Metal3", east - 0.5, cz_y)
    b.label("vbp", "Metal2", 0.5, vbp_y)
    b.label("vbp6", "Metal2", east - 0.4, vbp_y)
    b.label("tail", "Metal3", track["tail"], m5_drain)
    b.label("drain6", "Metal3", m6.columns[1], drain6_y)


# NULLER

def draw_nuller(b):
    sizes = {  # w, l (um), fingers
        "m13": (12, 0.6, 1),
        "m15": (12, 0.6, 1),
        "m12": (12, 0.6, 1),
        "m16": (10, 0.6, 2),
        "m14": (12, 1, 2),
        "m17": (0.5, 0.5, 1),
        "m19": (2, 1, 1),
        "m17c": (0.5, 0.5, 1),
        "m18": (1, 0.5, 1),
    }

    def span(key):
        _, l, ng = sizes[key]
        return round(0.3 + ng * (l + 0.38), 3)

    # REPLICA STACK AND M16
    # M13, M15 and M12 share their inner diffusions (d13 and top), so each next device starts on the
    # last column of the one before. M13 keeps the left edge, where M7 of the OTA abuts.
    def shared(device):
        return device.columns[-1] - (device.columns[0] - device.left)

    row = 2.2
    m13 = b.mos("nmosHV", 0, row, *sizes["m13"])
    m15 = b.mos("nmosHV", shared(m13), row, *sizes["m15"])
    m12 = b.mos("nmosHV", shared(m15), row, *sizes["m12"])
    m16 = b.mos("nmosHV", m12.right + 0.21, row, *sizes["m16"])
    edge = m13.left + 0.2

    # top
    x13, y13 = b.gate(m13)
    b.column(m15, 1, y13)
    b.strap("Metal1", x13, y13, m15.columns[1], y13)

    # gate along the lower band
    low = b.band(m12, "bottom")
    b.gate(m12, side="bottom")
    b.column(m12, 1, low)
    for finger in range(len(m16.gates)):
        b.gate(m16, finger, "bottom")
    b.strap("Metal1", m12.gate_x(), low, m16.gate_x(-1), low)

    # cz on the even columns of M16, x on the odd ones
    cz_y = b.band(m16)
    even, odd = m16.columns[0::2], m16.columns[1::2]
    for index in range(0, len(m16.columns), 2):
        b.column(m16, index, cz_y)
    cz_x = odd[0]
    b.box("Metal1", even[0] - 0.08, cz_y - PAD / 2, max(even[-1] + 0.08, cz_x + PAD / 2), cz_y + PAD / 2)
    b.via(cz_x, cz_y, 1, 2)
    b.strap("Metal2", edge, cz_y, cz_x, cz_y)

    x_y = (m16.bottom + m16.top) / 2
    for x in odd:
        b.via(x, x_y, 1, 2)
    b.strap("Metal2", edge, x_y, odd[-1], x_y)

    # SUBSTRATE TIES
    # A strip under the NMOS row and a column beside M16. They stop 0.4 um short of each other and
    # meet on Metal1, since two ptap1 cells that touch break Cnt.b.
    nmos_top = max(m13.top, m16.top)
    tie_x = round(m16.right + 0.29, 2)
    b.ptap(0, 0, tie_x - 0.4, 1)
    tie = b.ptap(tie_x, 0, 1, nmos_top)
    tie_mid = tie_x + 0.5
    b.strap("Metal1", tie_x - 0.9, 0.5, tie_mid, 0.5, 0.6)
    b.column(m13, 0, 0.5)

    # VDDA WELL
    # M19 and M17 stand in one column west of M14, M19 at the bottom and M17 under the ntap rail.
    well_left = tie.right + 0.7
    pmos_x, pmos_y = well_left + 0.62, 0.8
    m19 = b.mos("pmosHV", pmos_x, pmos_y, *sizes["m19"])
    m14 = b.mos("pmosHV", m19.right + 0.7, pmos_y, *sizes["m14"])
    m17 = b.mos("pmosHV", pmos_x, m14.top - sizes["m17"][0], *sizes["m17"])
    rail = b.ntap(pmos_x, m14.top + 0.6, m14.right - pmos_x, 1)
    rail_y = (rail.bottom + rail.top) / 2
    vdda_top, vdda_right = rail.top + 0.62, m14.right + 0.62
    b.box("NWell", well_left, pmos_y - 0.62, vdda_right, vdda_top)
    b.column(m17, 0, rail_y)
    for index in range(0, len(m14.columns), 2):
        b.column(m14, index, rail_y)

    # vbp, vbp6
    # vbp6 is pinned on Metal2, because the shift riser passes over the M17 gate on Metal3.
    p_low = b.band(m14, "bottom")
    for finger in range(len(m14.gates)):
        b.gate(m14, finger, "bottom")
    b.strap("Metal1", m14.gate_x(0), p_low, m14.gate_x(-1), p_low)
    vbp_x = m14.columns[1]
    b.via(vbp_x, p_low, 1, 3)
    vbp6_x, vbp6_y = b.gate(m17, side="bottom")
    b.via(vbp6_x, vbp6_y, 1, 2)

    # gate from the M14 drains and the M19 source
    gate_y = min(3.0, x_y - 0.7)
    drains = m14.columns[1::2]
    for x in drains:
        b.via(x, gate_y, 1, 2)
    b.strap("Metal2", m16.gate_x(-1), gate_y, drains[-1], gate_y)
    b.strap("Metal2", m16.gate_x(-1), low, m16.gate_x(-1), gate_y)
    b.via(m16.gate_x(-1), low, 1, 2)
    b.column(m19, 0, gate_y)
    b.via(m19.columns[0], gate_y, 1, 2)

    # M19 diode, its drain on n17
    x19, y19 = b.gate(m19, side="bottom")
    b.column(m19, 1, y19)
    n17_x = m19.columns[1] + 0.2
    b.strap("Metal1", x19, y19, n17_x, y19)

    # SHIFT AND N17 WELLS
    # Both sit 2.0 um above the vdda well, so the rail's nBuLay keeps 2.2 um from them (NBL.d). Each
    # ntap lies flush with the source column that it ties. The n17 well is aligned to the east edge of
    # the vdda well, which leaves only 2.22 um from the shift ntap's nBuLay, so the shift well must not
    # grow eastwards.
    wells = vdda_top + 2.0
    shift_tap = b.ntap(pmos_x + span("m18") - 1, wells + 0.62, 1, 1)
    m18 = b.mos("pmosHV", pmos_x, shift_tap.top + 0.5, *sizes["m18"])
    b.box("NWell", well_left, wells, m18.right + 0.62, m18.top + 0.62)

    m17c = b.mos("pmosHV", vdda_right - 0.62 - span("m17c"), wells + 0.62, *sizes["m17c"])
    n17_tap = b.ntap(m17c.right - 1, m17c.top + 0.5, 1, 1)
    b.box("NWell", m17c.left - 0.62, wells, vdda_right, n17_tap.top + 0.62)

    # shift to M18, its well, M17c and M15
    shift_x = m18.columns[1]
    m18_mid = (m18.bottom + m18.top) / 2
    m17c_mid = (m17c.bottom + m17c.top) / 2
    b.column(m18, 1, (shift_tap.bottom + shift_tap.top) / 2)
    b.via(shift_x, m18_mid, 1, 3)
    b.via(m17c.columns[0], m17c_mid, 1, 3)
    b.strap("Metal3", shift_x, m17c_mid, m17c.columns[0], m17c_mid)
    b.strap("Metal3", shift_x, low, shift_x, m18_mid)
    x15, _ = b.gate(m15, side="bottom")
    b.via(x15, low, 1, 3)
    b.strap("Metal3", x15, low, shift_x, low)

    # n17 from the M17 drain to M17c and its well, and down to M19 on Metal4 past the shift riser
    n17_y = wells - 0.5
    drain17_y = (m17.bottom + m17.top) / 2
    b.via(n17_x, y19, 1, 4)
    b.strap("Metal4", n17_x, y19, n17_x, drain17_y)
    b.via(n17_x, drain17_y, 2, 4)
    b.strap("Metal2", m17.columns[1], drain17_y, n17_x, drain17_y)
    b.column(m17c, 1, (n17_tap.bottom + n17_tap.top) / 2)
    b.via(m17.columns[1], drain17_y, 1, 2)
    b.strap("Metal2", m17.columns[1], drain17_y, m17.columns[1], n17_y)
    b.strap("Metal2", m17.columns[1], n17_y, m17c.columns[1], n17_y)
    b.strap("Metal2", m17c.columns[1], n17_y, m17c.columns[1], m17c_mid)
    b.via(m17c.columns[1], m17c_mid, 1, 2)

    # vssa to the M18 drain and the M17c gate
    b.strap("Metal1", tie_mid, m18_mid, m18.columns[0], m18_mid)
    x17c, y17c = b.gate(m17c, side="bottom")
    vssa_y = wells - 1.0
    b.strap("Metal1", x17c, y17c, x17c, vssa_y)
    b.strap("Metal1", tie_mid, vssa_y, x17c, vssa_y)

    # out
    out_x, out_y = b.gate(m18)
    b.via(out_x, out_y, 1, 3)

    # THICK OXIDE
    b.cover("ThickGateOx", 0.3)

    # PORTS
    b.label("vssa", "Metal1", 0.5, 0.5)
    b.label("vdda", "Metal1", rail.left + 0.5, rail_y)
    b.label("vbp", "Metal3", vbp_x, p_low)
    b.label("vbp6", "Metal2", vbp6_x, vbp6_y)
    b.label("out", "Metal3", out_x, out_y)
    b.label("x", "Metal2", edge, x_y)
    b.label("cz", "Metal2", edge, cz_y)
    b.label("n17", "Metal2", m17c.columns[1], n17_y)
    b.label("shift", "Metal3", shift_x, m18_mid)


BLOCKS = {"bias": draw_bias, "ota": draw_ota, "nuller": draw_nuller}


def main(names):
    unknown = [name for name in names if name not in BLOCKS]
    if unknown or not names:
        raise DrawError(f"unknown block {' '.join(unknown)}; blocks: {' '.join(BLOCKS)}")
    for name in names:
        block = Block(name)
        BLOCKS[name](block)
        block.write()


try:
    main(globals().get("blocks", " ".join(BLOCKS)).split())
except DrawError as error:
    print(f"draw.py: error: {error}", file=sys.stderr)
    sys.exit(1)
