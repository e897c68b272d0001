# ------------------------------------------------------------------------------
# zolin/build.py    writes GDS and LEF views of every slice
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import gdstk

from zolin import cells, lef, template


def write_gds(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in cells.LIBRARY.items():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(draw(name))
        library.write_gds(str(folder / f"{name}.gds"))
        print(f"wrote {folder / name}.gds")


def write_lef(gds_folder, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in cells.LIBRARY:
        cell = lef.read_gds(gds_folder / f"{name}.gds", name)
        (folder / f"{name}.lef").write_text(lef.cell_lef(cell))
        print(f"wrote {folder / name}.lef")
    (folder / f"{template.SITE_NAME}.lef").write_text(lef.site_lef())
    print(f"wrote {folder / template.SITE_NAME}.lef")


def report():
    size = cells.InverterSize()
    drain = cells.drain_report(size)
    cell = cells.csl_inv("csl_inv_x1", size)
    (x0, y0), (x1, y1) = [p.bounding_box() for p in cell.polygons
                          if p.layer == 189][0]
    print(f"{'cell':<12} {'sites':>5} {'width_um':>9} {'area_um2':>9}")
    print(f"{'csl_inv_x1':<12} {template.sites(x1 - x0):>5} "
          f"{x1 - x0:>9.2f} {(x1 - x0) * (y1 - y0):>9.3f}")
    print(f"M_P drain area {drain.area_um2} um2, perimeter "
          f"{drain.perimeter_um} um, of which {drain.edge_perimeter_um} um "
          "away from the gates")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zolin.build")
    parser.add_argument("view", choices=("gds", "lef", "report"))
    parser.add_argument("--gds", default="build/gds", type=Path)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    template.check()
    if args.view == "gds":
        write_gds(args.out or args.gds)
    elif args.view == "lef":
        write_lef(args.gds, args.out or Path("build/lef"))
    else:
        report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
