# Writes the temporary folder KLayout was given next to a one-box layout
File.write(File.join(File.dirname($out), "tmpdir.txt"), ENV["TMPDIR"].to_s)
layout = RBA::Layout.new
layout.dbu = 0.001
top = layout.create_cell(File.basename($out, ".gds"))
top.shapes(layout.layer(8, 0)).insert(RBA::Box.new(0, 0, 2000, 1000))
layout.write($out)
