"""Add EXTBlock (111/0) over the rppd resistors of a GDS that Magic wrote (KLayout macro).

    klayout -zz -r layout/extblock.py -rd gds=build/layout/CELL.gds

Magic draws an rppd (PolyRes 128/0) without the EXTBlock layer that marks it as a device, so neither the
kit's decks nor Magic reading the GDS back would see a resistor. In each cell that holds PolyRes, EXTBlock is
drawn over the cell's pSD, which Magic writes as the resistor's poly grown by 0.18 um: the shape Magic's own
EXTBLOCK rule describes. The GDS is rewritten in place.
"""
import pya

layout = pya.Layout()
layout.read(gds)  # noqa: F821 (gds comes from -rd)
polyres = layout.find_layer(128, 0)
psd = layout.find_layer(14, 0)
extblock = layout.layer(111, 0)
count = 0
if polyres is not None and psd is not None:
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty():
            continue
        for shape in cell.shapes(psd).each():
            cell.shapes(extblock).insert(shape)
            count += 1
layout.write(gds)  # noqa: F821
print(f'extblock: {count} EXTBlock shapes added to {gds}')  # noqa: F821
