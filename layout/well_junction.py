"""Add the clamp p-well to deep n-well junction that Magic's extraction leaves out.

Usage: python3 layout/well_junction.py CORE.gds EXTRACTED.spice OUT.spice

Each clamp of osc_core sits in its own p-well (tied to D1 or D2) inside one deep n-well on VDDA.
Magic extracts that junction as 0.12 fF/um2 of area overlap. The kit's pw2dn diode has
cj = 0.3824 fF/um2 and cjsw = 0.3743 fF/um at tt, so we add the rest at zero bias as one
capacitor per drain. Signoff reads every capacitor as a number, so the tt value stands at
every corner (the kit moves cj by about 21% at ss and ff).
"""

import sys

import klayout.db as db

DNWELL = (64, 18)
NWELL = (64, 20)
MAGIC_AREA_FF = 0.12            # fF/um2, what Magic already extracts
CJ_TT_FF = 0.3824               # fF/um2, sw_pw_dnw_cj at tt
CJSW_TT_FF = 0.3743             # fF/um, at tt
TOLERANCE = 0.01


def wells(gds):
    """Area (um2) and perimeter (um) of each isolated p-well: deep n-well not covered by n-well."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    deep = db.Region(top.begin_shapes_rec(layout.layer(*DNWELL)))
    nwell = db.Region(top.begin_shapes_rec(layout.layer(*NWELL)))
    pwells = (deep - nwell).merged()
    scale = layout.dbu
    return [(polygon.area() * scale ** 2, polygon.perimeter() * scale) for polygon in pwells.each()]


def added_capacitance(area, perimeter):
    """Missing junction capacitance in fF at tt and zero bias."""
    return area * (CJ_TT_FF - MAGIC_AREA_FF) + perimeter * CJSW_TT_FF


def main(gds, extracted, out):
    found = wells(gds)
    if len(found) != 2:
        raise SystemExit(f"expected two clamp p-wells in {gds}, found {len(found)}")
    (area1, perimeter1), (area2, perimeter2) = found
    if abs(area1 - area2) > TOLERANCE * area1 or abs(perimeter1 - perimeter2) > TOLERANCE * perimeter1:
        raise SystemExit(f"the two p-wells differ: {area1:.2f} um2, {perimeter1:.2f} um "
                         f"against {area2:.2f} um2, {perimeter2:.2f} um")

    lines = open(extracted).read().splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if not lines or not lines[0].startswith("*") or len(ends) != 1:
        raise SystemExit(f"{extracted} is not one extracted subcircuit")

    typical = added_capacitance(area1, perimeter1)
    added = [f"* p-well to deep n-well junction missing from the extraction: {area1:.2f} um2 and "
             f"{perimeter1:.2f} um per clamp, {typical:.2f} fF at tt and zero bias, added by "
             "layout/well_junction.py"]
    added += [f"Cpw2dn_{drain} {drain} VDDA {typical:.4f}e-15" for drain in ("D1", "D2")]
    lines[ends[0]:ends[0]] = added
    open(out, "w").write("\n".join(lines) + "\n")
    print(f"p-well {area1:.2f} um2, {perimeter1:.2f} um per clamp: added {typical:.2f} fF at D1 and at D2 "
          "(tt, zero bias)")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
