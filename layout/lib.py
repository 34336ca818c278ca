import json
import math
import tomllib

import pya

GRID = 0.005
LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'Metal2': (10, 0),
    'pSD': (14, 0), 'Via1': (19, 0), 'Via2': (29, 0), 'Metal3': (30, 0), 'NWell': (31, 0),
}
PIN, TEXT = 2, 25

# routing geometry in um
HEAD = 0.40
TRACK = 0.30
RAIL = 0.38
PITCH = 0.60
FIRST_TRACK = 0.55
STUB = 0.16
SEGMENT_GAP = 0.40
ROW_GAP = 0.30
RING_SPACE = 0.60
COLUMN = 0.30
COLUMN_PITCH = 1.00

# the ring is the only tie of its well or substrate, and the latch-up rules LU.a and LU.b keep every diffusion
# within 20 um of a tie, so a row is at most twice that less its space to the ring
ROW_LENGTH = round(2 * (20.0 - RING_SPACE - 0.15), 3)

# sheet resistance in Ohm per square and resistance in Ohm per cut, typical, from the kit's Magic technology
# (section Device and Parasitic extraction, resist and contact lines of style ngspice), which the typical
# interconnect technology file of sg13g2 repeats (CONDUCTOR and VIA entries)
SHEET = {'GatPoly': 7.0, 'Metal1': 0.110, 'Metal2': 0.088, 'Metal3': 0.088}
CUT = {'Cont': 15.0, 'Via1': 9.0, 'Via2': 9.0}
WIRE_LAYERS = ('GatPoly', 'Metal1', 'Metal2', 'Metal3')
# reach of a wire's facing edges: a column is 0.7 um from the next, a track 0.3 um from the next and 0.9 um from
# the one after
FACING = 0.8
CUTS = {('GatPoly', 'Metal1'): 'Cont', ('Metal1', 'Metal2'): 'Via1', ('Metal2', 'Metal3'): 'Via2'}


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 3)


def microns(value):
    return f'{snap(value):g}u'


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = 'sg13g2'
    return layout


def layer(cell, name, purpose=None):
    number, datatype = LAYERS[name]
    return cell.layout().layer(number, datatype if purpose is None else purpose)


def rect(cell, name, x0, y0, x1, y1, purpose=None):
    box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(layer(cell, name, purpose)).insert(box)
    return box


def pcell(layout, name, params):
    master = layout.create_cell(name, 'SG13_dev', params)
    if master is None:
        raise RuntimeError(f'SG13_dev has no {name} pcell; KLAYOUT_PATH must point at the kit')
    return master


def place(cell, master, x, y):
    cell.insert(pya.DCellInstArray(master.cell_index(), pya.DTrans(snap(x), snap(y))))


def via(cell, x, y, bottom='Metal1', top='Metal2', columns=1, rows=1):
    params = {'b_layer': bottom, 't_layer': top, 'vn_columns': columns, 'vn_rows': rows}
    place(cell, pcell(cell.layout(), 'via_stack', params), x, y)


def pin(cell, name, net, x0, y0, x1, y1, wires=None):
    # magic reads x/2 text as a port, the kit's klayout lvs reads x/25
    box = rect(cell, name, x0, y0, x1, y1) if wires is None else wires.rect(net, name, x0, y0, x1, y1)
    rect(cell, name, x0, y0, x1, y1, PIN)
    position = pya.DTrans(box.center().x, box.center().y)
    for purpose in (PIN, TEXT):
        cell.shapes(layer(cell, name, purpose)).insert(pya.DText(net, position))
    return box


# wiring of each net

class Tap:
    """a stub from a track to device terminals: its place on the track, the fingers it serves by (device,
    terminal), and its resistance from the track down to the terminal"""

    def __init__(self, x, fingers, ohms):
        self.x, self.fingers, self.ohms = x, fingers, ohms


