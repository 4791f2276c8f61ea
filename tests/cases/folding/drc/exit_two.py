# Deliberately broken stand-in for the kit's run_drc.py, for a folding search test:
# exits 2 after a complete clean run.
import standin

standin.run("clean.lyrdb", "full", "passed", exit_code=2)
