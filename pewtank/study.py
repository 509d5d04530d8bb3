"""Command line of a study bench: run it under sign-off, or report its runs into a table."""

import argparse
from pathlib import Path


def main(argv, name, description, bench, report):
    parser = argparse.ArgumentParser(prog=f"python3 -m pewtank.{name}", description=description)
    parser.add_argument("--report", type=Path, help=f"output folder of signoff sim {name}")
    parser.add_argument("--rst", type=Path)
    args = parser.parse_args(argv)
    if args.report:
        if not args.rst:
            raise SystemExit(f"{name}: --report needs --rst")
        report(args.report, args.rst)
    else:
        bench()
