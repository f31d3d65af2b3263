# ==============================================================================
# core.py -- layout of reuboost's core (psw, hdiv, iref, zcs) from the kit's PCells
# ==============================================================================
# $PYTHON_EXE layout/core.py [OUTDIR]  writes OUTDIR/{core,psw,hdiv,iref,zcs}.gds
#
# Each block reads its devices from ip/BLOCK.spice and draws them as rows of
# PCells, one instance each (sizes and nets as written there; wire loads,
# the kit's cparasitic, are not drawn). Every device gets M2 straps on its
# source, drain and gate, and an M3 stub per strap up to the channel above its
# row, where each net has one M4 track. Nets that leave a row or the block run
# on M5 trunks at the block's right edge, labelled at its top. In the cell
# core the blocks sit side by side and their ports meet on TopMetal1 tracks.
#   psw   P1 and P2 as 10 units each, interleaved P1 P2 P1 ..., in one VOUT
#         n-well inside an ntap ring, beside the driver rows
#   hdiv  the 4 flying and 6 reservoir MIM capacitors in a 2 x 5 array
#   zcs   input pair and its sinks split in halves, A B B A, dummies at both ends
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
    activ=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0), m3=(30, 0),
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

    def __init__(self, cell, x0, x1, stubs, top):
        self.cell, self.x0, self.x1, self.stubs, self.top = cell, x0, x1, stubs, top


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
    return Unit(cell, -0.6, xt + 2.1, [(bot, xb, yb, False), (top, xt, yt, False)], yt + 0.9)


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


def block(name, rows, ports):
    """Rows bottom up, each (units, body net, tap kind or None, ring); a channel above each row."""
    top = L.create_cell(name)
    y, xmax, channels = 0.0, 0.0, []
    for units, body, tapkind, ring in rows:
        stubs, x = [], 1.6 if tapkind else 0.0
        ybase = y + (3.0 if tapkind else 1.0)
        for u in units:
            x -= u.x0
            top.insert(db.CellInstArray(u.cell.cell_index(), db.Trans(um(x), um(ybase))))
            stubs += [(net, x + sx, ybase + sy, m2) for net, sx, sy, m2 in u.stubs]
            x += u.x1 + 0.5
        ytop = ybase + max(u.top for u in units)
        if tapkind:
            xr = x + 0.1
            strip(top, tapkind, 0.0, ybase - 2.5, xr + (1.0 if ring else 0.0), 1.0)
            via(top, 'v1', 0.5, ybase - 2.0)
            pad(top, 'm2', 0.5, ybase - 2.0, 0.15, 0.5)
            stubs.append((body, 0.5, ybase - 2.0, True))
            if ring:
                strip(top, tapkind, 0.0, ytop + 0.6, xr + 1.0, 1.0)
                for xv in (0.0, xr):
                    strip(top, tapkind, xv, ybase - 1.2, 1.0, ytop - ybase + 1.5)
                    box(top, 'm1', xv + 0.08, ybase - 1.6, xv + 0.92, ytop + 0.7)
                ytop += 1.6
                x = xr + 1.0
            if tapkind == 'ntap1':
                box(top, 'nwell', -0.4, ybase - 2.9, x + 0.4, ytop + 0.4)
        nets = []
        for net, *_ in sorted(stubs, key=lambda s: s[1]):
            if net not in nets:
                nets.append(net)
        y0 = ytop + 1.2
        channels.append((y0, {n: i for i, n in enumerate(nets)}, stubs))
        y = y0 + len(nets) * PITCH + 0.8
        xmax = max(xmax, x + 1.0)
    # trunks: ports, and nets met in more than one channel
    count = {}
    for _, tracks, _ in channels:
        for n in tracks:
            count[n] = count.get(n, 0) + 1
    trunked = list(ports) + sorted(n for n, k in count.items() if k > 1 and n not in ports)
    xt = {n: xmax + 0.5 + i * TRUNK for i, n in enumerate(trunked)}
    ytr = {}
    for y0, tracks, stubs in channels:
        for net, sx, sy, m2 in stubs:
            ty = y0 + tracks[net] * PITCH
            box(top, 'm3', sx - 0.15, sy - 0.15, sx + 0.15, ty + 0.15)
            if m2:
                via(top, 'v2', sx, sy)
            via(top, 'v3', sx, ty)
        for net, i in tracks.items():
            ty = y0 + i * PITCH
            xs = [s[1] for s in stubs if s[0] == net] + ([xt[net]] if net in xt else [])
            box(top, 'm4', min(xs) - 0.15, ty - 0.15, max(xs) + 0.15, ty + 0.15)
            if net in xt:
                via(top, 'v4', xt[net], ty)
                ytr.setdefault(net, []).append(ty)
    height = y
    for net, x in xt.items():
        ys = ytr.get(net, [height - 1.0])
        box(top, 'm5', x - 0.15, min(ys) - 0.15, x + 0.15, height if net in ports else max(ys) + 0.15)
    for p in ports:
        box(top, 'm5pin', xt[p] - 0.15, height - 0.6, xt[p] + 0.15, height)
        top.shapes(LAYER['m5txt']).insert(db.Text(p, db.Trans(um(xt[p]), um(height - 0.3))))
    return top, {p: xt[p] for p in ports}, height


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
    """NMOS rows on a ptap strip, PMOS rows of each body in a well with an ntap ring, then rhigh and cap_cmim."""
    special, rows = special or {}, []
    order = {'n': 0, 'p': 1, 'rhigh': 2, 'cap_cmim': 3}
    for (kind, body), group in sorted(groups(devs).items(), key=lambda kv: (order[kv[0][0]], str(kv[0][1]))):
        units = special[(kind, body)](group) if (kind, body) in special else [device(*d) for d in group]
        tapkind = {'n': 'ptap1', 'p': 'ntap1'}.get(kind)
        for r in rows_of(units, width.get(kind, 60.0) if isinstance(width, dict) else width):
            rows.append((r, body, tapkind, kind == 'p'))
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


