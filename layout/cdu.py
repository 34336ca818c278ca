import os
import sys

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
def main():
    sizes_path = globals().get('sizes') or os.path.join(root, 'sizes.toml')
    output = globals().get('output') or os.path.join(root, 'build', 'gds', 'cdu.gds')
    report = globals().get('wires')
    ports, devices, parts = lib.read_sizes(sizes_path, 'cdu')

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
