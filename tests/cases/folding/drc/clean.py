import standin

standin.run("clean.lyrdb", "full", "passed")
