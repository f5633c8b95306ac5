"""Clamp release time."""

import math
import sys

from measure.waveform import CURRENT, MeasureError, Parser, finite, note, read, run

PROGRAM = "measure.release"


def measure(args):
    if args.threshold <= 0:
        raise MeasureError(f"threshold {args.threshold:g} A must be positive")
    time, (current,) = read(args.file, [CURRENT])
    if not time[0] <= args.start < time[-1]:
        raise MeasureError(f"start {args.start:g} s is outside the record ({time[0]:g} to {time[-1]:g} s)")

    # Find the last sample after the start that is above the threshold
    first = next(index for index, moment in enumerate(time) if moment >= args.start)
    above = [index for index in range(first, len(time)) if abs(current[index]) > args.threshold]
    if not above:
        note(PROGRAM, f"|{CURRENT}| never exceeds {args.threshold:g} A after {args.start:g} s")
        return [("release_us", 0.0)]
    last = above[-1]
    if last == len(time) - 1:
        note(PROGRAM, f"the clamp had not released by the end of the record ({time[-1]:g} s), "
                      "so release_us is a lower bound")
        return [("release_us", (time[-1] - args.start) * 1e6)]

    # Interpolate the crossing on the signed current, so that a sign change
    # between the two samples still lands on the level the current left from.
    level = math.copysign(args.threshold, current[last])
    fraction = (current[last] - level) / (current[last] - current[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return [("release_us", (crossing - args.start) * 1e6)]


def main(argv=None):
    parser = Parser(
        prog=PROGRAM,
        description=f"Time from the pulse start until |{CURRENT}| last exceeds the threshold.")
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--start", type=finite, required=True, metavar="SECONDS", help="pulse start")
    parser.add_argument("--threshold", type=finite, default=10e-6, metavar="AMPS",
                        help="release level (default 10e-6)")
    return run(PROGRAM, measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
