# girt_core layout, drawn from IHP's sg13g2 PCells and wired by hand; writes build/layout/girt_core.gds
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/girt_core.py [-rd png=FILE]
#
# Gates run vertically. Metal2 straps join a device's source and drain columns and a Metal1 bar its gates,
# Metal3 stubs run straight to the channel above or below, Metal4 runs along the channels and Metal5 joins
# them. The core is a mirror image about x = 0, where the reset switch sits.
import functools
import os
import sys

import pya

# Sizes, one row a device, from netlist/girt_preamp.sp, girt_latch.sp and girt_outbuf.sp, with the nets
# named as in girt_core (ptail and ltail are the two tails). Bodies: nmos on vss, pmos on vdd.
SIZES = """
# instance   kind   w     l     ng  drain  gate   source
xpre.XM1     nmos   28    0.5   4   pn     inp    ptail
xpre.XM2     nmos   28    0.5   4   pp     inn    ptail
xpre.XMt     nmos   208   1     52  ptail  vbn    vss
xpre.XM3     pmos   9     0.3   3   pn     pn     vdd
xpre.XM4     pmos   9     0.3   3   pp     pp     vdd
xpre.XM5     pmos   28    0.25  6   pn     vbp    vdd
xpre.XM6     pmos   28    0.25  6   pp     vbp    vdd
xlat.XMfs1   pmos   30    0.5   6   fp     vbp    vdd
xlat.XMfs2   pmos   30    0.5   6   fn     vbp    vdd
xlat.XMf1    pmos   12    0.25  2   vss    pp     fp
xlat.XMf2    pmos   12    0.25  2   vss    pn     fn
xlat.XMi1    nmos   20    0.13  4   y      fp     ltail
xlat.XMi2    nmos   20    0.13  4   x      fn     ltail
xlat.XMt     nmos   184   1     46  ltail  vbn    vss
xlat.XMn1    nmos   4     0.13  1   x      y      ltail
xlat.XMn2    nmos   4     0.13  1   y      x      ltail
xlat.XMp1    pmos   28    0.13  4   x      y      vdd
xlat.XMp2    pmos   28    0.13  4   y      x      vdd
xlat.XMsw    nmos   48    0.4   8   x      clk    y
xbuf.XMps1   pmos   2     0.13  1   sa     clk    vdd
xbuf.XMns1   nmos   1     0.13  1   sa     clk    vss
xbuf.XMpr1   pmos   2     0.13  1   ra     clk    vdd
xbuf.XMnr1   nmos   1     0.13  1   ra     clk    vss
xbuf.XMpa    pmos   5     0.13  1   lowp   x      vdd
xbuf.XMka    pmos   0.5   0.13  1   lowp   sa     vdd
xbuf.XMfa    nmos   2     0.13  1   lowp   sa     footp
xbuf.XMna    nmos   1     0.13  1   footp  x      vss
xbuf.XMza    nmos   0.5   0.13  1   footp  clk    vss
xbuf.XMpb    pmos   5     0.13  1   lown   y      vdd
xbuf.XMkb    pmos   0.5   0.13  1   lown   ra     vdd
xbuf.XMfb    nmos   2     0.13  1   lown   ra     footn
xbuf.XMnb    nmos   1     0.13  1   footn  y      vss
xbuf.XMzb    nmos   0.5   0.13  1   footn  clk    vss
xbuf.XMca    pmos   1     0.13  1   lowp   lown   vdd
xbuf.XMcb    pmos   1     0.13  1   lown   lowp   vdd
xbuf.XMps2   pmos   4     0.13  1   set    lowp   vdd
xbuf.XMns2   nmos   0.5   0.13  1   set    lowp   vss
xbuf.XMpr2   pmos   4     0.13  1   reset  lown   vdd
xbuf.XMnr2   nmos   0.5   0.13  1   reset  lown   vss
xbuf.XMq1    pmos   9     0.13  2   qa     reset  vdd
xbuf.XMq2    pmos   9     0.13  2   outp   outn   qa
xbuf.XMq3    nmos   4     0.13  2   outp   reset  vss
xbuf.XMq4    nmos   4     0.13  2   outp   outn   vss
xbuf.XMq5    pmos   9     0.13  2   qb     set    vdd
xbuf.XMq6    pmos   9     0.13  2   outn   outp   qb
xbuf.XMq7    nmos   4     0.13  2   outn   set    vss
xbuf.XMq8    nmos   4     0.13  2   outn   outp   vss
"""
DEV = {f[0]: (f[1], float(f[2]), float(f[3]), int(f[4]), *f[5:8])
       for f in (line.split() for line in SIZES.splitlines()) if f and not f[0].startswith("#")}

