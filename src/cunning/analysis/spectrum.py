"""Spectrum, energy and overlap measures"""

import argparse
import math
import sys

import numpy as np

from cunning.analysis.delay import WaveError, crossings, format_value, read_blocks

LOAD = "v(load)"
VECTORS = (LOAD,)

# Pattern and grid
PATTERN_BITS = 31
BIT_S = 5e-9
PERIOD_S = 155e-9
WARMUP_S = 20e-9
STEP_S = 5e-12
LOAD_OHM = 50.0
PULSES = 16
RESOLUTION_HZ = 1e6
TIME_TOLERANCE_S = 1e-15

# Band and mask
BAND_DROP_DB = 10.0
BAND_LOW_HZ = 3.1e9
BAND_HIGH_HZ = 5.0e9
PRF_HZ = 200e6
MASK_BACKOFF_DB = 3.0
ENERGY_MATCH_DB = 1.0

# FCC indoor limits: low GHz, high GHz, dBm/MHz
MASK = (
    (0.5, 0.96, -41.3),
    (0.96, 1.61, -75.3),
    (1.61, 1.99, -53.3),
    (1.99, 3.1, -51.3),
    (3.1, 10.6, -41.3),
    (10.6, 50.6, -51.3),
)
MASK_LOW_HZ = MASK[0][0] * 1e9
MASK_HIGH_HZ = MASK[-1][1] * 1e9


def prbs5():
    """Return one period of the x^5 + x^3 + 1 sequence from a register of ones."""
    register = [1] * 5
    bits = []
    for _ in range(PATTERN_BITS):
        bits.append(register[4])
        register = [register[4] ^ register[2]] + register[:4]
    return bits


def mask_dbm(freq_hz):
    """Return the mask limit at each frequency, the lower limit on a boundary, nan outside the mask."""
    # Round to whole hertz, since lines such as k / PERIOD_S land on the boundaries
    freq = np.round(np.asarray(freq_hz, dtype=float))
    limit = np.full(freq.shape, math.inf)
    for low, high, level in MASK:
        inside = (freq >= round(low * 1e9)) & (freq <= round(high * 1e9))
        limit[inside] = np.minimum(limit[inside], level)
    limit[np.isinf(limit)] = math.nan
    return float(limit) if limit.ndim == 0 else limit


def check_wave(time, value, name="waveform"):
    """Return time and value as arrays after checking their shape, their numbers and time's order."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise WaveError(f"{name}: {time.size} times against {value.size} values")
    if time.size < 2:
        raise WaveError(f"{name}: {time.size} points, at least 2 needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveError(f"{name}: a sample is nan or infinite")
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{name}: time does not increase")
    return time, value


def check_cover(time, start, stop, name):
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise WaveError(f"{name}: window {start} to {stop} s is not a forward span")
    if time[0] > start + TIME_TOLERANCE_S or time[-1] < stop - TIME_TOLERANCE_S:
        raise WaveError(f"{name}: runs from {time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns, "
                        f"not over {start * 1e9:.4f} to {stop * 1e9:.4f} ns")


def resample(time, value, start, stop, step=STEP_S):
    """Return the wave on the grid start + n step, stop excluded, by linear interpolation."""
    time, value = check_wave(time, value)
    check_cover(time, start, stop, "waveform")
    if not step > 0:
        raise WaveError(f"step {step} s is not positive")
    count = round((stop - start) / step)
    if count < 2:
        raise WaveError(f"window of {count} samples, at least 2 needed")
    return np.interp(start + np.arange(count) * step, time, value)


def window(time, value, start, stop, name="waveform"):
    """Return the samples inside the window with both ends interpolated."""
    time, value = check_wave(time, value, name)
    check_cover(time, start, stop, name)
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, value)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], value[inside], [ends[1]])))


def to_dbm(watts):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.asarray(watts) / 1e-3)


def line_psd(time, volts, start=WARMUP_S, period=PERIOD_S, step=STEP_S):
    """Return the frequencies and powers in dBm of the pattern's lines, DC and Nyquist left out."""
    samples = resample(time, volts, start, start + period, step)
    count = samples.size
    lines = np.fft.rfft(samples) / count
    index = np.arange(1, (count + 1) // 2)
    power = 2 * np.abs(lines[index]) ** 2 / LOAD_OHM
    return index / period, to_dbm(power)


def psd_margin_db(freqs_hz, dbm):
    """Return the least margin of the lines under the mask and its frequency; ties go to the lower line."""
    freqs = np.asarray(freqs_hz, dtype=float)
    dbm = np.asarray(dbm, dtype=float)
    if freqs.shape != dbm.shape or freqs.ndim != 1:
        raise WaveError(f"{freqs.size} frequencies against {dbm.size} powers")
    if np.any(np.isnan(freqs)) or np.any(np.isnan(dbm)):
        raise WaveError("a line frequency or power is nan")
    limit = mask_dbm(freqs)
    judged = ~np.isnan(limit)
    if not np.any(judged):
        raise WaveError(f"no line from {MASK_LOW_HZ / 1e9:g} to {MASK_HIGH_HZ / 1e9:g} GHz")
    if np.all(np.isneginf(dbm[judged])):
        raise WaveError("no line in the mask carries power")
    margins = limit[judged] - dbm[judged]
    least = np.min(margins)
    freq = np.min(freqs[judged][margins == least])
    return float(least), float(freq)


def slot_transform(time, volts, slot_start, slot=BIT_S, step=STEP_S, resolution=RESOLUTION_HZ):
    """Return the grid frequencies and the Fourier transform of one slot, zero-padded to the resolution."""
    samples = resample(time, volts, slot_start, slot_start + slot, step)
    count = round(1 / (resolution * step))
    if count < samples.size:
        raise WaveError(f"resolution {resolution:g} Hz is coarser than the slot of {slot * 1e9:g} ns")
    transform = np.fft.rfft(samples, n=count) * step
    return np.arange(transform.size) / (count * step), transform


def density_db(transform):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.abs(transform) ** 2)


