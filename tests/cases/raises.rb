raise "macro failed on purpose"
