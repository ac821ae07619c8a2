import sys

import klayout.db as db

# Magic leaves EXTBlock off rppd and rhigh, and nSD off rhigh. Both are
# grown from the whole resistor poly (body and heads) as the kit's own
# cifout rules would do.
GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
GROW = 0.18
MERGE = 0.155


def resistor_poly(layout, top):
    body = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    heads = poly.interacting(body)
    return (body + heads).merged()


def grown(region, dbu):
    step = int(round(GROW / dbu))
    merge = int(round(MERGE / dbu))
    return region.sized(step).sized(merge).sized(-merge)


def main(source, rhigh_list, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    dbu = layout.dbu
    poly = resistor_poly(layout, top)
    top.shapes(layout.layer(*EXTBLOCK)).insert(grown(poly, dbu))

    boxes = db.Region()
    with open(rhigh_list) as handle:
        for line in handle:
            values = [float(item) for item in line.split()]
            if len(values) == 4:
                x1, y1, x2, y2 = (int(round(v / dbu)) for v in values)
                boxes.insert(db.Box(x1, y1, x2, y2))
    if not boxes.is_empty():
        top.shapes(layout.layer(*NSD)).insert(grown(poly.interacting(boxes), dbu))

    layout.write(target)


if __name__ == "__main__":
    main(*sys.argv[1:4])