class Wires:
    """the shapes and cuts that the generator draws for each net outside the pcells, and the paths from the
    pins through the columns and tracks to the device terminals"""

    def __init__(self, cell):
        self.cell = cell
        self.shapes, self.cuts, self.tracks, self.columns, self.pins = {}, {}, {}, {}, {}

    def rect(self, net, name, x0, y0, x1, y1):
        box = rect(self.cell, name, x0, y0, x1, y1)
        self.shapes.setdefault(net, {}).setdefault(name, []).append(box)
        return box

    def via(self, net, x, y, bottom='Metal1', top='Metal2', columns=1, rows=1):
        via(self.cell, x, y, bottom, top, columns, rows)
        levels = WIRE_LAYERS[WIRE_LAYERS.index(bottom):WIRE_LAYERS.index(top) + 1]
        counts = self.cuts.setdefault(net, {})
        for pair in zip(levels, levels[1:]):
            counts[CUTS[pair]] = counts.get(CUTS[pair], 0) + columns * rows

    def track(self, net, box, taps):
        self.tracks[(net, key(box))] = taps

    def tree(self, net):
        """the drawn path of a port as a tree from its pin: parent, resistance to the parent and the fingers
        served of every node, parents first"""
        x, boxes = self.columns[net]
        pin = self.pins[net]
        parent, ohms, load = [None], [0.0], [{}]

        def node(up, resistance, fingers=None):
            parent.append(up)
            ohms.append(resistance)
            load.append(fingers or {})
            return len(parent) - 1

        joins, at, y = {}, 0, pin.center().y
        for level in sorted({box.center().y for box in boxes}, reverse=True):
            if level > y:
                raise RuntimeError(f'{net}: a track lies above its pin')
            at = node(at, SHEET['Metal3'] * (y - level) / COLUMN)
            joins[level], y = at, level
        for box in boxes:
            height, end = box.height(), box.right
            at = node(joins[box.center().y], CUT['Via2'] + SHEET['Metal2'] * (x - end) / height)
            for tap in sorted(self.tracks.get((net, key(box)), []), key=lambda tap: -tap.x):
                at = node(at, SHEET['Metal2'] * (end - tap.x) / height)
                end = tap.x
                node(at, tap.ohms, tap.fingers)
        return parent, ohms, load

    def resistances(self, net):
        """{(device, terminal): ([(fingers, ohms) of each tap], spread)}, spread being the resistance with the
        terminal's current divided evenly over its fingers"""
        parent, ohms, load = self.tree(net)
        depth = [0.0] * len(parent)
        for k in range(1, len(parent)):
            depth[k] = depth[parent[k]] + ohms[k]
        result = {}
        for terminal in sorted({name for fingers in load for name in fingers}):
            below = [fingers.get(terminal, 0) for fingers in load]
            for k in range(len(parent) - 1, 0, -1):
                below[parent[k]] += below[k]
            spread = sum(ohms[k] * (below[k] / below[0]) ** 2 for k in range(1, len(parent)))
            taps = [(load[k][terminal], depth[k]) for k in range(len(parent)) if load[k].get(terminal)]
            result[terminal] = (taps, spread)
        return result

    def write(self, path, source, supplies):
        dbu = self.cell.layout().dbu
        lines = [f'# generated by layout/cdu.py from {source}',
                 '# wiring drawn outside the pcells for each net: area in um2 and perimeter in um on each layer, the',
                 f'# part of the perimeter within {FACING:g} um of another net on the same layer (facing) and the',
                 '# cuts; for each port but the supplies, the resistance in Ohm from the pin along the drawn path to',
                 '# each tap of a device terminal, with the fingers it serves, and with the current spread evenly',
                 '# over them', '', f'sizes = {json.dumps(source)}']
        regions = {}
        for net, layers in self.shapes.items():
            for name in WIRE_LAYERS:
                region = pya.Region()
                for box in layers.get(name, []):
                    region.insert(box.to_itype(dbu))
                regions[(net, name)] = region.merged()
        reach = int(round(FACING / dbu))
        for net in sorted(self.shapes):
            lines += ['', f'[net.{net}]']
            for name in WIRE_LAYERS:
                region = regions[(net, name)]
                others = pya.Region()
                for (other, layer), shapes in regions.items():
                    if layer == name and other != net:
                        others += shapes
                facing = region.edges().inside_part(others.merged().sized(reach)).length()
                lines.append(f'{name} = {{area = {region.area() * dbu * dbu:.6g}, '
                             f'perimeter = {region.perimeter() * dbu:.6g}, facing = {facing * dbu:.6g}}}')
            counts = self.cuts.get(net, {})
            lines.append('cuts = {' + ', '.join(f'{kind} = {counts.get(kind, 0)}' for kind in CUT) + '}')
            if net in supplies or net not in self.pins:
                continue
            for (device, terminal), (taps, spread) in self.resistances(net).items():
                lines += ['', f'[net.{net}.terminal.{device}.{terminal}]',
                          'fingers = [' + ', '.join(str(count) for count, _ in taps) + ']',
                          'ohm = [' + ', '.join(f'{ohms:.4f}' for _, ohms in taps) + ']',
                          f'spread = {spread:.4f}']
        with open(path, 'w') as handle:
            handle.write('\n'.join(lines) + '\n')


def key(box):
    return (round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))


# finger patterns

