# ============================================================================
# __main__.py   command line: build cells into build/
# ============================================================================
import argparse
import sys
from pathlib import Path

from . import rules as rule_table
from .cell import build_block, read_params
from .devices import LayoutError
from .lef import write_lef

ROOT = Path(__file__).resolve().parent.parent


def build(cell, out, table):
    params, devices = read_params(ROOT / "cells" / cell / "params.toml")
    if params["cell"] != cell:
        raise LayoutError(f"params.toml names cell {params['cell']}, not {cell}")
    block = build_block(params, devices, table)
    lef = write_lef(block, params.get("outputs", []))
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    block.canvas.to_gds(cell, out / "gds" / f"{cell}.gds")
    (out / "lef" / f"{cell}.lef").write_text(lef)
    return block


def main(argv=None):
    parser = argparse.ArgumentParser(prog="deskew_ring")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--rules", default=str(rule_table.TABLE))
    args = parser.parse_args(argv)
    try:
        table = rule_table.load(args.rules)
        for cell in args.cells:
            block = build(cell, Path(args.out), table)
            width, height = block.size
            print(f"{cell}: {width / 1000:.3f} x {height / 1000:.3f} um")
    except (LayoutError, rule_table.RuleError) as error:
        print(f"deskew_ring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
