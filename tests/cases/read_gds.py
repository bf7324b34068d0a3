# ---------------------------------------------------------------------------
# read_gds.py: list a GDS file's shapes and labels with KLayout
# ---------------------------------------------------------------------------
import sys

import klayout.db as db


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: read_gds.py FILE.gds")
    layout = db.Layout()
    layout.read(sys.argv[1])
    print(f"dbu {layout.dbu:g}")

    for cell in sorted(layout.each_cell(), key=lambda cell: cell.name):
        print(f"cell {cell.name}")
        layers = sorted(layout.layer_indexes(), key=lambda index: (layout.get_info(index).layer, layout.get_info(index).datatype))
        for index in layers:
            info = layout.get_info(index)
            name = f"{info.layer}/{info.datatype}"
            boxes, texts = [], []
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    text = shape.text
                    texts.append(f"text {name} {text.x} {text.y} {text.string}")
                    continue
                polygon = shape.polygon
                if polygon is None or not polygon.is_box():
                    sys.exit(f"cell {cell.name} has a shape on {name} that is not a rectangle")
                box = polygon.bbox()
                boxes.append((box.left, box.bottom, box.right, box.top))
            if not boxes and not texts:
                continue
            print(f"layer {name} count {len(boxes) + len(texts)}")
            for left, bottom, right, top in sorted(boxes):
                print(f"box {name} {left} {bottom} {right} {top}")
            for line in sorted(texts):
                print(line)


main()
