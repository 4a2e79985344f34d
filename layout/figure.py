# Picture of a drawn block for doc/figures: klayout -zz -r layout/figure.py -rd gds=... -rd png=... -rd lyp=...
import pya

# longer side of the picture, and the label font's character cell, in pixels
LONGER = 760
CHARACTER = (7, 12)
MARGIN = 8

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()

cellview = view.active_cellview()
layout, cell = cellview.layout(), cellview.cell
texts = [shape.dtext for index in layout.layer_indexes()
         for shape in cell.shapes(index).each() if shape.is_text()]

# The labels are drawn at a fixed size in pixels from their lower left corner,
# so the frame and the scale are settled together in a few passes.
frame = cell.dbbox()
for _ in range(4):
    if frame.width() >= frame.height():
        width, height = LONGER, max(1, round(LONGER * frame.height() / frame.width()))
    else:
        width, height = max(1, round(LONGER * frame.width() / frame.height())), LONGER
    scale = max(frame.width() / width, frame.height() / height)
    frame = cell.dbbox()
    for text in texts:
        frame += pya.DBox(text.x, text.y, text.x + len(text.string) * CHARACTER[0] * scale,
                          text.y + CHARACTER[1] * scale)
    frame = frame.enlarged(MARGIN * scale, MARGIN * scale)

view.zoom_box(frame)
view.save_image(png, width, height)
