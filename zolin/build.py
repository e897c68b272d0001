# ------------------------------------------------------------------------------
# zolin/build.py    writes GDS and LEF views of every slice
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import gdstk

from zolin import cells, lef, stages, template


def write_gds(folder, table=cells.LIBRARY):
    folder.mkdir(parents=True, exist_ok=True)
    for name, entry in table.items():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(entry.draw(name))
        library.write_gds(str(folder / f"{name}.gds"))
        print(f"wrote {folder / name}.gds")


def write_lef(gds_folder, folder, table=cells.LIBRARY):
    folder.mkdir(parents=True, exist_ok=True)
    for name, entry in table.items():
        cell = lef.read_gds(gds_folder / f"{name}.gds", name)
        (folder / f"{name}.lef").write_text(lef.cell_lef(cell, entry.symmetry))
        print(f"wrote {folder / name}.lef")
    (folder / f"{template.SITE_NAME}.lef").write_text(lef.site_lef())
    print(f"wrote {folder / template.SITE_NAME}.lef")


def report():
    print(f"{'cell':<12} {'sites':>5} {'width_um':>9} {'area_um2':>9}")
    for name, entry in cells.LIBRARY.items():
        cell = entry.draw(name)
        (x0, y0), (x1, y1) = [p.bounding_box() for p in cell.polygons
                              if p.layer == 189][0]
        print(f"{name:<12} {template.sites(x1 - x0):>5} {x1 - x0:>9.2f} "
              f"{(x1 - x0) * (y1 - y0):>9.3f}")

    print()
    print(f"{'stage':<14} {'node':<4} {'area_um2':>9} {'perim_um':>9} "
          f"{'off_gate_um':>11}")
    for form in stages.FORMS:
        drains = stages.drain_report(stages.StageSize(source=form))
        for node in ("y", "x"):
            junction = getattr(drains, node)
            if junction.area_um2 == 0:
                continue
            print(f"{'x1 ' + form:<14} {node.upper():<4} "
                  f"{junction.area_um2:>9.3f} {junction.perimeter_um:>9.3f} "
                  f"{junction.edge_perimeter_um:>11.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zolin.build")
    parser.add_argument("view", choices=("gds", "gv", "lef", "report"))
    parser.add_argument("--gds", default="build/gds", type=Path)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    template.check()
    if args.view == "gds":
        write_gds(args.out or args.gds)
    elif args.view == "gv":
        folder = args.out or Path("build/gds_gv")
        write_gds(folder, cells.GV_VARIANTS)
        write_lef(folder, folder, cells.GV_VARIANTS)
    elif args.view == "lef":
        write_lef(args.gds, args.out or Path("build/lef"))
    else:
        report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
