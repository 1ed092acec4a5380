# Compare Magic's GDS of a cell with the generator's GDS
#
# Usage: $PYTHON_EXE mag_xor.py CELL MAGIC_GDS GENERATOR_GDS
# Shapes are compared by XOR area on every layer/datatype found in either file. Texts are
# compared as (string, x, y) per layer/datatype; size, font and justification are ignored
# because Magic writes its own presentation.

import sys
from collections import Counter

import klayout.db as db


def load(path, cell_name):
    layout = db.Layout()
    layout.read(path)
    if cell_name not in [cell.name for cell in layout.each_cell()]:
        raise SystemExit(f"FAIL: cell {cell_name} is missing from {path}")
    return layout, layout.cell(cell_name)


def contents(layout, cell):
    shapes = {}
    texts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        region = db.Region(cell.begin_shapes_rec(index))
        region.merge()
        found = Counter()
        for item in cell.begin_shapes_rec(index).each():
            shape = item.shape()
            if shape.is_text():
                text = shape.text.transformed(item.trans())
                found[(text.string, text.x, text.y)] += 1
        if not region.is_empty():
            shapes[key] = shapes.get(key, db.Region()) + region
        if found:
            texts[key] = texts.get(key, Counter()) + found
    return shapes, texts


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: mag_xor.py CELL MAGIC_GDS GENERATOR_GDS")
    cell_name, magic_path, generator_path = sys.argv[1:]
    magic_layout, magic_cell = load(magic_path, cell_name)
    generator_layout, generator_cell = load(generator_path, cell_name)

    # Refuse a database unit mismatch before comparing coordinates
    if abs(magic_layout.dbu - generator_layout.dbu) > 1e-12:
        raise SystemExit(f"FAIL: database units differ ({magic_layout.dbu} against {generator_layout.dbu})")
    dbu = generator_layout.dbu

    magic_shapes, magic_texts = contents(magic_layout, magic_cell)
    generator_shapes, generator_texts = contents(generator_layout, generator_cell)
    failures = 0

    # Compare the shapes layer by layer
    print(f"{'layer':>9}  {'magic um2':>11}  {'generator um2':>13}  {'xor um2':>9}  result")
    for key in sorted(set(magic_shapes) | set(generator_shapes)):
        magic = magic_shapes.get(key, db.Region())
        generator = generator_shapes.get(key, db.Region())
        xor = magic ^ generator
        area = xor.area() * dbu * dbu
        if key not in magic_shapes:
            result = "FAIL missing from Magic"
        elif key not in generator_shapes:
            result = "FAIL missing from generator"
        elif not xor.is_empty():
            result = "FAIL"
        else:
            result = "ok"
        failures += result != "ok"
        print(
            f"{key[0]:>5}/{key[1]:<3}  {magic.area() * dbu * dbu:11.4f}  "
            f"{generator.area() * dbu * dbu:13.4f}  {area:9.4f}  {result}"
        )
        if result == "FAIL":
            for polygon in list(xor.each())[:5]:
                print(f"           xor polygon {polygon}")

    # Compare the texts layer by layer
    for key in sorted(set(magic_texts) | set(generator_texts)):
        magic = magic_texts.get(key, Counter())
        generator = generator_texts.get(key, Counter())
        only_magic = magic - generator
        only_generator = generator - magic
        result = "ok" if not only_magic and not only_generator else "FAIL"
        failures += result != "ok"
        print(f"{key[0]:>5}/{key[1]:<3}  texts {sum(generator.values()):3}  {result}")
        for text, count in sorted(only_magic.items()):
            print(f"           only in Magic: {text} x{count}")
        for text, count in sorted(only_generator.items()):
            print(f"           only in generator: {text} x{count}")

    if failures:
        print(f"FAIL: {failures} layer comparisons differ")
        return 1
    print("PASS: every layer agrees")
    return 0


if __name__ == "__main__":
    sys.exit(main())
