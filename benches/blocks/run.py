#!/usr/bin/env python3
"""Development block decks at one corner"""
import argparse
import pathlib
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from model import deck  # noqa: E402


def prepare(source, corner, folder):
    """Copy of a deck with the corner's header, absolute includes and the kit's OSDI models"""
    text = source.read_text()
    if not re.search(r"(?m)^\.include\s+corner\.spice\s*$", text):
        raise deck.BenchError(f"{source.name} does not include corner.spice")
    header = folder / "corner.spice"
    header.write_text(deck.corner_header(corner, *deck.corners()[corner]))
    text = re.sub(r"(?m)^\.include\s+corner\.spice\s*$", f".include {header}", text)
    text = re.sub(r"(?m)^\.include\s+(?!/)(\S+)", lambda m: f".include {(source.parent / m.group(1)).resolve()}",
                  text)
    text, count = re.subn(r"(?m)^pre_osdi\s+\S+", f"pre_osdi {deck.osdi_path()}", text)
    if count != 1:
        raise deck.BenchError(f"{source.name} has {count} pre_osdi lines, not one")
    path = folder / source.name
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a development deck of benches/blocks at one corner")
    parser.add_argument("deck", help="deck name, for example dcc_tb")
    parser.add_argument("--corner", default="tt", help="a corner of the locked limits")
    args = parser.parse_args(argv)
    source = HERE / f"{args.deck.removesuffix('.sp')}.sp"
    folder = ROOT / "build" / "blocks" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if args.corner not in deck.corners():
            raise deck.BenchError(f"no corner {args.corner} in the locked limits")
        path = prepare(source, args.corner, folder)
    except (deck.BenchError, OSError) as error:
        print(f"[blocks] FAILED: {error}", file=sys.stderr)
        return 1
    print(f"[blocks] {path.name} at {args.corner} in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdin=subprocess.DEVNULL)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
