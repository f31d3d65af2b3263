# ==============================================================================
# core.py -- layout of reuboost's core (psw, hdiv, iref, zcs) from the kit's PCells
# ==============================================================================
# $PYTHON_EXE layout/core.py [OUTDIR]  writes OUTDIR/{core,psw,hdiv,iref,zcs}.gds
# (ZCS_SPICE=FILE draws zcs from another schematic of the same ports.)
#
# Each block takes its devices from ip/BLOCK.spice and places each as one PCell
# of the kit (sg13_lv_nmos/pmos, rhigh, cap_cmim; ntap1/ptap1 for the wells and
# the substrate), sizes and nets as written there; the kit's cparasitic wire
# loads are not drawn. Devices stand in rows: NMOS in a ptap ring, PMOS of each
# body in its own n-well inside an ntap ring, then resistors and capacitors.
# Each device has M2 straps on its source, drain and gate and an M3 stub from
# each strap to its row's channel, where each net has an M4 track: in psw, hdiv
# and iref one track a net in a channel above the row; in zcs nets that do not
# overlap share a track, the channel lies over the row's own devices, and
# sources on the row's rail go straight down to its tap strip.
# A net that leaves its row, or the block, runs on an M5 trunk placed near the
# middle of its stubs where Metal5 is free; a port's trunk reaches the block's
# top edge and is labelled there. Cells are joined side by side with their
# ports on TopMetal1 tracks above them (join): hdiv of its switches and its
# capacitor array, psw of its drivers and its output switch, core of the four.
#   psw   P1 and P2 as 10 units each, interleaved P1 P2 P1 ..., in one VOUT
#         n-well inside an ntap ring; LX and VOUT on bands stacked to TopMetal1
#   hdiv  kick capacitors beside the switches they lift; the 4 flying and 6
#         reservoir capacitors in a 2 x 5 array
#   zcs   the comparator's stages and the logic's gates in columns, each gate's
#         NMOS under its PMOS, in the order of the trip path from the psw side
#         (ZCS_PLAN); input pair and its sinks split in halves, A B B A, a
#         dummy at each end
#   iref  beside zcs, whose bias IBZ it sources
import os
import re
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/klayout')
sys.path[:0] = [os.path.join(KIT, 'python'), os.path.join(KIT, 'python/pycell4klayout-api/source/python')]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, 'build/layout')
ZCS = os.environ.get('ZCS_SPICE', os.path.join(ROOT, 'ip/zcs.spice'))

L = db.Layout()
L.dbu = 0.001
LAYER = {name: L.layer(num, dt) for name, (num, dt) in dict(
    activ=(1, 0), poly=(5, 0), cont=(6, 0), psd=(14, 0), m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0), m3=(30, 0),
    v3=(49, 0), m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0), nwell=(31, 0),
    m5pin=(67, 2), m5txt=(67, 25), tm1pin=(126, 2), tm1txt=(126, 25)).items()}
W = 0.3        # width of straps, stubs, tracks and trunks
PITCH = 0.6    # track pitch
TRUNK = 0.8    # trunk pitch


def um(x):
    return int(round(x * 1000))


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(LAYER[layer]).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def via(cell, layer, x, y, size=0.19):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pad(cell, layer, x, y, half=W / 2, tall=0.0):
    """A square pad, or one tall um high (metal's minimum area)."""
    up = max(half, tall / 2)
    box(cell, layer, x - half, y - up, x + half, y + up)


def pcell(name, **params):
    """One PCell variant of the kit's library, parameters as strings."""
    return L.create_cell(name, 'SG13_dev', {k: str(v) for k, v in params.items()})


def shapes(cell, layer):
    found, it = [], cell.begin_shapes_rec(L.layer(*layer))
    while not it.at_end():
        if not it.shape().is_text():
            b = it.shape().bbox().transformed(it.trans())
            found.append((b.left / 1e3, b.bottom / 1e3, b.right / 1e3, b.top / 1e3))
        it.next()
    return sorted(set(found))


# ---- netlists --------------------------------------------------------------
def value(text):
    scale = dict(f=1e-15, p=1e-12, n=1e-9, u=1e-6, m=1e-3, k=1e3)
    m = re.fullmatch(r'([-+0-9.e]+)([fpnumk]?)', text.strip().lower())
    return float(m[1]) * scale.get(m[2], 1)


def read_spice(path):
    text = re.sub(r'\n\+', ' ', open(path).read())
    subckts, current = {}, None
    for line in text.splitlines():
        line = line.split(';')[0].strip()
        if not line or line.startswith('*'):
            continue
        words = re.sub(r'\s*=\s*', '=', line).split()
        if words[0].lower() == '.subckt':
            current = subckts[words[1].lower()] = dict(
                ports=[w for w in words[2:] if '=' not in w],
                params=dict(w.split('=') for w in words[2:] if '=' in w), elements=[])
        elif words[0].lower() == '.ends':
            current = None
        elif current is not None and words[0][0] in 'Xx':
            nets = [w for w in words[1:] if '=' not in w]
            current['elements'].append((words[0], nets[:-1], nets[-1].lower(), dict(w.split('=') for w in words[1:] if '=' in w)))
    return subckts


def flatten(subckts, name, prefix='', nets=None, params=None):
    """Devices of subckt name as (path, model, nets, sizes in um), nets named as in the top."""
    sub = subckts[name]
    nets = nets or {p: p for p in sub['ports']}
    params = {**sub['params'], **(params or {})}
    for inst, pins, model, given in sub['elements']:
        where = {n: nets.get(n, prefix + n) for n in pins}
        vals = {k: params[v[1:-1]] if v.startswith('{') else v for k, v in given.items()}
        if model in subckts:
            yield from flatten(subckts, model, prefix + inst + '/', dict(zip(subckts[model]['ports'], [where[p] for p in pins])), vals)
        elif model != 'cparasitic':
            size = {k: value(v) * (1e6 if k in ('w', 'l') else 1) for k, v in vals.items()}
            yield prefix + inst, model, [where[p] for p in pins], size


