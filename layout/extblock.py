import sys

import klayout.db as db

GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18  # pSD over the contact heads in the kit's own rppd cell


# Magic writes rppd without EXTBlock, so the marker is added over each rppd cell in place
def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    marker = layout.layer(*EXTBLOCK)
    margin = round(MARGIN_UM / layout.dbu)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        region = db.Region(cell.begin_shapes_rec(poly))
        if region.is_empty():
            sys.exit(f"{path}: {cell.name} has no poly")
        cell.shapes(marker).insert(region.bbox().enlarged(margin, margin))
        count += 1
    if count == 0:
        sys.exit(f"{path}: no rppd cell found")
    layout.write(path)
    print(f"extblock: {count} rppd cells marked in {path}")


if __name__ == "__main__":
    main(sys.argv[1])
