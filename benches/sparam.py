#!/usr/bin/env python3
# ----------------------------------------------------------------
# sparam.py: post script of the S-parameter benches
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

from megquad import model, sim, sparam  # noqa: E402

# Model figures printed beside each bench's own
MODEL_FIGURES = {
    "tx":  ("a21_mag", "b21_mag", "a31_mag", "b31_mag", "il_tx_ant_db", "iso_tx_rx_db"),
    "ant": ("a32_mag", "b32_mag", "il_ant_rx_db"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="carrier S-parameters of a bench run")
    parser.add_argument("bench", choices=sorted(sparam.BENCHES))
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    args = parser.parse_args(argv)
    try:
        figures = sparam.measure(args.bench, args.dir, args.kit)
        if not args.corner:
            raise model.ModelError("no corner given and SIGNOFF_CORNER is not set")
        modelled = model.carrier_figures(args.kit, args.corner, driven=(args.bench,))
    except (sparam.MeasureError, model.ModelError, sim.SimError, KeyError) as error:
        print(f"sparam: {error}", file=sys.stderr)
        return 1
    for name in MODEL_FIGURES[args.bench]:
        figures[f"model_{name}"] = modelled[name]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
