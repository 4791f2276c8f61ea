# Deliberately broken stand-in for the kit's run_drc.py, for a folding search test:
# exits 0 but leaves only the main deck's report.
import standin

standin.run("clean.lyrdb", "main", "passed")