def finger_width(device):
    width = device['w'] / device['ng']
    if abs(width - snap(width, 0.01)) > 1e-6:
        raise ValueError(f"{device['name']}: finger width {width:g} um is no multiple of 10 nm")
    if width < 0.3:
        raise ValueError(f"{device['name']}: finger width {width:g} um is under a contacted finger (0.3 um)")
    return snap(width, 0.01)


def shared_net(devices):
    common = None
    for device in devices:
        ends = {device['s'], device['d']}
        common = ends if common is None else common & ends
    if common:
        return device['s'] if device['s'] in common else sorted(common)[0]
    return None


def mirrored(counts):
    left, middle = [], []
    remaining = dict(counts)
    for name, count in counts.items():
        if count % 2:
            middle.append(name)
        remaining[name] = count // 2
    while any(remaining.values()):
        for name in counts:
            if remaining[name]:
                left.append(name)
                remaining[name] -= 1
    return left + middle + left[::-1]


def other(device, net):
    return device['d'] if device['s'] == net else device['s']


class Segment:
    """one transistor pcell: fingers in order and the net of every diffusion stripe"""

    def __init__(self, kind, width, length, fingers, stripes):
        self.kind, self.width, self.length = kind, width, length
        self.fingers, self.stripes = fingers, stripes


