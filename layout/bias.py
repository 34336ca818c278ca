import os
import sys
import tomllib

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(root, 'layout'))
import lib

# rows from the bottom of each guard ring; devices in one group are interdigitated, or placed as two-finger
# units in mirrored order where they share no diffusion. each mirror's outputs follow its reference in the
# same planned row. a pmos cascode shares the row of the device it stacks on, so that the node between them
# needs no column; the nmos cascodes are too long for that and get rows of their own
PLAN = {
    'nmos': [
        [['mna', 'mnb'], ['mncs', 'mts', 'mcs'], ['mib']],
        [['mnac', 'mnbc'], ['mtsc', 'mcsc'], ['mibc'], ['mncb']],
        [['mit', 'mits'], ['mlr']],
        [['msd', 'mvrs'], ['mvr', 'm1r'], ['m2r'], ['mvb']],
        [['msu2'], ['msu3', 'msu4'], ['mccr']],
    ],
    'pmos': [
        [['mpa', 'mpb'], ['mpcs', 'mvbp'], ['mpac', 'mpbc'], ['mpcsc', 'mvbpc']],
        [['mvrp', 'mvsp', 'marp'], ['mvrpc', 'mvspc', 'marpc'], ['mpcb']],
        [['mtr', 'mlp'], ['mcr'], ['mtrc', 'mlpc'], ['mcrc']],
        [['msu1']],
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
        sizes = tomllib.load(handle)
    if 'bias' not in sizes:
        raise ValueError(f'{path}: no [bias] section')
    cell = sizes['bias']
    ports = cell.get('ports')
    if not ports or not isinstance(ports, list) or not all(isinstance(port, str) for port in ports):
        raise ValueError(f'{path}: [bias] ports must be a list of net names')
    if not cell.get('device'):
        raise ValueError(f'{path}: [bias] has no devices')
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


def placeable(plan, devices):
    """the plan, with a matched group that fits no row and splits into no equal rows placed device by device"""
    rails = {device['kind']: device['b'] for device in devices.values()}
    result = {}
    for kind, rows in plan.items():
        result[kind] = []
        for groups in rows:
            kept = []
            for group in groups:
                present = [devices[name] for name in group if name in devices]
                if len(present) > 1 and all(device['kind'] == kind for device in present):
                    try:
                        lib.split(present, rails[kind], lib.ROW_LENGTH)
                    except ValueError as error:
                        print(f'bias: {error}; placed device by device')
                        kept += [[device['name']] for device in present]
                        continue
                kept.append(group)
            result[kind].append(kept)
    return result


def main():
    sizes_path = globals().get('sizes') or os.path.join(root, 'sizes.toml')
    output = globals().get('output') or os.path.join(root, 'build', 'gds', 'bias.gds')
    ports, devices, parts = read_sizes(sizes_path)

    layout = lib.new_layout()
    top = layout.create_cell('bias')
    lib.build(top, devices, placeable(PLAN, devices), ports, parts)

    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    layout.write(output)
    box = top.dbbox()
    print(f'bias: {len(devices)} transistors, {len(parts)} resistors, {box.width():.2f} x {box.height():.2f} um, '
          f'written to {output}')


if __name__ == '__main__':
    main()
