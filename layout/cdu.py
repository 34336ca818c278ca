import os
import sys
import tomllib

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(root, 'layout'))
import lib

# rows from the bottom of each guard ring; devices in one group are interdigitated. the p and n sides
# keep rows of their own, so that their node A and gate tracks do not run side by side, and mpp and mpn
# have rows without the reference mpr, so that a node A track runs only along its own source. a planned
# row longer than lib.ROW_LENGTH is spread over as many rows as it needs, a matched group in equal parts
PLAN = {
    'nmos': [
        [['m2p', 'm3p']],
        [['m1p'], ['mfp'], ['msp'], ['mcp']],
        [['m5n', 'm4n']],
        [['m1n'], ['mfn'], ['msn'], ['mcn']],
        [['m9'], ['mbl', 'mbo', 'mvs']],
    ],
    'pmos': [
        [['mpr', 'mpt']],
        [['mpp']],
        [['mpn']],
        [['m7', 'm8'], ['m7c', 'm8c']],
        [['mba', 'mbb'], ['mvc']],
    ],
}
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


def read_sizes(path):
    with open(path, 'rb') as handle:
        cell = tomllib.load(handle)['cdu']
    ports = cell['ports']
    if not ports or not all(isinstance(port, str) for port in ports):
        raise ValueError(f'{path}: [cdu] ports must be a list of net names')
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


def main():
    sizes_path = globals().get('sizes') or os.path.join(root, 'sizes.toml')
    output = globals().get('output') or os.path.join(root, 'build', 'gds', 'cdu.gds')
    report = globals().get('wires')
    ports, devices, parts = read_sizes(sizes_path)

    layout = lib.new_layout()
    top = layout.create_cell('cdu')
    wires = lib.Wires(top)
    rings, _, _ = lib.build(top, devices, PLAN, ports, parts, wires=wires)

    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    layout.write(output)
    box = top.dbbox()
    print(f'cdu: {len(devices)} transistors, {len(parts)} resistors, {box.width():.2f} x {box.height():.2f} um, written to {output}')

    # a failed report leaves none behind
    if report:
        try:
            source = os.path.abspath(sizes_path)
            if source.startswith(root + os.sep):
                source = os.path.relpath(source, root)
            wires.write(report, source, {ring.net for ring in rings.values()})
        except BaseException:
            if os.path.exists(report):
                os.remove(report)
            raise
        print(f'cdu: wiring of {len(wires.shapes)} nets written to {report}')


main()
