"""Macro area estimated by block from the netlists, at the density of the drawn replica core."""

import argparse
import os
import re
import sys

from vicrep.blocks import GROUPS, group_of, statements

# the drawn bitcell, 5.6 by 1.21 um on the column pitch
CELL_UM2 = 5.6 * 1.21
CELL_DEVICES = 6
KIT_CELL = "sky130_fd_sc_hd__"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


class AreaError(ValueError):
    pass


def read_subckts(texts):
    """{name: [(instance, master)]} with every device or instance line of each subcircuit."""
    subckts, current = {}, None
    for text in texts:
        for statement in statements(text.splitlines()):
            words = statement.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                # a second definition is ignored, as ngspice does
                current = None if words[1].lower() in subckts else words[1].lower()
                if current:
                    subckts[current] = []
            elif keyword == ".ends":
                current = None
            elif current and keyword[0] in "xm":
                masters = [word for word in words[1:] if "=" not in word]
                if not masters:
                    raise AreaError(f"{current}: {words[0]} names no master")
                subckts[current].append((words[0], masters[-1].lower()))
    return subckts


def count(subckts, name, seen=()):
    """(MOS devices, bitcells, {kit cell: instances}) inside one subcircuit."""
    if name in seen:
        raise AreaError(f"{name} instantiates itself")
    if name not in subckts:
        raise AreaError(f"no .subckt {name}")
    devices, cells, kit = 0, 0, {}
    for _, master in subckts[name]:
        if master.startswith("sky130_fd_pr__") and "fet" in master:
            devices += 1
        elif master.startswith(KIT_CELL):
            kit[master] = kit.get(master, 0) + 1
        elif master.startswith("sky130_fd_pr__"):
            continue
        else:
            inner = count(subckts, master, seen + (name,))
            devices, cells = devices + inner[0], cells + inner[1] + (master == "bitcell")
            for cell, number in inner[2].items():
                kit[cell] = kit.get(cell, 0) + number
    return devices, cells, kit


def kit_areas(liberty_text):
    """{cell: um2}, the first area attribute after each cell's header in a Liberty file."""
    areas = {}
    headers = list(re.finditer(r'\bcell\s*\(\s*"?(\w+)"?\s*\)', liberty_text))
    for header, following in zip(headers, headers[1:] + [None]):
        body = liberty_text[header.end():following.start() if following else len(liberty_text)]
        found = re.search(r"\barea\s*:\s*([0-9.]+)", body)
        if found:
            areas[header.group(1).lower()] = float(found.group(1))
    if not areas:
        raise AreaError("the Liberty file gives no cell area")
    return areas


def layout_box(gds):
    import klayout.db as db

    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise AreaError(f"{gds}: {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    return box.width(), box.height()


def estimate(subckts, core_subckts, core_box, areas):
    """Rows of (block, MOS devices, bitcells, kit cells, um2), the last one the macro."""
    width, height = core_box
    core_devices, core_cells, _ = count(core_subckts, "rcore")
    periphery_devices = core_devices - CELL_DEVICES * core_cells
    if periphery_devices <= 0:
        raise AreaError("the drawn core has no devices outside its cells")
    density = (width * height - core_cells * CELL_UM2) / periphery_devices

    groups = {}
    for instance, master in subckts["vicrep"]:
        if master.startswith("sky130_fd_pr__"):
            continue
        group = group_of(instance)
        devices, cells, kit = count(subckts, master) if not master.startswith(KIT_CELL) else (0, 0, {master: 1})
        total = groups.setdefault(group, [0, 0, {}])
        total[0] += devices
        total[1] += cells
        for cell, number in kit.items():
            total[2][cell] = total[2].get(cell, 0) + number

    rows = []
    for _, group in GROUPS:
        if group not in groups:
            continue
        devices, cells, kit = groups[group]
        missing = [cell for cell in kit if cell not in areas]
        if missing:
            raise AreaError(f"no Liberty area for {', '.join(missing)}")
        kit_um2 = sum(areas[cell] * number for cell, number in kit.items())
        if group == "replica":
            um2 = width * height
        else:
            um2 = cells * CELL_UM2 + (devices - CELL_DEVICES * cells) * density + kit_um2
        rows.append((group, devices, cells, sum(kit.values()), um2))
    rows.append(("macro", sum(row[1] for row in rows), sum(row[2] for row in rows), sum(row[3] for row in rows), sum(row[4] for row in rows)))
    return rows, density


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", nargs="+", required=True, help="the macro's SPICE levels and leaf netlists")
    parser.add_argument("--core", required=True, help="the drawn core's LVS netlist")
    parser.add_argument("--gds", required=True, help="the drawn core's GDS")
    args = parser.parse_args(argv)
    try:
        texts = []
        for path in args.netlists:
            with open(path) as stream:
                texts.append(stream.read())
        with open(args.core) as stream:
            core_subckts = read_subckts([stream.read()])
        with open(os.path.join(os.environ["PDK_ROOT"], LIBERTY)) as stream:
            areas = kit_areas(stream.read())
        rows, density = estimate(read_subckts(texts), core_subckts, layout_box(args.gds), areas)
    except KeyError as error:
        print(f"vicrep.area: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (OSError, AreaError) as error:
        print(f"vicrep.area: {error}", file=sys.stderr)
        return 1
    print(f"periphery density of the drawn core: {density:.2f} um2 a transistor")
    print(f"{'block':<10} {'devices':>8} {'bitcells':>8} {'kit cells':>9} {'um2':>10}")
    for group, devices, cells, kit, um2 in rows:
        print(f"{group:<10} {devices:>8} {cells:>8} {kit:>9} {um2:>10.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
