import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: $PYTHON_EXE ilfd_layout.py ILFD.gds OUT.png (the python that has the klayout module)")
gds, png = sys.argv[1:3]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
box = view.active_cellview().cell.dbbox()

# a ruler under the cell for the scale, and the title above it
ruler = lay.Annotation()
ruler.p1 = db.DPoint(box.left, box.bottom - 5)
ruler.p2 = db.DPoint(box.right, box.bottom - 5)
ruler.style = lay.Annotation.StyleRuler
ruler.fmt = "$D um"
view.insert_annotation(ruler)
title = lay.Annotation()
title.p1 = title.p2 = db.DPoint(box.left, box.top + 8)
title.style = lay.Annotation.StyleLine
title.fmt = (f"ILFD layout (layout/ilfd.tcl, Magic with the kit's device generators): "
             f"{box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")
view.insert_annotation(title)

view.zoom_box(db.DBox(box.left - 5, box.bottom - 20, box.right + 5, box.top + 20))
view.save_image(png, 1400, 620)
