# klayout -zz -rd src=build/layout/lna_core.magic.gds -rd dst=build/layout/lna_core.gds -r layout/mark_layers.py
import pya

layout = pya.Layout()
layout.read(src)
psd = layout.layer(14, 0)
nsd = layout.layer(7, 0)
extblock = layout.layer(111, 0)
topmetal2 = layout.layer(134, 0)
dfpad = layout.layer(41, 0)

# magic writes rppd and rhigh without the extraction block and rhigh
# without nsd; the kit's cells cover the resistor's psd with both
counts = {"rppd": 0, "rhigh": 0, "bondpad": 0}
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind in ("rppd", "rhigh"):
        region = pya.Region(cell.shapes(psd))
        if region.is_empty():
            raise RuntimeError("no psd in " + cell.name)
        cell.shapes(extblock).insert(region)
        if kind == "rhigh":
            cell.shapes(nsd).insert(region)
        counts[kind] += 1

    # magic draws the pad marker at the passivation opening; the kit's pad
    # marks the whole pad metal, so that only wires leaving it are exits
    elif kind == "bondpad":
        cell.shapes(dfpad).clear()
        cell.shapes(dfpad).insert(pya.Region(cell.shapes(topmetal2)))
        counts[kind] += 1

missing = [kind for kind, count in counts.items() if count == 0]
if missing:
    raise RuntimeError("no %s cell found to mark" % ", ".join(missing))
print("cells marked: %(rppd)d rppd, %(rhigh)d rhigh, %(bondpad)d bondpad" % counts)
layout.write(dst)