# Floor plan, bottom to top. A row lists its devices from the axis outwards: "left" ones are drawn mirrored,
# "right" ones as they are, one "centre" one on the axis. Row keys: "axis", the room left at the axis (um);
# "flip", upside down, so that gates and drains face the channel below; "face", "up" or "down", the channel
# that takes a net both neighbours carry; "hang", each device against the channel it faces rather than the
# rail, so that small devices reach the channel on short stubs; "like", a row whose devices share this row's
# slots, so that a PMOS sits over its NMOS and their stubs meet on the same tracks. Entries: NAME:k/n is part
# k of a device cut into n rows, a trailing ~ swaps drain and source (the switch's two halves are mirror
# images with x and y exchanged), A+B draws like devices in series or parallel on one diffusion, "pair" is
# the preamplifier's input pair. A channel lists its Metal4 tracks from the bottom; (left, right) holds one
# net left of the axis and one right of it, and a net on two tracks, as x and y are, crosses over at the axis
# (which needs its rows' "axis" to be 1.2 um or more).
# Stubs of different nets that meet are refused; rows that feed one channel from both sides keep their
# stubs apart by the "axis" of one of them, by "like", or by being two parts of one device.
# A stack takes like devices only, so each NAND's three NMOS are drawn apart and joined on the foot track. The
# set and reset inverters sit between the latch and the NANDs, because lowp and set are the slowest nodes of the
# path. Next come the keeper over XMza, XMka over XMfa and XMpa over XMna, then the clk inverter. Each keeper's
# gate is the other side's net, so lowp and lown cross over at the top of ch7, and the keeper sits at the inner
# end of the lowp pins to keep that crossover short (3 ps faster at ss_hot than the keeper next to the clk
# inverter). outp and outn cross over too, so that the halves stay mirror images and lowp and lown see the
# same wires. In ch7 the foot track keeps one track from x and lowp takes the top one. Hanging both rows from
# ch7 made the extracted delay at ss_hot 19 ps shorter, and the orders we drew differed by up to 6 ps.
OB_N = dict(left=["xbuf.XMq7+xbuf.XMq8", "xbuf.XMns2", "xbuf.XMza", "xbuf.XMfa", "xbuf.XMna", "xbuf.XMns1"],
            right=["xbuf.XMq3+xbuf.XMq4", "xbuf.XMnr2", "xbuf.XMzb", "xbuf.XMfb", "xbuf.XMnb", "xbuf.XMnr1"])
OB_P = dict(left=["xbuf.XMq5+xbuf.XMq6", "xbuf.XMps2", "xbuf.XMca", "xbuf.XMka", "xbuf.XMpa", "xbuf.XMps1"],
            right=["xbuf.XMq1+xbuf.XMq2", "xbuf.XMpr2", "xbuf.XMcb", "xbuf.XMkb", "xbuf.XMpb", "xbuf.XMpr1"])
