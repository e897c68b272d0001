# ------------------------------------------------------------------------------
# flow/def2gds.py    routed DEF and the cells' GDS into one GDS
# ------------------------------------------------------------------------------
# klayout -zz -r flow/def2gds.py -rd design=BLOCK.def -rd out=BLOCK.gds
#     -rd lefs="TECH.lef SITE.lef CELL.lef ..." -rd layouts="CELL.gds ..." -rd layer_map=KIT.map

import sys
import time

import klayout.db as db

start = time.monotonic()


def fail(message):
    print(f"def2gds: {message}", file=sys.stderr)
    sys.exit(1)


for name in ("design", "out", "lefs", "layouts", "layer_map"):
    if not globals().get(name):
        fail(f"no -rd {name}=...")

options = db.LoadLayoutOptions()
config = options.lefdef_config
config.map_file = layer_map
config.lef_files = lefs.split()
config.read_lef_with_def = False
config.macro_layout_files = layouts.split()

# Every macro comes from its GDS, never from the LEF abstract
config.macro_resolution_mode = 2

layout = db.Layout()
layout.read(design, options)
tops = layout.top_cells()
if len(tops) != 1:
    fail(f"{design} gives {len(tops)} top cells")
top = tops[0]

drawn = set()
for path in layouts.split():
    library = db.Layout()
    library.read(path)
    drawn |= {cell.name for cell in library.top_cells()}

placed = {inst.cell.name for inst in top.each_inst()}
vias = {name for name in placed if name not in drawn and not layout.cell(name).child_cells()
        and layout.cell(name).name.lower().startswith("via")}
if unknown := sorted(placed - drawn - vias):
    fail(f"no GDS given for {', '.join(unknown)}")
if empty := sorted(name for name in placed - vias if layout.cell(name).is_empty()):
    fail(f"no layout read for {', '.join(empty)}")

layout.write(out)
count = sum(1 for inst in top.each_inst() if inst.cell.name in drawn)
print(f"wrote {out}: {top.name}, {count} cell instances of {len(placed - vias)} cells")
print(f"block: stage gds took {time.monotonic() - start:.2f} s")
