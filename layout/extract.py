# magic finds no svaricap, so its netlist cannot stand for the core; its capacitances can
import argparse
import os
import re
import subprocess
import sys
from collections import defaultdict

import klayout.db as db

import kit

TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech")
KIT_LVS = os.path.join(TECH, "klayout", "tech", "lvs", "sg13g2.lvs")
MAGICRC = os.path.join(TECH, "magic", "ihp-sg13g2.magicrc")
SUBSTRATE = "VSS"
# the pair's end fingers, gate, source and drain on vss; signoff's lvs drops them, the kit's does not
DUMMIES = ["MDUMMY VSS VSS VSS sub sg13_lv_nmos w=4u l=0.13u ng=2"]
TEXT_LAYERS = {(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25)}
POLYRES = (128, 0)
WELL_TILES = {"nwell", "dnw", "nw"}
# Magic's tile types and the drawn layer that each lies on
TILE_LAYERS = {"p": (5, 0), "nmos": (5, 0), "pmos": (5, 0), "ndif": (1, 0), "pdif": (1, 0),
               "nwell": (31, 0), "dnw": (31, 0), "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0),
               "m5": (67, 0), "m6": (126, 0)}


def run(cmd, cwd=None):
    result = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=1200)
    return result.returncode, result.stdout + result.stderr


def subcircuit(path, cell):
    """Header and device lines of one .subckt, continuation lines joined."""
    lines = open(path).read().replace("\n+", " ").splitlines()
    start = next(i for i, line in enumerate(lines)
                 if line.lower().startswith(".subckt") and line.split()[1].lower() == cell.lower())
    devices = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        if line.split() and not line.startswith("*"):
            devices.append(line)
    return lines[start], devices


def is_wire(line):
    """An ideal capacitor of the schematic (estimated wiring)."""
    words = line.split()
    return words[0][0] in "Cc" and len(words) == 4 and "=" not in words[3]


def params(words):
    return dict(w.lower().split("=", 1) for w in words if "=" in w)


def bent_length(work, w, l, b):
    """The l that the kit's LVS deck reports for a bent rhigh PCell: it measures the body, not the PCell's l."""
    layout, cell = kit.new_layout("bent")
    kit.place(cell, "rhigh", 0, 0, w=w, l=l, b=int(b))
    gds, netlist = os.path.join(work, "bent.gds"), os.path.join(work, "bent.spice")
    layout.write(gds)
    if os.path.exists(netlist):
        os.remove(netlist)
    schematic = os.path.join(work, "bent_schematic.spice")
    open(schematic, "w").write(".subckt bent\n.ends\n")
    run(["klayout", "-b", "-r", KIT_LVS, "-rd", "input=" + gds, "-rd", "topcell=bent", "-rd", "schematic=" + schematic,
         "-rd", "report=" + os.path.join(work, "bent.lvsdb"), "-rd", "log=" + os.path.join(work, "bent.log"),
         "-rd", "target_netlist=" + netlist, "-rd", "run_mode=flat"])
    text = open(netlist).read().replace("\n+", " ") if os.path.exists(netlist) else ""
    found = re.search(r"rhigh\s.*?\bl=(\S+)", text, re.I)
    if not found:
        sys.exit(f"extract: the kit's deck found no rhigh in a lone PCell w={w} l={l} b={b}")
    return found[1]


def kit_schematic(work, header, devices, ties):
    """The schematic as the kit's deck reads it: M/C/R prefixes, substrate net sub, a well net per PMOS.
    Also the well nets, each with the schematic net that it stands for."""
    lines, wells = [header], {}
    for line in devices:
        words = line.split()
        name, model = words[0][1:], next(w for w in words if "=" not in w and w.startswith(("sg13", "cap_", "rhigh")))
        nodes = words[1:words.index(model)]
        rest = words[words.index(model) + 1:]
        if model.endswith("nmos") or model.endswith("svaricap"):
            nodes[-1] = "sub"
        if model.endswith("svaricap"):
            wells[nodes[1].upper()] = nodes[1].upper()
        if model.endswith("pmos"):
            well = "well_" + name
            wells[well.upper()] = nodes[-1].upper()
            lines.append(f"RT{name} {nodes[-1]} {well} ntap1 A=1p P=4u")
            nodes[-1] = well
        if model == "rhigh":
            nodes[-1] = "sub"
            p = params(rest)
            if int(p.get("b", "0")) > 0:
                rest = [f"w={p['w']}", f"l={bent_length(work, p['w'], p['l'], p['b'])}", f"b={p['b']}", "ps=0.18u"]
        prefix = "M" if "mos" in model else "C" if model.startswith("cap_") or "varicap" in model else "R"
        lines.append(" ".join([prefix + name] + nodes + [model] + rest))
    lines += DUMMIES
    area, perimeter = ties
    lines.append(f"RTIE {SUBSTRATE} sub ptap1 A={area:.6g}p P={perimeter:.6g}u")
    lines.append(".ends")
    return "\n".join(lines) + "\n", wells