def esd_db(time, volts, slot_start, slot=BIT_S, step=STEP_S, resolution=RESOLUTION_HZ):
    """Return the grid frequencies and the energy spectral density of one slot in dB re 1 V^2 s^2."""
    freqs, transform = slot_transform(time, volts, slot_start, slot, step, resolution)
    return freqs, density_db(transform)


def crossing(freqs, levels, below, above, level):
    """Return the frequency where the density passes the level between two grid points, linear in dB."""
    if math.isinf(levels[below]) or math.isinf(levels[above]):
        return float(freqs[above] if math.isinf(levels[below]) else freqs[below])
    fraction = (level - levels[below]) / (levels[above] - levels[below])
    return float(freqs[below] + fraction * (freqs[above] - freqs[below]))


def band_edges(freqs_hz, esd_db, drop=BAND_DROP_DB):
    """Return the lowest and the highest frequency where the density is within drop of its peak."""
    freqs = np.asarray(freqs_hz, dtype=float)
    levels = np.asarray(esd_db, dtype=float)
    if freqs.ndim != 1 or freqs.shape != levels.shape:
        raise WaveError(f"{freqs.size} frequencies against {levels.size} densities")
    if freqs.size == 0:
        raise WaveError("empty spectrum")
    if np.any(np.isnan(freqs)) or np.any(np.isnan(levels)):
        raise WaveError("a frequency or density is nan")
    if np.any(np.diff(freqs) <= 0):
        raise WaveError("frequencies do not increase")
    peak = np.max(levels)
    if not math.isfinite(peak):
        raise WaveError("spectrum is flat zero" if peak < 0 else "spectrum has an infinite density")
    level = peak - drop
    over = np.flatnonzero(levels >= level)

    # Lower edge
    first = over[0]
    low = float(freqs[0]) if first == 0 else crossing(freqs, levels, first - 1, first, level)

    # Upper edge
    last = over[-1]
    if last == freqs.size - 1:
        raise WaveError(f"band reaches the end of the grid at {freqs[-1] / 1e9:g} GHz")
    return low, crossing(freqs, levels, last + 1, last, level)


def band_inside(low_hz, high_hz):
    """Whether the band lies within the allotted band."""
    if math.isnan(low_hz) or math.isnan(high_hz):
        raise WaveError("band edge is nan")
    return bool(low_hz >= BAND_LOW_HZ and high_hz <= BAND_HIGH_HZ)


def pulse_energy_j(time, volts, slot_start, slot=BIT_S):
    """Return the energy the slot's pulse leaves in the load."""
    samples = resample(time, volts, slot_start, slot_start + slot)
    return float(np.sum(samples ** 2) * STEP_S / LOAD_OHM)


def energy_pj(time, currents, supply_volts, start, stop, pulses=PULSES):
    """Return the energy the supplies deliver over the window, in pJ a pulse; source currents are negative."""
    if not currents:
        raise WaveError("no supply current")
    if isinstance(supply_volts, dict):
        if set(supply_volts) != set(currents):
            raise WaveError(f"supplies {sorted(supply_volts)} against currents {sorted(currents)}")
        volts = supply_volts
    else:
        volts = dict.fromkeys(currents, supply_volts)
    if not pulses > 0:
        raise WaveError(f"{pulses} pulses")

    energy = 0.0
    for name, current in currents.items():
        if not math.isfinite(volts[name]):
            raise WaveError(f"{name}: supply {volts[name]} V")
        times, values = window(time, current, start, stop, name)
        energy -= volts[name] * np.trapezoid(values, times)
    return energy * 1e12 / pulses


def spans(time, value, threshold):
    """Return (start, end) of each stretch at or over the threshold; one open at the record's end runs to it."""
    times, _ = crossings(time, value, threshold)
    if value[0] >= threshold:
        times = np.concatenate(([time[0]], times))
    if value[-1] >= threshold:
        times = np.concatenate((times, [time[-1]]))
    return list(zip(times[0::2], times[1::2]))


