"""Clamp release time."""

import math
import sys

from measure.waveform import CURRENT, MeasureError, Parser, finite, note, read, run

PROGRAM = "measure.release"
SCALES = {"us": 1e6, "ns": 1e9}


def stimulus_end(time, stimulus, tolerance):
    # Find the last sample off the final level, then interpolate where the
    # stimulus enters the tolerance band on the way to the next sample.
    final = stimulus[-1]
    outside = [index for index, level in enumerate(stimulus) if abs(level - final) > tolerance]
    if not outside:
        raise MeasureError(f"the stimulus stays within {tolerance:g} V of {final:g} V over the whole record")
    last = outside[-1]
    edge = math.copysign(tolerance, stimulus[last] - final) + final
    fraction = (stimulus[last] - edge) / (stimulus[last] - stimulus[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def measure(args):
    if args.threshold <= 0:
        raise MeasureError(f"threshold {args.threshold:g} A must be positive")
    if args.tolerance <= 0:
        raise MeasureError(f"tolerance {args.tolerance:g} V must be positive")
    scale = SCALES[args.unit]
    figure = f"release_{args.unit}"

    # Start at the given time or at the end of the stimulus
    if args.stimulus is None:
        time, (current,) = read(args.file, [CURRENT])
        start = args.start
    else:
        time, (current, stimulus) = read(args.file, [CURRENT, args.stimulus])
        start = stimulus_end(time, stimulus, args.tolerance)
        note(PROGRAM, f"{args.stimulus} settles at {start:.6g} s")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s is outside the record ({time[0]:g} to {time[-1]:g} s)")

    # Find the last sample after the start that is above the threshold
    first = next(index for index, moment in enumerate(time) if moment >= start)
    above = [index for index in range(first, len(time)) if abs(current[index]) > args.threshold]
    if not above:
        note(PROGRAM, f"|{CURRENT}| never exceeds {args.threshold:g} A after {start:g} s")
        return [(figure, 0.0)]
    last = above[-1]
    if last == len(time) - 1:
        note(PROGRAM, f"the clamp had not released by the end of the record ({time[-1]:g} s), "
                      f"so {figure} is a lower bound")
        return [(figure, (time[-1] - start) * scale)]

    # Interpolate the crossing on the signed current, so that a sign change
    # between the two samples still lands on the level the current left from.
    level = math.copysign(args.threshold, current[last])
    fraction = (current[last] - level) / (current[last] - current[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return [(figure, (crossing - start) * scale)]


def main(argv=None):
    parser = Parser(
        prog=PROGRAM,
        description=f"Time from the pulse start, or from the end of the stimulus, until "
                    f"|{CURRENT}| last exceeds the threshold.")
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    origin = parser.add_mutually_exclusive_group(required=True)
    origin.add_argument("--start", type=finite, metavar="SECONDS", help="pulse start")
    origin.add_argument("--stimulus", metavar="COLUMN",
                        help="start where this column settles at its final level (end of the event)")
    parser.add_argument("--tolerance", type=finite, default=1e-3, metavar="VOLTS",
                        help="band around the final level of the stimulus (default 1e-3)")
    parser.add_argument("--threshold", type=finite, default=10e-6, metavar="AMPS",
                        help="release level (default 10e-6)")
    parser.add_argument("--unit", choices=sorted(SCALES), default="us",
                        help="unit of the figure, release_us or release_ns (default us)")
    return run(PROGRAM, measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