def substrate_ties(layout, top):
    """Area (um2) and perimeter (um) of the ptap1 ties: p+ active clear of every well."""
    def region(spec):
        return db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()
    ties = region((1, 0)).and_(region((14, 0))).not_interacting(region((31, 0)))
    scale = layout.dbu
    return ties.area() * scale * scale, ties.perimeter() * scale


def magic_capacitance(work, layout, top):
    """Magic's flat extraction: its unit (um), capacitors (node, node, farads), device nodes, each node's
    tile type, and the flat layout it read."""
    flat = db.Layout()
    flat.dbu = layout.dbu
    cell = flat.create_cell("flat")
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        target = flat.layer(info)
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            # the PCells leave texts on drawing layers (sub!, well); Magic would name nets after them
            if not shape.is_text() or (info.layer, info.datatype) in TEXT_LAYERS:
                cell.shapes(target).insert(shape, iterator.trans())
            iterator.next()
    path = os.path.join(work, "flat.gds")
    flat.write(path)
    for old in ("flat.spice", "flat.ext"):
        if os.path.exists(os.path.join(work, old)):
            os.remove(os.path.join(work, old))
    script = os.path.join(work, "extract.tcl")
    open(script, "w").write(f"""crashbackups stop
drc off
gds read {path}
load flat
select top cell
expand
puts "UNIT [cif scale out]"
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o flat.spice
quit -noprompt
""")
    _, log = run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script], cwd=work)
    open(os.path.join(work, "magic.log"), "w").write(log)
    unit = re.search(r"^UNIT (\S+)", log, re.M)
    if not unit or not os.path.exists(os.path.join(work, "flat.spice")):
        sys.exit(f"extract: Magic failed, see {work}/magic.log")
    capacitors, devices = [], set()
    for line in open(os.path.join(work, "flat.spice")).read().replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] in "Cc" and len(words) >= 4 and "=" not in words[3]:
            value = words[3].lower()
            scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12}.get(value[-1], 1.0)
            capacitors.append((words[1], words[2], float(value.rstrip("fap")) * scale))
        elif words[0][0] in "Xx":
            devices.update(w for w in words[1:] if "=" not in w)
    tiles = {}
    for line in open(os.path.join(work, "flat.ext")):
        words = line.split()
        if words and words[0] == "node":
            tiles[words[1].strip('"')] = words[6]
    return float(unit[1]), capacitors, devices, tiles, flat


