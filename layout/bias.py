import os
import sys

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
    ports, devices, parts = lib.read_sizes(sizes_path, 'bias')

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
