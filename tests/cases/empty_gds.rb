# Leaves an empty output file
File.write($out, "")
