import standin

standin.run("narrow_dirty.lyrdb", "full", "violations")
