"""Draws ct_dled in SKY130 with gdstk, taking sizes and nets from its schematic.

Run from the project's root as ``python3 layout/core.py [OUTPUT.gds]``. Lengths are in nm.
"""

import argparse
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "lvtn": (125, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13), "met3_label": (70, 5), "met3_pin": (70, 16),
}

NFET = "sky130_fd_pr__nfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"

RAIL_PITCH = 800
RAIL_WIDTH = 500
TRUNK_PITCH = 1000
TRUNK_WIDTH = 500
ISLAND_GAP = 400
WELL_GAP = 3500
ROW_GAP = 2000

# placement: one letter per island, "-" a dummy tied to the group's body
ROWS = [
    {"kind": "n", "groups": [{"pattern": "-DOLDDLOD-", "legend": {"D": "xmd", "O": "xmo", "L": "xml"}}]},
    {"kind": "n", "groups": [{"pattern": "-DODLDODLDODLLDODLDODLDOD-",
                              "legend": {"D": "xmcd", "O": "xmco", "L": "xmcl"}}]},
    {"kind": "p", "groups": [{"pattern": "-PQPQPQQPQPQP-", "legend": {"P": "xmp", "Q": "xmq"}}]},
    {"kind": "p", "groups": [
        {"pattern": "-PPPPPP", "legend": {"P": "xmcp"}},
        {"pattern": "QQQQQQ", "legend": {"Q": "xmcq"}},
        {"pattern": "QQQQQQ", "legend": {"Q": "xmcq"}},
        {"pattern": "PPPPPP-", "legend": {"P": "xmcp"}},
    ]},
    {"kind": "n", "groups": [{"pattern": "ABCDEFGH", "legend": {
        "A": "xmbnd", "B": "xmbp", "C": "xsdn", "D": "xsln", "E": "xs1", "F": "xs2", "G": "xs3", "H": "xsbig"}}]},
    {"kind": "p", "groups": [{"pattern": "A", "legend": {"A": "xmbn"}},
                             {"pattern": "BCD", "legend": {"B": "xmbpd", "C": "xsdp", "D": "xslp"}}]},
]

RESISTORS = [("xrd", 1), ("xrl", 1), ("xrbn", 1), ("xrbp", 1), ("xrbig", 16)]


def nm(value):
    return int(round(float(value) * 1000))


def read_schematic(path):
    text = Path(path).read_text().replace("\n+", " ")
    subckt = None
    devices = {}
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            subckt = (words[1], words[2:])
            continue
        if words[0].lower().startswith("x"):
            nets = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            devices[words[0].lower()] = {"nets": nets[:-1], "model": nets[-1], "params": params}
        elif words[0][0].lower() in "crlvie":
            raise SystemExit(f"{words[0]}: an element that is not a kit device can't be drawn")
    if subckt is None:
        raise SystemExit(f"{path}: no .subckt")
    return subckt, devices