PLAN = [
    ("rail", "vss"),
    ("row", dict(centre=["xlat.XMt:0/2"])),                       # latch tail
    ("chL", ["ltail", "vbn"]),
    ("row", dict(centre=["xlat.XMt:1/2"], flip=True)),
    ("rail", "vss"),
    ("row", dict(centre=["xpre.XMt:0/2"])),                       # preamplifier tail
    ("ch1", ["ptail", "vbn"]),
    ("row", dict(centre=["xpre.XMt:1/2"], flip=True)),
    ("rail", "vss"),
    ("ch2", ["ptail", "inn"]),
    ("row", dict(centre=["pair"])),                               # preamplifier input pair
    ("ch3", [("pn", "pp"), "inp", "vbp"]),
    ("row", dict(left=["xpre.XM3", "xpre.XM5"], right=["xpre.XM4", "xpre.XM6"], axis=1.8, flip=True)),   # loads
    ("rail", "vdd"),
    ("row", dict(left=["xlat.XMp1", "xlat.XMf2", "xlat.XMfs2"], right=["xlat.XMp2", "xlat.XMf1", "xlat.XMfs1"], axis=1.2)),
    ("ch4", ["vbp", ("pn", "pp"), ("fn", "fp"), ("x", "y"), "vss", ("y", "x")]),
    ("row", dict(left=["xlat.XMsw:0/2~", "xlat.XMn1", "xlat.XMi2"], right=["xlat.XMsw:1/2", "xlat.XMn2", "xlat.XMi1"],
                 axis=1.2, face="up")),                           # latch: switch, NMOS cross pair, input pair
    ("ch5", ["ltail", ("fn", "fp"), ("x", "y"), "vss", ("y", "x"), "clk"]),
    ("rail", "vss"),
    ("row", dict(OB_N, like=OB_P, axis=1.2, hang=True)),          # output buffer
    ("ch7", [("x", "y"), ("set", "reset"), ("footp", "footn"), ("outn", "outp"), ("sa", "ra"), "clk", ("outp", "outn"),
             ("lowp", "lown"), ("lown", "lowp")]),
    ("row", dict(OB_P, like=OB_N, axis=1.2, flip=True, hang=True)),
    ("rail", "vdd"),
]
# Metal5 links between channels: net, x (um), and the two channels. The latch tail sits at the bottom, away
# from the latch, because its node only carries the common mode; that keeps the output buffer next to x and y.
LINKS = [("ltail", 10.5, "chL", "ch5"), ("vbn", -13.0, "chL", "ch1"), ("ptail", 2.0, "ch1", "ch2"),
         ("vbp", 9.0, "ch3", "ch4"), ("pn", -7.0, "ch3", "ch4"), ("pp", 7.0, "ch3", "ch4"),
         ("fn", -3.0, "ch4", "ch5"), ("fp", 3.0, "ch4", "ch5"), ("x", -5.0, "ch4", "ch5"), ("y", 5.0, "ch4", "ch5"),
         ("x", -5.0, "ch5", "ch7"), ("y", 5.0, "ch5", "ch7"), ("clk", 0.0, "ch5", "ch7")]
PORTS = "inp inn pp pn x y clk outp outn vbn vbp vdd vss".split()

# Rules that the drawing leans on (um).
GRID, STUB, PITCH, BUS, GAP_X, GAP_Y = 0.005, 0.6, 0.9, 0.2, 0.7, 0.45   # thin buses far apart couple less
ON_BUS = (0.29, 0)   # a via onto a Metal4 bus needs no pad there

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
LAYER = {name: ly.layer(*number) for name, number in dict(
    Activ=(1, 0), GatPoly=(5, 0), Cont=(6, 0), Metal1=(8, 0), pSD=(14, 0), Via1=(19, 0), Metal2=(10, 0),
    Via2=(29, 0), Metal3=(30, 0), NWell=(31, 0), Via3=(49, 0), Metal4=(50, 0), Via4=(66, 0), Metal5=(67, 0),
    Metal2_label=(10, 25), Metal4_label=(50, 25)).items()}
METAL = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def fail(message):
    print(f"girt_core.py: {message}", file=sys.stderr)
    os._exit(1)


def um(v):
    return int(round(v / GRID)) * int(round(GRID * 1000))


