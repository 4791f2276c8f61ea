# Deliberately broken stand-in for the kit's run_drc.py, for a folding search test:
# the maximal deck crashes after the main deck has written its report.
import standin

standin.run("clean.lyrdb", "main", None, traceback=True)