class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        for v in (x0, y0, x1, y1):
            if v % 5:
                raise ValueError(f"off grid: {layer} {x0} {y0} {x1} {y1}")
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=number, datatype=datatype))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Fills a box with square cuts, centred."""
        pitch = size + space
        nx = max(1, (x1 - x0 + space) // pitch)
        ny = max(1, (y1 - y0 + space) // pitch)
        sx = x0 + ((x1 - x0) - (nx * pitch - space)) // 2 // 5 * 5
        sy = y0 + ((y1 - y0) - (ny * pitch - space)) // 2 // 5 * 5
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)
        return nx * ny

    def via1(self, x, y):
        self.rect("via", x - 75, y - 75, x + 75, y + 75)
        self.rect("met1", x - 130, y - 160, x + 130, y + 160)
        self.rect("met2", x - 160, y - 130, x + 160, y + 130)

    def via2(self, x, y):
        self.rect("via2", x - 100, y - 100, x + 100, y + 100)
        self.rect("met2", x - 185, y - 140, x + 185, y + 140)
        self.rect("met3", x - 165, y - 165, x + 165, y + 165)

    def via3(self, x, y):
        self.rect("via3", x - 100, y - 100, x + 100, y + 100)
        self.rect("met3", x - 190, y - 160, x + 190, y + 160)
        self.rect("met4", x - 165, y - 165, x + 165, y + 165)


class Router:
    """Vertical met3 trunks, one a net, right of the devices; rails and stubs end on them."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.order = []
        self.taps = {}
        self.placed = set()

    def need(self, net):
        if net not in self.order:
            self.order.append(net)

    def rail(self, net, x0, y):
        """A met2 rail at y from x0 to the net's trunk."""
        self.need(net)
        self.taps.setdefault(net, []).append(("met2", x0, y))

    def stub(self, net, x0, y0, y1):
        """A met4 stub between y0 and y1 from x0, right of the trunks, to the net's trunk."""
        self.need(net)
        self.taps.setdefault(net, []).append(("met4", x0, y0, y1))

    def draw(self, x0, ports):
        d = self.drawing
        for k, net in enumerate(self.order):
            xt = x0 + k * TRUNK_PITCH + TRUNK_WIDTH // 2
            ys = []
            for tap in self.taps.get(net, []):
                if tap[0] == "met2":
                    _, xa, y = tap
                    d.rect("met2", xa, y - RAIL_WIDTH // 2, xt + 250, y + RAIL_WIDTH // 2)
                    d.via2(xt, y)
                    ys += [y - 250, y + 250]
                else:
                    _, xa, ya, yb = tap
                    d.rect("met4", xt - 250, ya, xa, yb)
                    for y in range(ya + 300, yb - 299, 500):
                        d.via3(xt, y)
                    ys += [ya, yb]
            if not ys:
                raise SystemExit(f"net {net} has no connection")
            y0, y1 = min(ys), max(ys)
            d.rect("met3", xt - TRUNK_WIDTH // 2, y0, xt + TRUNK_WIDTH // 2, y1)
            if net in ports:
                ym = (y0 + y1) // 2 // 5 * 5
                d.rect("met3_pin", xt - TRUNK_WIDTH // 2, ym - 250, xt + TRUNK_WIDTH // 2, ym + 250)
                for layer in ("met3_label", "met3_pin"):
                    number, datatype = LAYERS[layer]
                    d.cell.add(gdstk.Label(net, (xt / 1000, ym / 1000), layer=number, texttype=datatype))


def mos_geometry(device, units):
    params = device["params"]
    nf = int(params.get("nf", 1))
    m = int(params.get("m", 1))
    fingers = nf * m
    if fingers % units:
        raise SystemExit(f"{fingers} fingers don't split into {units} islands")
    return fingers // units, nm(params["w"]) // nf, nm(params["l"])


def draw_island(d, x0, fingers, width, length, terminals):
    """One diffusion island of fingers sharing one gate net; returns its right edge and pins."""
    pitch = 280 + length
    right = x0 + 60 + (fingers + 1) * 170 + fingers * (110 + length) + 60
    d.rect("diff", x0, 0, right, width)

    columns = []
    nlicon = max(1, (width - 240 + 170) // 340)
    ly0 = (width - (nlicon * 340 - 170)) // 2 // 5 * 5
    for i in range(fingers + 1):
        cx = x0 + 145 + i * pitch
        for j in range(nlicon):
            d.rect("licon", cx - 85, ly0 + j * 340, cx + 85, ly0 + j * 340 + 170)
        li0, li1 = ly0 - 80, ly0 + nlicon * 340 - 170 + 80
        d.rect("li", cx - 85, li0, cx + 85, li1)
        nmcon = max(1, (li1 - li0 + 190) // 360)
        my0 = li0 + ((li1 - li0) - (nmcon * 360 - 190)) // 2 // 5 * 5
        for j in range(nmcon):
            d.rect("mcon", cx - 85, my0 + j * 360, cx + 85, my0 + j * 360 + 170)
        columns.append((cx, my0 - 60, terminals[i % 2]))

    gates = []
    for i in range(fingers):
        gx = x0 + 230 + 55 + i * pitch
        d.rect("poly", gx, -440, gx + length, width + 130)
        gates.append(gx)

    # gate bar below the island
    bx0, bx1 = gates[0], gates[-1] + length
    if bx1 - bx0 < 270:
        mid = (bx0 + bx1) // 2 // 5 * 5
        bx0, bx1 = mid - 135, mid + 135
    d.rect("poly", bx0, -780, bx1, -440)
    npoly = max(1, (bx1 - bx0 - 160 + 170) // 340)
    px0 = bx0 + ((bx1 - bx0) - (npoly * 340 - 170)) // 2 // 5 * 5
    for j in range(npoly):
        d.rect("licon", px0 + j * 340, -695, px0 + j * 340 + 170, -525)
    lx0, lx1 = px0 - 80, px0 + npoly * 340 - 170 + 80
    d.rect("li", lx0, -695, lx1, -525)
    nmcon = max(1, (lx1 - lx0 + 190) // 360)
    mx0 = lx0 + ((lx1 - lx0) - (nmcon * 360 - 190)) // 2 // 5 * 5
    for j in range(nmcon):
        d.rect("mcon", mx0 + j * 360, -695, mx0 + j * 360 + 170, -525)
    d.rect("met1", mx0 - 60, -725, mx0 + nmcon * 360 - 190 + 60, -495)
    gate_x = ((mx0 + mx0 + nmcon * 360 - 190) // 2) // 5 * 5
    return right, columns, gate_x, (px0 - 100, px0 + npoly * 340 - 170 + 100)


class Shift:
    """Drawing proxy that moves everything up by dy."""

    def __init__(self, drawing, dy):
        self.drawing, self.dy = drawing, dy

    def rect(self, layer, x0, y0, x1, y1):
        self.drawing.rect(layer, x0, y0 + self.dy, x1, y1 + self.dy)


def draw_row(d, router, devices, row, base):
    """Draws one row of islands above base; returns the row's top and right edge."""
    kind = row["kind"]
    groups, counts = [], {}
    for group in row["groups"]:
        members = [None if letter == "-" else group["legend"][letter] for letter in group["pattern"]]
        for name in members:
            if name:
                counts[name] = counts.get(name, 0) + 1
        reference = next(n for n in members if n)
        groups.append((members, reference, devices[reference]["nets"][3]))

    # rails: sources and drains above, gates below
    top, bottom = [], []
    for members, reference, body in groups:
        for name in members:
            if name is None:
                nets_up, nets_down = [body], [body]
            else:
                drain, gate, source, _ = devices[name]["nets"]
                nets_up, nets_down = [source, drain], [gate]
            top += [n for n in nets_up if n not in top]
            bottom += [n for n in nets_down if n not in bottom]
        if body not in top:
            top.append(body)

    wmax = max(mos_geometry(devices[name], count)[1] for name, count in counts.items())
    y0 = base + RAIL_WIDTH // 2 + 1300 + (len(bottom) - 1) * RAIL_PITCH
    ytap = y0 + wmax + 510
    ytop = {net: ytap + 1000 + k * RAIL_PITCH for k, net in enumerate(top)}
    ybottom = {net: y0 - 1300 - k * RAIL_PITCH for k, net in enumerate(bottom)}
    inner, outer = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    shifted = Shift(d, y0)

    x = 0
    left_top, left_bottom = {}, {}
    for index, (members, reference, body) in enumerate(groups):
        if index:
            x += WELL_GAP if kind == "p" else 1500
        gx0 = x
        runs, npc = [], []
        for k, name in enumerate(members):
            if k:
                x += ISLAND_GAP
            device = devices[name or reference]
            fingers, width, length = mos_geometry(device, counts[name or reference])
            lvt = device["model"] == PFET_LVT
            if name is None:
                gate, terminals = body, [body, body]
            else:
                drain, gate, source, _ = device["nets"]
                terminals = [source, drain]
                router.placed.add(name)
            right, columns, gate_x, npc_x = draw_island(shifted, x, fingers, width, length, terminals)
            npc.append(npc_x)
            if lvt and runs and runs[-1][1] == x - ISLAND_GAP:
                runs[-1] = (runs[-1][0], right)
            elif lvt:
                runs.append((x, right))

            for cx, ybot, net in columns:
                d.rect("met1", cx - 130, y0 + ybot, cx + 130, ytop[net] + 160)
                d.via1(cx, ytop[net])
                left_top[net] = min(left_top.get(net, cx), cx)
            d.rect("met1", gate_x - 130, ybottom[gate] - 160, gate_x + 130, y0 - 495)
            d.via1(gate_x, ybottom[gate])
            left_bottom[gate] = min(left_bottom.get(gate, gate_x), gate_x)
            x = right
        gx1 = x

        # implants, threshold adjust, nitride cut
        d.rect(inner, gx0 - 125, y0 - 125, gx1 + 125, y0 + wmax + 180)
        for rx0, rx1 in runs:
            d.rect("lvtn", rx0 - 180, y0 - 400, rx1 + 180, y0 + wmax + 180)
        d.rect("npc", min(a for a, b in npc), y0 - 795, max(b for a, b in npc), y0 - 425)

        # The tap runs in li right above the diffusion, so that no finger end is more than 15 um
        # from it (LU.2, LU.3) and the met1 strips can cross it. It meets met1 only at its ends.
        tx0, tx1 = gx0 - 700, gx1 + 700
        d.rect("tap", tx0, ytap - 205, tx1, ytap + 205)
        d.rect(outer, tx0 - 125, ytap - 330, tx1 + 125, ytap + 330)
        n = (tx1 - tx0 - 240 + 170) // 340
        sx = tx0 + ((tx1 - tx0) - (n * 340 - 170)) // 2 // 5 * 5
        for j in range(n):
            d.rect("licon", sx + j * 340, ytap - 85, sx + j * 340 + 170, ytap + 85)
        d.rect("li", sx - 80, ytap - 85, sx + n * 340 - 170 + 80, ytap + 85)
        for cx in (tx0 + 300, tx1 - 300):
            d.rect("mcon", cx - 85, ytap - 85, cx + 85, ytap + 85)
            d.rect("met1", cx - 130, ytap - 145, cx + 130, ytop[body] + 160)
            d.via1(cx, ytop[body])
            left_top[body] = min(left_top.get(body, cx), cx)
        if kind == "p":
            d.rect("nwell", tx0 - 300, y0 - 800, tx1 + 300, ytap + 505)

    for net in top:
        router.rail(net, left_top[net] - 200, ytop[net])
    for net in bottom:
        router.rail(net, left_bottom[net] - 200, ybottom[net])
    return ytop[top[-1]] + RAIL_WIDTH // 2, x + 1000


def draw_resistor_head(d, x0, width, y0, up):
    """Contact head of a res_high_po strip, outward from y0 (the end of the body)."""
    y1 = y0 + 2080 if up else y0 - 2080
    d.rect("poly", x0, y0, x0 + width, y1)
    n = max(1, (width - 160 + 520) // 710)
    sx = x0 + (width - (n * 710 - 520)) // 2 // 5 * 5
    c0, c1 = (y0, y0 + 2000) if up else (y0 - 2000, y0)
    for i in range(n):
        d.rect("licon", sx + i * 710, c0, sx + i * 710 + 190, c1)
    l0, l1 = (c0 - 80, c1 + 80)
    d.rect("li", x0, l0, x0 + width, l1)
    nx = max(1, (width + 190) // 360)
    ny = (l1 - l0 + 190) // 360
    mx = x0 + (width - (nx * 360 - 190)) // 2 // 5 * 5
    my = l0 + ((l1 - l0) - (ny * 360 - 190)) // 2 // 5 * 5
    for i in range(nx):
        for j in range(ny):
            d.rect("mcon", mx + i * 360, my + j * 360, mx + i * 360 + 170, my + j * 360 + 170)
    m0, m1 = mx - 60, mx + nx * 360 - 190 + 60
    d.rect("met1", min(m0, x0 - 40), my - 60, max(m1, x0 + width + 40), my + ny * 360 - 190 + 60)
    return (min(m0, x0 - 40), max(m1, x0 + width + 40)), (my - 60, my + ny * 360 - 190 + 60)


def draw_resistors(d, router, devices, base):
    """Resistor strips side by side above base, long ones as segments in series joined in met1."""
    strips, x = [], 0
    for name, segments in RESISTORS:
        dev = devices[name]
        width, length = nm(dev["params"]["w"]), nm(dev["params"]["l"])
        if length % segments or (length // segments) % 5:
            raise SystemExit(f"{name}: {length} nm doesn't split into {segments} segments")
        strips.append((width, length // segments, segments, dev["nets"][0], dev["nets"][1], x))
        x += segments * (width + 1500) + 1000
        router.placed.add(name)
    right = x - 2500

    low_nets = []
    for width, seg, segments, a, b, x in strips:
        for net in ([a, b] if segments % 2 == 0 else [a]):
            if net not in low_nets:
                low_nets.append(net)
    body0 = base + RAIL_WIDTH // 2 + (len(low_nets) - 1) * RAIL_PITCH + 800 + 2080

    ends, top_y = [], body0
    for width, seg, segments, a, b, x in strips:
        heads = []
        for k in range(segments):
            sx = x + k * (width + 1500)
            d.rect("poly", sx, body0, sx + width, body0 + seg)
            d.rect("polyres", sx, body0, sx + width, body0 + seg)
            heads.append((draw_resistor_head(d, sx, width, body0, False),
                          draw_resistor_head(d, sx, width, body0 + seg, True)))
            top_y = max(top_y, body0 + seg + 2080)
        for k in range(segments - 1):
            end = 1 if k % 2 == 0 else 0
            (xa, _), (ya, yb) = heads[k][end]
            (_, xb), _ = heads[k + 1][end]
            d.rect("met1", xa, ya, xb, yb)
        ends.append((a, heads[0][0], False))
        ends.append((b, heads[-1][1], True) if segments % 2 else (b, heads[-1][0], False))

    # terminals down or up to met2 tracks beside the block
    high_nets = []
    for net, ((mx0, mx1), (my0, my1)), up in ends:
        cx = (mx0 + mx1) // 2 // 5 * 5
        if up:
            if net not in high_nets:
                high_nets.append(net)
            yt = top_y + 800 + high_nets.index(net) * RAIL_PITCH
            d.rect("met1", cx - 130, my1 - 200, cx + 130, yt + 160)
        else:
            yt = body0 - 2080 - 800 - low_nets.index(net) * RAIL_PITCH
            d.rect("met1", cx - 130, yt - 160, cx + 130, my0 + 200)
        d.via1(cx, yt)
        router.rail(net, cx - 200, yt)

    # marker layers over the whole block
    bottom = body0 - 2080
    d.rect("rpm", -460, bottom - 200, right + 460, top_y + 200)
    d.rect("psdm", -110, bottom - 110, right + 110, top_y + 110)
    d.rect("npc", -95, bottom - 95, right + 95, top_y + 95)
    return top_y + 800 + (len(high_nets) - 1) * RAIL_PITCH + RAIL_WIDTH // 2, right


def draw_capacitor(d, router, device, x0, y0):
    """MIM capacitor with its bottom plate tab on the left; both plates leave on met4."""
    width, length = nm(device["params"]["w"]), nm(device["params"]["l"])
    top, bottom = device["nets"][0], device["nets"][1]
    d.rect("capm", x0, y0, x0 + width, y0 + length)
    d.rect("met3", x0 - 200, y0 - 200, x0 + width + 200, y0 + length + 200)
    d.rect("met3", x0 - 2600, y0 - 200, x0, y0 + 1600)
    d.rect("met4", x0 + 195, y0 + 195, x0 + width - 195, y0 + length - 195)
    d.cuts("via3", x0 + 300, y0 + 300, x0 + width - 300, y0 + length - 300, 200, 800)

    # plates out on met4, the bottom one through its tab
    d.cuts("via3", x0 - 2200, y0 + 200, x0 - 1000, y0 + 1200, 200, 300)
    d.rect("met4", x0 - 2300, y0 + 100, x0 - 900, y0 + 1300)
    d.rect("met4", x0 - 2300, y0 + length - 1300, x0 + 500, y0 + length - 300)
    router.need(top)
    router.need(bottom)
    router.stub(bottom, x0 - 2300, y0 + 100, y0 + 1300)
    router.stub(top, x0 - 2300, y0 + length - 1300, y0 + length - 300)
    return y0 + length + 2500


def build(schematic):
    (name, ports), devices = read_schematic(schematic)
    d = Drawing(name)
    router = Router(d)
    for net in ports:
        router.need(net)

    # transistor rows, bottom up
    y, right = 0, 0
    for row in ROWS:
        y, row_right = draw_row(d, router, devices, row, y)
        y += ROW_GAP
        right = max(right, row_right)

    # resistors above the rows
    y, res_right = draw_resistors(d, router, devices, y)
    right = max(right, res_right)

    # capacitors right of the trunks, bottom up
    caps = [n for n, dev in devices.items() if dev["model"] == MIM]
    for n in caps:
        router.need(devices[n]["nets"][0])
        router.need(devices[n]["nets"][1])
    trunk_x = right + 2000
    cap_x = trunk_x + len(router.order) * TRUNK_PITCH + 3500
    yc = 0
    for n in caps:
        yc = draw_capacitor(d, router, devices[n], cap_x, yc)
        router.placed.add(n)
    router.draw(trunk_x, ports)

    missing = set(devices) - router.placed
    if missing:
        raise SystemExit(f"not placed: {sorted(missing)}")
    return d


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default="build/layout/ct_dled.gds")
    parser.add_argument("--schematic", default=str(ROOT / "cells/ct_dled.spice"))
    args = parser.parse_args()
    drawing = build(args.schematic)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