def rect(cell, layer, x0, y0, x1, y1):
    cell.shapes(LAYER[layer]).insert(pya.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def via(cell, n, x, y, pads=(0.29, 0.29)):
    """Via n (Cont for 0) at (x, y), with square pads on the layers below and above (0 for none)."""
    cut = 0.16 if n == 0 else 0.19
    rect(cell, "Cont" if n == 0 else f"Via{n}", x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
    for layer, pad in zip(METAL[n:n + 2], pads):
        if pad:
            rect(cell, layer, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def shapes_of(cell, layer):
    return sorted((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
                  for b in (s.bbox() for s in cell.each_shape(LAYER[layer])))


def mos(name, kind, wf, l, cols, gates, heads, stubs):
    """One PCell of len(gates) fingers of wf x l, and its local wiring. cols: the net of each source/drain
    column, gates: the net of each finger, heads: {gate net: (side, level)}, where its poly heads and Metal1
    bar lie ('top' or 'bottom' of the device, level 0 nearest), stubs: (net, x from the centre) where Metal3
    leaves the device, from the net's bar or strap. A gate on a column's net (a dummy, or a diode) is tied
    to the nearest column of that net."""
    cell = ly.create_cell(name)
    pcell = ly.create_cell(kind, "SG13_dev", {"w": f"{wf * len(gates):.3f}u", "l": f"{l}u", "ng": len(gates)})
    cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    colx = sorted({(b[0] + b[2]) / 2 for b in shapes_of(pcell, "Metal1")})   # the pmos draws its pins twice
    gatex = sorted({(b[0] + b[2]) / 2 for b in shapes_of(pcell, "GatPoly")})
    assert len(colx) == len(cols) and len(gatex) == len(gates), f"{name}: the PCell drew {len(gatex)} fingers"
    centre = (colx[0] + colx[-1]) / 2
    snap = lambda v: round(v / GRID) * GRID
    # Source and drain: one Metal2 strap a net, spread over the finger's height, a Via1 on each column. A stack's
    # inner node, one column with no stub, needs none. The straps keep 0.48 um apart for Metal2's spacing, so on
    # a narrow finger they reach past the diffusion.
    nets = [net for net in dict.fromkeys(cols) if cols.count(net) > 1 or net in dict(stubs)]
    pitch = max(wf / len(nets), 0.48)
    strap_y = {net: snap(wf / 2 + (k - (len(nets) - 1) / 2) * pitch) for k, net in enumerate(nets)}
    for net in nets:
        xs = [x for x, n in zip(colx, cols) if n == net] + [centre + dx for n, dx in stubs if n == net]
        y, grow = strap_y[net], max(0.145, (0.65 - max(xs) + min(xs)) / 2)   # at least 0.15 um2 of Metal2
        rect(cell, "Metal2", min(xs) - grow, y - 0.12, max(xs) + grow, y + 0.12)
        for x, n in zip(colx, cols):
            if n == net:
                rect(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                rect(cell, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    # Gates: a poly head with a contact beyond the active area, the heads of one net joined by a Metal1 bar.
    # A second gate net on the same side has its heads and bar one level further out. Over a narrow finger the
    # top bar is raised to keep its Metal2 pads 0.21 um from the highest strap.
    rise = max(0.33, max(strap_y.values()) + 0.55 - wf)
    bar_y = lambda net: (wf + rise + 0.5 * heads[net][1]) if heads[net][0] == "top" else -0.33 - 0.5 * heads[net][1]
    for x, net in zip(gatex, gates):
        y = bar_y(net) if net in heads else -0.33
        rect(cell, "GatPoly", x - max(l, 0.30) / 2, y - 0.15, x + max(l, 0.30) / 2, y + 0.15)
        rect(cell, "GatPoly", x - l / 2, min(y, 0), x + l / 2, max(y, wf))
        via(cell, 0, x, y, pads=(0, 0))
        if net in cols:   # a dummy or a diode: Metal1 to the nearest column of its net
            cx = min((c for c, n in zip(colx, cols) if n == net), key=lambda c: abs(c - x))
            rect(cell, "Metal1", min(x, cx) - 0.13, y - 0.13, max(x, cx) + 0.13, y + 0.13)
            rect(cell, "Metal1", cx - 0.08, min(y, 0), cx + 0.08, max(y, wf))
    for net in heads:
        xs = [x for x, n in zip(gatex, gates) if n == net] + [centre + dx for n, dx in stubs if n == net]
        grow = max(0.145, (0.4 - max(xs) + min(xs)) / 2)   # at least 0.1 um2 of Metal1
        rect(cell, "Metal1", min(xs) - grow, bar_y(net) - 0.13, max(xs) + grow, bar_y(net) + 0.13)
    # Where Metal3 leaves: a Via2 on a strap, or Via1 and Via2 on a gate bar.
    points = []
    for net, dx in stubs:
        x, y = centre + dx, bar_y(net) if net in heads else strap_y[net]
        if net in heads:
            via(cell, 1, x, y, pads=(0, 0.38))   # the bar is the Metal1 pad; 0.38 for Metal2's area
        via(cell, 2, x, y)
        points.append((net, x, y))
    return cell, points


SUPPLY = ("vdd", "vss")


def spread(nets):
    """Stub offsets: one a net, STUB apart, centred on the device."""
    return [(net, (k - (len(nets) - 1) / 2) * STUB) for k, net in enumerate(nets)]


@functools.lru_cache(maxsize=None)
def device(entry):
    """The cell of a row entry and its stub points."""
    cname = entry.replace(".", "_").replace(":", "_").replace("/", "of").replace("~", "s").replace("+", "_")
    if entry == "pair":   # XM1 and XM2, common centroid in units of two fingers, ABBA, a dummy at each end
        a, b = DEV["xpre.XM1"], DEV["xpre.XM2"]
        assert a[1:4] == b[1:4] and a[3] % 2 == 0 and a[6] == b[6], "the pair's halves must be alike"
        units = ("ABBA" * a[3])[:a[3]]
        tail, cols, gates = a[6], [a[6], a[6]], [a[6]]
        for u in units:
            d, g = (a[4], a[5]) if u == "A" else (b[4], b[5])
            cols += [d, tail]
            gates += [g, g]
        cols, gates = cols + [tail], gates + [tail]
        stubs = [(tail, -STUB), (tail, STUB), (a[4], -2 * STUB), (b[4], 2 * STUB), (a[5], 0), (b[5], 0)]
        return mos(cname, a[0], a[1] / a[3], a[2], cols, gates, {a[5]: ("top", 0), b[5]: ("bottom", 0)}, stubs)
    if "+" in entry:   # like devices in series or in parallel, on one diffusion: their inner nodes need no wire
        names = entry.split("+")
        kind, w, l, ng = DEV[names[0]][:4]
        assert all(DEV[n][:4] == (kind, w, l, ng) for n in names), f"{entry}: a stack takes like devices"
        names = [n for k in range(ng) for n in (names if k % 2 == 0 else names[::-1])]   # fingers A B B A
        ends = [(DEV[n][4], DEV[n][6]) for n in names]
        joints = [sorted(set(p) & set(q), key=lambda net: net in SUPPLY) for p, q in zip(ends, ends[1:])]
        assert all(joints), f"{entry}: its devices share no diffusion"
        cols = [next(net for net in ends[0] if net != joints[0][0]), joints[0][0]]
        for p in ends[1:]:
            cols.append(next(net for net in p if net != cols[-1]) if p[0] != p[1] else p[0])
        gates = [DEV[n][5] for n in names]
        used = lambda net: net in PORTS or any(net in row[4:] for n, row in DEV.items() if n not in names)
        outer = [net for net in dict.fromkeys(cols) if net not in SUPPLY and used(net)]
        stubs = spread(outer + [net for net in dict.fromkeys(cols) if net in SUPPLY] + list(dict.fromkeys(gates)))
        heads = {net: ("top", k) for k, net in enumerate(dict.fromkeys(gates))}
        return mos(cname, kind, w / ng, l, cols, gates, heads, stubs)
    name, _, part = entry.partition(":")
    kind, w, l, ng, d, g, s = DEV[name]
    if part.endswith("~"):
        d, s, part = s, d, part[:-1]
    n = int(part.split("/")[1]) if part else 1
    assert ng % n == 0, f"{name}: {ng} fingers do not split into {n} rows"
    cols = [s if i % 2 == 0 else d for i in range(ng // n + 1)]
    # The source's stub lies between the drain's and the gate's, which then couple less. A diode's gate is tied
    # to its drain.
    stubs = spread([d, s] + [g] * (g not in (d, s)))
    return mos(cname, kind, w / ng, l, cols, [g] * (ng // n), {g: ("top", 0)} if g not in (d, s) else {}, stubs)


def extent(cell):
    box = pya.Box()
    for layer in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3"):
        box += cell.bbox(LAYER[layer])
    return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000


top = ly.create_cell("girt_core")

# Place the rows, channels and rails from the bottom up.
y, items, placed = 0.0, [], []   # items: (kind, name or net, y0, y1, tracks); placed: (cell, trans, points, row)
for kind, spec in PLAN:
    if kind == "rail":
        items.append(("rail", spec, y, y + 1.0, {spec: [y + 0.5, y + 0.5]}))
        y += 1.0 + GAP_Y
    elif kind == "row":
        flip = spec.get("flip", False)   # upside down: gate heads and drains towards the channel below
        turn = dict(left=pya.DTrans.R180 if flip else pya.DTrans.M90, centre=pya.DTrans.M0 if flip else pya.DTrans.R0,
                    right=pya.DTrans.M0 if flip else pya.DTrans.R0)
        devs = {side: [(*device(e), pya.DTrans(turn[side], pya.DVector())) for e in spec.get(side, [])]
                for side in ("left", "centre", "right")}
        box = lambda cell, t: t * pya.DBox(*extent(cell))
        bottom = min(box(c, t).bottom for group in devs.values() for c, _, t in group)
        height = max(box(c, t).top for group in devs.values() for c, _, t in group) - bottom
        row = len(items)

        def put(cell, points, t, at):
            """Place a device centred on x = at, against the rail or, in a hanging row, against the channel."""
            b = box(cell, t)
            if spec.get("hang"):
                lift = y - b.bottom if flip else y + height - b.top
            else:
                lift = y - bottom
            placed.append((cell, pya.DTrans(pya.DVector(at - b.center().x, lift)) * t, points, row, spec.get("face")))

        x = box(*devs["centre"][0][::2]).width() / 2 + GAP_X if devs["centre"] else spec.get("axis", GAP_X / 2)
        for entry in devs["centre"]:
            put(*entry, 0.0)
        for i, (cell, points, t) in enumerate(devs["right"]):
            # A slot as wide as the widest device in its place here or in the row that this one is like.
            slot = max(box(c, t).width() for c in [cell] + [device(e)[0] for e in spec.get("like", {}).get("right", [])[i:i + 1]])
            put(cell, points, t, x + slot / 2)
            if i < len(devs["left"]):
                put(*devs["left"][i], -x - slot / 2)
            x += slot + GAP_X
        kinds = {DEV[e.replace("pair", "xpre.XM1").split(":")[0].split("+")[0]][0] for group in devs for e in spec.get(group, [])}
        items.append(("row", kinds, y, y + height, {}))
        y += height + GAP_Y
    else:
        tracks = {}   # net: [its track left of the axis, its track right of it]
        for i, track in enumerate(spec):
            for side, net in enumerate(track if isinstance(track, tuple) else (track, track)):
                tracks.setdefault(net, [None, None])[side] = y + (i + 0.5) * PITCH
        items.append(("ch", kind, y, y + len(spec) * PITCH, tracks))
        y += len(spec) * PITCH + GAP_Y

for cell, trans, points, row, _ in placed:
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))

# Metal3 stubs from each device to the nearer neighbour of its row that carries the net. Two stubs of one
# net that land closer than a via pitch on one track share one via and a Metal3 bridge; others must not meet.
def track(i, net, x):
    """The y of net's track in channel or rail i on x's side of the axis."""
    ty = items[i][4].get(net, [None, None])[x > 0]
    return ty if ty is not None else fail(f"{items[i][1]} has no track for {net} at x = {x:.2f}")


stubs, buses = [], {}   # stubs: (net, x, y, track y, neighbour, device); buses: (neighbour, net, track y) -> [x]
for cell, trans, points, row, face in placed:
    for net, px, py in points:
        p = trans * pya.DPoint(px, py)
        near = [i for i in (row - 1, row + 1) if net in items[i][4]]
        if not near:
            fail(f"{cell.name}: no channel next to its row carries {net}")
        if face and len(near) == 2:
            near = [row + 1 if face == "up" else row - 1]
        i = min(near, key=lambda i: abs(track(i, net, p.x) - p.y))
        stubs.append((net, p.x, p.y, track(i, net, p.x), i, cell.name))
def meets(net, x, y0, y1, what, i=None):
    """Refuse a vertical Metal3 wire that would touch another net's stub."""
    for net2, x2, v0, v1, i2, two in stubs:
        if abs(x - x2) < 0.5 and (net2, i2) != (net, i) and min(max(y0, y1), max(v0, v1)) + 0.5 > max(min(y0, y1), min(v0, v1)):
            fail(f"Metal3 of {net} ({what}) and {net2} ({two}) meet at x = {x:.2f} and {x2:.2f}: move a row by its "
                 "axis, or reorder the channel's tracks")


for a, (net, x, y, ty, i, one) in enumerate(stubs):
    rect(top, "Metal3", x - 0.12, min(y, ty) - 0.145, x + 0.12, max(y, ty) + 0.145)
    twins = [x2 for net2, x2, _, ty2, i2, _ in stubs[:a] if (net2, i2) == (net, i) and abs(x2 - x) < 0.5]
    if twins:
        rect(top, "Metal3", min(x, twins[0]) - 0.145, ty - 0.145, max(x, twins[0]) + 0.145, ty + 0.145)
    else:
        via(top, 2, x, ty) if items[i][0] == "rail" else via(top, 3, x, ty, ON_BUS)
    if items[i][0] == "ch":
        buses.setdefault((i, net, ty), []).append(x)
    meets(net, x, y, ty, one, i)

# Metal5 links, then the Metal4 buses along the channels.
metal5 = []


def metal5_wire(net, x0, y0, x1, y1):
    """A Metal5 wire, refused where it would come near another net's."""
    box = pya.DBox(min(x0, x1) - 0.15, min(y0, y1) - 0.15, max(x0, x1) + 0.15, max(y0, y1) + 0.15)
    for net2, box2 in metal5:
        if net2 != net and box.enlarged(0.25, 0.25).overlaps(box2):
            fail(f"the Metal5 of {net} and {net2} meet near ({box.center().x:.2f}, {box.center().y:.2f})")
    metal5.append((net, box))
    rect(top, "Metal5", box.left, box.bottom, box.right, box.top)


channel = {item[1]: i for i, item in enumerate(items) if item[0] == "ch"}
for net, x, c0, c1 in LINKS:
    ys = [track(channel[c], net, x) for c in (c0, c1)]
    metal5_wire(net, x, ys[0], x, ys[1])
    for c, ty in zip((c0, c1), ys):
        via(top, 4, x, ty, ON_BUS[::-1])
        buses.setdefault((channel[c], net, ty), []).append(x)
# A net on one track left of the axis and another right of it crosses over at the axis: the one that rises
# by a Metal3 jog on the axis, the one that falls by a Metal5 bridge from -1.2 to 1.2 um.
for i, (kind, _, _, _, tracks) in enumerate(items):
    for net, (left, right) in tracks.items():
        if kind == "ch" and None not in (left, right) and left != right:
            dx = 0.0 if left < right else 1.2
            buses.setdefault((i, net, left), []).append(-dx)
            buses.setdefault((i, net, right), []).append(dx)
            if left < right:
                meets(net, 0, left, right, f"the crossover in {items[i][1]}", i)
                rect(top, "Metal3", -0.12, left - 0.145, 0.12, right + 0.145)
                via(top, 3, 0, left, ON_BUS)
                via(top, 3, 0, right, ON_BUS)
            else:
                metal5_wire(net, -dx, left, dx, left)
                metal5_wire(net, dx, right, dx, left)
                via(top, 4, -dx, left, ON_BUS[::-1])
                via(top, 4, dx, right, ON_BUS[::-1])
boxes = [trans * pya.DBox(*extent(cell)) for cell, trans, *_ in placed]
xmax = max([abs(x) for xs in buses.values() for x in xs] + [max(-b.left, b.right) for b in boxes]) + 1.0
spine = {"vss": xmax + 0.5, "vdd": xmax + 2.0}
for (i, net, ty), xs in buses.items():
    if net in spine:
        xs += [-spine[net], spine[net]]
        for x in (-spine[net], spine[net]):
            via(top, 3, x, ty, ON_BUS)
    x0, x1 = min(xs) - 0.3, max(xs) + 0.3
    if x1 - x0 < 1.0:
        x0, x1 = (x0 + x1) / 2 - 0.5, (x0 + x1) / 2 + 0.5
    rect(top, "Metal4", x0, ty - BUS / 2, x1, ty + BUS / 2)
    for (j, other, ty2), ox in buses.items():
        if (j, ty2) == (i, ty) and other != net and min(ox) - 0.3 < x1 + 0.3 and max(ox) + 0.3 > x0 - 0.3:
            fail(f"{net} and {other} share a track in {items[i][1]} and overlap")

# Supply rails over tap strips, and Metal3 spines at both ends joining the rails of each supply.
edge = xmax + 2.8
for kind, net, y0, y1, _ in items:
    if kind == "rail":
        rect(top, "Activ", -edge, y0, edge, y1)
        if net == "vss":
            rect(top, "pSD", -edge - 0.03, y0 - 0.03, edge + 0.03, y1 + 0.03)
        rect(top, "Metal1", -edge, y0 + 0.1, edge, y1 - 0.1)
        rect(top, "Metal2", -edge, y0 + 0.1, edge, y1 - 0.1)
        n = int((2 * edge - 0.4) / 0.4)
        for k in range(n):
            x = round((-edge + 0.2 + (2 * edge - 0.4) * (k + 0.5) / n) / GRID) * GRID
            rect(top, "Cont", x - 0.08, (y0 + y1) / 2 - 0.08, x + 0.08, (y0 + y1) / 2 + 0.08)
            if k % 2 == 0:
                rect(top, "Via1", x - 0.095, (y0 + y1) / 2 - 0.095, x + 0.095, (y0 + y1) / 2 + 0.095)
        for x in (-spine[net], spine[net]):
            for dy in (-0.25, 0.25):
                via(top, 2, x, (y0 + y1) / 2 + dy)
for net, x in spine.items():
    ys = [(y0 + y1) / 2 for kind, n, y0, y1, _ in items if kind == "rail" and n == net]
    ys += [tr[net][0] for kind, _, _, _, tr in items if kind == "ch" and net in tr]
    for sx in (-x, x):
        rect(top, "Metal3", sx - 0.3, min(ys) - 0.4, sx + 0.3, max(ys) + 0.4)

# NWell over the PMOS rows and the vdd rails between them.
for kind, what, y0, y1, _ in items:
    if kind == "row" and "pmos" in what or kind == "rail" and what == "vdd":
        rect(top, "NWell", -edge - 0.5, y0 - 0.45, edge + 0.5, y1 + 0.45)

# Port labels: on the first bus or rail of each port.
for port in PORTS:
    for i, (kind, name, y0, y1, tracks) in enumerate(items):
        if port in tracks:
            ty = tracks[port][0] if tracks[port][0] is not None else tracks[port][1]
            xs = buses.get((i, port, ty), [0.0]) if kind == "ch" else [0.0]
            layer = "Metal2_label" if kind == "rail" else "Metal4_label"
            top.shapes(LAYER[layer]).insert(pya.Text(port, pya.Trans(um((min(xs) + max(xs)) / 2), um(ty))))
            break
    else:
        fail(f"the port {port} has no bus")

out = "build/layout/girt_core.gds"
os.makedirs(os.path.dirname(out), exist_ok=True)
options = pya.SaveLayoutOptions()
options.write_context_info = False
top.write(out, options)
# With -rd png=FILE (make layout-png): doc/girt_core_layout.png is generated here and is not to be edited.
if globals().get("png"):
    view = pya.LayoutView()
    view.load_layout(out, "sg13g2")
    view.load_layer_props(os.path.expandvars("$KLAYOUT_PATH/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    width = 480
    view.save_image(png, width, int(width * (extent(top)[3] - extent(top)[1]) / (extent(top)[2] - extent(top)[0])))
print(f"wrote {out}: {extent(top)[2] - extent(top)[0]:.1f} x {extent(top)[3] - extent(top)[1]:.1f} um")
