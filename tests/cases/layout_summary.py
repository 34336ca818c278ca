import json

METALS = {8, 10, 30, 50, 67, 126, 134}
ACTIV, GATPOLY, NWELL = (1, 0), (5, 0), (31, 0)


def summary(db, path):
    """summary of a GDS for tests/test_layout.py, under klayout -zz or with the klayout module"""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    result = {'top': [cell.name for cell in tops], 'labels': [], 'instances': [], 'gates': [], 'nwell': False}
    if len(tops) != 1:
        return result
    top = tops[0]

    def index(pair):
        found = layout.find_layer(*pair)
        return None if found is None or found < 0 else found

    def microns(box):
        return [box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu]

    for number in layout.layer_indexes():
        info = layout.get_info(number)
        for shape in top.shapes(number).each():
            if shape.is_text():
                position = shape.text_dpos
                result['labels'].append([shape.text_string, info.layer, info.datatype, position.x, position.y])

    activ, gates, nwell = index(ACTIV), index(GATPOLY), index(NWELL)
    well = db.Region() if nwell is None else db.Region(top.begin_shapes_rec(nwell))
    result['nwell'] = not well.is_empty()

    for instance in top.each_inst():
        entry = {'cell': instance.cell.name.split('$')[0], 'box': microns(instance.bbox())}
        if activ is not None and not instance.cell.bbox(activ).empty():
            box = instance.cell.bbox(activ).transformed(instance.cplx_trans)
            entry['active'] = microns(box)
            region = db.Region(box)
            if (region - well).is_empty():
                entry['well'] = 'inside'
            elif (region & well).is_empty():
                entry['well'] = 'outside'
            else:
                entry['well'] = 'partial'
        result['instances'].append(entry)

    if gates is not None:
        result['gates'] = [microns(shape.bbox()) for shape in top.shapes(gates).each() if shape.is_box()]
    return result


if 'gds' in globals():
    import pya
    print(json.dumps(summary(pya, gds)))
