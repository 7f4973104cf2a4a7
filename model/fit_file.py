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


def encode(value):
    """JSON-ready form that keeps dict keys' types, tuples and arrays, so a fit reads back exactly"""
    if isinstance(value, dict):
        return {"dict": [[encode(key), encode(item)] for key, item in value.items()]}
    if isinstance(value, tuple):
        return {"tuple": [encode(item) for item in value]}
    if isinstance(value, np.ndarray):
        return {"array": [encode(item) for item in value.tolist()]}
    if isinstance(value, list):
        return [encode(item) for item in value]
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    if isinstance(value, (int, np.integer)):
        return int(value)
    if isinstance(value, (float, np.floating)):
        return float(value)
    if isinstance(value, str) or value is None:
        return value
    raise ValueError(f"fit file: cannot keep a {type(value).__name__}")


def decode(value):
    if isinstance(value, list):
        return [decode(item) for item in value]
    if isinstance(value, dict):
        if set(value) == {"dict"}:
            return {decode(key): decode(item) for key, item in value["dict"]}
        if set(value) == {"tuple"}:
            return tuple(decode(item) for item in value["tuple"])
        if set(value) == {"array"}:
            return np.asarray(decode(value["array"]), dtype=float)
        raise ValueError(f"fit file: unknown form {sorted(value)}")
    return value


def to_plain(fit):
    return {item.name: encode(getattr(fit, item.name)) for item in fields(fit)}


def from_plain(values):
    """A checked Fit from to_plain's values"""
    known = {item.name for item in fields(Fit)}
    missing, unknown = known - set(values) - {"notes"}, set(values) - known
    if missing or unknown:
        raise ValueError(f"fit file: missing {sorted(missing)}, unknown {sorted(unknown)}")
    return Fit(**{name: decode(value) for name, value in values.items()}).check()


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