# ---- device units: the PCell, its straps and stubs -------------------------
class Unit:
    """A placed device: its cell, its width and the stubs (net, x, y of the strap) it needs."""

    def __init__(self, cell, x0, x1, stubs, top, m5=False):
        self.cell, self.x0, self.x1, self.stubs, self.top, self.m5 = cell, x0, x1, stubs, top, m5


def mos(name, kind, d, g, s, w, l, ng=1):
    """sg13_lv_nmos or _pmos: source strap below, drain strap across the middle, gate bar above."""
    dev = pcell(kind, w=f'{w:.3f}u', l=f'{l:.3f}u', ng=int(ng))
    cell = L.create_cell(name)
    cell.insert(db.CellInstArray(dev.cell_index(), db.Trans()))
    cols = [b for b in shapes(dev, (8, 0)) if b[1] < 0.1]
    cols = sorted({(b[0], b[2]): b for b in cols}.values())
    gates = sorted({(b[0], b[2]): b for b in shapes(dev, (5, 0))}.values())
    act = shapes(dev, (1, 0))
    x1 = max(b[2] for b in act)
    ytop = max(b[3] for b in act)
    wf = w / ng
    # gate: poly bar with contacts, M1 bar, via1, M2 strap
    gx0, gx1 = min(b[0] for b in gates), max(b[2] for b in gates)
    cx = (gx0 + gx1) / 2
    gx0, gx1 = min(gx0, cx - 0.15), max(gx1, cx + 0.15)
    by = ytop + 0.18
    for b in gates:
        box(cell, 'poly', b[0], b[3] - 0.05, b[2], by + 0.01)
    box(cell, 'poly', gx0, by, gx1, by + 0.30)
    n = max(1, int((gx1 - gx0 - 0.14 + 0.18) / 0.36))
    x = (gx0 + gx1) / 2 - (n - 1) * 0.18
    for i in range(n):
        via(cell, 'cont', x + i * 0.36, by + 0.15, 0.16)
    box(cell, 'm1', min(x - 0.13, cx - 0.18), by + 0.02, max(x + (n - 1) * 0.36 + 0.13, cx + 0.18), by + 0.28)
    gy = max(by + 0.15, (cols[1][1] + cols[1][3]) / 2 + 0.58)
    if gy > by + 0.15:
        box(cell, 'm1', cx - 0.145, by + 0.02, cx + 0.145, gy + 0.145)
    via(cell, 'v1', cx, gy)
    box(cell, 'm2', cx - 0.15, gy - 0.15, cx + 0.15, gy + 0.35)
    # source and drain columns alternate, source first
    dy, sy = (cols[1][1] + cols[1][3]) / 2, -0.6
    src, drn = cols[0::2], cols[1::2]
    for c in src:
        mx = (c[0] + c[2]) / 2
        box(cell, 'm1', c[0], sy - 0.2, c[2], c[1] + 0.05)
        box(cell, 'm1', mx - 0.145, sy - 0.2, mx + 0.145, sy + 0.145)
        via(cell, 'v1', mx, sy)
    for c in drn:
        mx = (c[0] + c[2]) / 2
        box(cell, 'm1', mx - 0.145, dy - 0.26, mx + 0.145, dy + 0.145)
        via(cell, 'v1', mx, dy)
    xs, xd = -0.55, x1 + 0.55
    box(cell, 'm2', xs - 0.15, sy - 0.15, max((c[0] + c[2]) / 2 for c in src) + 0.15, sy + 0.15)
    box(cell, 'm2', min((c[0] + c[2]) / 2 for c in drn) - 0.15, dy - 0.15, xd + 0.15, dy + 0.15)
    stubs = [(s, xs, sy, True), (d, xd, dy, True), (g, cx, gy, True)]
    return Unit(cell, xs - 0.15, xd + 0.15, stubs, gy + 0.15)


def rhigh(name, a, b, w, l, bends=0):
    """rhigh: each end's M1 pad to an M2 strap; the lower end's strap runs left to its stub."""
    dev = pcell('rhigh', w=f'{w:.3f}u', l=f'{l:.3f}u', b=int(bends))
    cell = L.create_cell(name)
    cell.insert(db.CellInstArray(dev.cell_index(), db.Trans()))
    ends = sorted(shapes(dev, (8, 0)), key=lambda e: (e[1], e[0]))
    if abs(ends[0][1] - ends[1][1]) < 1.0:   # bent an odd number of times: both ends below
        ends.sort()
    x1 = max(e[2] for e in shapes(dev, (5, 0)))
    stubs, top = [], max(e[3] for e in ends)
    for net, e, side in ((a, ends[0], -0.55), (b, ends[1], x1 + 0.55)):
        mx, my = (e[0] + e[2]) / 2, (e[1] + e[3]) / 2
        via(cell, 'v1', mx, my)
        box(cell, 'm2', min(mx, side) - 0.15, my - 0.15, max(mx, side) + 0.15, my + 0.15)
        stubs.append((net, side, my, True))
    return Unit(cell, -0.7, x1 + 0.7, stubs, top)


