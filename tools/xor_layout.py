"""Compares two GDS files layer by layer, flattened (klayout -zz -r tools/xor_layout.py -rd a=A -rd b=B).

Prints the shapes left by an XOR of each layer and any label found in one file only, then the
total; the run fails when anything differs."""

import sys

import pya


def flat(path):
    layout = pya.Layout()
    layout.read(path)
    top = layout.top_cell()
    regions, labels = {}, set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        region = pya.Region(top.begin_shapes_rec(index))
        region.merge()
        regions[key] = region
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.dtext.transformed(shapes.dtrans())
                labels.add((key, text.string, round(text.x, 3), round(text.y, 3)))
            shapes.next()
    return top.name, regions, labels


def main(first, second):
    name_a, regions_a, labels_a = flat(first)
    name_b, regions_b, labels_b = flat(second)
    differences = 0
    if name_a != name_b:
        print("top cells differ: %s and %s" % (name_a, name_b))
        differences += 1
    for key in sorted(set(regions_a) | set(regions_b)):
        left = regions_a.get(key, pya.Region())
        right = regions_b.get(key, pya.Region())
        count = (left ^ right).count()
        shapes = max(left.count(), right.count())
        print("layer %d/%d: %d shapes, %d differ" % (key[0], key[1], shapes, count))
        differences += count
    print("%d and %d labels" % (len(labels_a), len(labels_b)))
    for label in sorted(labels_a ^ labels_b):
        print("label in one file only:", label)
        differences += 1
    print("%d differences" % differences)
    return differences


if __name__ == "__main__":
    sys.exit(1 if main(a, b) else 0)  # noqa: F821 (a and b come from -rd)
