# Deliberately broken stand-in for the kit's run_drc.py, for a folding search test:
# the merge skips a report that it could not parse.
import standin

standin.run("clean.lyrdb", "full", "passed", errors=["Error parsing 'x_sg13g2_maximal.lyrdb': no element found. Skipping."])
