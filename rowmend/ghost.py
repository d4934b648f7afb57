"""Post script of the over-exposure bench: the dark and full-scale reads after a frame lit past full scale."""

import sys

from . import frames, measure
from .post import report

OVER_RANGE = 1.5  # of the full-scale frames' light; a frame above it is over-exposed
SAME_LIGHT = 0.01  # both full-scale frames' light agree within this share
BIAS_SIGNALS = ("vbn", "vbns")


def kick(times, values, start, end):
    """The largest move of a line from its level at start, over start to end, with its sign."""
    level = measure.value_at(times, values, start)
    inside = [value - level for moment, value in zip(times, values) if start <= moment <= end]
    return max(inside, key=abs, default=0.0)


def lit_frames(times, wave, found):
    """Each frame's peak light, from the end of the read before it to the end of its own read."""
    peaks = []
    previous_end = times[0]
    for frame in found:
        window = [light for moment, light in zip(times, wave["light"]) if previous_end < moment <= frame["end"]]
        peaks.append(max(window, default=0.0) if frame["bright"] else 0.0)
        previous_end = frame["end"]
    return peaks


def figures(folder):
    """Ghosts of one over-exposed frame in % of full scale, and the kicks on the bias lines in mV.

    ghost_dark_pct is the dark read right after the over-exposed frame against the mean of the pixel's dark
    reads before it. ghost_bright_pct is the first full-scale read after it against the last one before it,
    each read as OUT - VREFOUT, and both frames must have the same light.
    """
    times, wave = frames.waveforms(folder / "frames.txt")
    bias_times, lines = frames.waveforms(folder / "bias.txt", BIAS_SIGNALS)
    everything = frames.offset_first(times, wave)
    found = everything[1:]
    peaks = lit_frames(times, wave, found)
    lit = [peak for peak in peaks if peak > 0]
    if not lit:
        raise measure.MeasureError("no frame has light")
    full_light = min(lit)
    over = [number for number, peak in enumerate(peaks) if peak > OVER_RANGE * full_light]
    if not over:
        raise measure.MeasureError(f"no frame has more than {OVER_RANGE:g} times the full-scale light, so none is over-exposed")
    first = over[0]

    # full-scale frames and the frames around the over-exposed one
    full_column = frames.FULL_SCALE / frames.NOMINAL_GAIN
    full = [number for number, peak in enumerate(peaks) if peak and number not in over]
    for number in full:
        if not frames.BRIGHT_RANGE[0] <= found[number]["step"] / full_column <= frames.BRIGHT_RANGE[1]:
            raise measure.MeasureError(f"the light of frame {number + 1} moved COL by {found[number]['step'] * 1e3:.4g} mV, "
                                       f"outside {frames.BRIGHT_RANGE[0]:g} to {frames.BRIGHT_RANGE[1]:g} of full scale")
    before_dark = [number for number in range(first) if not found[number]["bright"]]
    if not before_dark:
        raise measure.MeasureError("no dark frame comes before the over-exposed frame")
    after = first + 1
    if after >= len(found) or found[after]["bright"]:
        raise measure.MeasureError("no dark frame follows the over-exposed frame")
    before_full = [number for number in full if number < first]
    after_full = [number for number in full if number > first]
    if not before_full:
        raise measure.MeasureError("no full-scale frame comes before the over-exposed frame")
    if not after_full:
        raise measure.MeasureError("no full-scale frame follows the over-exposed frame")
    bright_before, bright_after = before_full[-1], after_full[0]
    if abs(peaks[bright_after] - peaks[bright_before]) > SAME_LIGHT * peaks[bright_before]:
        raise measure.MeasureError(f"the full-scale frames {bright_before + 1} and {bright_after + 1} have different light "
                                   f"({peaks[bright_before] * 1e9:.4g} and {peaks[bright_after] * 1e9:.4g} nA)")

    # ghosts and kicks
    def pct(volts):
        return abs(volts) / frames.FULL_SCALE * 100

    dark_level = sum(found[number]["read"] for number in before_dark) / len(before_dark)
    onset = frames.crossings(times, wave["light"], frames.LIGHT_FRACTION * peaks[first], rising=True)
    start = max([moment for moment in onset if moment < found[first]["sample"]], default=None)
    if start is None:
        raise measure.MeasureError("the over-exposed frame's light starts before the record")
    end = found[after]["end"]
    result = {
        "ghost_dark_pct": pct(found[after]["read"] - dark_level),
        "ghost_bright_pct": pct(found[bright_after]["read"] - found[bright_before]["read"]),
        "over_light": peaks[first] / full_light,
        "vbns_kick_mv": kick(bias_times, lines["vbns"], start, end) * 1e3,
        "vbn_kick_mv": kick(bias_times, lines["vbn"], start, end) * 1e3,
        "vbns_at_ghost_mv": (measure.value_at(bias_times, lines["vbns"], found[after]["sample"])
                             - measure.value_at(bias_times, lines["vbns"], start)) * 1e3,
        "dark_level_mv": dark_level * 1e3,
        "frame_count": len(found),
    }
    for number, frame in enumerate(found, 1):
        result[f"frame{number}_read_mv"] = frame["read"] * 1e3
    return result


def main(argv=()):
    if argv:
        raise SystemExit("usage: python3 -m rowmend.ghost")
    return report(figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
