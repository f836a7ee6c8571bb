#!/usr/bin/env python3
# ----------------------------------------------------------------
# phase.py: post script of the phase bench, model check
# ----------------------------------------------------------------
import argparse
import os
import pathlib
import sys

# One thread for the linear algebra, as for every ngspice run, because
# signoff runs many post scripts side by side and threaded BLAS stalls.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from megquad import kits, model, sim, sparam  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="switch-loss model beside the phase bench")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        if not args.corner:
            raise model.ModelError("no corner given and SIGNOFF_CORNER is not set")
        log = pathlib.Path(args.dir) / sparam.RUN_LOG
        sparam.check_frequency(log, "bench_f_in_hz", kits.operating_point(args.kit)["f_in"])
        figures = model.phase_check(args.kit, args.corner, log)
    except (model.ModelError, sim.SimError, sparam.MeasureError, KeyError) as error:
        print(f"phase: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
