#!/usr/bin/env python3
# ----------------------------------------------------------------
# sparam.py: post script of the S-parameter benches
# ----------------------------------------------------------------
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from megquad import sparam  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="carrier S-parameters of a bench run")
    parser.add_argument("bench", choices=sorted(sparam.BENCHES))
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures = sparam.measure(args.bench, args.dir, args.kit)
    except sparam.MeasureError as error:
        print(f"sparam: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
