"""Post script of the frames bench: every read of one pixel over several frames against its own light."""

import math
import sys

from . import measure
from .post import columns, report

NOMINAL_GAIN = 4.0
FULL_SCALE = 1.0  # V at OUT
BRIGHT_RANGE = (0.5, 1.05)  # of full scale, for the light's own step at COL
LIGHT_FRACTION = 0.01  # of the brightest frame's light; a frame below it is dark
READ_GUARD = 20e-9  # s from the end of the next stage's read to the release of the amplifier
EDGE_MARGIN = 20e-9  # s ahead of the sample, before PHI1X's edge reaches COL
SIGNALS = ("out", "vrefout", "col", "phi1x", "hold", "read", "light")
PIXEL_SIGNALS = ("rst", "pd")


def crossings(times, values, level, rising):
    """Times at which the waveform crosses level in one direction, by linear interpolation."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def average(times, values, start, end):
    """Mean of the waveform from start to end by the trapezoid rule."""
    inner = [(t, v) for t, v in zip(times, values) if start < t < end]
    points = [(start, measure.value_at(times, values, start)), *inner, (end, measure.value_at(times, values, end))]
    area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))
    return area / (end - start)


def waveforms(path, signals=SIGNALS):
    """{signal: values} and the times of a wrdata file, frames.txt by default, that holds signals against one time scale."""
    data = columns(path, len(signals))
    times = data[0]
    if any(scale != times for scale in data[2::2]):
        raise measure.MeasureError(f"{path} holds vectors of different time scales")
    measure._series(times, times)
    return times, dict(zip(signals, data[1::2]))


def frames(times, wave):
    """One dict a read: the sample, the read window, the hold, the light and the read.

    A read is one window of the next stage's strobe. Its frame's signal sample is the last fall of PHI1X
    before the window, and PHI1X must not rise again until READ_GUARD after the window ends. A frame with HOLD high at its
    sample is an offset read. The light's own step is COL just before the frame's light against COL at the
    sample, and a dark frame's step is zero.
    """
    strobe, phi1x, light, hold = wave["read"], wave["phi1x"], wave["light"], wave["hold"]
    starts = crossings(times, strobe, max(strobe) / 2, rising=True)
    ends = crossings(times, strobe, max(strobe) / 2, rising=False)
    if not starts:
        raise measure.MeasureError("the read strobe never rises, so there is no read")
    if len(starts) != len(ends) or any(end <= start for start, end in zip(starts, ends)):
        raise measure.MeasureError(f"the read strobe rises {len(starts)} times and falls {len(ends)} times, not in pairs")
    falls = crossings(times, phi1x, max(phi1x) / 2, rising=False)
    rises = crossings(times, phi1x, max(phi1x) / 2, rising=True)
    peak = max(light)
    lit_spans = []
    threshold = LIGHT_FRACTION * peak if peak > 0 else math.inf
    if peak > 0:
        ons = crossings(times, light, threshold, rising=True)
        offs = crossings(times, light, threshold, rising=False)
        if light[0] > threshold:
            ons.insert(0, times[0])
        if len(offs) < len(ons):
            offs.append(times[-1])
        lit_spans = list(zip(ons, offs))

    found = []
    previous_end = times[0]
    for start, end in zip(starts, ends):
        samples = [fall for fall in falls if previous_end < fall < start]
        if not samples:
            raise measure.MeasureError(f"PHI1X does not fall between {previous_end * 1e6:.4g} us and the read at {start * 1e6:.4g} us")
        sample = samples[-1]
        release = next((rise for rise in rises if rise > sample), None)
        if release is None or release < end:
            raise measure.MeasureError(f"PHI1X rises before the read ending at {end * 1e6:.4g} us is over")
        if release - end < READ_GUARD:
            raise measure.MeasureError(f"the read ending at {end * 1e6:.4g} us ends {(release - end) * 1e9:.3g} ns before "
                                       f"PHI1X rises, inside the {READ_GUARD * 1e9:g} ns guard")

        span = [index for index, moment in enumerate(times) if previous_end < moment <= end]
        lit = [index for index in span if light[index] > threshold]
        overlap = sum(max(0.0, min(off, end) - max(on, sample)) for on, off in lit_spans)
        bright = any(times[index] < sample for index in lit)
        step = 0.0
        if bright:
            before = max(lit[0] - 1, 0)
            step = wave["col"][before] - measure.value_at(times, wave["col"], sample)
        output = average(times, wave["out"], start, end) - average(times, wave["vrefout"], start, end)
        held = measure.value_at(times, hold, sample) > max(phi1x) / 2
        found.append({"sample": sample, "start": start, "end": end, "hold": end - sample, "overlap": overlap, "bright": bright,
                      "step": step, "read": output, "offset": held, "guard": release - end})
        previous_end = end
    return found


def offset_first(times, wave):
    """The frames of a record whose first read is the trim search's offset read and whose others are the pixel's."""
    everything = frames(times, wave)
    if not everything[0]["offset"]:
        raise measure.MeasureError("the first read is not an offset read with HOLD high")
    if any(frame["offset"] for frame in everything[1:]):
        raise measure.MeasureError("HOLD is high at the sample of a pixel's frame")
    if everything[0]["bright"] or everything[0]["overlap"]:
        raise measure.MeasureError("the offset read has light")
    if len(everything) < 2:
        raise measure.MeasureError("no pixel frame follows the offset read")
    return everything


def dark_signal(times, wave, pixel_times, pixel_wave, frame):
    """(COL's fall, PD's fall) over the part of a frame's exposure that its read does not see.

    The exposure runs from the last fall of RST before the sample, and the read comes a delay after the
    last fall of RST before the read window. The read's own droop over that delay cancels against the
    sample's, so the dark signal is what falls between the end of that delay, counted from the exposure's
    start, and the sample. It is zero when the exposure is as long as the read's delay, and negative when
    it is shorter. Both moments are taken EDGE_MARGIN early, because PHI1X's fall kicks COL through Cs.
    """
    rst = pixel_wave["rst"]
    falls = crossings(pixel_times, rst, max(rst) / 2, rising=False)
    opened = [fall for fall in falls if fall < frame["sample"]]
    reset = [fall for fall in falls if frame["sample"] < fall < frame["start"]]
    if not opened or not reset:
        raise measure.MeasureError(f"RST does not fall both before the sample at {frame['sample'] * 1e6:.4g} us "
                                   f"and between it and the read at {frame['start'] * 1e6:.4g} us")
    start = opened[-1] + frame["start"] - reset[-1] - EDGE_MARGIN
    end = frame["sample"] - EDGE_MARGIN
    column = measure.value_at(times, wave["col"], start) - measure.value_at(times, wave["col"], end)
    diode = measure.value_at(pixel_times, pixel_wave["pd"], start) - measure.value_at(pixel_times, pixel_wave["pd"], end)
    return column, diode


def dark(folder):
    """The pixel's dark reads against the trim search's read, and the held COL against a dark pixel's.

    dark_readout_mv is the mean dark read through the pixel less the offset read, referred to COL, and
    hold_level_mv is COL at the offset read's sample, held by the hold follower, less the mean of COL at the
    dark frames' samples. The pixel's own dark signal over an exposure longer than the read's delay lowers
    the sample, so dark_readout_slot_mv adds it back: it is the read against the trim read plus the dark
    signal, with the dark signal taken as COL's own fall (PD's droop through the selected follower).
    """
    times, wave = waveforms(folder / "frames.txt")
    pixel_times, pixel_wave = waveforms(folder / "exposure.txt", PIXEL_SIGNALS)
    everything = offset_first(times, wave)
    if any(frame["bright"] for frame in everything):
        raise measure.MeasureError("a frame of the dark record has light")
    offset, pixel = everything[0], everything[1:]
    read = sum(frame["read"] for frame in pixel) / len(pixel)
    column = sum(measure.value_at(times, wave["col"], frame["sample"]) for frame in pixel) / len(pixel)
    held = measure.value_at(times, wave["col"], offset["sample"])
    signals = [dark_signal(times, wave, pixel_times, pixel_wave, frame) for frame in pixel]
    column_signal = sum(column_fall for column_fall, _ in signals) / len(signals)
    diode_signal = sum(diode_fall for _, diode_fall in signals) / len(signals)
    readout = (read - offset["read"]) / NOMINAL_GAIN
    return {"dark_readout_mv": readout * 1e3, "dark_readout_slot_mv": (readout + column_signal) * 1e3,
            "dark_signal_mv": column_signal * 1e3, "pd_droop_mv": diode_signal * 1e3,
            "hold_level_mv": (held - column) * 1e3, "offset_mv": offset["read"] / NOMINAL_GAIN * 1e3,
            "dark_mv": read / NOMINAL_GAIN * 1e3, "held_col_v": held, "dark_col_v": column, "frame_count": len(pixel)}


def first_row(times, wave, held):
    """The first pixel row's read less the mean of the steady rows, two rows on, referred to COL, in V.

    The record must open with the trim read and then leave the column idle for at least one row time (the
    spacing of the pixel rows' samples) before the first pixel row, with HOLD high throughout when held and
    low for at least one row time when not.
    """
    everything = offset_first(times, wave)
    if any(frame["bright"] for frame in everything):
        raise measure.MeasureError("a frame of the idle record has light")
    pixel = everything[1:]
    if len(pixel) < 3:
        raise measure.MeasureError(f"the idle record has {len(pixel)} pixel rows, not a first row and steady rows after it")
    row = pixel[1]["sample"] - pixel[0]["sample"]
    idle = pixel[0]["sample"] - row
    if idle < everything[0]["end"]:
        raise measure.MeasureError(f"the column is idle for {(pixel[0]['sample'] - everything[0]['end']) * 1e6:.4g} us, "
                                   f"less than a row time of {row * 1e6:.4g} us")
    level = max(wave["hold"]) / 2
    span = [value for moment, value in zip(times, wave["hold"]) if everything[0]["end"] <= moment <= idle]
    if held and min(span) < level:
        raise measure.MeasureError("HOLD falls while the column is idle")
    if not held:
        low = [moment for moment, value in zip(times, wave["hold"]) if everything[0]["end"] <= moment <= pixel[0]["sample"]
               and value < level]
        if not low or low[-1] - low[0] < row:
            raise measure.MeasureError("HOLD is not low for a row time while the column is idle")
    steady = [frame["read"] for frame in pixel[2:]]
    return (pixel[0]["read"] - sum(steady) / len(steady)) / NOMINAL_GAIN


def idle(folder):
    """The first row after an idle column against the steady rows, with HOLD held high while idle and left low."""
    held = first_row(*waveforms(folder / "frames.txt"), held=True)
    unheld = first_row(*waveforms(folder / "frames_unheld.txt"), held=False)
    return {"first_row_mv": held * 1e3, "first_row_unheld_mv": unheld * 1e3}


def figures(folder):
    """Lag, history and the worst read in % of full scale.

    Each read's error is OUT - VREFOUT, less the offset read, plus four times its light's own step at COL.
    Lag is a dark frame right after a full-scale frame against the mean of the dark frames before any light,
    so that it shows what the light left behind and nothing of the trim.
    """
    times, wave = waveforms(folder / "frames.txt")
    everything = offset_first(times, wave)
    offset = everything[0]["read"]
    found = everything[1:]
    for frame in found:
        frame["error"] = frame["read"] - offset + NOMINAL_GAIN * frame["step"]
    full_column = FULL_SCALE / NOMINAL_GAIN
    for number, frame in enumerate(found, 1):
        if frame["bright"] and not BRIGHT_RANGE[0] <= frame["step"] / full_column <= BRIGHT_RANGE[1]:
            raise measure.MeasureError(f"the light of frame {number} moved COL by {frame['step'] * 1e3:.4g} mV, "
                                       f"outside {BRIGHT_RANGE[0]:g} to {BRIGHT_RANGE[1]:g} of full scale")

    bright = [number for number, frame in enumerate(found) if frame["bright"]]
    if not bright:
        raise measure.MeasureError("no frame has light")
    if bright[0] == 0:
        raise measure.MeasureError("no full-scale frame follows dark frames")
    if len(bright) < 2:
        raise measure.MeasureError("no full-scale frame follows another one")
    lagging = [number + 1 for number in bright if number + 1 < len(found) and not found[number + 1]["bright"]]
    if not lagging:
        raise measure.MeasureError("no dark frame follows a full-scale frame")

    def pct(volts):
        return abs(volts) / FULL_SCALE * 100

    before = [frame["read"] for frame in found[:bright[0]]]
    dark_level = sum(before) / len(before)
    first = found[bright[0]]["error"]
    result = {
        "lag_pct": max(pct(found[number]["read"] - dark_level) for number in lagging),
        "history_pct": max(pct(found[number]["error"] - first) for number in bright[1:]),
        "error_pct": max(pct(frame["error"]) for frame in found),
        "hold_us": max(frame["hold"] for frame in everything) * 1e6,
        "overlap_us": max(frame["overlap"] for frame in found) * 1e6,
        "read_guard_ns": min(frame["guard"] for frame in everything) * 1e9,
        "offset_mv": offset * 1e3,
        "frame_count": len(found),
    }
    for number, frame in enumerate(found, 1):
        result[f"frame{number}_read_mv"] = frame["read"] * 1e3
        result[f"frame{number}_step_mv"] = frame["step"] * 1e3
        result[f"frame{number}_error_pct"] = frame["error"] / FULL_SCALE * 100
    return result


def main(argv):
    posts = {"dark": dark, "idle": idle}
    if argv and (len(argv) > 1 or argv[0] not in posts):
        raise SystemExit("usage: python3 -m rowmend.frames [dark | idle]")
    return report(posts[argv[0]] if argv else figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
