"""Figures of a deck's waveforms, read from the file that the deck wrote in its run folder."""
import argparse
import os
import sys
from pathlib import Path

from wstrip import measure


def waveforms(name, count):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    check_operating_point(folder / "run.log")
    columns = measure.read_columns(folder / name, 2 * count)
    # wrdata writes a time column before every vector
    return columns[0], columns[1::2]


def check_operating_point(log):
    """Every operating point of the deck, found as a start-up transient, must finish."""
    if not log.exists():
        raise measure.MeasurementError(f"no simulator log {log}")
    text = log.read_text(errors="replace")
    started = text.count("Transient op started")
    finished = text.count("Transient op finished successfully")
    if finished < started:
        raise measure.MeasurementError("an operating point was not found")


def overshoot(args):
    time, waves = waveforms(args.file, args.count)
    # one start and settling window for every wave, or one each
    starts = args.start * len(waves) if len(args.start) == 1 else args.start
    windows = args.settle * len(waves) if len(args.settle) == 1 else args.settle
    if len(starts) != len(waves) or len(windows) != len(waves):
        raise measure.MeasurementError("give one start and window, or one for each wave")
    worst = max(measure.overshoot(time, wave, start, *window, trend=args.trend)
                for wave, start, window in zip(waves, starts, windows))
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
    step.add_argument("--start", type=float, action="append", required=True)
    step.add_argument("--settle", type=float, nargs=2, action="append", required=True)
    step.add_argument("--trend", action="store_true",
                      help="settled value is a line fitted over the window (a decaying step)")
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
