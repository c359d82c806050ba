#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lerbio.py   drawn core of the lerbio amplifier
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
LEAVES = ["inv2", "cmx", "d2s", "cpair", "fbnet"]

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "nwell": (31, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
    "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "mim": (36, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
    "metal3pin": (30, 2), "metal4pin": (50, 2),
}

# ---------------------------------------------------------------------------
# Drawing rules used by the wiring
# ---------------------------------------------------------------------------

VIA = 0.19              # Via1 to Via4
WIRE = 0.2              # Metal2 to Metal4 stubs and tracks
PITCH = 0.5             # track and riser pitch
SHIELD = "|"            # a vss line between two gate tracks
PAD = 0.3               # poly and Metal1 landing around a contact
SD_PIN = -0.45          # y of source and drain landings, below every Activ
GATE_CLEAR = 0.45       # gate landings above the highest Activ
BAND_GAP = 0.75         # first track from the landings
TOP_VIA = 0.42
TOP_WIDTH = 1.64        # TopMetal1
MIM_SPACE = 2.5         # between MIM units
WELL_MARGIN = 0.31
BALANCE_GAP = 2.5       # NW.b1, 1.8 um of PWell between wells on different nets


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

class LayoutError(RuntimeError):
    """A drawing that cannot follow its schematic or sizes."""


def read_subckt(block):
    """Instances of ip/BLOCK.sp as (name, nets, model, params)."""
    devices = []
    for line in (ROOT / "ip" / f"{block}.sp").read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line or line[0] in "*." or line.lower().startswith((".subckt", ".ends")):
            continue
        tokens = line.split()
        params = dict(token.split("=") for token in tokens if "=" in token)
        plain = [token for token in tokens if "=" not in token]
        devices.append((plain[0].lower(), plain[1:-1], plain[-1], params))
    return devices


def microns(text):
    match = re.fullmatch(r"([\d.]+)u", text)
    if not match:
        raise LayoutError(f"size {text!r} is not in um")
    return float(match.group(1))


def load_sizes():
    sys.path.insert(0, str(ROOT / "sizing"))
    import sizes
    return {(block, device): (width, length)
            for block, device, width, length, _ in sizes.all_sizes(sizes.load_narrow())}


class Device:
    def __init__(self, name, nets, model, width, length):
        self.name, self.nets, self.model = name, nets, model
        self.width, self.length = width, length

    @property
    def drain(self):
        return self.nets[0]

    @property
    def gate(self):
        return self.nets[1]

    @property
    def source(self):
        return self.nets[2]

    @property
    def bulk(self):
        return self.nets[3]


def block_devices(block, sizes):
    """Drawn devices of a block, MOS sizes from sizing/sizes.py."""
    devices = {}
    for name, nets, model, params in read_subckt(block):
        width, length = microns(params["w"]), microns(params["l"])
        if model.startswith("sg13_"):
            if (block, name) not in sizes:
                raise LayoutError(f"{block}.{name} has no row in sizing/sizes.py")
            sized = sizes[(block, name)]
            if not (math.isclose(sized[0], width) and math.isclose(sized[1], length)):
                raise LayoutError(f"{block}.{name}: ip/ has {width}/{length}, sizes.py {sized}")
            width, length = sized
        devices[name] = Device(name, nets, model, width, length)
    return devices


# ---------------------------------------------------------------------------
# Kit PCells
# ---------------------------------------------------------------------------

PCELL = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV",
         "sg13_hv_pmos": "pmosHV", "cap_cmim": "cmim"}


class Kit:
    """Device cells drawn by the kit's KLayout PCells, one variant at a time."""

    def __init__(self):
        import klayout.db as db
        klayout_path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
        os.environ.setdefault("KLAYOUT_PATH", str(klayout_path))
        sys.path[:0] = [str(klayout_path / "python"),
                        str(klayout_path / "python" / "pycell4klayout-api" / "source" / "python")]
        # The kit's library writes each preprocessed PCell module to one fixed
        # name in the temporary folder and deletes it, so two drawings at once
        # (the planted-fault builds) took each other's file: each import gets
        # a folder of its own.
        private = tempfile.mkdtemp(prefix="lerbio-pycells-")
        shared, tempfile.tempdir = tempfile.tempdir, private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = shared
            shutil.rmtree(private, ignore_errors=True)
        self.db = db
        self.library = db.Library.library_by_name("SG13_dev")
        self.cells = {}

    def cell(self, kind, **params):
        name = kind + "".join(f"_{key}{value}" for key, value in sorted(params.items()))
        name = name.replace(".", "p")
        if name in self.cells:
            return self.cells[name]
        source = self.library.layout()
        declaration = source.pcell_declaration(kind)
        values = {param.name: param.default for param in declaration.get_parameters()}
        values.update(params)
        layout = self.db.Layout()
        layout.dbu = 0.001
        variant = layout.cell(layout.add_pcell_variant(self.library, source.pcell_id(kind), values))
        cell = gdstk.Cell(name)
        # Texts are left out: Magic reads the PCells' 'sub!' and 'well' labels as net names.
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for item in variant.begin_shapes_rec(index):
                if item.shape().is_text():
                    continue
                polygon = item.shape().polygon.transformed(item.trans())
                points = [(point.x * 0.001, point.y * 0.001) for point in polygon.each_point_hull()]
                cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
        if not cell.polygons:
            raise LayoutError(f"PCell {kind} {params} drew nothing")
        self.cells[name] = cell
        return cell

    def device(self, device):
        params = {"w": f"{device.width:g}u", "l": f"{device.length:g}u"}
        return self.cell(PCELL[device.model], **params)


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == LAYER[layer]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


def bounds(box_list):
    return (min(b[0] for b in box_list), min(b[1] for b in box_list),
            max(b[2] for b in box_list), max(b[3] for b in box_list))


# ---------------------------------------------------------------------------
# Block drawing
# ---------------------------------------------------------------------------