def overlap_ps(time, current_p, current_n, fraction=0.1):
    """Return the longest time, in ps, that both devices carry more than the fraction of their own peaks."""
    time, current_p = check_wave(time, current_p, "p current")
    _, current_n = check_wave(time, current_n, "n current")
    if not 0 < fraction < 1:
        raise WaveError(f"fraction {fraction} is not between 0 and 1")

    # Find each device's stretches from its own peak
    stretches, conducting = [], []
    for name, current in (("p", np.abs(current_p)), ("n", np.abs(current_n))):
        peak = np.max(current)
        if peak == 0:
            raise WaveError(f"{name} device never conducts")
        stretches.append(spans(time, current, fraction * peak))
        conducting.append(current[[0, -1]] >= fraction * peak)

    # Refuse an overlap cut off by the record, since its length is unknown
    both = conducting[0] & conducting[1]
    if np.any(both):
        raise WaveError(f"both devices conduct at the {'start' if both[0] else 'end'} of the record")

    # Take the longest common stretch
    longest = 0.0
    for p_start, p_end in stretches[0]:
        for n_start, n_end in stretches[1]:
            longest = max(longest, min(p_end, n_end) - max(p_start, n_start))
    return longest * 1e12


def lobe_widths(time, wave, threshold):
    """Return the width of each pulse over the threshold of a wave that starts and ends low."""
    time, wave = check_wave(time, wave)
    if not math.isfinite(threshold):
        raise WaveError(f"threshold {threshold}")
    if wave[0] >= threshold or wave[-1] >= threshold:
        raise WaveError(f"wave is high at its {'start' if wave[0] >= threshold else 'end'}")
    pulses = spans(time, wave, threshold)
    if not pulses:
        raise WaveError("wave has no lobe")
    return [float(end - start) for start, end in pulses]


def train_width_err_ps(widths_s, tuned_s, expected=6):
    """Return the largest miss of a lobe width from the tuned width, in ps."""
    widths = np.asarray(widths_s, dtype=float)
    if widths.size != expected:
        raise WaveError(f"{widths.size} lobes, {expected} expected")
    if np.any(np.isnan(widths)) or math.isnan(tuned_s):
        raise WaveError("a lobe width is nan")
    return float(np.max(np.abs(widths - tuned_s)) * 1e12)


def pulse_in_mask(time, volts, slot_start, settled_energy_j, duty=16 / 31):
    """Return the band, the mask margin of the pulse's lines at the PRF and its energy against the settled one."""
    if not (math.isfinite(settled_energy_j) and settled_energy_j > 0):
        raise WaveError(f"settled energy {settled_energy_j} J is not positive")

    # Band of the slot
    freqs, transform = slot_transform(time, volts, slot_start)
    low, high = band_edges(freqs, density_db(transform))

    # Lines at the PRF harmonics, read off the grid
    spacing = freqs[1]
    per_line = PRF_HZ / spacing
    if abs(per_line - round(per_line)) > 1e-6:
        raise WaveError(f"grid of {spacing:g} Hz does not hold the {PRF_HZ / 1e6:g} MHz lines")
    harmonics = np.arange(1, (freqs.size - 1) // round(per_line) + 1)
    power = 2 * np.abs(duty * PRF_HZ * transform[harmonics * round(per_line)]) ** 2 / LOAD_OHM
    margin, _ = psd_margin_db(harmonics * PRF_HZ, to_dbm(power))

    # Energy against the settled pulse
    energy = pulse_energy_j(time, volts, slot_start)
    with np.errstate(divide="ignore"):
        energy_db = float(10 * np.log10(energy / settled_energy_j))

    inside = band_inside(low, high) and margin >= MASK_BACKOFF_DB and abs(energy_db) <= ENERGY_MATCH_DB
    return {"low_hz": low, "high_hz": high, "margin_db": margin, "energy_db": energy_db, "inside": inside}


def measure(block, slot_start):
    """Return the figures of one run as (name, value) rows, in print order."""
    time, volts = block["time"], block[LOAD]
    freqs, dbm = line_psd(time, volts)
    margin, worst = psd_margin_db(freqs, dbm)
    low, high = band_edges(*esd_db(time, volts, slot_start))
    _, pattern = window(time, volts, WARMUP_S, WARMUP_S + PERIOD_S, LOAD)
    return [
        ("band_low_ghz", low / 1e9),
        ("band_high_ghz", high / 1e9),
        ("psd_margin_db", margin),
        ("worst_line_ghz", worst / 1e9),
        ("vpp_mv", (np.max(pattern) - np.min(pattern)) * 1e3),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cunning.analysis.spectrum",
        description="Measure the band, the mask margin and the swing of the transmitter's load voltage.",
    )
    parser.add_argument("wavefile", help="wrdata file with time and v(load)")
    parser.add_argument("--slot-start", type=float, required=True, help="start of the settled bit slot, in ns")
    arguments = parser.parse_args(argv)

    try:
        blocks = read_blocks(arguments.wavefile, VECTORS)
        if len(blocks) != 1:
            raise WaveError(f"{arguments.wavefile}: {len(blocks)} blocks, 1 expected")
        try:
            rows = measure(blocks[0], arguments.slot_start * 1e-9)
        except WaveError as error:
            raise WaveError(f"{arguments.wavefile}: {error}") from None
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for name, value in rows:
        print(f"{name} = {format_value(float(value))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
