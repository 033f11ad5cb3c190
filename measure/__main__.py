import argparse
import os
import sys
from pathlib import Path

from .benches import BENCHES
from .waveform import MeasureError


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure", description="print the figures of one bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="folder of the simulation output (default: $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    try:
        folder = options.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no output folder: pass --dir or set SIGNOFF_DIR")
        if not Path(folder).is_dir():
            raise MeasureError(f"{folder}: folder missing")
        for name, value in BENCHES[options.bench](Path(folder)):
            print(f"{name} = {value:.6g}", flush=True)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
