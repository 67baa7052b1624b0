#!/usr/bin/env python3
# ============================================================================
# bench_build.py   wall time of make for dr_csl_saff
# ============================================================================
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = "dr_csl_saff"


def main():
    with tempfile.TemporaryDirectory() as folder:
        start = time.perf_counter()
        result = subprocess.run(["make", "-s", "cells", f"BUILD={folder}"],
                                cwd=ROOT, capture_output=True, text=True)
        seconds = time.perf_counter() - start
        if result.returncode != 0 or not (Path(folder) / "gds" / f"{CELL}.gds").is_file():
            sys.stderr.write(result.stderr)
            print(f"build {CELL}: failed", file=sys.stderr)
            return 1
    print(f"make cells ({CELL}): {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
