# Magic leaves EXTBlock out of rppd: copy each resistor's pSD shape to EXTBlock (111/0)
import pya

layout = pya.Layout()
layout.read(gds)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
found = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(extblock).insert(cell.shapes(psd))
        found += 1
if not found:
    raise SystemExit("extblock: no rppd cell in " + gds)
layout.write(gds)
