import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# SKY130 LAYERS
# name, layer, datatype, colour in words and in RGB, KLayout stipple (0 solid, 1 hollow)
layers = [
    ("diffusion", 65, 20, "green", 0x2e8b57, 0),
    ("poly", 66, 20, "red", 0xd03030, 0),
    ("metal1", 68, 20, "blue", 0x3060e0, 2),
    ("metal2", 69, 20, "magenta", 0xc030c0, 0),
    ("metal3", 70, 20, "teal", 0x10a0a0, 0),
    ("metal4", 71, 20, "amber", 0xe0a000, 3),
    ("MIM", 89, 44, "grey outline", 0x404040, 1),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()

for name, layer, datatype, _, color, stipple in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = stipple
    view.insert_layer(view.end_layers(), props)

# SCALE BAR
cell = view.active_cellview().cell
box = cell.dbbox()
length = 50.0
y = box.bottom - 0.04 * box.height()
bar = lay.Annotation()
bar.p1 = db.DPoint(box.left, y)
bar.p2 = db.DPoint(box.left + length, y)
bar.style = lay.Annotation.StyleRuler
bar.fmt = f"{length:g} um"
view.insert_annotation(bar)

note = lay.Annotation()
note.p1 = db.DPoint(box.left + 0.35 * box.width(), y)
note.p2 = note.p1
note.style = lay.Annotation.StyleLine
note.outline = lay.Annotation.OutlineDiag
note.fmt = f"{cell.name}  {box.width():.1f} x {box.height():.1f} um"
view.insert_annotation(note)

# LEGEND
for line, group in enumerate((layers[:4], layers[4:])):
    legend = lay.Annotation()
    legend.p1 = db.DPoint(box.left, box.top + (0.04 - 0.015 * line) * box.height())
    legend.p2 = legend.p1
    legend.style = lay.Annotation.StyleLine
    legend.outline = lay.Annotation.OutlineDiag
    legend.fmt = ", ".join(f"{name} {word}" for name, _, _, word, _, _ in group)
    view.insert_annotation(legend)

view.zoom_box(box.enlarged(0.03 * box.width(), 0.06 * box.height()))
width = 800
height = round(width * box.height() * 1.12 / (box.width() * 1.06))
view.save_image(png, width, height)
