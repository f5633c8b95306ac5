"""Clamp current peaks over power-gate cycles."""

import bisect
import sys

from measure.waveform import CURRENT, MeasureError, Parser, finite, read, require_span, run

PROGRAM = "measure.powergate"


def measure(args):
    if args.period <= 0:
        raise MeasureError(f"period {args.period:g} s must be positive")
    if args.count < 1:
        raise MeasureError(f"count {args.count} must be at least 1")
    time, (current,) = read(args.file, [CURRENT])
    require_span(time, args.first, args.first + args.count * args.period)

    # Take the largest current into the clamp in each cycle
    peaks = []
    for cycle in range(args.count):
        start = args.first + cycle * args.period
        stop = args.first + (cycle + 1) * args.period
        low = bisect.bisect_left(time, start)
        high = bisect.bisect_left(time, stop)
        if low >= high:
            raise MeasureError(f"cycle {cycle + 1} ({start:g} to {stop:g} s) holds no sample")
        peaks.append(max(current[low:high]))

    figures = [(f"cycle_{cycle}_peak_ma", peak * 1e3) for cycle, peak in enumerate(peaks, 1)]
    return figures + [("i_peak_ma", max(peaks) * 1e3)]


def main(argv=None):
    parser = Parser(
        prog=PROGRAM,
        description=f"Peak {CURRENT} in each power-gate cycle and the worst of them.")
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--period", type=finite, required=True, metavar="SECONDS", help="cycle length")
    parser.add_argument("--count", type=int, required=True, metavar="N", help="number of cycles")
    parser.add_argument("--first", type=finite, default=0.0, metavar="SECONDS",
                        help="start of the first cycle (default 0)")
    return run(PROGRAM, measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
