# KLayout steps of the preamplifier layout
import os
import pya

def write_cells(out):
    layout = pya.Layout()
    layout.dbu = 0.001
    for nx in (10, 2):
        pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
        if pcell is None:
            raise SystemExit("npn13G2 PCell not found: set KLAYOUT_PATH to the kit's klayout folder")
        cell = layout.create_cell(f"bamps_npn_nx{nx}")
        cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
        cell.flatten(True)
        print(f"bamps_klayout: npn13G2 Nx={nx}, {cell.dbbox()}")
    layout.cleanup()
    layout.write(out)

# Magic writes rppd without EXTBlock (111/0), so the kit's LVS finds no resistor:
# cover each PolyRes body and its poly ends, grown by 0.2 um.
def add_extblock(gds):
    layout = pya.Layout()
    layout.read(gds)
    top = layout.top_cell()
    polyres = pya.Region(top.begin_shapes_rec(layout.layer(128, 0)))
    gate = pya.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    body = polyres + gate.interacting(polyres)
    block = body.merged().sized(200)
    top.shapes(layout.layer(111, 0)).insert(block)
    layout.write(gds)
    print(f"bamps_klayout: EXTBlock over {polyres.count()} rppd bodies in {gds}")

def write_png(gds, out):
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 1000, 560)
    print(f"bamps_klayout: wrote {out}")

if mode == "cells":
    write_cells(out)
elif mode == "extblock":
    add_extblock(gds)
elif mode == "png":
    write_png(gds, out)
else:
    raise SystemExit(f"unknown mode {mode}")