class Block:
    """One row of devices, landings above (gates) and below (diffusion), a
    band of Metal3 tracks on each side and Metal2 risers through the row."""

    def __init__(self, kit, name, ports, devices):
        self.kit, self.name, self.ports, self.devices = kit, name, ports, devices
        self.cell = gdstk.Cell(name)
        self.x = 0.0
        self.top_pins = []      # (net, layer, x, y)  layer 2 rises on Metal2, 4 on Metal4
        self.bottom_pins = []
        self.gates = []         # (net, x, poly top, poly width)
        self.caps = []          # (device, x, y)
        self.row_top = 0.0
        self.nwells = []
        self.upper, self.upper_nets, self.upper_base = None, [], 0.0
        self.top_order = []     # gate tracks from the landings up; SHIELD is a vss line
        self.pitch = PITCH      # of the tracks in both bands
        self.bottom_order = []  # diffusion tracks from the landings down
        self.used = {}
        for device in devices.values():
            for net in device.nets[:3]:
                self.used[net] = self.used.get(net, 0) + 1

    def rect(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((round(x0, 4), round(y0, 4)), (round(x1, 4), round(y1, 4)),
                                      layer=layer_number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def gap(self, width=1.0):
        self.x += width

    # -- devices -------------------------------------------------------------

    def chain(self, names):
        """Series devices sharing diffusion, in the order given."""
        chain = [self.devices[name] for name in names]
        nodes = self.chain_nodes(chain)
        cell = self.kit.device(chain[0])
        metal = boxes(cell, "metal1")
        activ = bounds(boxes(cell, "activ"))
        pitch = round(metal[-1][0] - metal[0][0], 3)
        origin = self.x - activ[0]
        for index, device in enumerate(chain):
            if self.kit.device(device) is not cell:
                raise LayoutError(f"{device.name} differs in size from its chain")
            offset = origin + index * pitch
            self.cell.add(gdstk.Reference(cell, (offset, 0)))
            poly = bounds(boxes(cell, "poly"))
            self.gates.append((device.gate, offset + (poly[0] + poly[2]) / 2, poly[3],
                               poly[2] - poly[0]))
            if device.model.endswith("pmos"):
                self.nwells.append((offset + activ[0], activ[1], offset + activ[2], activ[3]))
        for index, net in enumerate(nodes):
            inner = 0 < index < len(nodes) - 1
            x = origin + index * pitch + (metal[0][0] + metal[0][2]) / 2
            strip = metal[0]
            if inner and self.used[net] <= 2 and net not in self.ports:
                # a lone strip of a narrow device is under the Metal1 area rule (M1.d, 0.09 um2)
                if (strip[2] - strip[0]) * (strip[3] - strip[1]) < 0.09:
                    self.rect("metal1", x - 0.1, min(strip[1], strip[3] - 0.45), x + 0.1, strip[3])
                continue
            self.rect("metal1", x - 0.08, SD_PIN, x + 0.08, strip[1] + 0.05)
            self.square("metal1", x, SD_PIN, PAD)
            self.bottom_pins.append((net, 2, x, SD_PIN))
        self.row_top = max(self.row_top, activ[3])
        self.x = origin + (len(chain) - 1) * pitch + activ[2]

    @staticmethod
    def chain_nodes(chain):
        if len(chain) == 1:
            return [chain[0].source, chain[0].drain]
        ends = [{device.drain, device.source} for device in chain]
        first = (ends[0] - ends[1]).pop() if ends[0] != ends[1] else chain[0].source
        nodes = [first]
        for device in chain:
            pair = {device.drain, device.source}
            if nodes[-1] not in pair:
                raise LayoutError(f"{device.name} does not continue its chain")
            nodes.append((pair - {nodes[-1]}).pop() if len(pair) == 2 else nodes[-1])
        return nodes

    def tap(self, kind, net):
        """Substrate (ptap1) or well (ntap1) tie, landing below."""
        cell = self.kit.cell(kind, w="1u", l="1u") if kind == "ntap1" else self.kit.cell(kind)
        activ = bounds(boxes(cell, "activ"))
        metal = bounds(boxes(cell, "metal1"))
        origin = self.x - activ[0] + (0.3 if kind == "ntap1" else 0)
        self.cell.add(gdstk.Reference(cell, (origin, 0)))
        x = origin + (metal[0] + metal[2]) / 2
        self.rect("metal1", x - 0.13, SD_PIN, x + 0.13, metal[1] + 0.05)
        self.square("metal1", x, SD_PIN, PAD)
        self.bottom_pins.append((net, 2, x, SD_PIN))
        if kind == "ntap1":
            self.nwells.append((origin + activ[0], activ[1], origin + activ[2], activ[3]))
        self.row_top = max(self.row_top, activ[3])
        self.x = origin + activ[2] + (0.3 if kind == "ntap1" else 0)

    def well(self):
        """One NWell over the PMOS drawn since the last call."""
        if self.nwells:
            x0, y0, x1, y1 = bounds(self.nwells)
            self.rect("nwell", x0 - WELL_MARGIN, y0 - WELL_MARGIN, x1 + WELL_MARGIN,
                      y1 + WELL_MARGIN)
            self.nwells = []

    def cap(self, name, x, y):
        """A cap_cmim unit with its lower left MIM corner at x, y, above the top band."""
        self.caps.append((self.devices[name], x, y))

    # -- wiring --------------------------------------------------------------

    def via_stack(self, x, y, low, high):
        """Vias from Metal<low> up to Metal<high> at one point."""
        for level in range(low, high):
            self.square(f"via{level}", x, y, VIA)
            self.rect(f"metal{level}", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
            self.rect(f"metal{level + 1}", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def land_gates(self):
        y = self.row_top + GATE_CLEAR
        for net, x, top, width in self.gates:
            neck = min(width, PAD)
            self.rect("poly", x - neck / 2, top - 0.05, x + neck / 2, y)
            self.square("poly", x, y, PAD)
            self.square("cont", x, y, 0.16)
            self.square("metal1", x, y, PAD)
            self.top_pins.append((net, 2, x, y))
        return y

    def land_caps(self, base):
        for device, x, y in self.caps:
            cell = self.kit.device(device)
            self.cell.add(gdstk.Reference(cell, (x, y)))
            top, bottom = device.nets[0], device.nets[1]
            # bottom plate: Metal5 margin left of the MIM
            self.via_stack(x - 0.3, y + 0.5, 4, 5)
            self.top_pins.append((bottom, 4, x - 0.3, y + 0.5))
            # top plate: TopMetal1 strap down to a Metal5 island under the MIM
            landing = y - 0.6 - 0.3 - TOP_WIDTH / 2
            strap = x + TOP_WIDTH / 2 + 0.5
            # up to 1 um onto the MIM: a small PCell insets its TopMetal1 by 0.52 um
            self.rect("topmetal1", strap - TOP_WIDTH / 2, landing - TOP_WIDTH / 2,
                      strap + TOP_WIDTH / 2, y + 1.0)
            self.square("topvia1", strap, landing, TOP_VIA)
            self.square("metal5", strap, landing, TOP_VIA + 0.3)
            self.via_stack(strap, landing, 4, 5)
            self.top_pins.append((top, 4, strap, landing))

    def wire(self):
        gate_y = self.land_gates()
        by_x = lambda pin: pin[2]  # noqa: E731
        top_nets = list(dict.fromkeys(net for net, *_ in sorted(self.top_pins, key=by_x)))
        bottom_nets = list(dict.fromkeys(net for net, *_ in sorted(self.bottom_pins, key=by_x)))
        # plates and the array drop on Metal4 to the band that already holds their net
        upper = [device.nets[i] for device, _, _ in self.caps for i in (0, 1)] + self.upper_nets
        down = {net for net in upper if net in bottom_nets and net not in top_nets}
        top_nets += [net for net in dict.fromkeys(upper) if net not in top_nets and net not in down]
        if self.top_order:
            unknown = [net for net in self.top_order if net != SHIELD and net not in top_nets]
            if unknown:
                raise LayoutError(f"{self.name}: no gate track for {unknown}")
            top_nets = self.top_order + [net for net in top_nets if net not in self.top_order]
        top_y, shields = {}, []
        for index, net in enumerate(top_nets):
            y = gate_y + BAND_GAP + index * self.pitch
            if net == SHIELD:
                shields.append(y)
            else:
                top_y[net] = y
        top_nets = [net for net in top_nets if net != SHIELD]
        if self.bottom_order:
            unknown = [net for net in self.bottom_order if net not in bottom_nets]
            if unknown:
                raise LayoutError(f"{self.name}: no diffusion track for {unknown}")
            bottom_nets = self.bottom_order + [net for net in bottom_nets
                                               if net not in self.bottom_order]
        bottom_y = {net: SD_PIN - BAND_GAP - index * self.pitch
                    for index, net in enumerate(bottom_nets)}
        base = max(max(list(top_y.values()) + shields, default=gate_y) + 2.0, self.upper_base)
        if self.caps:
            self.caps = [(device, x, base + y) for device, x, y in self.caps]
            self.land_caps(base)
        if self.upper:
            self.upper(self, base)
        span = {}
        for pins, track in ((self.top_pins, top_y), (self.bottom_pins, bottom_y)):
            for net, layer, x, y in pins:
                ty = bottom_y[net] if layer == 4 and net in down else track[net]
                if layer == 2:
                    self.square("via1", x, y, VIA)
                    self.rect("metal2", x - WIRE / 2, min(y, ty) - 0.15, x + WIRE / 2, max(y, ty) + 0.15)
                    self.square("via2", x, ty, VIA)
                else:
                    self.rect("metal4", x - WIRE / 2, min(y, ty) - 0.15, x + WIRE / 2, max(y, ty) + 0.15)
                    self.square("via3", x, ty, VIA)
                low, high = span.get((net, ty), (x, x))
                span[(net, ty)] = (min(low, x), max(high, x))

        # risers on Metal2 through the row, each in a gap between stubs near its net
        stubs = np.array([x for *_, layer, x, _ in self.top_pins + self.bottom_pins if layer == 2])
        grid = np.arange(stubs.min() - 5.0, stubs.max() + 5.0, 0.05)
        free = np.abs(grid[:, None] - stubs[None, :]).min(axis=1) >= 0.55
        if shields:
            # vss lines between gate tracks, fed by one riser left of every stub
            x = float(grid[free][grid[free] <= stubs.min() - 0.55].max())
            free &= np.abs(grid - x) >= PITCH
            ty = bottom_y["vss"]
            self.square("via2", x, ty, VIA)
            self.rect("metal2", x - WIRE / 2, ty - 0.15, x + WIRE / 2, max(shields) + 0.15)
            low, high = span.get(("vss", ty), (x, x))
            span[("vss", ty)] = (min(low, x), max(high, x))
            for y in shields:
                self.square("via2", x, y, VIA)
                self.rect("metal3", x - 0.15, y - WIRE / 2, stubs.max() + 0.15, y + WIRE / 2)
        both = [net for net in top_nets if net in bottom_y]
        right = stubs.max()
        for net in both:
            (top_low, top_high), (bottom_low, bottom_high) = span[(net, top_y[net])], \
                span[(net, bottom_y[net])]
            low, high = sorted((max(top_low, bottom_low), min(top_high, bottom_high)))
            cost = np.maximum(low - grid, 0) + np.maximum(grid - high, 0) + \
                0.01 * np.abs(grid - (low + high) / 2)
            x = float(grid[np.argmin(np.where(free, cost, np.inf))])
            free &= np.abs(grid - x) >= PITCH
            right = max(right, x)
            for ty in (top_y[net], bottom_y[net]):
                low, high = span[(net, ty)]
                span[(net, ty)] = (min(low, x), max(high, x))
                self.square("via2", x, ty, VIA)
            self.rect("metal2", x - WIRE / 2, bottom_y[net] - 0.15, x + WIRE / 2, top_y[net] + 0.15)
        for (net, ty), (low, high) in span.items():
            high = max(high, low + 0.7)
            span[(net, ty)] = (low, high)
            self.rect("metal3", low - 0.15, ty - WIRE / 2, high + 0.15, ty + WIRE / 2)
        self.tracks = {}
        for (net, ty), (low, high) in sorted(span.items(), key=lambda item: item[0][1]):
            self.tracks.setdefault(net, (ty, low, high))
        for net in self.ports:
            if net not in self.tracks:
                raise LayoutError(f"{self.name}: port {net} has no track")
            ty, low, _ = self.tracks[net]
            self.rect("metal3pin", low - 0.15, ty - WIRE / 2, low + 0.35, ty + WIRE / 2)
            self.cell.add(gdstk.Label(net, (low + 0.1, ty), layer=30, texttype=2))
        return self.cell


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------

def draw_inv2(kit, devices):
    block = Block(kit, "inv2", ["o1p", "o1n", "o2p", "o2n", "vdd", "vss"], devices)
    block.tap("ptap1", "vss")
    block.gap()
    block.chain(["xmnp"])
    block.gap()
    block.chain(["xmnn"])
    block.gap(1.5)
    block.chain(["xmpp"])
    block.gap()
    block.chain(["xmpn"])
    block.gap(0.6)
    block.tap("ntap1", "vdd")
    block.well()
    block.cap("xcmulp", 0.0, 0.0)
    block.cap("xcmuln", devices["xcmulp"].width + MIM_SPACE + 2.0, 0.0)
    block.wire()
    return block


def draw_cmx(kit, devices):
    block = Block(kit, "cmx", ["o2p", "o2n", "vcm", "vdd", "vss"], devices)
    block.tap("ptap1", "vss")
    for chain in (["xmnor3", "xmnor4"], ["xmnand4", "xmnand3"], ["xmupn"], ["xmdownn"],
                  ["xmncm"]):
        block.gap()
        block.chain(chain)
    block.gap(1.5)
    for chain in (["xmnor1", "xmnor2"], ["xmnand1", "xmnand2"], ["xmupp"], ["xmdownp"],
                  ["xmpcm"]):
        block.chain(chain)
        block.gap()
    block.tap("ntap1", "vdd")
    block.well()
    block.wire()
    return block


def draw_d2s(kit, devices):
    block = Block(kit, "d2s", ["o2p", "o2n", "out", "vdd", "vss"], devices)
    block.tap("ptap1", "vss")
    for inverter in ("1b", "2b", "3b", "1a"):
        block.gap()
        block.chain([f"xn{inverter}{index}" for index in range(1, 5)])
    block.gap(1.5)
    for inverter in ("1b", "2b", "3b", "1a"):
        block.chain([f"xp{inverter}{index}" for index in range(1, 5)])
        block.gap()
    block.tap("ntap1", "vdd")
    block.well()
    block.wire()
    return block


def draw_cpair(kit, devices):
    block = Block(kit, "cpair", ["inp", "inn", "vcm", "o1p", "o1n", "vdd", "vss"], devices)
    block.tap("ptap1", "vss")
    block.gap()
    block.chain([f"xln{'p'}{index}" for index in range(1, 8)])
    block.gap()
    # MN1 of both sides side by side on a shared vss, the cascodes outside
    block.chain(["xmn2p", "xmn1p", "xmn1n", "xmn2n"])
    block.gap()
    block.chain([f"xln{'n'}{index}" for index in range(1, 8)])
    block.gap(1.5)
    block.chain([f"xlp{'p'}{index}" for index in range(1, 8)])
    block.gap()
    block.chain(["xmp2p", "xmp1p", "xmp1n", "xmp2n"])
    block.gap()
    block.chain([f"xlp{'n'}{index}" for index in range(1, 8)])
    block.gap()
    block.tap("ntap1", "vdd")
    block.well()
    # balance devices in a well of their own on vss, NW.b1 from the vdd well
    block.gap(BALANCE_GAP)
    block.chain(["xmcp", "xmcn"])
    block.gap(0.6)
    block.tap("ntap1", "vss")
    block.well()
    block.cap("xcmp", 2.0, 0.0)
    block.cap("xcmn", 2.0 + devices["xcmp"].width + MIM_SPACE + 2.0, 0.0)
    # vss lines between the gate tracks: vcm swings rail to rail every half
    # period, and unshielded it coupled 2 fF into o1p and 3 fF into inp
    # against 0.3 and 0.7 fF on the other side (doc/notes/extracted-core.rst)
    block.top_order = ["inp", SHIELD, "o1p", SHIELD, "vcm", SHIELD, "o1n", SHIELD, "inn"]
    block.wire()
    return block


# ---------------------------------------------------------------------------
# Pseudo-resistors
# ---------------------------------------------------------------------------
# Each 48 um device lies along x, one a row, and the chain folds back and
# forth: drains (also gates) meet on the right, sources (also wells) on the
# left. Devices that share a well share a row pair.

WELL_GROUPS = [[1], [2, 3], [4, 5], [6, 7], [8, 9], [10]]
PAIR_STEP = 1.6         # rows in one well, clear of the gate landing below
TIE_STEP = 1.4          # well tie above the last row of its group
GROUP_STEP = 3.0        # tie to the next well (NBL.d, 2.2 um from nBuLay)


def pseudo_resistor(block, side, ends):
    """Rf column of one side; ends are the nets at device 1 and device 10."""
    kit = block.kit
    devices = [block.devices[f"xrf{side}{index}"] for index in range(1, 11)]
    cell = kit.device(devices[0])
    metal = boxes(cell, "metal1")
    activ = bounds(boxes(cell, "activ"))
    poly = bounds(boxes(cell, "poly"))
    origin = block.x + 2.0 - activ[0]
    left = origin + (metal[0][0] + metal[0][2]) / 2
    right = origin + (metal[-1][0] + metal[-1][2]) / 2
    strip_low, strip_high = metal[0][1], metal[0][3]

    # rows, and a long well tie above each group so no P+ is far from it (LU.a)
    rows, ties, y = {}, [], 0.0
    tie_width = round(right - 1.2 - (left - 0.1), 2)
    tie = kit.cell("ntap1", w=f"{tie_width:g}u", l="1u")
    tie_activ = bounds(boxes(tie, "activ"))
    tie_metal = bounds(boxes(tie, "metal1"))
    for group in WELL_GROUPS:
        for index in group:
            rows[index] = y
            y += PAIR_STEP
        tie_y = rows[group[-1]] + activ[3] + TIE_STEP
        ties.append(tie_y)
        y = tie_y + tie_activ[3] + GROUP_STEP

    for index, device in enumerate(devices, start=1):
        y = rows[index]
        block.cell.add(gdstk.Reference(cell, (origin, y)))
        # gate landing above the right end, tied to the drain
        pad_x, pad_y = origin + poly[2] - 0.6, y + activ[3] + 0.6
        block.rect("poly", pad_x - 0.065, y + poly[3] - 0.05, pad_x + 0.065, pad_y)
        block.square("poly", pad_x, pad_y, PAD)
        block.square("cont", pad_x, pad_y, 0.16)
        block.rect("metal1", pad_x - PAD / 2, pad_y - PAD / 2, right + 0.1, pad_y + PAD / 2)
        block.rect("metal1", right - 0.1, y + strip_low, right + 0.1, pad_y + PAD / 2)

    # drains meet on the right (1-2, 3-4, ...), sources on the left (2-3, 4-5, ...)
    for index in range(1, 10):
        x = right if index % 2 else left
        block.rect("metal1", x - 0.1, rows[index] + strip_low, x + 0.1, rows[index + 1] + strip_high)

    for group, tie_y in zip(WELL_GROUPS, ties):
        tie_x = left - 0.1 - tie_activ[0]
        block.cell.add(gdstk.Reference(tie, (tie_x, tie_y)))
        top_row = rows[group[-1]]
        block.rect("metal1", left - 0.1, top_row + strip_low, left + 0.1, tie_y + tie_metal[1] + 0.3)
        block.rect("nwell", left - 0.8, rows[group[0]] - WELL_MARGIN, origin + activ[2] + WELL_MARGIN,
                   tie_y + tie_activ[3] + 0.3)

    # device 1 lands below like any diffusion; device 10 drops on Metal2 left of the column
    block.rect("metal1", left - 0.08, SD_PIN, left + 0.08, strip_high)
    block.square("metal1", left, SD_PIN, PAD)
    block.bottom_pins.append((ends[0], 2, left, SD_PIN))
    drop = left - 1.2
    top = rows[10] + (strip_low + strip_high) / 2
    block.rect("metal1", drop - 0.15, top - 0.1, left + 0.08, top + 0.1)
    block.square("metal1", drop, top, PAD)
    block.bottom_pins.append((ends[1], 2, drop, top))
    block.x = origin + activ[2] + WELL_MARGIN + 2.5
    return ties[-1] + tie_activ[3]


# ---------------------------------------------------------------------------
# Capacitor array
# ---------------------------------------------------------------------------
# Cin+ (A) and Cin- (B) fill a checkerboard of 6 rows by 7 columns, with Cf+
# (C) and Cf- (D) at the centre. Every A maps onto a B under a half turn about
# the array centre, and the plate routes in the channels between rows follow
# the same half turn. Only the bars that take sump and sumn down do not.

ARRAY_ROWS, ARRAY_COLUMNS = 6, 7
UNIT_GAP = 6.0
TOP_LINE = 2.0          # TopMetal2 summing-node lines, one each side of a channel centre
TOP_OFFSET = 2.0
TOP_SHIFT = 6.0         # TopMetal1 tabs beside the unit centre, clear of the Metal5 tabs
TOP_BAR = 6.0
TOP_VIA2 = 0.9
BOTTOM_LINE = 0.6       # Metal4 bottom-plate lines


def array_unit(devices):
    """Sides of the array's units: every Cin unit, and the two Cf units.

    The Cf units may be smaller than the Cin units, which sets the gain
    ratio between whole units; each is drawn centred in a slot of the Cin
    pitch, so the array and its tabs stay as they are."""
    inputs = [name for name in devices if name.startswith("xcin")]
    feedback = ["xcfp", "xcfn"]
    sides = []
    missing = [name for name in feedback if name not in devices]
    if missing:
        raise LayoutError(f"array: no Cf unit {', '.join(missing)}")
    for names in (inputs, feedback):
        sizes = {(devices[name].width, devices[name].length) for name in names}
        if len(sizes) != 1:
            raise LayoutError(f"array: units {names[:2]}... of sizes {sorted(sizes)}")
        width, length = sizes.pop()
        if width != length:
            raise LayoutError(f"array: unit {width} by {length} um is not square")
        sides.append(width)
    if len(inputs) != 40 or sides[1] > sides[0] or sides[0] - sides[1] > 1.0:
        raise LayoutError(f"array: {len(inputs)} Cin units of {sides[0]} um and Cf units of "
                          f"{sides[1]} um")
    return tuple(sides)


def array_plan():
    plan = {}
    for row in range(ARRAY_ROWS):
        for column in range(ARRAY_COLUMNS):
            plan[(row, column)] = "A" if (row + column) % 2 == 0 else "B"
    plan[(2, 3)], plan[(3, 3)] = "C", "D"
    # one vertical swap and its half-turn image centre the rows of A and B
    for (row, column), new in (((0, 0), "B"), ((1, 0), "A"), ((4, 6), "B"), ((5, 6), "A")):
        plan[(row, column)] = new
    return plan


def centroid(plan, kind):
    cells = [key for key, value in plan.items() if value == kind]
    return (sum(row for row, _ in cells) / len(cells), sum(column for _, column in cells) / len(cells),
            len(cells))


def half_turn(plan):
    swap = {"A": "B", "B": "A", "C": "D", "D": "C"}
    return all(plan[(ARRAY_ROWS - 1 - row, ARRAY_COLUMNS - 1 - column)] == swap[value]
               for (row, column), value in plan.items())


def capacitor_array(block, ax, ay, sizes):
    """Draw the 8 by 9 array with its MIM corner (ax, ay); returns its top right corner.

    The tabs reach 0.4 um or more into the plates of a Cf unit drawn up to
    1 um smaller than the slot, so they serve both sizes."""
    size, feedback_size = sizes
    plan = array_plan()
    centre = ((ARRAY_ROWS - 1) / 2, (ARRAY_COLUMNS - 1) / 2)
    for kind in "AB":
        row, column, count = centroid(plan, kind)
        if count != 20 or not math.isclose(row, centre[0]) or not math.isclose(column, centre[1]):
            raise LayoutError(f"array: {kind} has {count} units at ({row}, {column})")
    if not half_turn(plan):
        raise LayoutError("array: the plan is not symmetric under a half turn")
    nets = {"A": ("sump", "inp"), "B": ("sumn", "inn"), "C": ("sump", "vmid"),
            "D": ("sumn", "out")}
    unit = block.kit.cell("cmim", w=f"{size:g}u", l=f"{size:g}u")
    feedback_unit = block.kit.cell("cmim", w=f"{feedback_size:g}u", l=f"{feedback_size:g}u")
    inset = round((size - feedback_size) / 2, 3)
    feedback_slots = {(column + 1, row + 1) for (row, column), kind in plan.items() if kind in "CD"}
    pitch = size + UNIT_GAP
    columns, rows = ARRAY_COLUMNS + 2, ARRAY_ROWS + 2

    def corner(i, j):
        return ax + i * pitch, ay + j * pitch

    for i in range(columns):
        for j in range(rows):
            if (i, j) in feedback_slots:
                x, y = corner(i, j)
                block.cell.add(gdstk.Reference(feedback_unit, (x + inset, y + inset)))
            else:
                block.cell.add(gdstk.Reference(unit, corner(i, j)))

    # dummy ring: plates bridged on Metal5 and TopMetal1, both to vss
    ring = [(i, 0) for i in range(columns)] + [(columns - 1, j) for j in range(1, rows)] + \
        [(i, rows - 1) for i in range(columns - 2, -1, -1)] + [(0, j) for j in range(rows - 2, 0, -1)]
    for (i, j), (k, m) in zip(ring, ring[1:]):
        x0, y0 = corner(min(i, k), min(j, m))
        for layer in ("metal5", "topmetal1"):
            if j == m:
                block.rect(layer, x0 + size - 1.0, y0 + size / 2 - 1.0, x0 + pitch + 1.0,
                           y0 + size / 2 + 1.0)
            else:
                block.rect(layer, x0 + size / 2 - 1.0, y0 + size - 1.0, x0 + size / 2 + 1.0,
                           y0 + pitch + 1.0)
    x0, y0 = corner(0, 0)
    block.square("topvia1", x0 + size + UNIT_GAP / 2, y0 + size / 2, TOP_VIA)
    block.via_stack(x0 - 0.3, y0 + 1.0, 4, 5)
    pins = [("vss", x0 - 0.3, y0 + 1.0)]

    # summing nodes: TopMetal1 tabs into the channel above (A, C) or below (B, D),
    # where TopMetal2 lines run clear of the plates of the other side
    left_bar = corner(0, 0)[0] + size / 2
    right_bar = corner(columns - 1, 0)[0] + size / 2
    first, last = corner(1, 0)[0], corner(columns - 2, 0)[0] + size
    bar_bottom = ay - 6.0
    line_offset = {"sump": -TOP_OFFSET, "sumn": TOP_OFFSET}
    for (row, column), kind in plan.items():
        i, j = column + 1, row + 1
        ux, uy = corner(i, j)
        net = nets[kind][0]
        if kind in "AC":
            channel, tab_x = j + 1, ux + size / 2 - TOP_SHIFT
        else:
            channel, tab_x = j, ux + size / 2 + TOP_SHIFT
        y = corner(0, channel)[1] - UNIT_GAP / 2 + line_offset[net]
        reach = TOP_VIA2 / 2 + 0.5
        if kind in "AC":
            block.rect("topmetal1", tab_x - 1.0, uy + size - 1.0, tab_x + 1.0, y + reach)
        else:
            block.rect("topmetal1", tab_x - 1.0, y - reach, tab_x + 1.0, uy + 1.0)
        block.square("topvia2", tab_x, y, TOP_VIA2)
    top_line = {}
    for channel in range(1, rows):
        centre_y = corner(0, channel)[1] - UNIT_GAP / 2
        for net, x_from, x_to in (("sump", left_bar - TOP_BAR / 2, last + 1.0),
                                  ("sumn", first - 1.0, right_bar + TOP_BAR / 2)):
            users = [key for key, kind in plan.items() if nets[kind][0] == net and
                     (key[0] + 2 if net == "sump" else key[0] + 1) == channel]
            if not users:
                continue
            y = centre_y + line_offset[net]
            block.rect("topmetal2", x_from, y - TOP_LINE / 2, x_to, y + TOP_LINE / 2)
            top_line[net] = y + TOP_LINE / 2
    for net, x in (("sump", left_bar), ("sumn", right_bar)):
        block.rect("topmetal2", x - TOP_BAR / 2, bar_bottom - 1.0, x + TOP_BAR / 2, top_line[net])
        block.square("topvia2", x, bar_bottom, TOP_VIA2)
        block.square("topmetal1", x, bar_bottom, 2.0)
        block.square("topvia1", x, bar_bottom, TOP_VIA)
        block.square("metal5", x, bar_bottom, 0.8)
        block.via_stack(x, bar_bottom, 4, 5)
        pins.append((net, x, bar_bottom))

    # bottom plates: Metal5 tabs into the channel below (A, C) or above (B, D)
    line_y = {"inp": 0.8, "vmid": 1.7, "inn": -0.8, "out": -1.7}
    gap_left = corner(0, 0)[0] + size + UNIT_GAP / 2
    gap_right = corner(columns - 2, 0)[0] + size + UNIT_GAP / 2
    bar_x = {"inp": gap_left - 1.2, "vmid": gap_left + 1.2, "inn": gap_right + 1.2,
             "out": gap_right - 1.2}
    used = {}
    for (row, column), kind in plan.items():
        i, j = column + 1, row + 1
        ux, uy = corner(i, j)
        channel = j if kind in "AC" else j + 1
        net = nets[kind][1]
        centre_y = corner(0, channel)[1] - UNIT_GAP / 2
        y = centre_y + line_y[net]
        tab_x = ux + size / 2
        if kind in "AC":
            block.rect("metal5", tab_x - 0.5, y - 0.3, tab_x + 0.5, uy + 0.5)
        else:
            block.rect("metal5", tab_x - 0.5, uy + size - 0.5, tab_x + 0.5, y + 0.3)
        for dx in (-0.22, 0.22):
            block.square("via4", tab_x + dx, y, VIA)
        used.setdefault((net, channel), []).append(tab_x)
    for (net, channel), xs in used.items():
        y = corner(0, channel)[1] - UNIT_GAP / 2 + line_y[net]
        x_from, x_to = (bar_x[net], max(xs)) if net in ("inp", "vmid") else (min(xs), bar_x[net])
        block.rect("metal4", x_from - 0.4, y - BOTTOM_LINE / 2, x_to + 0.5, y + BOTTOM_LINE / 2)
        if net in ("vmid", "out"):
            block.square("via3", bar_x[net], y, VIA)
    for net in ("inp", "inn", "vmid", "out"):
        channels = [channel for (name, channel) in used if name == net]
        top = corner(0, max(channels))[1] - UNIT_GAP / 2 + line_y[net] + 0.4
        layer = "metal4" if net in ("inp", "inn") else "metal3"
        x = bar_x[net]
        block.rect(layer, x - 0.4, bar_bottom + 3.0 - 0.4, x + 0.4, top)
        if layer == "metal3":
            block.via_stack(x, bar_bottom + 3.0, 3, 4)
        pins.append((net, x, bar_bottom + 3.0))
    for net, x, y in pins:
        block.top_pins.append((net, 4, x, y))
    return corner(columns - 1, rows - 1)[0] + size, corner(columns - 1, rows - 1)[1] + size


def pseudo_resistor_cell(block, side, ends):
    """Rf column of one side drawn in its own cell, with its height."""
    column = Block(block.kit, f"rf{side}", [], block.devices)
    height = pseudo_resistor(column, side, ends)
    return column, height


def place_column(block, column, mirror):
    """Place a column at the cursor; the sumn side is the mirror image of the sump side."""
    width = column.x
    if mirror:
        block.cell.add(gdstk.Reference(column.cell, (block.x + width, 0), rotation=math.pi,
                                       x_reflection=True))
    else:
        block.cell.add(gdstk.Reference(column.cell, (block.x, 0)))
    for net, layer, x, y in column.bottom_pins:
        block.bottom_pins.append((net, layer, block.x + (width - x if mirror else x), y))
    block.x += width


def mid_copies(block, kind):
    count = multipliers("fbnet")
    outer, inner = f"xmid{kind}1", f"xmid{kind}2"
    outers = copies(block, outer, count[outer], block.devices[outer].width)
    inners = copies(block, inner, count[inner], block.devices[inner].width)
    names = []
    for index, pair in enumerate(zip(outers, inners)):
        names += list(pair) if index % 2 == 0 else list(pair[::-1])
    block.chain(names)


def copies(block, name, count, width):
    """Parallel units of a multiplied device, merged again by LVS."""
    device = block.devices[name]
    names = []
    for index in range(1, count + 1):
        unit = f"{name}_{index}"
        block.devices[unit] = Device(unit, device.nets, device.model, width, device.length)
        for net in device.nets[:3]:
            block.used[net] = block.used.get(net, 0) + 1
        names.append(unit)
    return names


def stacked_copies(block, outers, inners, per_chain, tie):
    """Series pairs of the strong copy, mirrored so they share diffusion, in
    chains of per_chain pairs with a tie after each."""
    for start in range(0, len(outers), per_chain):
        names = []
        for index in range(start, min(start + per_chain, len(outers))):
            pair = [outers[index], inners[index]]
            names += pair if (index - start) % 2 == 0 else pair[::-1]
        block.chain(names)
        block.gap(0.6)
        block.tap(tie, "vdd" if tie == "ntap1" else "vss")
        block.gap(0.6)


# ---------------------------------------------------------------------------
# Power-up rows
# ---------------------------------------------------------------------------
# The slope detector, strong vmid copy, pump clock and gate pump sit in rows
# under the main row, each a cell of its own, joined on Metal4 trunks right
# of the array.
# The 40 um devices leave no room for ties in their rows, so a long
# substrate tie runs between every two rows (LU.b).

STRONG_ROWS = 5
STRONG_CHAIN = 25       # pairs between ties, LU.a
MIRROR_ROWS = 2
MIRROR_CHAIN = 8        # LU.a, 20 um from P+ to a well tie
ROW_GAP = 1.2
CHANNEL = (-6.0, 8.0)   # about the array centre, kept for the routes down to digota
STRIP = 0.5


def lag_well(block):
    """Well ties along the 40 um xlag, whose middle is too far from the
    ties at its ends (LU.a), in two halves clear of its gate landing."""
    device = block.devices["xlag"]
    activ = bounds(boxes(block.kit.device(device), "activ"))
    start, end = block.x - (activ[2] - activ[0]), block.x
    middle = (start + end) / 2
    length = round((end - start) / 2 - 2.5, 2)
    tie = block.kit.cell("ntap1", w=f"{length:g}u", l="1u")
    tie_activ = bounds(boxes(tie, "activ"))
    y = activ[3] + 0.6
    for x in (start + 1.5, middle + 1.0):
        block.cell.add(gdstk.Reference(tie, (x - tie_activ[0], y - tie_activ[1])))
        block.nwells.append((x, y, x + length, y + tie_activ[3] - tie_activ[1]))
        block.top_pins.append(("vdd", 2, x + 1.0, y + (tie_activ[3] - tie_activ[1]) / 2))
    block.row_top = max(block.row_top, y + tie_activ[3] - tie_activ[1])


def multipliers(block):
    """m of each instance of ip/BLOCK.sp, 1 where it has none."""
    return {name: int(params.get("m", "1")) for name, _, _, params in read_subckt(block)}


def power_rows(kit, devices):
    rows = []
    count = multipliers("fbnet")

    def row(name):
        block = Block(kit, name, [], devices)
        rows.append(block)
        return block

    for index in range(1, 5):
        block = row(f"fbnet_drop{index}")
        block.chain([f"xpd{index}"])

    # the strong copy and the mirror in units of their schematic size, so
    # the copy trips where cpair does
    for kind, outer, inner, tie in (("n", "xstrongn1", "xstrongn2", "ptap1"),
                                    ("p", "xstrongp1", "xstrongp2", "ntap1")):
        outers = inners = None
        if count[outer] != count[inner] or count[outer] % STRONG_ROWS:
            raise LayoutError(f"{outer} and {inner}: m of {count[outer]} and {count[inner]}")
        for part in range(STRONG_ROWS):
            block = row(f"fbnet_strong{kind}{part + 1}")
            if outers is None:
                outers = copies(block, outer, count[outer], devices[outer].width)
                inners = copies(block, inner, count[inner], devices[inner].width)
            share = count[outer] // STRONG_ROWS
            block.tap(tie, "vdd" if tie == "ntap1" else "vss")
            block.gap(0.6)
            stacked_copies(block, outers[part * share:(part + 1) * share],
                           inners[part * share:(part + 1) * share], STRONG_CHAIN, tie)
            block.well()

    mirror = None
    for part in range(MIRROR_ROWS):
        block = row(f"fbnet_mirror{part + 1}")
        if mirror is None:
            mirror = copies(block, "xsm", count["xsm"], devices["xsm"].width)
        share = mirror[part * len(mirror) // MIRROR_ROWS:(part + 1) * len(mirror) // MIRROR_ROWS]
        block.tap("ntap1", "vdd")
        block.gap(0.6)
        for start in range(0, len(share), MIRROR_CHAIN):
            block.chain(share[start:start + MIRROR_CHAIN])
            block.gap(0.6)
            block.tap("ntap1", "vdd")
            block.gap(0.6)
        block.well()

    block = row("fbnet_ring")
    block.chain(["xnandn3"])
    block.gap(1.5)
    block.chain(["xring1n", "xring2n"])
    block.gap(1.5)
    block.chain(["xfollowd"])
    block.gap(1.0)
    block.chain(["xfollowb"])
    block.gap(1.5)
    block.tap("ntap1", "vdd")
    block.gap(0.6)
    block.chain(["xlag"])
    lag_well(block)
    block.gap(0.6)
    block.tap("ntap1", "vdd")
    block.well()

    block = row("fbnet_logicn")
    for chain in (["xsensen"], ["xlaten"], ["xnandn1", "xnandn2"],
                  ["xclockn"], ["xclockbn"], ["xrefilln"], ["xdown1", "xdown2"],
                  ["xpump1a", "xpump1b"], ["xpump2a", "xpump2b"]):
        block.chain(chain)
        block.gap()
    block.gap(2.0)
    block.chain(["xfollow"])

    block = row("fbnet_logicp")
    block.tap("ntap1", "vdd")
    block.gap(0.6)
    block.chain(["xsd"])
    for chain in (["xsensep"], ["xlatep"], ["xnandp1", "xnandp2", "xnandp3"],
                  ["xring1p", "xring2p"], ["xclockp", "xclockbp"], ["xrefillp"]):
        block.gap()
        block.chain(chain)
        if chain == ["xlatep"]:
            block.gap(0.6)
            block.tap("ntap1", "vdd")
    block.gap(0.6)
    block.tap("ntap1", "vdd")
    block.well()
    # the pump PMOS keep their wells on pump1 and boost
    for chain, well in ((["xpump1c", "xpump1d"], "pump1"), (["xpump2c", "xpump2d"], "boost")):
        block.gap(3.0)
        block.tap("ntap1", well)
        block.gap(0.6)
        block.chain(chain)
        block.well()

    # the delay and pump capacitors above this row, next to the devices they
    # serve; drawn right of the array they put 300 um of parallel joins
    # between the clock phases (65 fF from fly1a to fly1b)
    step = devices["xcfly1a"].width + MIM_SPACE + 2.0
    small = ["xclate", "xcfly1a", "xcfly1b", "xcfly2a", "xcfly2b", "xcpump1"]
    for index, name in enumerate(small):
        block.cap(name, 2.0 + step * index, 0.0)
    # the timer capacitor beside them, near the timer row: drawn right of the
    # array, its route added 220 fF to the 1 pF
    block.cap("xct", 2.0 + step * len(small) + 2.0, 0.0)

    # the lag timer and its phase inverters in a row of their own: added to
    # the logic rows, or as a row between them, they lengthened the pump's
    # nets by a sixth and slowed the rise of boost at power-up
    block = row("fbnet_timer")
    block.tap("ptap1", "vss")
    block.gap(1.0)
    block.chain([f"xtm{index}" for index in range(1, 13)])
    block.gap(1.0)
    block.tap("ptap1", "vss")
    for chain in (["xntien"], ["xoffn1", "xoffn2"], ["xonn"]):
        block.gap(1.0)
        block.chain(chain)
    block.gap(1.0)
    block.tap("ptap1", "vss")
    block.gap(2.0)
    block.tap("ntap1", "vdd")
    block.gap(0.6)
    for index, chain in enumerate((["xntiep"], ["xoffp1", "xoffp2"], ["xonp"], ["xpre"])):
        if index:
            block.gap()     # at 0.6 um their pSD came 0.31 um apart or closer (pSD.b)
        block.chain(chain)
    block.gap(0.6)
    block.tap("ntap1", "vdd")
    block.well()

    # the ring and the two logic rows hold the clocked nets: their tracks and
    # joins twice as far apart, which halved the coupling between ring stages
    for block in rows:
        if block.name in ("fbnet_ring", "fbnet_logicn", "fbnet_logicp"):
            block.pitch = 2 * PITCH

    for block in rows:
        block.wire()
    return rows


def join_rows(main, rows):
    """Stack the power-up rows under the main row, with a substrate tie
    between every two, and join shared nets on Metal4 trunks at the right."""
    cell = main.cell
    (x0, y0), (x1, _) = cell.bounding_box()
    placed = [(main, 0.0, 0.0)]
    strips, y = [], y0 - ROW_GAP
    for block in rows:
        strips.append(y - STRIP)
        (bx0, by0), (_, by1) = block.cell.bounding_box()
        top = y - STRIP - ROW_GAP
        cell.add(gdstk.Reference(block.cell, (x0 - bx0 + 2.0, top - by1)))
        placed.append((block, x0 - bx0 + 2.0, top - by1))
        y = top - (by1 - by0) - ROW_GAP
        x1 = max(x1, x0 + 2.0 + block.cell.bounding_box()[1][0] - bx0)
    strips.append(y - STRIP)

    # a net that the main row holds has its trunk right of everything; any
    # other, right of the rows that hold it, so its joins stay short
    counts, reach = {}, {}
    for block, x, _ in placed:
        right = x + block.cell.bounding_box()[1][0]
        for net in block.tracks:
            counts[net] = counts.get(net, 0) + 1
            reach[net] = max(reach.get(net, right), right)
    # Trunks keep out of the channel under the array centre, where the lerbio
    # level takes sump, sumn, out and the supplies up from digota on Metal4.
    shared = [net for net, count in counts.items() if count > 1 or net == "vss"]
    shared.sort(key=lambda net: (net in main.tracks, reach[net], net))
    channel = (main.array_centre + CHANNEL[0], main.array_centre + CHANNEL[1])
    trunks, last = {}, -math.inf
    for net in shared:
        base = x1 if net in main.tracks else reach[net]
        x = max(base + 2.0, last + TRUNK_PITCH)
        if channel[0] - TRUNK_PITCH < x < channel[1] + TRUNK_PITCH:
            x = channel[1] + TRUNK_PITCH
        trunks[net] = last = x
    spans = {}
    for block, x, y in placed:
        for net, (ty, _, high) in block.tracks.items():
            if net not in trunks:
                continue
            trunk = trunks[net]
            main.rect("metal3", x + high, y + ty - WIRE / 2, trunk + 0.25, y + ty + WIRE / 2)
            main.square("via3", trunk, y + ty, VIA)
            main.square("metal4", trunk, y + ty, 0.3)
            spans.setdefault(net, []).append(y + ty)

    tie_width = round(x1 - x0, 2)
    tie = main.kit.cell("ptap1", w=f"{tie_width:g}u", l=f"{STRIP:g}u")
    trunk = trunks["vss"]
    for strip in strips:
        cell.add(gdstk.Reference(tie, (x0, strip)))
        middle = strip + STRIP / 2
        main.rect("metal1", x0 + tie_width - 0.2, middle - 0.13, trunk + 0.15, middle + 0.13)
        main.via_stack(trunk, middle, 1, 4)
        # a lone via pad is under the Metal2 and Metal3 area rule (M2.d, 0.144 um2)
        for layer in ("metal2", "metal3"):
            main.square(layer, trunk, middle, 0.4)
        spans["vss"].append(middle)
    for net, trunk in trunks.items():
        main.rect("metal4", trunk - TRUNK / 2, min(spans[net]) - 0.25, trunk + TRUNK / 2,
                  max(spans[net]) + 0.25)


def draw_fbnet(kit, devices):
    """The sump side on the left and the sumn side on the right, under the
    matching exits of the array, with the shared vmid copy in between."""
    block = Block(kit, "fbnet", ["inp", "inn", "sump", "sumn", "out", "vdd", "vss"], devices)
    count = multipliers("fbnet")
    sizes = array_unit(devices)
    size = sizes[0]
    array_width = (ARRAY_COLUMNS + 2) * (size + UNIT_GAP) - UNIT_GAP
    block.array_centre = 2.0 + array_width / 2
    plus, height = pseudo_resistor_cell(block, "p", ("sump", "vmid"))
    minus, _ = pseudo_resistor_cell(block, "n", ("sumn", "out"))
    block.x = 2.0 - 1.5
    place_column(block, plus, False)
    block.gap(1.0)
    block.tap("ptap1", "vss")
    block.gap(1.5)
    block.chain(copies(block, "xswp", count["xswp"], devices["xswp"].width))
    block.gap(1.5)
    block.tap("ptap1", "vss")
    block.gap(2.0)
    mid_copies(block, "n")
    block.gap(1.5)
    block.tap("ptap1", "vss")
    block.gap(2.0)
    block.tap("ntap1", "vdd")
    block.gap(0.6)
    mid_copies(block, "p")
    block.gap(0.6)
    block.tap("ntap1", "vdd")
    block.well()
    block.gap(2.0)
    block.tap("ptap1", "vss")
    block.gap(1.5)
    block.chain(copies(block, "xswv", count["xswv"], devices["xswv"].width))
    block.gap(1.5)
    block.chain(["xdiv"])
    block.gap(1.5)
    block.chain(["xlagb"])
    block.gap(1.0)
    block.chain(["xlr1", "xlr2", "xlr3", "xlr4"])
    block.gap(1.0)
    block.chain(["xld1", "xld2"])
    block.gap(1.5)
    block.tap("ptap1", "vss")
    # the level shifter beside the switches it drives: settle stays short,
    # where a route down to the power rows put 190 fF on it and halved the
    # rise of boost at power-up
    block.gap(1.5)
    block.chain(["xlsn1"])
    block.gap(1.0)
    block.chain(["xlsn2"])
    block.gap(1.5)
    block.tap("ptap1", "vss")
    block.gap(2.0)
    block.tap("ntap1", "boost")
    block.gap(0.6)
    block.chain(["xlsp1", "xlsp2"])
    block.gap(0.6)
    block.tap("ntap1", "boost")
    block.well()
    # the sumn switch and column end under the right edge of the array, as the
    # sump ones start under its left edge
    switch = bounds(boxes(kit.device(devices["xswn"]), "activ"))
    switch = (switch[0], switch[1], switch[2] + (switch[2] - switch[0]) / 2, switch[3])
    tie = bounds(boxes(kit.cell("ptap1"), "activ"))
    tail = (switch[2] - switch[0]) + 1.5 + (tie[2] - tie[0]) + 1.0 + minus.x
    block.gap(max(1.5, 2.0 + array_width + 1.5 - tail - block.x))
    block.chain(copies(block, "xswn", count["xswn"], devices["xswn"].width))
    block.gap(1.5)
    block.tap("ptap1", "vss")
    block.gap(1.0)
    place_column(block, minus, True)

    # slope, lag and pump capacitors right of the array, each column stepped
    # so the Metal4 drops of a capacitor pass beside those of the one below
    right = 2.0 + array_width + 8.0
    for index, name in enumerate(["xcs1", "xcs2", "xch1"]):
        block.cap(name, right + 4.0 * index, index * (size + 7.0))
    block.upper_nets = ["sump", "sumn", "inp", "inn", "vmid", "out", "vss"]
    # each summing node between supplies: side by side over 170 um, the
    # tracks of sumn and out added 17 fF to Cf-, 0.15 dB of gain
    block.bottom_order = ["sump", "vss", "vmid", "midn", "midp", "strong", "out", "vdd", "sumn"]
    block.upper_base = height + 4.0
    block.upper = lambda drawn, base: capacitor_array(drawn, 2.0, base + 12.0, sizes)
    block.wire()
    join_rows(block, power_rows(kit, devices))
    return block


DRAW = {"inv2": draw_inv2, "cmx": draw_cmx, "d2s": draw_d2s, "cpair": draw_cpair, "fbnet": draw_fbnet}


# ---------------------------------------------------------------------------
# Levels
# ---------------------------------------------------------------------------
# Each level joins the port tracks of its blocks on vertical Metal4 trunks:
# a Metal3 track runs on to its trunk and meets it through Via3.

TRUNK = 0.3
TRUNK_PITCH = 0.8
LEVEL_GAP = 3.0


class Level:
    def __init__(self, name, ports):
        self.name, self.ports = name, ports
        self.cell = gdstk.Cell(name)
        self.placed = []        # (block, x, y)
        self.trunks = {}        # net -> x
        self.spans = {}         # net -> [low y, high y]

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((round(x0, 4), round(y0, 4)), (round(x1, 4), round(y1, 4)),
                                      layer=number, datatype=datatype))

    def place(self, block, x, y):
        self.cell.add(gdstk.Reference(block.cell, (x, y)))
        self.placed.append((block, x, y))

    def join(self, block, x, y):
        """Run each port track of a placed block right to its trunk."""
        for net in block.ports:
            ty, _, high = block.tracks[net]
            trunk = self.trunks[net]
            self.rect("metal3", x + high, y + ty - WIRE / 2, trunk + 0.25, y + ty + WIRE / 2)
            self.rect("via3", trunk - VIA / 2, y + ty - VIA / 2, trunk + VIA / 2, y + ty + VIA / 2)
            self.rect("metal4", trunk - 0.15, y + ty - 0.15, trunk + 0.15, y + ty + 0.15)
            span = self.spans.setdefault(net, [y + ty, y + ty])
            span[0], span[1] = min(span[0], y + ty), max(span[1], y + ty)

    def draw_trunks(self):
        for net, x in self.trunks.items():
            low, high = self.spans[net]
            self.rect("metal4", x - TRUNK / 2, low - 0.25, x + TRUNK / 2, high + 0.25)

    def label(self, net, x, y, layer):
        number = LAYER[layer][0]
        self.rect(layer + "pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.add(gdstk.Label(net, (x, y), layer=number, texttype=2))


def assemble_digota(blocks):
    level = Level("digota", ["inp", "inn", "out", "vdd", "vss"])
    order = ["cpair", "inv2", "cmx", "d2s"]
    y, right = 0.0, 0.0
    for name in order:
        (x0, y0), (x1, y1) = blocks[name].cell.bounding_box()
        level.place(blocks[name], -x0, y - y0)
        right = max(right, x1 - x0)
        y += y1 - y0 + LEVEL_GAP
    # mirrored about vcm, with the supplies between vcm and the inputs
    nets = ["o2p", "o1p", "inp", "vdd", "vcm", "vss", "inn", "o1n", "o2n", "out"]
    level.trunks = {net: right + 2.0 + index * TRUNK_PITCH for index, net in enumerate(nets)}
    for block, x, y in level.placed:
        level.join(block, x, y)
    level.draw_trunks()
    for net in level.ports:
        level.label(net, level.trunks[net], level.spans[net][0], "metal4")
    return level


def assemble_lerbio(digota, fbnet):
    """digota under fbnet, its inp and inn trunks on the centre line of the array,
    so the sump route from the left and the sumn route from the right are mirrored."""
    level = Level("lerbio", ["inp", "inn", "out", "vdd", "vss"])
    (_, fy0), _ = fbnet.cell.bounding_box()
    (_, dy0), (_, dy1) = digota.cell.bounding_box()
    centre = fbnet.array_centre
    dx = centre - (digota.trunks["inp"] + digota.trunks["inn"]) / 2
    dy = fy0 - LEVEL_GAP - dy1
    level.cell.add(gdstk.Reference(digota.cell, (dx, dy)))
    level.place(fbnet, 0.0, 0.0)
    mapping = {"sump": "inp", "sumn": "inn"}
    for port in ("sump", "sumn", "out", "vdd", "vss"):
        ty, low, high = fbnet.tracks[port]
        trunk = dx + digota.trunks[mapping.get(port, port)]
        if trunk < low or trunk > high:
            level.rect("metal3", min(trunk - 0.25, high), ty - WIRE / 2, max(trunk + 0.25, low),
                       ty + WIRE / 2)
        level.rect("via3", trunk - VIA / 2, ty - VIA / 2, trunk + VIA / 2, ty + VIA / 2)
        top = dy + digota.spans[mapping.get(port, port)][1]
        level.rect("metal4", trunk - TRUNK / 2, top - 0.25, trunk + TRUNK / 2, ty + 0.25)
    for port in ("inp", "inn", "out", "vdd", "vss"):
        ty, low, _ = fbnet.tracks[port]
        level.label(port, low + 0.1, ty, "metal3")
    return level


# ---------------------------------------------------------------------------
# Own rule figures
# ---------------------------------------------------------------------------
# LU.b is measured from a grid over the N+ area, so it reads at most half a
# grid step (0.035 um) short. Spaces are taken between facing Manhattan edges.

TIE_DISTANCE = 20.0     # LU.b
GRID = 0.05
WIDE_RULES = {
    "metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    "metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "topmetal2": [(5.0, 50.0, 5.0)],
}


class RuleInputError(ValueError):
    """Shapes that cannot be measured."""


def as_points(polygons, what):
    """Polygons as arrays of points, refusing empty or garbled input."""
    if polygons is None or len(polygons) == 0:
        raise RuleInputError(f"no {what} shapes")
    arrays = []
    for polygon in polygons:
        points = polygon.points if isinstance(polygon, gdstk.Polygon) else polygon
        try:
            array = np.asarray(points, dtype=float)
        except (TypeError, ValueError) as error:
            raise RuleInputError(f"{what}: unreadable polygon {points!r}") from error
        if array.ndim != 2 or array.shape[1] != 2 or len(array) < 3 or not np.isfinite(array).all():
            raise RuleInputError(f"{what}: garbled polygon {points!r}")
        arrays.append(array)
    return arrays


def distance_to(points, polygons):
    """Distance from each point to the nearest of the polygons (0 inside one)."""
    best = np.full(len(points), np.inf)
    for polygon in polygons:
        start, end = polygon, np.roll(polygon, -1, axis=0)
        edge = end - start
        length = np.maximum((edge ** 2).sum(axis=1), 1e-18)
        offset = points[:, None, :] - start[None, :, :]
        t = np.clip((offset * edge[None]).sum(axis=2) / length[None], 0.0, 1.0)
        nearest = start[None] + t[..., None] * edge[None]
        distance = np.sqrt(((points[:, None, :] - nearest) ** 2).sum(axis=2)).min(axis=1)
        inside = gdstk.inside([tuple(point) for point in points], gdstk.Polygon(polygon))
        best = np.minimum(best, np.where(inside, 0.0, distance))
    return best


def latchup_distance(n_plus, ties, step=GRID):
    """Largest distance from any N+ point to a substrate tie, and where it is."""
    areas = as_points(n_plus, "N+")
    ties = as_points(ties, "tie") if ties is not None and len(ties) else []
    samples = []
    for area in areas:
        (x0, y0), (x1, y1) = area.min(axis=0), area.max(axis=0)
        grid = np.stack(np.meshgrid(np.arange(x0, x1 + step / 2, step),
                                    np.arange(y0, y1 + step / 2, step)), axis=-1).reshape(-1, 2)
        keep = np.array(gdstk.inside([tuple(point) for point in grid], gdstk.Polygon(area)))
        samples.append(np.vstack([area, grid[keep]]))
    points = np.vstack(samples)
    if not ties:
        return math.inf, tuple(points[0])
    distance = distance_to(points, ties)
    worst = int(np.argmax(distance))
    return float(distance[worst]), (float(points[worst][0]), float(points[worst][1]))


def manhattan_edges(polygons):
    """Axis-parallel edges as (axis, position, low, high, outward sign)."""
    edges = []
    for polygon in polygons:
        x, y = polygon[:, 0], polygon[:, 1]
        clockwise = (x * np.roll(y, -1) - np.roll(x, -1) * y).sum() < 0
        for (ax, ay), (bx, by) in zip(polygon, np.roll(polygon, -1, axis=0)):
            if math.isclose(ay, by) and not math.isclose(ax, bx):
                sign = -1 if (bx > ax) != clockwise else 1
                edges.append((1, ay, min(ax, bx), max(ax, bx), sign))
            elif math.isclose(ax, bx) and not math.isclose(ay, by):
                sign = 1 if (by > ay) != clockwise else -1
                edges.append((0, ax, min(ay, by), max(ay, by), sign))
    return edges


def wide_space(polygons, width, run):
    """Smallest space beside lines wider than width, over a parallel run above run.

    Returns (space, (x, y)) or None where no such pair exists."""
    shapes = as_points(polygons, "metal")
    merged = gdstk.boolean([gdstk.Polygon(shape) for shape in shapes], [], "or")
    opened = gdstk.offset(gdstk.offset(merged, -width / 2, join="miter"), width / 2, join="miter")
    if not opened:
        return None
    wide = manhattan_edges([polygon.points for polygon in opened])
    every = np.array(manhattan_edges([polygon.points for polygon in merged]))
    best = None
    for axis, position, low, high, sign in wide:
        facing = every[(every[:, 0] == axis) & (every[:, 4] == -sign)]
        space = (facing[:, 1] - position) * sign
        overlap = np.minimum(facing[:, 3], high) - np.maximum(facing[:, 2], low)
        hit = (space > 1e-9) & (overlap > run + 1e-9)
        if hit.any():
            index = int(np.argmin(np.where(hit, space, np.inf)))
            if best is None or space[index] < best[0]:
                along = (max(facing[index, 2], low) + min(facing[index, 3], high)) / 2
                across = position + sign * space[index] / 2
                where = (along, across) if axis == 1 else (across, along)
                best = (float(space[index]), (float(where[0]), float(where[1])))
    return best


def rule_figures(cell):
    """LU.b distance and wide-line spaces of a drawn cell, as report lines and a verdict."""
    def layer(name):
        number, datatype = LAYER[name]
        return cell.get_polygons(layer=number, datatype=datatype)

    lines, clean = [], True
    wells = layer("nwell")
    outside = gdstk.boolean(layer("activ"), wells, "not")
    n_plus = gdstk.boolean(outside, layer("psd"), "not")
    ties = gdstk.boolean(outside, layer("psd"), "and")
    distance, where = latchup_distance(n_plus, ties)
    clean &= distance <= TIE_DISTANCE
    lines.append(f"LU.b  N+ to substrate tie  {distance:7.2f} um at ({where[0]:.2f}, {where[1]:.2f}),"
                 f" rule {TIE_DISTANCE:g} um")
    for name, rules in WIDE_RULES.items():
        shapes = layer(name)
        for width, run, rule in rules:
            found = wide_space(shapes, width, run) if shapes else None
            label = f"{name:9} wider than {width:g} um, run above {run:g} um"
            if found is None:
                lines.append(f"{label}  no such pair, rule {rule:g} um")
                continue
            clean &= found[0] >= rule - 1e-9
            lines.append(f"{label}  {found[0]:7.3f} um at ({found[1][0]:.2f}, {found[1][1]:.2f}),"
                         f" rule {rule:g} um")
    return lines, clean


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

def write_cell(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


def report(name, cell, path):
    (x0, y0), (x1, y1) = cell.bounding_box()
    lines, clean = rule_figures(cell)
    text = [f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.1f} um2, "
            f"own rules {'met' if clean else 'VIOLATED'}"] + ["  " + line for line in lines]
    print("\n".join(text))
    with open(path, "a") as handle:
        handle.write("\n".join(text) + "\n")
    return clean


def main(argv):
    names = argv[1:] or LEAVES + ["digota", "lerbio"]
    sizes = load_sizes()
    kit = Kit()
    (BUILD / "lvs").mkdir(parents=True, exist_ok=True)
    figures = BUILD / "rules.txt"
    figures.write_text("")
    leaves = [name for name in LEAVES if name in names or
              ("digota" in names and name != "fbnet") or "lerbio" in names]
    blocks, clean = {}, True
    for name in leaves:
        (BUILD / "lvs" / f"{name}.sp").write_text((ROOT / "ip" / f"{name}.sp").read_text())
        blocks[name] = DRAW[name](kit, block_devices(name, sizes))
        write_cell(blocks[name].cell, BUILD / f"{name}.gds")
        clean &= report(name, blocks[name].cell, figures)
    if "digota" in names or "lerbio" in names:
        digota = assemble_digota(blocks)
        leaf_text = "".join((ROOT / "ip" / f"{name}.sp").read_text() for name in LEAVES)
        digota_text = (ROOT / "ip" / "digota.sp").read_text()
        (BUILD / "lvs" / "digota.sp").write_text(leaf_text + digota_text)
        write_cell(digota.cell, BUILD / "digota.gds")
        clean &= report("digota", digota.cell, figures)
    if "lerbio" in names:
        top = assemble_lerbio(digota, blocks["fbnet"])
        (BUILD / "lvs" / "lerbio.sp").write_text(
            leaf_text + digota_text + (ROOT / "ip" / "lerbio.sp").read_text())
        write_cell(top.cell, BUILD / "lerbio.gds")
        clean &= report("lerbio", top.cell, figures)
        picture(BUILD / "lerbio.gds", ROOT / "doc" / "lerbio_layout.png")
    return 0 if clean else 1


def picture(gds, png):
    """A small picture of the drawn core, in the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(os.environ["KLAYOUT_PATH"]) / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(str(png), 900, 760)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