def psw_rows(group):
    """P1 and P2 as 10 units each, interleaved, sharing MID; ntap ring around the well."""
    p1 = next(d for d in group if d[0].upper() == 'XMP1')
    p2 = next(d for d in group if d[0].upper() == 'XMP2')
    a, b = split(p1, 10, 'u'), split(p2, 10, 'u')
    return [u for pair in zip(a, b) for u in pair] + [device(*d) for d in group if d not in (p1, p2)]


def centroid(group, pair, rail):
    """The pair A, B as halves A B B A, one dummy of the same size at each end."""
    a, b = (next(d for d in group if d[0].upper() == p.upper()) for p in pair)
    ua, ub = split(a, 2, 'h'), split(b, 2, 'h')
    half = dict(a[3], w=a[3]['w'] / 2, ng=max(1, a[3].get('ng', 1) // 2))
    ends = [dummy(f'{a[0]}_dum{i}', a[1], rail, half) for i in range(2)]
    return [ends[0], ua[0], ub[0], ub[1], ua[1], ends[1]] + [device(*d) for d in group if d not in (a, b)]


def zcs_special(devs):
    names = {d[0].upper() for d in devs}
    special = {}
    for kind, body, rail, choices in (('p', 'VOUT', 'VOUT', [('XCMP/XMA', 'XCMP/XMB')]),
                                      ('n', 'VSS', 'VSS', [('XCMP/XSA', 'XCMP/XSB'), ('XCMP/XMSA', 'XCMP/XMSB')])):
        for pair in choices:
            if {p.upper() for p in pair} <= names:
                special[(kind, body)] = lambda g, pair=pair, rail=rail: centroid(g, pair, rail)
                break
    return special


def main():
    os.makedirs(OUT, exist_ok=True)
    core = read_spice(os.path.join(ROOT, 'ip/core.spice'))['core']
    sources = dict(psw='ip/psw.spice', hdiv='ip/hdiv.spice', iref='ip/iref.spice', zcs=ZCS)
    cells = {}
    for name in ('psw', 'hdiv', 'iref', 'zcs'):
        sub = read_spice(os.path.join(ROOT, sources[name]))
        devs = list(flatten(sub, name))
        special = {('p', 'VOUT'): psw_rows} if name == 'psw' else zcs_special(devs) if name == 'zcs' else {}
        width = {'cap_cmim': 420.0} if name == 'hdiv' else 60.0
        cells[name] = layout_block(name, devs, sub[name]['ports'], special, width)
    # the core: blocks side by side, their ports joined on TopMetal1 tracks above
    top = L.create_cell('core')
    x, legs = 0.0, []
    height = max(h for _, _, h in cells.values())
    for inst, pins, model, _ in core['elements']:
        if model not in cells:
            continue
        cell, xp, h = cells[model]
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), 0)))
        legs += [(net, x + xp[port], h) for port, net in zip(xp, pins)]
        x += cell.bbox().width() / 1e3 + 5.0
    nets = []
    for net, *_ in sorted(legs, key=lambda n: n[1]):
        if net not in nets:
            nets.append(net)
    ports = core['ports']
    y0 = height + 3.0
    for i, net in enumerate(nets):
        ty = y0 + i * 3.6
        xs = [lx for n, lx, _ in legs if n == net]
        for lx, h in ((lx, h) for n, lx, h in legs if n == net):
            box(top, 'm5', lx - 0.15, h - 0.5, lx + 0.15, ty)
            pad(top, 'm5', lx, ty, 0.35)
            via(top, 'tv1', lx, ty, 0.42)
        box(top, 'tm1', min(xs) - 0.9, ty - 0.9, max(xs) + 0.9, ty + 0.9)
        if net in ports:
            box(top, 'tm1pin', min(xs) - 0.9, ty - 0.9, min(xs) + 0.9, ty + 0.9)
            top.shapes(LAYER['tm1txt']).insert(db.Text(net, db.Trans(um(min(xs)), um(ty))))
    for name, (cell, _, _) in cells.items():
        opt = db.SaveLayoutOptions()
        opt.select_cell(cell.cell_index())
        L.write(os.path.join(OUT, f'{name}.gds'), opt)
    opt = db.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    L.write(os.path.join(OUT, 'core.gds'), opt)


if __name__ == '__main__':
    main()
