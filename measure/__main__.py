"""Print a bench's figures from the waveform file in its run folder."""

import argparse
import os
import sys
from pathlib import Path

from .benches import measure
from .waves import MeasureError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--file", default="wave.txt")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="corner name (default $SIGNOFF_CORNER)")
    args = parser.parse_args(argv)
    if not args.dir:
        print("measure: no run folder: set SIGNOFF_DIR or pass --dir", file=sys.stderr)
        return 2

    path = Path(args.dir) / args.file
    print(f"measure: {args.bench} at {args.corner} from {path}", file=sys.stderr)
    try:
        figures = measure(args.bench, path, args.corner)
    except MeasureError as error:
        print(f"measure: {args.bench}: {error}", file=sys.stderr)
        return 1

    # Print every value under its figure name
    for name, value in figures.items():
        for item in value if isinstance(value, list) else [value]:
            print(f"{name} = {item:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
