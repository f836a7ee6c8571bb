#!/usr/bin/env python3
# ----------------------------------------------------------------
# quads.py: bench command of a core deck on the quads
# ----------------------------------------------------------------
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from megquad import standin  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="a gyrator_core bench run on switch_quads")
    parser.add_argument("bench", choices=sorted(standin.POSTS))
    parser.add_argument("--kit", required=True)
    args = parser.parse_args(argv)
    try:
        places = standin.environment()
        figures, post = standin.run(args.bench, args.kit, places["SIGNOFF_DIR"],
                                    places["SIGNOFF_HEADER"], places["SIGNOFF_NETLIST"])
    except standin.BenchError as error:
        print(f"quads: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    print("\n".join(post))
    return 0


if __name__ == "__main__":
    sys.exit(main())
