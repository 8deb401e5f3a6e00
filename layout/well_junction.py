"""Make the project's netlist of a drawn cell from Magic's extraction.

Usage: python3 layout/well_junction.py [--wells N] CELL.gds EXTRACTED.spice OUT.spice

Two steps. The fingers of each device are folded into one instance with the summed W, nf and
junction areas, and the shorted dummies are dropped, as LVS drops them; Magic's capacitors are
kept. Then, for a cell with clamp p-wells (N = 2, the core and osc_core), the p-well to deep
n-well junction that Magic leaves out is added.

Each clamp of osc_core sits in its own p-well (tied to D1 or D2) inside one deep n-well on VDDA.
Magic extracts that junction as 0.12 fF/um2 of area overlap. The kit's pw2dn diode has
cj = 0.3824 fF/um2 and cjsw = 0.3743 fF/um at tt, so we add the rest at zero bias as one
capacitor per drain. Signoff reads every capacitor as a number, so the tt value stands at
every corner (the kit moves cj by about 21% at ss and ff).
"""

import argparse

import klayout.db as db

DNWELL = (64, 18)
NWELL = (64, 20)
MAGIC_AREA_FF = 0.12            # fF/um2, what Magic already extracts
CJ_TT_FF = 0.3824               # fF/um2, sw_pw_dnw_cj at tt
CJSW_TT_FF = 0.3743             # fF/um, at tt
TOLERANCE = 0.01
MOS_PREFIX = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
RESISTOR_PREFIX = "sky130_fd_pr__res_"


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


def _parameters(words, line):
    try:
        parameters = dict(word.lower().split("=", 1) for word in words)
        values = {key: float(value) for key, value in parameters.items()}
    except ValueError:
        raise SystemExit(f"cannot read the parameters of: {line}") from None
    if "m" in values or "mult" in values:
        raise SystemExit(f"a multiplied device would share one mismatch draw: {line}")
    missing = {"w", "l", "ad", "as", "pd", "ps"} - set(values)
    if missing:
        raise SystemExit(f"{' '.join(sorted(missing))} missing in: {line}")
    return values


def fold(lines):
    """Fold the fingers of each device into one nf instance and drop shorted dummies.

    A dummy is a transistor whose drain, gate and source share a net, or a resistor whose two
    ends do.

    Fingers belong to one device when they share model, L, W, gate, body and the pair of
    diffusion nets; the drain of the first finger names the folded drain, and each junction
    area and perimeter goes to the net it sits on. Returns the lines and the numbers of
    fingers read, devices written and dummies dropped."""
    out, devices, fingers, dummies = [], {}, 0, 0
    for line in lines:
        words = line.split()
        if len(words) >= 5 and words[0][0] in "Xx" and words[4].startswith(RESISTOR_PREFIX) and words[1] == words[2]:
            dummies += 1
            continue
        if len(words) < 6 or words[0][0] not in "Xx" or not words[5].startswith(MOS_PREFIX):
            out.append(line)
            continue
        name, drain, gate, source, body, model = words[:6]
        values = _parameters(words[6:], line)
        fingers += 1
        if drain == gate == source:
            dummies += 1
            continue
        key = (model, values["l"], values["w"], gate, body, frozenset((drain, source)))
        device = devices.get(key)
        if device is None:
            device = devices[key] = {"line": len(out), "text": line, "name": name, "drain": drain, "count": 0,
                                     "area": {}, "perimeter": {}, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            out.append(None)
        device["count"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            device["area"][net] = device["area"].get(net, 0.0) + values[area]
            device["perimeter"][net] = device["perimeter"].get(net, 0.0) + values[perimeter]
            device[area] += values[area]
            device[perimeter] += values[perimeter]

    for (model, length, width, gate, body, nets), device in devices.items():
        if device["count"] == 1:
            out[device["line"]] = device["text"]
            continue
        drain = device["drain"]
        others = [net for net in nets if net != drain]
        if others:
            source = others[0]
            ad, pd = device["area"][drain], device["perimeter"][drain]
            as_, ps = device["area"][source], device["perimeter"][source]
        else:
            # a MOS capacitor: drain and source on one net
            source = drain
            ad, pd, as_, ps = device["ad"], device["pd"], device["as"], device["ps"]
        out[device["line"]] = (
            f"{device['name']} {drain} {gate} {source} {body} {model} ad={ad:.6g} pd={pd:.6g} "
            f"as={as_:.6g} ps={ps:.6g} w={width * device['count']:.6g} l={length:.6g} nf={device['count']}")
    return out, fingers, len(devices), dummies


def main(gds, extracted, out, clamp_wells=2):
    lines = open(extracted).read().splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if not lines or not lines[0].startswith("*") or len(ends) != 1:
        raise SystemExit(f"{extracted} is not one extracted subcircuit")
    if any(line.startswith("+") for line in lines):
        raise SystemExit(f"{extracted} has continuation lines, which the fold does not read")

    lines, fingers, devices, dummies = fold(lines)
    print(f"{extracted}: {fingers} fingers folded into {devices} devices, {dummies} dummies dropped")

    found = wells(gds)
    if len(found) != clamp_wells:
        raise SystemExit(f"expected {clamp_wells} clamp p-wells in {gds}, found {len(found)}")
    if clamp_wells:
        (area1, perimeter1), (area2, perimeter2) = found
        if abs(area1 - area2) > TOLERANCE * area1 or abs(perimeter1 - perimeter2) > TOLERANCE * perimeter1:
            raise SystemExit(f"the two p-wells differ: {area1:.2f} um2, {perimeter1:.2f} um "
                             f"against {area2:.2f} um2, {perimeter2:.2f} um")
        typical = added_capacitance(area1, perimeter1)
        ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
        added = [f"* p-well to deep n-well junction missing from the extraction: {area1:.2f} um2 and "
                 f"{perimeter1:.2f} um per clamp, {typical:.2f} fF at tt and zero bias, added by "
                 "layout/well_junction.py"]
        added += [f"Cpw2dn_{drain} {drain} VDDA {typical:.4f}e-15" for drain in ("D1", "D2")]
        lines[ends[0]:ends[0]] = added
        print(f"p-well {area1:.2f} um2, {perimeter1:.2f} um per clamp: added {typical:.2f} fF at D1 and at D2 "
              "(tt, zero bias)")

    lines[0] += ", fingers folded by layout/well_junction.py"
    with open(out, "w") as stream:
        stream.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--wells", type=int, default=2, choices=(0, 2), help="clamp p-wells the cell must have")
    parser.add_argument("gds")
    parser.add_argument("extracted")
    parser.add_argument("out")
    arguments = parser.parse_args()
    main(arguments.gds, arguments.extracted, arguments.out, arguments.wells)