def cmim(name, top, bot, w, l):
    """cap_cmim: the Metal5 plate and the TopMetal1 plate each tabbed out to an M3 stub."""
    dev = pcell('cmim', w=f'{w:.3f}u', l=f'{l:.3f}u')
    cell = L.create_cell(name)
    cell.insert(db.CellInstArray(dev.cell_index(), db.Trans()))
    # bottom plate: tab down to M4 and M3 at the right edge
    xb, yb = w + 1.3, 1.0
    box(cell, 'm5', w, yb - 0.35, xb + 0.35, yb + 0.35)
    for lay in ('v4', 'v3'):
        via(cell, lay, xb, yb)
    pad(cell, 'm4', xb, yb, 0.2)
    # top plate: TopMetal1 tab up and over to a TopVia1 on its own Metal5 pad
    xt, yt = w + 2.3, l + 2.5
    box(cell, 'tm1', w - 2.2, l - 2.2, w + 0.1, yt + 0.9)
    box(cell, 'tm1', w - 2.2, yt - 0.9, xt + 0.9, yt + 0.9)
    via(cell, 'tv1', xt, yt, 0.42)
    pad(cell, 'm5', xt, yt, 0.35)
    via(cell, 'v4', xt, yt)
    pad(cell, 'm4', xt, yt, 0.2)
    via(cell, 'v3', xt, yt)
    pad(cell, 'm3', xb, yb, 0.15)
    pad(cell, 'm3', xt, yt, 0.15)
    return Unit(cell, -0.6, xt + 2.1, [(bot, xb, yb, False), (top, xt, yt, False)], yt + 0.9, m5=True)


def device(path, model, nets, size):
    name = re.sub(r'\W', '_', path)
    if model in ('sg13_lv_nmos', 'sg13_lv_pmos'):
        d, g, s, _ = nets
        return mos(name, model[-4:], d, g, s, size['w'], size['l'], size.get('ng', 1))
    if model == 'rhigh':
        return rhigh(name, nets[0], nets[1], size['w'], size['l'], size.get('b', 0))
    if model == 'cap_cmim':
        return cmim(name, nets[0], nets[1], size['w'], size['l'])
    raise ValueError(f'{path}: no layout for {model}')


# ---- rows, channels and trunks ------------------------------------------------
def strip(cell, kind, x, y, w, l):
    """A kit ntap1/ptap1 strip of w by l um."""
    t = pcell(kind, w=f'{w:.2f}u', l=f'{l:.2f}u')
    cell.insert(db.CellInstArray(t.cell_index(), db.Trans(um(x), um(y))))


def row_cell(name, units, body, tapkind, ring, at=None, rails=False):
    """One row drawn at y = 0 in a cell of its own: units side by side (at their x offsets at,
    if given), an NMOS row in a ptap ring, a PMOS row in an n-well inside an ntap ring.
    With rails, a MOS source on the body net goes straight down to the tap strip on Metal2.
    Returns the cell, its stubs, its height and width, and its Metal5 in use."""
    cell = L.create_cell(name)
    stubs, taken, x0 = [], [], 1.6 if tapkind else 0.0
    ybase, x = 3.0 if tapkind else 1.0, x0
    for i, u in enumerate(units):
        ux = x0 + at[i] if at else x - u.x0
        cell.insert(db.CellInstArray(u.cell.cell_index(), db.Trans(um(ux), um(ybase))))
        if u.m5:
            taken.append((ux + u.x0 - 0.5, ux + u.x1 + 0.5, ybase - 1.0, ybase + u.top + 1.0))
        for net, sx, sy, m2 in u.stubs:
            if rails and tapkind and net == body and m2 and abs(sy + 0.6) < 1e-6:
                box(cell, 'm2', ux + sx - 0.15, ybase - 2.15, ux + sx + 0.15, ybase + sy + 0.15)
                via(cell, 'v1', ux + sx, ybase - 2.0)
            else:
                stubs.append((net, ux + sx, ybase + sy, m2))
        x = max(x, ux + u.x1 + 0.5) if at else ux + u.x1 + 0.5
    ytop = ybase + max(u.top for u in units)
    if tapkind:
        xr = x + 0.1
        strip(cell, tapkind, 0.0, ybase - 2.5, xr + (1.0 if ring else 0.0), 1.0)
        via(cell, 'v1', 0.5, ybase - 2.0)
        pad(cell, 'm2', 0.5, ybase - 2.0, 0.15, 0.5)
        stubs.append((body, 0.5, ybase - 2.0, True))
        if ring:
            strip(cell, tapkind, 0.0, ytop + 0.6, xr + 1.0, 1.0)
            for xv in (0.0, xr):
                strip(cell, tapkind, xv, ybase - 1.2, 1.0, ytop - ybase + 1.5)
                box(cell, 'm1', xv + 0.08, ybase - 1.6, xv + 0.92, ytop + 0.7)
                if tapkind == 'ptap1':   # one implant across the gaps at the corners
                    box(cell, 'psd', xv - 0.03, ybase - 1.55, xv + 1.03, ybase - 1.15)
                    box(cell, 'psd', xv - 0.03, ytop + 0.25, xv + 1.03, ytop + 0.65)
            ytop += 1.6
            x = xr + 1.0
        if tapkind == 'ntap1':
            box(cell, 'nwell', -0.4, ybase - 2.9, x + 0.4, ytop + 0.4)
    return cell, stubs, ytop, x, taken


def pack(spans):
    """Left-edge track assignment: {net: (x0, x1)} -> {net: track}, nets on one track kept 0.3 um apart."""
    ends, track = [], {}
    for net, (a, b) in sorted(spans.items(), key=lambda kv: kv[1]):
        i = next((i for i, e in enumerate(ends) if e + 0.3 <= a), len(ends))
        ends[i:i + 1] = [b]
        track[net] = i
    return track


