"""Figures of a deck's waveforms, read from the file that the deck wrote in its run folder."""
import argparse
import os
import sys
from pathlib import Path

from wstrip import measure


def waveforms(name, count):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    columns = measure.read_columns(folder / name, 2 * count)
    # wrdata writes a time column before every vector
    return columns[0], columns[1::2]


def overshoot(args):
    time, waves = waveforms(args.file, args.count)
    worst = max(measure.overshoot(time, wave, args.start, *args.settle) for wave in waves)
    print(f"overshoot = {worst:.6g}")


def settle(args):
    time, waves = waveforms(args.file, args.count)
    if len(args.read) != len(args.final):
        raise measure.MeasurementError("each read time needs its final time")
    worst = max(measure.settling_error(time, wave, read, final)
                for wave in waves for read, final in zip(args.read, args.final))
    print(f"error = {worst * 1e3:.6g}")


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="figure", required=True)
    step = commands.add_parser("overshoot")
    step.add_argument("file")
    step.add_argument("--count", type=int, default=1)
    step.add_argument("--start", type=float, required=True)
    step.add_argument("--settle", type=float, nargs=2, required=True)
    step.set_defaults(run=overshoot)
    slot = commands.add_parser("settle")
    slot.add_argument("file")
    slot.add_argument("--count", type=int, default=1)
    slot.add_argument("--read", type=float, action="append", required=True)
    slot.add_argument("--final", type=float, action="append", required=True)
    slot.set_defaults(run=settle)
    args = parser.parse_args()
    try:
        args.run(args)
    except (OSError, measure.MeasurementError) as failure:
        print(f"post failed: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
