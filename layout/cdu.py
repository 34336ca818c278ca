import os
import sys
import tomllib

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(root, 'layout'))
import lib

# rows from the bottom of each guard ring; devices in one group are interdigitated
PLAN = {
    'nmos': [
        [['m2p', 'm3p'], ['m5n', 'm4n']],
        [['m1p'], ['m1n']],
        [['m9'], ['mbl', 'mbo', 'mvs']],
    ],
    'pmos': [
        [['mpr', 'mpp', 'mpn', 'mpt']],
        [['m7', 'm8'], ['m7c', 'm8c']],
        [['mba', 'mbb'], ['mvc']],
    ],
}
MIN_LENGTH = 0.13
FIELDS = {'name': str, 'kind': str, 'd': str, 'g': str, 's': str, 'b': str, 'w': float, 'l': float, 'ng': int}


def read_sizes(path):
    with open(path, 'rb') as handle:
        cell = tomllib.load(handle)['cdu']
    ports = cell['ports']
    if not ports or not all(isinstance(port, str) for port in ports):
        raise ValueError(f'{path}: [cdu] ports must be a list of net names')
    devices = {}
    for entry in cell['device']:
        device = {}
        for key, kind in FIELDS.items():
            if key not in entry:
                raise ValueError(f'{path}: device {entry.get("name")!r} has no {key}')
            value = entry[key]
            if kind is float and isinstance(value, int) and not isinstance(value, bool):
                value = float(value)
            if not isinstance(value, kind) or isinstance(value, bool):
                raise ValueError(f'{path}: device {entry.get("name")!r} has {key} = {value!r}')
            device[key] = value
        if device['ng'] < 1 or device['w'] <= 0 or device['l'] <= 0:
            raise ValueError(f'{path}: device {device["name"]} has a size out of range')
        if device['l'] < MIN_LENGTH - 1e-9 or abs(device['l'] - round(device['l'], 2)) > 1e-9:
            raise ValueError(f'{path}: device {device["name"]} has l = {device["l"]:g} um, under {MIN_LENGTH} um '
                             'or off the 10 nm grid')
        if device['name'] in devices:
            raise ValueError(f'{path}: device {device["name"]} is listed twice')
        devices[device['name']] = device
    return ports, devices


def main():
    sizes_path = globals().get('sizes') or os.path.join(root, 'sizes.toml')
    output = globals().get('output') or os.path.join(root, 'build', 'gds', 'cdu.gds')
    ports, devices = read_sizes(sizes_path)

    layout = lib.new_layout()
    top = layout.create_cell('cdu')
    lib.build(top, devices, PLAN, ports)

    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    layout.write(output)
    box = top.dbbox()
    print(f'cdu: {len(devices)} devices, {box.width():.2f} x {box.height():.2f} um, written to {output}')


main()
