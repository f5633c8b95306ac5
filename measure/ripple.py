"""Clamp current ripple."""

import bisect
import sys

from measure.waveform import CURRENT, MeasureError, Parser, finite, read, require_span, run

PROGRAM = "measure.ripple"


def value_at(time, values, moment):
    index = bisect.bisect_right(time, moment)
    if index == 0:
        return values[0]
    if index == len(time):
        return values[-1]
    fraction = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def measure(args):
    start, stop = args.start, args.stop
    if not start < stop:
        raise MeasureError(f"--from {start:g} s must come before --to {stop:g} s")
    time, (current,) = read(args.file, [CURRENT])
    require_span(time, start, stop)

    # Count the samples inside the window
    low = bisect.bisect_left(time, start)
    high = bisect.bisect_right(time, stop)
    if high - low < 3:
        raise MeasureError(f"the window {start:g} to {stop:g} s holds {high - low} samples, fewer than 3")

    # Clip the trace to the window with interpolated ends
    moments = [start] + [time[index] for index in range(low, high) if start < time[index] < stop] + [stop]
    levels = [value_at(time, current, moment) for moment in moments]

    # Take the time-weighted mean
    area = sum((moments[index + 1] - moments[index]) * (levels[index + 1] + levels[index]) / 2
               for index in range(len(moments) - 1))
    mean = area / (stop - start)
    if mean <= 0:
        raise MeasureError(f"mean {CURRENT} from {start:g} to {stop:g} s is {mean * 1e3:.4g} mA, "
                           "so the clamp is not conducting and ripple has no meaning")

    return [("ripple_pct", (max(levels) - min(levels)) / mean * 100),
            ("i_mean_ma", mean * 1e3)]


def main(argv=None):
    parser = Parser(
        prog=PROGRAM,
        description=f"Peak-to-peak {CURRENT} over its time-weighted mean inside a window.")
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--from", dest="start", type=finite, required=True, metavar="SECONDS",
                        help="window start")
    parser.add_argument("--to", dest="stop", type=finite, required=True, metavar="SECONDS",
                        help="window end")
    return run(PROGRAM, measure, parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
