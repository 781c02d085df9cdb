# Print the shapes of a GDS file for the writer's test

import pya

layout = pya.Layout()
layout.read(input)
print("dbu %.6g" % layout.dbu)
for cell in layout.each_cell():
    print("cell %s" % cell.name)
    for index in layout.layer_indices():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.text
                print("text %d/%d %s %d %d" % (info.layer, info.datatype, text.string, text.x, text.y))
            elif shape.is_polygon() or shape.is_box() or shape.is_simple_polygon():
                points = " ".join("%d %d" % (p.x, p.y) for p in shape.polygon.each_point_hull())
                print("polygon %d/%d %s" % (info.layer, info.datatype, points))
