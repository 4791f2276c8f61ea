# Deliberately broken stand-in for the kit's run_drc.py, for a folding search test:
# logs a pass over a report that holds markers.
import standin

standin.run("narrow_dirty.lyrdb", "full", "passed")
