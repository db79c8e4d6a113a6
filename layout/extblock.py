# Magic leaves EXTBlock out of rppd and rhigh, and nSD out of rhigh: copy each resistor's pSD shape to them
import pya

layout = pya.Layout()
layout.read(gds)
psd = layout.layer(14, 0)
nsd = layout.layer(7, 0)
extblock = layout.layer(111, 0)
found = 0
for cell in layout.each_cell():
    if cell.name.startswith(("rppd", "rhigh")):
        cell.shapes(extblock).insert(cell.shapes(psd))
        found += 1
    if cell.name.startswith("rhigh"):
        cell.shapes(nsd).insert(cell.shapes(psd))
if not found:
    raise SystemExit("extblock: no poly resistor cell in " + gds)
layout.write(gds)