def block(name, rows, ports, packed=False):
    """Rows bottom up, each (units, body net, tap kind or None, ring[, flip[, x offsets]]), a
    flipped row turned upside down. Each row has a channel: above it (below a flipped row),
    one M4 track a net; or, packed, over the row's own devices from the side of their source
    straps, nets that do not overlap sharing a track (left edge first), and rail sources tied
    straight to the tap strip. A net met in more than one channel, or a port, has an M5
    trunk; packed, trunks are placed by the channels they join, before the channels' heights
    are known."""
    top = L.create_cell(name)
    made = []   # (cell, stubs, height, width, taken, flip, lowest strap)
    for k, (units, body, tapkind, ring, *more) in enumerate(rows):
        flip, at = (list(more) + [False, None])[:2]
        made.append((*row_cell(f'{name}_row{k}', units, body, tapkind, ring, at, packed), flip,
                     2.4 if tapkind else 0.4))
    xmax = max(m[3] for m in made) + 1.0
    nets = []
    for _, stubs, *_ in made:
        found = []
        for net, *_ in sorted(stubs, key=lambda s: s[1]):
            if net not in found:
                found.append(net)
        nets.append(found)

    def levels(tracks):
        """Each row's place (its foot, or a flipped row's head) and its channel's first track.
        Packed, a channel lies over its own row's devices from their lowest strap, unless the
        row holds capacitors (Metal3 to Metal5 of their own)."""
        y, out = 0.0, []
        for (_, _, h, _, taken, flip, foot), t in zip(made, tracks):
            n = max(t.values()) + 1
            if packed and not taken:
                span = max(h + 0.4, foot + (n - 1) * PITCH + 0.15)
                at = y + span if flip else y
                y0 = at - foot - (n - 1) * PITCH if flip else y + foot
                y = at + 1.0 if flip else y + span + 1.0
            elif flip:
                y0 = y + 0.95
                at = y0 + (n - 1) * PITCH + 1.2 + h
                y = at + 1.0
            else:
                at, y0 = y, y + h + 1.2
                y = y0 + n * PITCH + 0.8
            out.append((at, y0))
        return out, y
    count = {}
    for found in nets:
        for n in found:
            count[n] = count.get(n, 0) + 1
    trunked = list(ports) + sorted(n for n, k in count.items() if k > 1 and n not in ports)
    # where each trunked net runs: y of its tracks, or, packed, the indices of its channels
    span, taken = {}, []
    if packed:
        height, tol = len(rows) + 5.0, 0.5
        for k, found in enumerate(nets):
            for n in found:
                a, b = span.get(n, (1e9, -1e9))
                span[n] = (min(a, k), max(b, k))
        for k, (_, _, _, _, tk, *_) in enumerate(made):
            taken += [(a, b, k - 1.0, k + 1.0) for a, b, *_ in tk]
    else:
        tracks = [{n: i for i, n in enumerate(found)} for found in nets]
        place, height = levels(tracks)
        tol = 1.0
        for (at, y0), t in zip(place, tracks):
            for n, i in t.items():
                a, b = span.get(n, (1e9, -1e9))
                span[n] = (min(a, y0 + i * PITCH), max(b, y0 + i * PITCH))
        for (at, _), (_, _, _, _, tk, *_) in zip(place, made):
            taken += [(a, b, c + at, d + at) for a, b, c, d in tk]
    # each trunk as near the middle of its net's stubs as Metal5 is free over its span
    xt = {}
    for n in sorted(trunked, key=lambda n: -(height if n in ports else span.get(n, (0, 0))[1]) + span.get(n, (0, 0))[0]):
        y0, y1 = span.get(n, (height - 1.0, height - 1.0))
        y1 = height if n in ports else y1
        xs = sorted(sx for _, stubs, *_ in made for m, sx, *_ in stubs if m == n)
        want = xs[len(xs) // 2] if xs else xmax
        for k in range(10000):
            x = want + (k + 1) // 2 * TRUNK * (1 if k % 2 else -1)
            if x < 0.5 or any(abs(x - xt[m]) < TRUNK and span[m][0] < y1 + tol and y0 < span[m][1] + tol for m in xt) \
                    or any(a - 0.15 < x < b + 0.15 and c < y1 and y0 < d for a, b, c, d in taken):
                continue
            break
        xt[n], span[n] = x, (y0 - 0.15, y1)
    if packed:
        tracks = []
        for _, stubs, *_ in made:
            ends = {}
            for net, sx, *_ in stubs:
                ends.setdefault(net, []).append(sx)
            tracks.append(pack({n: (min(min(xs) - 0.15, max(xs) - 0.35), max(xs) + 0.15)
                                for n, xs in ((n, xs + ([xt[n]] if n in xt else [])) for n, xs in ends.items())}))
        place, height = levels(tracks)
    # rows, stubs, tracks and trunks
    ytr = {}
    for k, ((cell, stubs, h, _, _, flip, _), (at, y0), t) in enumerate(zip(made, place, tracks)):
        trans = db.Trans(db.Trans.M0, 0, um(at)) if flip else db.Trans(0, um(at))
        top.insert(db.CellInstArray(cell.cell_index(), trans)).flatten(1)
        L.delete_cell(cell.cell_index())
        for net, sx, sy, m2 in stubs:
            sy = at - sy if flip else at + sy
            ty = y0 + t[net] * PITCH
            lo, hi = min(sy, ty), max(sy, ty)
            grow = max(0.0, 0.2 - (hi - lo)) / 2     # Metal3's minimum area
            box(top, 'm3', sx - 0.15, lo - 0.15 - grow, sx + 0.15, hi + 0.15 + grow)
            if m2:
                via(top, 'v2', sx, sy)
            via(top, 'v3', sx, ty)
        for net, i in t.items():
            ty = y0 + i * PITCH
            xs = [s[1] for s in stubs if s[0] == net] + ([xt[net]] if net in xt else [])
            box(top, 'm4', min(min(xs) - 0.15, max(xs) - 0.35), ty - 0.15, max(xs) + 0.15, ty + 0.15)
            if net in xt:
                via(top, 'v4', xt[net], ty)
                ytr.setdefault(net, []).append(ty)
    for net, x in xt.items():
        ys = ytr.get(net, [height - 1.0])
        box(top, 'm5', x - 0.15, min(ys) - 0.15, x + 0.15, height if net in ports else max(ys) + 0.15)
    for p in ports:
        box(top, 'm5pin', xt[p] - 0.15, height - 0.6, xt[p] + 0.15, height)
        top.shapes(LAYER['m5txt']).insert(db.Text(p, db.Trans(um(xt[p]), um(height - 0.3))))
    return top, {p: (xt[p], W) for p in ports}, height


def rows_of(units, width):
    """Cut a list of units into rows no wider than width."""
    rows, row, x = [], [], 0.0
    for u in units:
        if row and x + u.x1 - u.x0 > width:
            rows.append(row)
            row, x = [], 0.0
        row.append(u)
        x += u.x1 - u.x0 + 0.5
    return rows + [row] if row else rows


def groups(devs):
    """Devices by row kind: NMOS, PMOS of each body, rhigh, cap_cmim, in netlist order."""
    found = {}
    for d in devs:
        path, model, nets, size = d
        key = {'sg13_lv_nmos': ('n', 'VSS'), 'sg13_lv_pmos': ('p', nets[-1])}.get(model, (model, None))
        found.setdefault(key, []).append(d)
    return found


def layout_block(name, devs, ports, special=None, width=60.0):
    """NMOS rows in a ptap ring, PMOS rows of each body in a well with an ntap ring, then rhigh and cap_cmim."""
    special, rows = special or {}, []
    order = {'n': 0, 'p': 1, 'rhigh': 2, 'cap_cmim': 3}
    for (kind, body), group in sorted(groups(devs).items(), key=lambda kv: (order[kv[0][0]], str(kv[0][1]))):
        units = special[(kind, body)](group) if (kind, body) in special else [device(*d) for d in group]
        tapkind = {'n': 'ptap1', 'p': 'ntap1'}.get(kind)
        fixed = units.pop(0) if units and isinstance(units[0], list) else []   # a matched group: a row alone
        for r in ([fixed] if fixed else []) + rows_of(units, width.get(kind, 60.0) if isinstance(width, dict) else width):
            rows.append((r, body, tapkind, tapkind is not None))
    return block(name, rows, ports)


# ---- the blocks ----------------------------------------------------------------
def split(d, parts, tag):
    """One device drawn as parts equal units in parallel (same nets, w/parts each)."""
    path, model, nets, size = d
    ng = size.get('ng', 1)
    each = dict(size, w=size['w'] / parts, ng=max(1, ng // parts))
    return [device(f'{path}_{tag}{i}', model, nets, each) for i in range(parts)]


def dummy(path, model, rail, size):
    return device(path, model, [rail] * 4, size)


WIDE = 4.0     # Metal5 and TopMetal1 width of the output switch's LX and VOUT


def pstage(p1, p2, units=10):
    """P1 (LX-MID) and P2 (MID-VOUT) as units of 6 and 4 fingers, interleaved P1 P2 P1 ... in
    one n-well inside an ntap ring on VOUT. Bands across the fingers: LX low and VOUT high on
    M2 to TopMetal1, MID between them on M2 and M3; P1's gates joined above, P2's below. LX
    and VOUT leave on TopMetal1 WIDE um wide at the right, MID, GP1 and GP2 on Metal5 at the left."""
    cell = L.create_cell('psw_out')
    x, cols, tops, bots = 0.0, [], [], []
    for i in range(2 * units):
        path, model, nets, size = (p1, p2)[i % 2]
        src = mid = p1[2][2]                       # MID on the even columns, each unit's ends
        d = next(n for n in nets[:3:2] if n != mid)
        dev = pcell('pmos', w=f'{size["w"] / units:.3f}u', l=f'{size["l"]:.3f}u', ng=int(size['ng'] // units))
        cell.insert(db.CellInstArray(dev.cell_index(), db.Trans(um(x), 0)))
        c = sorted({(b[0], b[2]) for b in shapes(dev, (8, 0)) if b[1] < 0.1})
        cols += [(x + (c0 + c1) / 2, src if k % 2 == 0 else d) for k, (c0, c1) in enumerate(c)]
        gates = sorted({(b[0], b[2]) for b in shapes(dev, (5, 0))})
        (tops if i % 2 == 0 else bots).append((x + gates[0][0], x + gates[-1][1]))
        x += max(b[2] for b in shapes(dev, (1, 0))) + 0.6
    X, wf = x - 0.6, p1[3]['w'] / p1[3]['ng']
    lx_net, vout = p1[2][0], p2[2][2]
    band = {lx_net: (0.5, 3.0), mid: (3.75, 6.25), vout: (7.0, 9.5)}
    box(cell, 'psd', -0.18, -0.3, X + 0.18, wf + 0.3)   # one implant over the gaps between units
    # gate bars: P1 above the fingers, P2 below
    for spans, y0, gate in ((tops, wf + 0.18, 'GP1'), (bots, -0.48, 'GP2')):
        for g0, g1 in spans:
            box(cell, 'poly', g0, y0, g1, y0 + 0.30)
            n = int((g1 - g0 - 0.14 + 0.20) // 0.36)
            for k in range(n):
                via(cell, 'cont', g0 + 0.15 + k * 0.36, y0 + 0.15, 0.16)
            box(cell, 'm1', g0 + 0.02, y0 + 0.02, g1 - 0.02, y0 + 0.28)
            array(cell, 'v1', g0 + 0.07, y0 + 0.15, g1 - 0.07, y0 + 0.15, 0.19, 0.22)
    xg = {'GP2': -2.5, 'GP1': -3.3, mid: -4.1}
    gp1_y, gp2_y = wf + 0.33, -0.33
    box(cell, 'm2', xg['GP1'] - 0.15, gp1_y - 0.2, X, gp1_y + 0.2)
    box(cell, 'm2', xg['GP2'] - 0.15, gp2_y - 0.2, X, gp2_y + 0.2)
    # source and drain columns to their bands
    for cx, net in cols:
        y0, y1 = band[net]
        box(cell, 'm1', cx - 0.105, y0 + 0.05, cx + 0.105, y1 - 0.05)
        array(cell, 'v1', cx, y0 + 0.15, cx, y1 - 0.15, 0.19, 0.22)
    xr = X + 2.5
    right = {vout: xr + WIDE, lx_net: xr + 2 * WIDE + 2.0, mid: X}
    left = {lx_net: 0.0, vout: 0.0, mid: xg[mid] - 0.15}
    for net, (y0, y1) in band.items():
        for lay in ('m2', 'm3'):
            box(cell, lay, left[net], y0, right[net], y1)
        array(cell, 'v2', max(left[net], 0.0) + 0.1, y0 + 0.1, X - 0.1, y1 - 0.1, 0.19, 0.41)
    # ring: ntap strips on VOUT, joined on Metal1, and on the VOUT band at the right
    for xs, ys, w, l in ((-1.6, -2.0, X + 3.2, 1.0), (-1.6, wf + 1.0, X + 3.2, 1.0),
                         (-1.6, -0.7, 1.0, wf + 1.4), (X + 0.6, -0.7, 1.0, wf + 1.4)):
        strip(cell, 'ntap1', xs, ys, w, l)
    for xs in (-1.6, X + 0.6):
        box(cell, 'm1', xs + 0.08, -1.1, xs + 0.92, wf + 1.1)
    array(cell, 'v1', X + 0.78, band[vout][0] + 0.15, X + 1.42, band[vout][1] - 0.15, 0.19, 0.22)
    box(cell, 'nwell', -2.0, -2.4, X + 2.0, wf + 2.4)
    # risers to the cell's top
    ytop = wf + 3.0
    ports = {}
    # LX and VOUT bands stacked up to TopMetal1 along the whole row; VOUT rises first
    for net, xc in ((vout, xr + WIDE / 2), (lx_net, xr + 1.5 * WIDE + 2.0)):
        y0, y1 = band[net]
        for lay in ('m4', 'm5', 'tm1'):
            box(cell, lay, 0.0, y0, xc + WIDE / 2, y1)
        box(cell, 'tm1', xc - WIDE / 2, y0, xc + WIDE / 2, ytop)
        for lay in ('v3', 'v4'):
            array(cell, lay, 0.1, y0 + 0.1, xc + WIDE / 2 - 0.1, y1 - 0.1, 0.19, 0.41)
        array(cell, 'tv1', 0.45, y0 + 0.45, xc + WIDE / 2 - 0.45, y1 - 0.45, 0.42, 0.42)
        ports[net] = (xc, WIDE)
    for net, yc in (('GP1', gp1_y), ('GP2', gp2_y), (mid, 5.0)):
        xc = xg[net]
        for lay in ('v2', 'v3', 'v4'):
            via(cell, lay, xc, yc)
        for lay in ('m3', 'm4'):
            pad(cell, lay, xc, yc, 0.15, 0.5)
        box(cell, 'm5', xc - 0.15, yc - 0.25, xc + 0.15, ytop)
        ports[net] = (xc, W)
    return cell, ports, ytop


def psw_parts(devs, ports):
    """The drivers and the clamp in rows; the output switch beside them."""
    p1 = next(d for d in devs if d[0].upper() == 'XMP1')
    p2 = next(d for d in devs if d[0].upper() == 'XMP2')
    gp1, gp2, mid = p1[2][1], p2[2][1], p1[2][2]
    rest = [d for d in devs if d not in (p1, p2)]
    inner = [p for p in ports if p not in ('LX',)] + [gp1, gp2, mid]
    drv = layout_block('psw_drv', rest, [p for p in inner if any(p in d[2] for d in rest)], {}, 60.0)
    out = pstage(p1, p2)
    return [(*drv, list(drv[1])), (*out, list(out[1]))]


def centroid(group, pair, rail):
    """The pair A, B as halves A B B A, one dummy of the same size at each end."""
    a, b = (next(d for d in group if d[0].upper() == p.upper()) for p in pair)
    ua, ub = split(a, 2, 'h'), split(b, 2, 'h')
    half = dict(a[3], w=a[3]['w'] / 2, ng=max(1, a[3].get('ng', 1) // 2))
    ends = [dummy(f'{a[0]}_dum{i}', a[1], rail, half) for i in range(2)]
    return [[ends[0], ua[0], ub[0], ub[1], ua[1], ends[1]]] + [device(*d) for d in group if d not in (a, b)]


# zcs, bottom up: its two capacitors (at the bottom, so that the ports' trunks rise from their
# gates unhindered), the comparator's bias and its input sinks; the comparator's stages side by
# side, each a column over four rows (its long sinks, its resistors, its enable switches and,
# turned over onto them, its PMOS); then the logic in slices of gates, each gate a column of its
# NMOS in the slice's lower row and its PMOS in the flipped row above. Columns run from the
# output switch's side (left, where PON leaves) in the order of the trip path, X3 to PON.
# 'A+B' is a matched pair, drawn A B B A with a dummy at each end; a tuple of instances shares
# a column. Devices not named here (another schematic) fill a slice of their own.
ZCS_PLAN = [
    ('c', ['XCNB', 'XCTD']),
    ('n', ['XKB', 'XKA', 'XMD']),
    ('n', ['XCMP/XSA+XCMP/XSB']),
    ('sRnp', ['XCMP/XR2', ('XCMP/XMP3', 'XCMP/XME3', 'XCMP/XME4', 'XCMP/XMO3', 'XCMP/XMS3'), ('XCMP/XMO2', 'XCMP/XG2'),
              ('XCMP/XMA+XCMP/XMB', 'XCMP/XEB1', 'XCMP/XEB2', 'XCMP/XPS', 'XCMP/XEA1', 'XCMP/XEA2', 'XCMP/XRE'),
              ('XCMP/XR1', 'XCMP/XRL1')]),
    ('nP', ['XTR2', 'XCMP/XI2', 'XCMP/XI1', 'XEN3', 'XEN2', 'XING', 'XEN1', 'XCMP/XREL', 'XCMP/XHLD',
            'XCMP/XHLB', 'XCMP/XLXD']),
    ('nP', ['XPO', 'XPQB', 'XPQ', 'XSP1', 'XONQ', 'XONB']),
    ('nP', ['XCR', 'XSA1', 'XSA2', 'XTR1', 'XAQ', 'XAQB', 'XIRS']),
    ('nP', [('XTMP', 'XTMN'), 'XTM1', 'XDO2', 'XDO1', 'XDQ']),
]


def columns(plan, pick, kinds):
    """Rows of the kinds given ('s' NMOS sinks, 2 um long or more, 'r' rhigh, 'n' other NMOS,
    'p' PMOS; 'c' cap_cmim), bottom up, each column's devices starting at one x. A row whose
    letter is upper case is turned over, so that its channel lies on its upper side."""
    flips, kinds = {k.lower() for k in kinds if k.isupper()}, kinds.lower()

    def kind(d):
        k = {'sg13_lv_nmos': 's' if 's' in kinds and d[3]['l'] >= 2 else 'n', 'sg13_lv_pmos': 'p',
             'rhigh': 'r', 'cap_cmim': 'c'}[d[1]]
        return k if k in kinds else 'n'
    rows, x = {k: ([], [], []) for k in kinds}, 0.0
    for col in plan:
        ends = dict.fromkeys(kinds, x)
        for name in col if isinstance(col, tuple) else (col,):
            got = [d for n in name.split('+') for d in pick(n)]
            pair = name.count('+') == 1 and len(got) == 2
            units = centroid(got, name.split('+'), got[0][2][-1])[0] if pair else [device(*d) for d in got]
            for d, u in zip([got[0]] * len(units) if pair else got, units):
                placed, at, bodies = rows[kind(d)]
                placed.append(u), at.append(ends[kind(d)] - u.x0), bodies.append(d[2][-1])
                ends[kind(d)] += u.x1 - u.x0 + 0.5
        x = max(ends.values())
    tap = {'s': 'ptap1', 'n': 'ptap1', 'p': 'ntap1'}
    return [(units, bodies[0] if k == 'p' else 'VSS' if k in tap else None, tap.get(k), k in tap, k in flips, at)
            for k, (units, at, bodies) in rows.items() if units]


def zcs_block(devs, ports):
    left = list(devs)

    def pick(name):
        """The devices of one instance, taken from those not yet placed."""
        mine = [d for d in left if d[0].upper() == name or d[0].upper().startswith(name + '/')]
        for d in mine:
            left.remove(d)
        return mine

    rows = []
    for kinds, plan in ZCS_PLAN:
        rows += columns([tuple(plan)] if len(kinds) == 1 else plan, pick, kinds)
    if left:
        tops = []
        for d in left:
            t = d[0].split('/')[0].upper()
            tops += [t] if t not in tops else []
        rows += columns(tops, pick, 'rnPc')
    return block('zcs', rows, ports, packed=True)


def array(cell, layer, x0, y0, x1, y1, size, space):
    """Vias of one size filling a rectangle (its edges already inside the enclosures)."""
    nx, ny = (max(1, int((d - size) // (size + space)) + 1) for d in (x1 - x0, y1 - y0))
    for i in range(nx):
        for j in range(ny):
            via(cell, layer, x0 + (x1 - x0 - (nx - 1) * (size + space)) / 2 + i * (size + space),
                y0 + (y1 - y0 - (ny - 1) * (size + space)) / 2 + j * (size + space), size)


def join(name, parts, ports, gap=5.0):
    """Cells side by side, (cell, {port: (x, width)}, height, nets at its ports), their ports
    joined on TopMetal1 tracks above. Thin ports rise on Metal5 and reach a track by a TopVia1;
    a wide one (the output switch's LX and VOUT) rises on TopMetal1 itself. Each track runs
    only between its own legs and lies as low as the cells under it and the tracks already
    laid allow (wide nets first), so that a net between two low cells stays low and short.
    A port's leftmost leg runs on up to this cell's top edge and is labelled there (Metal5)
    or, if wide, on its track (TopMetal1)."""
    top = L.create_cell(name)
    x, legs, spans = 0.0, [], []
    for cell, xp, h, nets in parts:
        x -= cell.bbox().left / 1e3
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), 0)))
        legs += [(net, x + xp[port][0], xp[port][1], h) for port, net in zip(xp, nets)]
        spans.append((x + cell.bbox().left / 1e3, x + cell.bbox().right / 1e3, h))
        x += cell.bbox().right / 1e3 + gap
    height = max(h for *_, h in spans)
    wide = {n for n, _, w, _ in legs if w > W}
    count = {n: sum(m == n for m, *_ in legs) for n, *_ in legs}
    alone = {n for n in wide if count[n] == 1}
    order = sorted(wide - alone, key=lambda n: -max(lx for m, lx, w, _ in legs if m == n and w > W))
    for net, *_ in sorted(legs, key=lambda n: n[1]):
        if net not in order and net not in alone and count[net] > 1:
            order.append(net)
    SPACE = 1.8                                      # TopMetal1 spacing kept between nets
    laid, tracks = [], {}                            # laid: (net, x0, y0, x1, y1) on TopMetal1
    for m, lx, w, h in legs:
        if m in alone:                               # rises to the top edge: nothing may cross it
            laid.append((m, lx - w / 2, h - 0.5, lx + w / 2, 1e9))

    def clash(rects, net):
        return [r for r in laid if r[0] != net and any(
            q[0] < r[3] + SPACE and r[1] < q[2] + SPACE and q[1] < r[4] + SPACE and r[2] < q[3] + SPACE
            for q in rects)]
    for net in order:
        mine = [(lx, w, h) for n, lx, w, h in legs if n == net]
        tw = WIDE if net in wide else 1.8
        x0, x1 = min(lx for lx, _, _ in mine) - 1.0, max(lx for lx, _, _ in mine) + 1.0
        y = max(h for c0, c1, h in spans if c0 < x1 and x0 < c1) + 3.0
        while True:
            rects = [(x0, y, x1, y + tw)] + [(lx - w / 2, h - 0.5, lx + w / 2, y + tw) for lx, w, h in mine if w > W]
            hit = clash(rects, net)
            if not hit:
                break
            up = max(r[4] for r in hit) + SPACE
            assert y < up < 1e8, f'{name}: the track of {net} or its wide legs cannot pass {hit[0][0]}'
            y = up
        laid += [(net, *r) for r in rects]
        tracks[net] = (y + tw / 2, tw)
    top_y = max([height + 3.0] + [r[4] for r in laid if r[4] < 1e8]) + 1.0
    out = {}
    for net in ports:                                # each port's leftmost leg leaves at the top
        lx, w, h = min((lx, w, h) for n, lx, w, h in legs if n == net)
        out[net] = (lx, w)
    for net in alone:
        lx, w = out[net]
        h = next(h for n, _, _, h in legs if n == net)
        box(top, 'tm1', lx - w / 2, h - 0.5, lx + w / 2, top_y)
    for net in order:
        ty, tw = tracks[net]
        xs = []
        for n, lx, w, h in legs:
            if n != net:
                continue
            xs.append(lx)
            if w > W:
                box(top, 'tm1', lx - w / 2, h - 0.5, lx + w / 2, ty)
                continue
            up = top_y if net in ports and (lx, w) == out[net] else ty
            box(top, 'm5', lx - w / 2, h - 0.5, lx + w / 2, up)
            box(top, 'm5', lx - 0.31, ty - 0.31, lx + 0.31, ty + 0.31)
            via(top, 'tv1', lx, ty, 0.42)
        box(top, 'tm1', min(xs) - 1.0, ty - tw / 2, max(xs) + 1.0, ty + tw / 2)
    for net in ports:
        lx, w = out[net]
        if w > W:
            ty = tracks[net][0] if net in tracks else top_y - 1.0
            box(top, 'tm1pin', lx - 0.9, ty - 0.9, lx + 0.9, ty + 0.9)
            top.shapes(LAYER['tm1txt']).insert(db.Text(net, db.Trans(um(lx), um(ty))))
            continue
        if count[net] == 1:                          # a thin port of one leg: straight up
            h = next(h for n, _, _, h in legs if n == net)
            box(top, 'm5', lx - w / 2, h - 0.5, lx + w / 2, top_y)
        box(top, 'm5pin', lx - 0.15, top_y - 0.6, lx + 0.15, top_y)
        top.shapes(LAYER['m5txt']).insert(db.Text(net, db.Trans(um(lx), um(top_y - 0.3))))
    return top, out, top_y


def hdiv_parts(devs, ports):
    """Switches, logic and the kick capacitors beside the gates they lift; the flying
    and reservoir capacitors in an array of their own, 2 x 5, to the right."""
    big = [d for d in devs if d[1] == 'cap_cmim' and d[3]['w'] > 50]
    kicks = {d[0].lower(): d for d in devs if d[1] == 'cap_cmim' and d not in big}
    rest = [d for d in devs if d[1] != 'cap_cmim']

    def beside(group, pairs):
        units = []
        for d in group:
            units += [device(*kicks[k]) for k, at in pairs if at == d[0].lower()]
            units.append(device(*d))
        return units
    special = {('p', 'VH'): lambda g: beside(g, [('xkn1', 'xs2'), ('xkn2', 'xrn2')]),
               ('n', 'VSS'): lambda g: beside(g, [('xkp1', 'xrp1'), ('xkp2', 'xrp2')])}
    sw = layout_block('hdiv_sw', rest, ports + ['top', 'bot'], special, 100.0)
    caps = [device(*d) for d in big]
    grid = block('hdiv_cap', [(caps[i:i + 5], None, None, False) for i in (0, 5)], ['top', 'bot', 'VH', 'VSS'])
    return [(*sw, ports + ['top', 'bot']), (*grid, ['top', 'bot', 'VH', 'VSS'])]


def main():
    os.makedirs(OUT, exist_ok=True)
    core = read_spice(os.path.join(ROOT, 'ip/core.spice'))['core']
    sources = dict(psw='ip/psw.spice', hdiv='ip/hdiv.spice', iref='ip/iref.spice', zcs=ZCS)
    cells = {}
    for name in ('psw', 'hdiv', 'iref', 'zcs'):
        sub = read_spice(os.path.join(ROOT, sources[name]))
        devs, ports = list(flatten(sub, name)), sub[name]['ports']
        if name in ('hdiv', 'psw'):
            cells[name] = join(name, (hdiv_parts if name == 'hdiv' else psw_parts)(devs, ports), ports)
            continue
        cells[name] = zcs_block(devs, ports) if name == 'zcs' else layout_block(name, devs, ports)
    # the core: blocks side by side, their ports joined on TopMetal1 tracks above
    parts = [(*cells[model], pins) for _, pins, model, _ in core['elements'] if model in cells]
    top, _, _ = join('core', parts, core['ports'])
    for name, (cell, _, _) in cells.items():
        opt = db.SaveLayoutOptions()
        opt.select_cell(cell.cell_index())
        L.write(os.path.join(OUT, f'{name}.gds'), opt)
    opt = db.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    L.write(os.path.join(OUT, 'core.gds'), opt)


if __name__ == '__main__':
    main()