def varactor_capacitance(work, params_text):
    """Magic's capacitance between the terminals of a lone svaricap PCell, by terminal pair.
    The kit's model holds these (ck_g12 between the gates, fringe and well diode), so they come off the core's."""
    p = params(params_text)
    folder = os.path.join(work, "svaricap_" + "_".join(f"{k}{v}" for k, v in sorted(p.items())))
    os.makedirs(folder, exist_ok=True)
    layout, cell = kit.new_layout("lone")
    instance = kit.place(cell, "SVaricap", 0, 0, w=p["w"], l=p["l"], Nx=int(p["nx"]))
    right = instance.dbbox().right
    # the pins: bottom bar, top bar, well contact strip
    kit.label(cell, "Metal1", "G1", (0.75 + right - 0.59) / 2, 0.14)
    kit.label(cell, "Metal1", "G2", (0.75 + right - 0.59) / 2, 10.63)
    kit.label(cell, "Metal1", "W", 0.39, 5.385)
    path = os.path.join(folder, "lone.gds")
    layout.write(path)
    lone = db.Layout()
    lone.read(path)
    _, capacitors, _, _, _ = magic_capacitance(folder, lone, lone.cell("lone"))
    pins = {"G1", "G2", "W"}
    pairs = defaultdict(float)
    for a, b, farads in capacitors:
        a, b = (n.upper() if n.upper() in pins else "SUB" for n in (a, b))
        if a != b:
            pairs[tuple(sorted((a, b)))] += farads
    return pairs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("schematic")
    parser.add_argument("output")
    parser.add_argument("--work", default="build/extracted/work")
    args = parser.parse_args()
    work = os.path.abspath(args.work)
    os.makedirs(work, exist_ok=True)

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.cell(args.cell)
    header, lines = subcircuit(args.schematic, args.cell)
    devices = [line for line in lines if not is_wire(line)]

    # 1. the kit's lvs on the schematic's devices
    klvs = os.path.join(work, "kit_schematic.spice")
    text, wells = kit_schematic(work, header, devices, substrate_ties(layout, top))
    open(klvs, "w").write(text)
    report = os.path.join(work, "kit.lvsdb")
    _, log = run(["klayout", "-b", "-r", KIT_LVS, "-rd", "input=" + os.path.abspath(args.gds), "-rd", "topcell=" + args.cell,
                     "-rd", "schematic=" + klvs, "-rd", "report=" + report, "-rd", "log=" + os.path.join(work, "kit_lvs.log"),
                     "-rd", "target_netlist=" + os.path.join(work, "kit_extracted.spice"), "-rd", "run_mode=flat"])
    if "Netlists match" not in log:
        sys.exit(f"extract: the kit's LVS does not match {args.schematic}; see {work}/kit_lvs.log")
    lvs = db.LayoutVsSchematic()
    lvs.read(report)
    xref = lvs.xref()
    pair = next(iter(xref.each_circuit_pair()))
    names = {}
    for nets in xref.each_net_pair(pair):
        if nets.first() and nets.second():
            name = nets.second().name.upper()
            names[nets.first().cluster_id] = SUBSTRATE if name == "SUB" else name

    drawn_cache = {}

    def on_drawn(layer_name, spec):
        """Whether the deck's layer lies on the drawn layer spec."""
        if (layer_name, spec) not in drawn_cache:
            region = db.Region()
            for polygon in lvs.layer_by_name(layer_name).each():
                region.insert(polygon)
            drawn = db.Region(top.begin_shapes_rec(layout.layer(*spec)))
            drawn_cache[layer_name, spec] = not region.is_empty() and region.not_(drawn).is_empty()
        return drawn_cache[layer_name, spec]

    def nets_at(point, tile, only=None):
        """Net under a Magic node's tile corner; a well or the substrate lies under everything else,
        and where nets still overlap, only the deck's layers on the tile's own drawn layer count."""
        found = set()
        for layer_name in lvs.layer_names():
            if only and not on_drawn(layer_name, only):
                continue
            net = lvs.probe_net(lvs.layer_by_name(layer_name), point)
            if net is not None and net.cluster_id in names:
                found.add(names[net.cluster_id])
        if len(found) > 1:
            found.discard(SUBSTRATE)
        if len(found) > 1:
            found = found & set(wells) if tile in WELL_TILES else found - set(wells)
        if len(found) > 1 and not only and tile in TILE_LAYERS:
            return nets_at(point, tile, TILE_LAYERS[tile])
        return {wells.get(net, net) for net in found}

    # 2. Magic's capacitance, each node put on the net of the kit's extraction at the node's point
    unit, capacitors, magic_devices, tiles, flat = magic_capacitance(work, layout, top)
    bodies = db.Region(flat.top_cell().begin_shapes_rec(flat.layer(*POLYRES))).merged()
    labels = set()
    for spec in TEXT_LAYERS:
        for shape in flat.top_cell().shapes(flat.layer(*spec)).each():
            if shape.is_text():
                labels.add(shape.text.string.upper())
    mapping, on_bodies, unmapped = {}, set(), []
    for node in sorted({n for c in capacitors for n in c[:2]}):
        key = node.rstrip("!").upper()
        if key in labels:
            mapping[node] = key
            continue
        match = re.match(r"\w+?_(n?\d+)_(n?\d+)[#.]?", node)
        point = None
        if match:
            x, y = (int(v.replace("n", "-")) * unit for v in match.groups())
            # inside the tile, clear of the rounding to database units
            point = db.DPoint(x + 0.002, y + 0.002)
        in_body = point is not None and node not in magic_devices and any(
            p.inside(point.to_itype(flat.dbu)) for p in bodies.each())
        if in_body:
            on_bodies.add(node)
            continue
        found = nets_at(point, tiles.get(node, "")) if point else set()
        if len(found) == 1:
            mapping[node] = found.pop()
        else:
            unmapped.append(f"{node} at {point}: {sorted(found)}")
    if unmapped:
        sys.exit("extract: Magic nodes on no single net: " + "; ".join(unmapped))

    # 3. wiring by net pair; a resistor body's capacitance stays out (the rhigh model holds it)
    pairs = defaultdict(float)
    within = 0.0
    for a, b, farads in capacitors:
        if a in on_bodies or b in on_bodies:
            continue
        if mapping[a] != mapping[b]:
            pairs[tuple(sorted((mapping[a], mapping[b])))] += farads
        elif a != b:
            within += farads
    magic_total = sum(f for a, b, f in capacitors if a != b)
    body_total = sum(f for a, b, f in capacitors if a in on_bodies or b in on_bodies)

    # 4. less each varactor's own capacitance, which Magic sees as wiring
    lone, inside = {}, 0.0
    for line in devices:
        words = line.split()
        if "sg13_hv_svaricap" not in words:
            continue
        key = " ".join(sorted(w.lower() for w in words if "=" in w))
        if key not in lone:
            lone[key] = varactor_capacitance(work, words)
        terminals = dict(zip(("G1", "W", "G2", "SUB"), (n.upper() for n in words[1:5])))
        for (a, b), farads in lone[key].items():
            net_pair = tuple(sorted((terminals[a], terminals[b])))
            if net_pair[0] != net_pair[1]:
                taken = min(farads, pairs.get(net_pair, 0.0))
                pairs[net_pair] -= taken
                inside += taken
    pairs = {k: v for k, v in pairs.items() if v > 1e-19}
    kept = sum(pairs.values())
    # every farad of magic's is kept, on a body, inside a varactor or within one net
    unaccounted = magic_total - kept - body_total - inside - within
    if abs(unaccounted) > 1e-3 * magic_total:
        sys.exit(f"extract: {unaccounted * 1e15:.4g} fF of Magic's capacitance is not accounted for")

    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    with open(args.output, "w") as out:
        out.write(f"* generated by layout/extract.py from {args.gds}: do not edit\n")
        out.write(f"* devices: {args.schematic}, matched to the layout by the kit's KLayout LVS\n")
        out.write(f"* wiring: Magic's {magic_total * 1e15:.4g} fF, less {body_total * 1e15:.4g} fF on resistor bodies "
                  f"and {inside * 1e15:.4g} fF inside the varactors; {share(kept, magic_total)} kept\n")
        out.write(header + "\n")
        for line in devices:
            out.write(line + "\n")
        for n, ((a, b), farads) in enumerate(sorted(pairs.items())):
            out.write(f"cwire{n} {a} {b} {farads:.6g}\n")
        out.write(".ends\n")
    print(f"wrote {args.output}: {len(devices)} devices, {len(pairs)} wiring capacitors")
    print(f"magic_total_ff = {magic_total * 1e15:.4g}")
    print(f"resistor_body_ff = {body_total * 1e15:.4g}")
    print(f"varactor_inside_ff = {inside * 1e15:.4g}")
    print(f"within_one_net_ff = {within * 1e15:.4g}")
    print(f"wiring_kept_ff = {kept * 1e15:.4g}")
    for (a, b), farads in sorted(pairs.items(), key=lambda item: -item[1]):
        print(f"  {a:6s} {b:6s} {farads * 1e15:8.3f} fF")
    if kept < magic_total / 2:
        print("extract: the schematic's nets hold under half of Magic's capacitance", file=sys.stderr)


def share(kept, total):
    return f"{kept * 1e15:.4g} fF ({100 * kept / total:.0f}%)" if total else "0 fF"


if __name__ == "__main__":
    main()
