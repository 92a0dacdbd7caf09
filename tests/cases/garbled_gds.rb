# Writes an output file that is no layout
File.write($out, "not a gds")
