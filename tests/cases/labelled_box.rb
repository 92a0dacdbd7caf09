# One Metal1 box with a pin label, in a cell named after the output file
name = File.basename($out, ".gds")
layout = RBA::Layout.new
layout.dbu = 0.001
top = layout.create_cell(name)
top.shapes(layout.layer(8, 0)).insert(RBA::Box.new(0, 0, 2000, 1000))
top.shapes(layout.layer(8, 25)).insert(RBA::Text.new("A", 1000, 500))
layout.write($out)
