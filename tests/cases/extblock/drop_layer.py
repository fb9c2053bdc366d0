import pya

layout = pya.Layout()
layout.read(input)
number, datatype = (int(part) for part in layer.split("/"))
layout.clear_layer(layout.layer(number, datatype))
layout.write(output)
