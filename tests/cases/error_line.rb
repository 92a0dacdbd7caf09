# Writes a good one-box layout but reports an error and exits normally
layout = RBA::Layout.new
layout.dbu = 0.001
top = layout.create_cell(File.basename($out, ".gds"))
top.shapes(layout.layer(8, 0)).insert(RBA::Box.new(0, 0, 2000, 1000))
layout.write($out)
puts "ERROR: the macro reports a fault and exits with status 0"
