"""Pennant command line."""

import argparse
import importlib
import sys

from pennant.kit import KitError

# Subcommands and the modules that carry them
COMMANDS = {
    "gmid": "pennant.gmid",
    "size": "pennant.size",
    "views": "pennant.views",
    "layout": "pennant.layout",
    "operating": "pennant.pga_operating",
    "law": "pennant.law",
    "benches": "pennant.benches",
    "measure": "pennant.measure",
    "spread": "pennant.spread",
    "extracted": "pennant.extracted",
    "gateline": "pennant.gateline",
    "mismatch": "pennant.mismatch",
    "wiring": "pennant.wiring",
    "gradient": "pennant.gradient",
    "commonmode": "pennant.commonmode",
}


def build_parser():
    parser = argparse.ArgumentParser(prog="pennant", description="Size, draw and prove analog blocks on sky130.")
    subparsers = parser.add_subparsers(dest="command", required=True)
    for name, module_name in COMMANDS.items():
        module = importlib.import_module(module_name)
        module.register(subparsers)
    return parser


def main(argv=None):
    parser = build_parser()
    args = parser.parse_args(argv)

    # Report a kit or input error as one line and a non-zero exit
    try:
        return args.run(args) or 0
    except (KitError, ValueError, OSError) as error:
        print(f"pennant {args.command}: error: {error}", file=sys.stderr)
        return 1