def interleave(group, rail):
    """segments for a matched group, sharing diffusion where every device has one common net"""
    kind = group[0]['kind']
    widths = {finger_width(device) for device in group}
    lengths = {device['l'] for device in group}
    common = shared_net(group)
    by_name = {device['name']: device for device in group}
    if len(widths) == 1 and len(lengths) == 1 and common is not None:
        singles = [device['name'] for device in group if device['ng'] % 2]
        if len(singles) <= 2:
            pairs = mirrored({device['name']: device['ng'] // 2 for device in group})
            fingers, stripes = [], [common]
            for name in pairs:
                fingers += [name, name]
                stripes += [other(by_name[name], common), common]
            if singles:
                name = singles[0]
                fingers.insert(0, name)
                stripes.insert(0, other(by_name[name], common))
            if len(singles) == 2:
                name = singles[1]
                fingers.append(name)
                stripes.append(other(by_name[name], common))
            dummies = rail is not None and stripes[0] == rail and stripes[-1] == rail and len(group) > 1
            if dummies:
                fingers = [None] + fingers + [None]
                stripes = [rail] + stripes + [rail]
            return [Segment(kind, widths.pop(), lengths.pop(), fingers, stripes)]

    # no shared diffusion: unit pcells of two fingers, in mirrored order
    units = {}
    for device in group:
        width = finger_width(device)
        count = device['ng']
        units[device['name']] = [2] * (count // 2) + [1] * (count % 2)
    order = mirrored({name: len(sizes) for name, sizes in units.items()})
    taken = {name: 0 for name in units}
    segments = []
    for name in order:
        device = by_name[name]
        size = units[name][taken[name]]
        taken[name] += 1
        if size == 2:
            stripes = [device['s'], device['d'], device['s']]
        else:
            stripes = [device['s'], device['d']]
        segments.append(Segment(kind, finger_width(device), device['l'], [name] * size, stripes))
    return segments


# transistor rows

class Placed:
    def __init__(self, segment, x, y, master):
        self.segment = segment
        self.active = pya.DBox()
        stripes, gates = [], []
        metal1 = master.layout().layer(*LAYERS['Metal1'])
        poly = master.layout().layer(*LAYERS['GatPoly'])
        activ = master.layout().layer(*LAYERS['Activ'])
        implant = master.layout().layer(*LAYERS['pSD'])
        for shape in master.shapes(activ).each():
            self.active += shape.dbbox().moved(x, y)
        self.implant = pya.DBox()
        for shape in master.shapes(implant).each():
            self.implant += shape.dbbox().moved(x, y)
        for shape in master.shapes(metal1).each():
            box = shape.dbbox()
            if box.height() > box.width():
                stripes.append(snap(box.center().x + x))
        for shape in master.shapes(poly).each():
            gates.append(snap(shape.dbbox().center().x + x))
        self.stripes = sorted(set(stripes))
        self.gates = sorted(set(gates))
        if len(self.stripes) != len(segment.stripes) or len(self.gates) != len(segment.fingers):
            raise RuntimeError(f'{segment.kind} pcell has {len(self.gates)} gates and {len(self.stripes)} '
                               f'stripes, expected {len(segment.fingers)} and {len(segment.stripes)}')


class Row:
    def __init__(self, kind, segments, devices, rail):
        self.kind, self.segments, self.rail = kind, segments, rail
        self.devices = devices
        gates, diffusion = [], []
        for segment in segments:
            for name in segment.fingers:
                gates.append(rail if name is None else devices[name]['g'])
            diffusion += segment.stripes
        if rail in diffusion:
            diffusion = [rail] + diffusion
        self.top_nets = list(dict.fromkeys(gates))
        self.bottom_nets = list(dict.fromkeys(diffusion))
        self.height = max(segment.width for segment in segments)
        self.below = FIRST_TRACK + (len(self.bottom_nets) - 1) * PITCH + RAIL / 2
        self.above = HEAD + FIRST_TRACK + (len(self.top_nets) - 1) * PITCH + TRACK / 2
        self.width = span(segments)

    def track_width(self, net):
        return RAIL if net == self.rail else TRACK


def active_width(segment):
    return 0.3 + len(segment.fingers) * (segment.length + 0.38)


def span(segments):
    return sum(active_width(segment) for segment in segments) + SEGMENT_GAP * (len(segments) - 1)


# rows of the floor plan

def slices(group, count):
    """the group as count groups of the same devices, each with its share of every device's fingers"""
    pieces = []
    for k in range(count):
        piece = []
        for device in group:
            fingers = device['ng'] // count + (1 if k < device['ng'] % count else 0)
            piece.append(dict(device, ng=fingers, w=snap(finger_width(device) * fingers, 0.01)))
        pieces.append(piece)
    return pieces


def split(group, rail, length):
    """segments of a group in the fewest pieces no longer than length, one piece a row"""
    whole = interleave(group, rail)
    if length is None or span(whole) <= length + 1e-6:
        return [whole]

    # a matched group splits only into equal pieces, so that every row holds the same pattern
    counts = [device['ng'] for device in group]
    common = math.gcd(*counts)
    if len(group) == 1:
        candidates = range(2, common + 1)
    else:
        candidates = [count for count in range(2, common + 1) if common % count == 0]
    for count in candidates:
        pieces = [interleave(piece, rail) for piece in slices(group, count)]
        if max(span(piece) for piece in pieces) <= length + 1e-6:
            return pieces

    names = '+'.join(device['name'] for device in group)
    if len(group) == 1:
        finger = 0.3 + group[0]['l'] + 0.38
        raise ValueError(f'{names}: one finger is {finger:.2f} um long, over the row length of {length:g} um')
    raise ValueError(f'{names}: {span(whole):.2f} um long with {counts} fingers, over the row length of '
                     f'{length:g} um, and the counts share no factor that splits the group into rows that fit')


def plan_rows(kind, plan, devices, rail, length=ROW_LENGTH):
    """rows of one kind from its planned rows; the rows made from one planned row hold no other device"""
    rows = []
    for groups in plan:
        current = []
        for group in groups:
            if not group:
                continue
            for piece in split([devices[name] for name in group], rail, length):
                if current and length is not None and span(current + piece) > length + 1e-6:
                    rows.append(Row(kind, current, devices, rail))
                    current = []
                current = current + piece
        if current:
            rows.append(Row(kind, current, devices, rail))
    return rows


def draw_row(cell, row, x, y, wires):
    """places a row with its device bottom at y; returns {net: [track boxes]} on Metal2"""
    layout = cell.layout()
    placed = []
    cursor = x
    for segment in row.segments:
        params = {'w': microns(segment.width * len(segment.fingers)), 'l': microns(segment.length),
                  'ng': str(len(segment.fingers))}
        master = pcell(layout, segment.kind, params)
        origin = cursor
        place(cell, master, origin, y)
        item = Placed(segment, origin, y, master)
        placed.append(item)
        cursor = item.active.right + SEGMENT_GAP
    left, right = x, placed[-1].active.right
    row.left, row.right = left, right

    # one implant over the row, since the gaps between pcells are under the pSD space
    if row.kind == 'pmos' and len(placed) > 1:
        implant = pya.DBox()
        for item in placed:
            implant += item.implant
        rect(cell, 'pSD', implant.left, implant.bottom, implant.right, implant.top)

    head = snap(y + row.height + HEAD)
    top = {net: snap(head + FIRST_TRACK + k * PITCH) for k, net in enumerate(row.top_nets)}
    bottom = {net: snap(y - FIRST_TRACK - k * PITCH) for k, net in enumerate(row.bottom_nets)}
    row.top, row.bottom = top, bottom

    taps = {'top': {}, 'bottom': {}}
    for item in placed:
        segment = item.segment
        top_active = item.active.top
        for name, gx in zip(segment.fingers, item.gates):
            net = row.rail if name is None else row.devices[name]['g']
            wires.rect(net, 'GatPoly', gx - segment.length / 2, top_active, gx + segment.length / 2, head)
            wires.via(net, gx, head, 'GatPoly', 'Metal1')
            wires.rect(net, 'Metal1', gx - STUB / 2, head, gx + STUB / 2, top[net])
            wires.via(net, gx, top[net], 'Metal1', 'Metal2')
            if name is not None:
                ohms = (CUT['Via1'] + SHEET['Metal1'] * (top[net] - head) / STUB + CUT['Cont']
                        + SHEET['GatPoly'] * (head - top_active) / segment.length)
                taps['top'].setdefault(net, []).append(Tap(gx, {(name, 'g'): 1}, ohms))
        for k, (net, sx) in enumerate(zip(segment.stripes, item.stripes)):
            wires.rect(net, 'Metal1', sx - STUB / 2, bottom[net], sx + STUB / 2, y + 0.1)
            wires.via(net, sx, bottom[net], 'Metal1', 'Metal2')
            fingers = {}
            for name in segment.fingers[max(k - 1, 0):k + 1]:
                if name is not None:
                    terminal = (name, 'd' if row.devices[name]['d'] == net else 's')
                    fingers[terminal] = fingers.get(terminal, 0) + 1
            ohms = CUT['Via1'] + SHEET['Metal1'] * (y - bottom[net]) / STUB
            taps['bottom'].setdefault(net, []).append(Tap(sx, fingers, ohms))

    tracks = {}
    for side, levels in (('top', top), ('bottom', bottom)):
        for net, ty in levels.items():
            half = row.track_width(net) / 2
            box = wires.rect(net, 'Metal2', left - 0.15, ty - half, right + 0.15, ty + half)
            wires.track(net, box, taps[side].get(net, []))
            tracks.setdefault(net, []).append(box)
    return tracks


# guard rings

class Ring:
    def __init__(self, net, inner, width):
        self.net, self.inner, self.width = net, inner, width
        self.outer = inner.enlarged(width, width)


# contact array of the tap pcells: size, space and enclosure by the diffusion
CONT, CONT_SPACE, CONT_OVER = 0.16, 0.18, 0.07


def end_margin(length):
    """distance from the end of a tap piece to its first contact, as the pcell centres its array"""
    count = int((length - 2 * CONT_OVER + CONT_SPACE + 1e-6) // (CONT + CONT_SPACE))
    used = count * (CONT + CONT_SPACE) - CONT_SPACE + 2 * CONT_OVER
    return CONT_OVER + snap((length - used) / 2)


def clear_length(length, width):
    """the least length from length up whose end contacts keep their space to the abutting piece's"""
    while end_margin(length) + end_margin(width) < CONT_SPACE - 1e-6:
        length = snap(length + 0.01, 0.01)
    return length


def ring(cell, kind, net, box, width, wires):
    """ptap1 or ntap1 pieces around box, abutting at the corners"""
    layout = cell.layout()
    inner = pya.DBox(snap(box.left - RING_SPACE, 0.01), snap(box.bottom - RING_SPACE, 0.01),
                     snap(box.right + RING_SPACE, 0.01), snap(box.top + RING_SPACE, 0.01))
    # the side pieces run between the top and bottom pieces, whose contacts lie close to their edges
    inner.top = inner.bottom + clear_length(inner.height(), width)
    result = Ring(net, inner, width)
    outer = result.outer
    name = 'ptap1' if kind == 'nmos' else 'ntap1'
    pieces = [
        (outer.left, outer.bottom, outer.width(), width),
        (outer.left, inner.top, outer.width(), width),
        (outer.left, inner.bottom, width, inner.height()),
        (inner.right, inner.bottom, width, inner.height()),
    ]
    for x0, y0, w, h in pieces:
        place(cell, pcell(layout, name, {'w': microns(w), 'l': microns(h)}), x0, y0)

    # one metal frame over the pieces, which leave notches at the corners
    band_out, band_in = outer.enlarged(-0.08, -0.08), inner.enlarged(0.08, 0.08)
    for x0, y0, x1, y1 in [
        (band_out.left, band_out.bottom, band_out.right, band_in.bottom),
        (band_out.left, band_in.top, band_out.right, band_out.top),
        (band_out.left, band_in.bottom, band_in.left, band_in.top),
        (band_in.right, band_in.bottom, band_out.right, band_in.top),
    ]:
        wires.rect(net, 'Metal1', x0, y0, x1, y1)
    if kind == 'pmos':
        well = outer.enlarged(0.24, 0.24)
        rect(cell, 'NWell', well.left, well.bottom, well.right, well.top)
    return result


def rail_taps(cell, ring, tracks, wires):
    """joins the ring's own net tracks to the ring's left side"""
    x = snap(ring.outer.left + ring.width / 2)
    for box in tracks.get(ring.net, []):
        wires.rect(ring.net, 'Metal2', x - 0.2, box.bottom, box.left, box.top)
        wires.via(ring.net, x, box.center().y, 'Metal1', 'Metal2')


# poly resistors

RESISTOR_PITCH = 2.6
TERMINAL_DROP = 0.9


def chained(parts, joined):
    """parts in their given order, but with the strips of each chain next to each other, from one end of the
    chain; a chain is a run of strips whose joining nets are in joined"""
    links = {}
    for part in parts:
        for net in (part['p'], part['m']):
            if net in joined:
                links.setdefault(net, []).append(part)
    neighbours = {part['name']: [] for part in parts}
    for net, ends in links.items():
        if len(ends) == 2:
            one, two = ends
            neighbours[one['name']].append(two)
            neighbours[two['name']].append(one)

    def walk(part, seen):
        path = [part]
        seen.add(part['name'])
        while True:
            ahead = [item for item in neighbours[path[-1]['name']] if item['name'] not in seen]
            if not ahead:
                return path
            path.append(ahead[0])
            seen.add(ahead[0]['name'])

    order, placed = [], set()
    for part in parts:
        if part['name'] in placed:
            continue
        end = walk(part, set(placed))[-1]
        order += walk(end, placed)
    return order


def chain_nets(devices, parts, ports):
    """nets between two strips that no device or port uses"""
    used = set(ports)
    for device in devices.values():
        used.update(device[terminal] for terminal in ('d', 'g', 's', 'b'))
    count = {}
    for part in parts:
        for net in {part['p'], part['m']}:
            count[net] = count.get(net, 0) + 1
    return {net for net, number in count.items() if number == 2 and net not in used}


def resistors(cell, parts, x, y, wires, joined=frozenset()):
    """rppd strips lying along x, one under the other from y downwards; each terminal gets a Metal2 track,
    the right one at the strip and the left one below it, so that both can run right to the columns. a net
    in joined, which only two strips use, is drawn as a Metal1 jumper between them, with no track; the strips
    of a chain follow each other and alternate their ends. returns the tracks and the right edge of the block"""
    layout = cell.layout()
    tracks = {}
    edge = x
    previous = {}
    for k, part in enumerate(chained(parts, joined)):
        if part['kind'] != 'rppd':
            raise ValueError(f"{part['name']}: kind {part['kind']!r} is not drawn")
        master = pcell(layout, 'rppd', {'w': microns(part['w']), 'l': microns(part['l']), 'b': '0'})
        metal1 = layout.layer(*LAYERS['Metal1'])
        ends = sorted((shape.dbbox() for shape in master.shapes(metal1).each()), key=lambda box: box.bottom)
        if len(ends) != 2:
            raise RuntimeError(f"rppd pcell has {len(ends)} Metal1 terminals, expected 2")
        centre = snap(y - k * RESISTOR_PITCH)
        # rotated by 270 degrees: the pcell's bottom terminal comes to the left
        trans = pya.DCplxTrans(1, 270, False, snap(x - ends[0].center().y), snap(centre + ends[0].center().x))
        cell.insert(pya.DCellInstArray(master.cell_index(), trans))
        left, right = (box.transformed(trans) for box in ends)
        edge = max(edge, right.right)

        # the strip is symmetric, so a chain turns by putting the joined terminal on the previous strip's side
        sides = {'p': 'left', 'm': 'right'}
        for terminal, away in (('p', 'm'), ('m', 'p')):
            if part[terminal] in joined and part[terminal] in previous:
                side = previous[part[terminal]][0]
                sides = {terminal: side, away: 'right' if side == 'left' else 'left'}
                break
        boxes = {'left': left, 'right': right}
        current = {}
        for side, drop in (('right', 0.0), ('left', TERMINAL_DROP)):
            terminal = 'm' if sides['m'] == side else 'p'
            net, box = part[terminal], boxes[side]
            if net in joined:
                if net in previous:
                    jumper(wires, net, previous[net][1], box, side)
                current[net] = (side, box)
                continue
            cx, ty = snap(box.center().x), snap(centre - drop)
            if drop:
                wires.rect(net, 'Metal1', cx - STUB / 2, ty, cx + STUB / 2, centre)
            wires.via(net, cx, ty, 'Metal1', 'Metal2')
            track = wires.rect(net, 'Metal2', cx - 0.2, ty - TRACK / 2, cx + 0.2, ty + TRACK / 2)
            ohms = CUT['Via1'] + SHEET['Metal1'] * drop / STUB
            wires.track(net, track, [Tap(cx, {(part['name'], terminal): 1}, ohms)])
            tracks.setdefault(net, []).append(track)
        previous = current
    return tracks, edge


def jumper(wires, net, upper, lower, side):
    """Metal1 from one strip's terminal down to the next one's, along the outer of the two"""
    if side == 'right':
        outer = upper if upper.right >= lower.right else lower
    else:
        outer = upper if upper.left <= lower.left else lower
    inner = lower if outer is upper else upper
    wires.rect(net, 'Metal1', outer.left, lower.bottom, outer.right, upper.top)
    if abs(inner.center().x - outer.center().x) > 1e-6:
        wires.rect(net, 'Metal1', min(inner.left, outer.left), inner.bottom, max(inner.right, outer.right), inner.top)


# blocks and the routing channel

def stack(cell, kind, rows, x, y, wires):
    """rows of one kind from y upwards inside one guard ring; returns the ring and {net: [tracks]}"""
    tracks = {}
    cursor = y
    for k, row in enumerate(rows):
        if k:
            cursor += ROW_GAP
        bottom = snap(cursor + row.below)
        for net, boxes in draw_row(cell, row, x, bottom, wires).items():
            tracks.setdefault(net, []).extend(boxes)
        cursor = bottom + row.height + row.above
    content = pya.DBox(x - 0.15, y, max(row.right for row in rows) + 0.15, cursor)
    return content, tracks


def columns(cell, tracks, ports, supplies, x, bottom, top, wires, foreign=()):
    """one vertical Metal3 column per net that joins several tracks or is a port; ports get a pin at the top.
    a supply gets a column only where it has tracks inside the other kind's ring, and no pin there"""
    nets = [net for net, boxes in tracks.items()
            if (net not in supplies and (len(boxes) > 1 or net in ports)) or net in foreign]
    nets.sort(key=lambda net: (net not in ports, ports.index(net) if net in ports else 0))
    pins = {}
    for k, net in enumerate(nets):
        cx = snap(x + k * COLUMN_PITCH)
        ys = [box.center().y for box in tracks[net]]
        low, high = min(ys), max(ys)
        if net in ports and net not in supplies:
            high = top
        wires.rect(net, 'Metal3', cx - COLUMN / 2, low - 0.15, cx + COLUMN / 2, high)
        for box in tracks[net]:
            wires.rect(net, 'Metal2', box.right - 0.1, box.bottom, cx + 0.15, box.top)
            wires.via(net, cx, box.center().y, 'Metal2', 'Metal3')
        wires.columns[net] = (cx, tracks[net])
        if net in ports and net not in supplies:
            pins[net] = pin(cell, 'Metal3', net, cx - COLUMN / 2, top - 0.6, cx + COLUMN / 2, top, wires)
            wires.pins[net] = pins[net]
    missing = [net for net in ports if net not in supplies and net not in nets]
    if missing:
        raise ValueError(f'ports {missing} reach no device')
    return nets, pins


def build(cell, devices, plan, ports, parts=(), row_length=ROW_LENGTH, wires=None):
    """devices: {name: sizes}; plan: {'nmos': [[group, ...], ...], 'pmos': ...}, rows from the bottom;
    parts: poly resistors, drawn under the nmos ring; row_length: longest row in um, None for no split;
    wires: a Wires of cell that collects the wiring of each net"""
    wires = Wires(cell) if wires is None else wires
    bodies = {}
    for device in devices.values():
        if device['kind'] not in ('nmos', 'pmos'):
            raise ValueError(f"{device['name']}: kind {device['kind']!r} is not drawn")
        bodies.setdefault(device['kind'], set()).add(device['b'])
    for kind, nets in bodies.items():
        if len(nets) != 1:
            raise ValueError(f'{kind} bulks on {sorted(nets)}: one well net per kind is drawn')
    rails = {kind: nets.pop() for kind, nets in bodies.items()}

    placed = {name for rows in plan.values() for groups in rows for group in groups for name in group}
    for kind, rows in plan.items():
        for name in [name for groups in rows for group in groups for name in group]:
            if name in devices and devices[name]['kind'] != kind:
                raise ValueError(f"{name}: a {devices[name]['kind']} device in a row of the {kind} ring")
    extra = [name for name in devices if name not in placed]
    plan = {kind: [[[name for name in group if name in devices] for group in groups] for groups in rows]
            for kind, rows in plan.items()}
    for name in extra:
        plan.setdefault(devices[name]['kind'], []).append([[name]])

    tracks, rings, foreign = {}, {}, set()
    edges = []
    y = 0.0
    for kind in ('nmos', 'pmos'):
        rows = plan_rows(kind, plan.get(kind, []), devices, rails.get(kind), row_length)
        if not rows:
            continue
        width = 0.6 if kind == 'nmos' else 1.0
        inset = width + RING_SPACE
        content, found = stack(cell, kind, rows, inset, snap(y + inset, 0.01), wires)
        rings[kind] = ring(cell, kind, rails[kind], content, width, wires)
        rail_taps(cell, rings[kind], found, wires)
        for net, boxes in found.items():
            tracks.setdefault(net, []).extend(boxes)
            if net in rails.values() and net != rails[kind]:
                foreign.add(net)
        y = rings[kind].outer.top + 1.2
        edges.append(rings[kind].outer.right)

    if parts:
        # the strips lie on the substrate, which the ptap ring ties to the nmos bulk net
        if 'nmos' not in rails or any(part['b'] != rails['nmos'] for part in parts):
            raise ValueError(f"resistor bodies must be on the nmos bulk net {rails.get('nmos')!r}")
        joined = chain_nets(devices, parts, ports)
        found, edge = resistors(cell, parts, rings['nmos'].outer.left + 1.0, -2.0, wires, joined)
        for net, boxes in found.items():
            tracks.setdefault(net, []).extend(boxes)
            if net in rails.values():
                foreign.add(net)
        edges.append(edge)

    right = max(edges) + 0.9
    top = max(r.outer.top for r in rings.values()) + 0.8
    nets, pins = columns(cell, tracks, ports, set(rails.values()), right, 0, top, wires, foreign)

    for kind, r in rings.items():
        side = r.outer.bottom + r.width / 2 if kind == 'nmos' else r.outer.top - r.width / 2
        cx = r.outer.center().x
        pins[r.net] = pin(cell, 'Metal1', r.net, cx - 1.0, side - 0.15, cx + 1.0, side + 0.15, wires)
    return rings, nets, pins


# sizes files

MIN_LENGTH = 0.13
FIELDS = {'name': str, 'kind': str, 'd': str, 'g': str, 's': str, 'b': str, 'w': float, 'l': float, 'ng': int}
RESISTOR_FIELDS = {'name': str, 'kind': str, 'p': str, 'm': str, 'b': str, 'w': float, 'l': float}


def checked(entry, fields, path):
    item = {}
    for key, kind in fields.items():
        if key not in entry:
            raise ValueError(f'{path}: device {entry.get("name")!r} has no {key}')
        value = entry[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise ValueError(f'{path}: device {entry.get("name")!r} has {key} = {value!r}')
        item[key] = value
    return item


def read_sizes(path, name):
    """ports, devices {name: sizes} and resistors of the section name of a sizes file, checked"""
    with open(path, 'rb') as handle:
        sizes = tomllib.load(handle)
    if name not in sizes:
        raise ValueError(f'{path}: no [{name}] section')
    cell = sizes[name]
    ports = cell.get('ports')
    if not ports or not isinstance(ports, list) or not all(isinstance(port, str) for port in ports):
        raise ValueError(f'{path}: [{name}] ports must be a list of net names')
    if not cell.get('device'):
        raise ValueError(f'{path}: [{name}] has no devices')
    devices = {}
    for entry in cell['device']:
        device = checked(entry, FIELDS, path)
        if device['ng'] < 1 or device['w'] <= 0 or device['l'] <= 0:
            raise ValueError(f'{path}: device {device["name"]} has a size out of range')
        if device['l'] < MIN_LENGTH - 1e-9 or abs(device['l'] - round(device['l'], 2)) > 1e-9:
            raise ValueError(f'{path}: device {device["name"]} has l = {device["l"]:g} um, under {MIN_LENGTH} um '
                             'or off the 10 nm grid')
        if device['name'] in devices:
            raise ValueError(f'{path}: device {device["name"]} is listed twice')
        devices[device['name']] = device
    parts = []
    for entry in cell.get('resistor', []):
        part = checked(entry, RESISTOR_FIELDS, path)
        if part['w'] <= 0 or part['l'] <= 0:
            raise ValueError(f'{path}: resistor {part["name"]} has a size out of range')
        if part['name'] in devices or part['name'] in (other['name'] for other in parts):
            raise ValueError(f'{path}: device {part["name"]} is listed twice')
        parts.append(part)
    return ports, devices, parts
