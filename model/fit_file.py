"""Fits kept as JSON"""
import argparse
import json
import math
import pathlib
import sys
from dataclasses import fields

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model.params import Fit  # noqa: E402

GENERATOR = "python3 model/fit_file.py --corner CORNER --out tests/cases/fits/CORNER.json (make fits)"


def to_plain(fit):
    """A Fit as JSON-ready values; dict keys become strings and arrays lists"""
    values = {}
    for item in fields(fit):
        value = getattr(fit, item.name)
        if isinstance(value, np.ndarray):
            value = [float(x) for x in value]
        elif isinstance(value, tuple):
            value = [float(x) for x in value]
        elif isinstance(value, dict):
            value = {str(key): (float(x) if isinstance(x, (int, float, np.floating)) else x)
                     for key, x in value.items()}
        elif isinstance(value, (np.floating, np.integer)):
            value = float(value)
        values[item.name] = value
    return values


def from_plain(values):
    """A checked Fit from to_plain's values"""
    known = {item.name for item in fields(Fit)}
    missing, unknown = known - set(values) - {"notes"}, set(values) - known
    if missing or unknown:
        raise ValueError(f"fit file: missing {sorted(missing)}, unknown {sorted(unknown)}")
    values = dict(values)
    values["band_swing"] = tuple(float(x) for x in values["band_swing"])
    values["offset_steps"] = tuple(float(x) for x in values["offset_steps"])
    values["shape"] = np.asarray(values["shape"], dtype=float)
    values["cki_duty_error"] = {float(key): float(x) for key, x in values["cki_duty_error"].items()}
    values["near_windows"] = {key: float(x) for key, x in values["near_windows"].items()}
    return Fit(**values).check()


def save(fit, path, source):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps({"generated_by": GENERATOR, "source": source, "fit": to_plain(fit)}, indent=1,
                      allow_nan=False)
    path.write_text(text + "\n")


def load(path):
    """The Fit of a file written by save"""
    try:
        data = json.loads(pathlib.Path(path).read_text())
        return from_plain(data["fit"])
    except (OSError, KeyError, TypeError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: no fit ({error})") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the model at a corner and keep the fit")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    from model.deck import BenchError, Corner, log
    from model.fit import fit_corner
    try:
        corner = Corner(args.corner)
        fit = fit_corner(corner)
        save(fit, args.out, f"model fit at {corner.name} from the block benches on the netlists of spice/")
    except (BenchError, ValueError, OSError) as error:
        print(f"[fit] FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    log(f"fit of {corner.name} written to {args.out}")
    return 0 if math.isfinite(fit.vdd) else 1


if __name__ == "__main__":
    sys.exit(main())
