"""Add the rhigh marking layers"""

import sys

import klayout.db as db

# Layers, as the kit's KLayout resistor cells draw them
PSD = (14, 0)
SALBLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    salblock = layout.layer(*SALBLOCK)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)

    # Mark every rhigh cell that Magic wrote
    marked = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue
        implant = db.Region(cell.shapes(psd))
        if implant.is_empty():
            sys.exit(f"{path}: rhigh cell {cell.name} has no pSD to copy")

        # nSD over the pSD, EXTBlock over pSD and SalBlock
        cell.shapes(nsd).insert(implant)
        cell.shapes(extblock).insert((implant + db.Region(cell.shapes(salblock))).merged())
        marked += 1

    layout.write(path)
    print(f"{path}: marked {marked} rhigh cells with nSD and EXTBlock", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rhigh_layers.py GDS")
    main(sys.argv[1])
