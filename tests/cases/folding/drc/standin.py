"""Stand-in for the kit's run_drc.py in the folding search tests: same arguments, log format and report names."""

import argparse
import shutil
import sys
from datetime import datetime
from pathlib import Path

CASES = Path(__file__).resolve().parent.parent


def log(level, message):
    stamp = datetime.now().strftime("%d-%b-%Y %H:%M:%S")
    print(f"{stamp} | {level:<7} | {message}", file=sys.stderr)


def run(report, name, verdict, errors=(), traceback=False, exit_code=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--path")
    parser.add_argument("--topcell")
    parser.add_argument("--run_dir")
    parser.add_argument("--no_density", action="store_true")
    parser.add_argument("--mp")
    args = parser.parse_args()

    run_dir = Path(args.run_dir)
    stem = Path(args.path).stem
    log("INFO", f"Running IHP-SG13G2 main checks on design {args.path}, topcell: {args.topcell}")
    if report:
        shutil.copy(CASES / report, run_dir / f"{stem}_{args.topcell}_{name}.lyrdb")
    for message in errors:
        log("ERROR", message)

    if traceback:
        print("Traceback (most recent call last):", file=sys.stderr)
        print("subprocess.CalledProcessError: Command 'klayout -b -r sg13g2_maximal.drc' returned non-zero exit status 1.", file=sys.stderr)
        sys.exit(1)
    if verdict == "passed":
        log("INFO", "=" * 40)
        log("INFO", "--- KLayout DRC Check Passed: No DRC violations detected in the layout. ---")
        log("INFO", "=" * 40)
        sys.exit(0 if exit_code is None else exit_code)
    log("ERROR", "=" * 40)
    log("ERROR", "--- KLayout DRC Check Failed: Violations were detected in the layout. ---")
    log("ERROR", "=" * 40)
    log("ERROR", "Violated rules are : {'M1.b', 'NW.b1'}\n")
    sys.exit(1)
