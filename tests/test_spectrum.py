"""Spectrum, energy and overlap measure tests"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cunning.analysis import delay, spectrum

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "src"
STOP_S = spectrum.WARMUP_S + spectrum.PERIOD_S
SETTLED_SLOT_S = spectrum.WARMUP_S + 2 * spectrum.BIT_S
PRF_LINE = spectrum.PATTERN_BITS


# Synthetic waveforms, times in seconds


def grid(step=spectrum.STEP_S, stop=STOP_S, start=0.0):
    return start + np.arange(round((stop - start) / step) + 1) * step


def amplitude_of(dbm):
    """Amplitude of a sine whose line carries dbm into the load: P = A^2 / 2 / 50 ohm."""
    return math.sqrt(2 * spectrum.LOAD_OHM * 1e-3 * 10 ** (dbm / 10))


def line_sines(lines, time=None):
    """Sum of sines, each given as (line index k, power in dBm), on whole cycles of the pattern period."""
    time = grid() if time is None else time
    wave = np.zeros_like(time)
    for k, dbm in lines:
        wave += amplitude_of(dbm) * np.sin(2 * np.pi * k / spectrum.PERIOD_S * time)
    return time, wave


def gaussian_burst(low_hz, high_hz, amplitude=1.0, bits=None, step=1e-12):
    """One Gaussian pulse centred in each slot of a 1 bit, the pattern running on through the warm-up.

    The ESD of A exp(-t^2 / 2 s^2) cos(2 pi f0 t) is (A s sqrt(2 pi) / 2)^2 [exp(-2 pi^2 s^2 (f - f0)^2)
    + exp(-2 pi^2 s^2 (f + f0)^2)]^2, so it falls 10 dB at f0 +- sqrt(ln 10) / (2 pi s). The image term is
    exp(-2 pi^2 s^2 (f + f0)^2) against exp(-ln 10 / 2) = 0.32 at the lower edge; for f0 = 3.95 GHz, s = 0.26 ns
    and f = 3.02 GHz its exponent is -65, some 1e-28, so the edges hold to far below a hertz.
    """
    bits = spectrum.prbs5() if bits is None else bits
    centre = (low_hz + high_hz) / 2
    sigma = math.sqrt(math.log(10)) / (2 * math.pi * (high_hz - low_hz) / 2)
    time = grid(step)
    wave = np.zeros_like(time)
    warmup_slots = round(spectrum.WARMUP_S / spectrum.BIT_S)
    for slot in range(round(STOP_S / spectrum.BIT_S)):
        if bits[(slot - warmup_slots) % len(bits)]:
            offset = time - (slot + 0.5) * spectrum.BIT_S
            wave += amplitude * np.exp(-offset ** 2 / (2 * sigma ** 2)) * np.cos(2 * np.pi * centre * offset)
    return time, wave


def trapezoid(time, corners, peak):
    return np.interp(time, corners, [0.0, peak, peak, 0.0])


def conducting(time, above_from, above_to, peak, edge=10e-12):
    """Current pulse with edges of edge that passes a tenth of its peak at above_from and above_to."""
    corners = [above_from - edge / 10, above_from + edge * 9 / 10, above_to - edge * 9 / 10, above_to + edge / 10]
    return trapezoid(time, corners, peak)


def write_wave(path, time, volts):
    """Write one block as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    header = " " + "".join(f"{name:<16}" for name in ("time", spectrum.LOAD))
    np.savetxt(path, np.column_stack([time, volts]), fmt="%.10e", header=header, comments="")
    return path


def run_cli(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(SOURCE))
    return subprocess.run([sys.executable, "-m", "cunning.analysis.spectrum", *arguments],
                          capture_output=True, text=True, env=environment)


def parse_figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


# Pattern


def test_prbs5_is_a_maximal_sequence():
    bits = spectrum.prbs5()
    print("prbs5", "".join(map(str, bits)))
    assert len(bits) == 31 and sum(bits) == 16 and bits[:5] == [1] * 5
    for shift in range(1, 31):
        assert bits[shift:] + bits[:shift] != bits, f"period {shift}"
    windows = ["".join(map(str, (bits + bits[:4])[start:start + 5])) for start in range(31)]
    assert sorted(windows) == sorted(f"{value:05b}" for value in range(1, 32))


# Mask


@pytest.mark.parametrize("freq_hz, limit", [
    (0.5e9, -41.3), (0.7e9, -41.3), (0.96e9, -75.3), (1.2e9, -75.3), (1.61e9, -75.3), (1.8e9, -53.3),
    (1.99e9, -53.3), (2.5e9, -51.3), (3.1e9, -51.3), (3.1e9 + 1, -41.3), (4.0e9, -41.3),
    (10.6e9 - 1, -41.3), (10.6e9, -51.3), (1643 / spectrum.PERIOD_S, -51.3), (50.6e9, -51.3),
])
def test_mask_takes_the_lower_limit_on_a_boundary(freq_hz, limit):
    print(f"{freq_hz / 1e9:.9f} GHz: {spectrum.mask_dbm(freq_hz)} dBm/MHz")
    assert spectrum.mask_dbm(freq_hz) == limit


@pytest.mark.parametrize("freq_hz", [0.0, 0.5e9 - 1, 50.6e9 + 1, 80e9])
def test_mask_judges_nothing_outside_its_range(freq_hz):
    print(f"{freq_hz / 1e9:.9f} GHz is outside the mask")
    assert math.isnan(spectrum.mask_dbm(freq_hz))


def test_mask_takes_arrays():
    freqs = np.array([0.4e9, 0.96e9, 4e9, 10.6e9, 60e9])
    limits = spectrum.mask_dbm(freqs)
    print(limits)
    assert np.array_equal(limits, [math.nan, -75.3, -41.3, -51.3, math.nan], equal_nan=True)


# Resampling


def test_one_period_gives_31000_samples():
    time, wave = line_sines([(620, -10.0)], grid(1e-12))
    samples = spectrum.resample(time, wave, spectrum.WARMUP_S, STOP_S)
    print(f"{samples.size} samples over the period")
    assert samples.size == 31000


@pytest.mark.parametrize("start, stop, message", [
    (spectrum.WARMUP_S, STOP_S + 1e-12, "not over"),
    (-1e-12, spectrum.PERIOD_S, "not over"),
    (spectrum.WARMUP_S, spectrum.WARMUP_S, "forward"),
])
def test_a_window_off_the_record_fails(start, stop, message):
    time, wave = line_sines([(620, -10.0)])
    with pytest.raises(delay.WaveError, match=message) as caught:
        spectrum.resample(time, wave, start, stop)
    print(caught.value)


@pytest.mark.parametrize("step", [0.0, -5e-12, math.nan])
def test_a_step_that_is_not_positive_fails(step):
    time, wave = line_sines([(620, -10.0)])
    with pytest.raises(delay.WaveError, match="not positive") as caught:
        spectrum.resample(time, wave, 0.0, 1e-9, step)
    print(caught.value)


def test_a_window_within_a_femtosecond_of_the_ends_is_covered():
    time, wave = line_sines([(620, -10.0)])
    samples = spectrum.resample(time, wave, -0.9e-15, time[-1] + 0.9e-15)
    print(f"{samples.size} samples")
    assert samples.size == 35000


@pytest.mark.parametrize("side", ["start", "stop"])
def test_a_window_just_past_a_femtosecond_fails(side):
    time, wave = line_sines([(620, -10.0)])
    start, stop = (-1.1e-15, time[-1]) if side == "start" else (0.0, time[-1] + 1.1e-15)
    with pytest.raises(delay.WaveError, match="not over") as caught:
        spectrum.resample(time, wave, start, stop)
    print(caught.value)


def spoil(index, value):
    def change(time, wave):
        time, wave = time.copy(), wave.copy()
        if index == "time":
            time[1000], time[1001] = time[1001], time[1000]
        elif index == "flat":
            time[1001] = time[1000]
        else:
            wave[index] = value
        return time, wave
    return change


@pytest.mark.parametrize("change, message", [
    (spoil(500, math.nan), "nan"),
    (spoil(500, math.inf), "nan or infinite"),
    (spoil("time", None), "does not increase"),
    (spoil("flat", None), "does not increase"),
    (lambda time, wave: (time[:1], wave[:1]), "at least 2"),
    (lambda time, wave: (time, wave[:-1]), "values"),
])
def test_a_garbled_wave_fails_to_resample(change, message):
    time, wave = change(*line_sines([(620, -10.0)]))
    with pytest.raises(delay.WaveError, match=message) as caught:
        spectrum.resample(time, wave, 0.0, 1e-9)
    print(caught.value)


# Line spectrum


@pytest.mark.parametrize("amplitude, hand_dbm", [(0.1, -10.0), (0.01, -30.0)])
def test_a_sine_on_a_line_gives_its_power(amplitude, hand_dbm):
    # 10 log10(A^2 / 2 / 50 ohm / 1 mW): 0.1 V gives -10 dBm, 0.01 V gives -30 dBm
    time = grid()
    wave = amplitude * np.sin(2 * np.pi * 620 / spectrum.PERIOD_S * time)
    freqs, dbm = spectrum.line_psd(time, wave)
    line = int(np.argmax(dbm))
    others = np.delete(dbm, line)
    print(f"line at {freqs[line] / 1e9:.4f} GHz: {dbm[line]:.4f} dBm, others at most {np.max(others):.1f} dBm")
    assert freqs.size == 15499 and freqs[0] == pytest.approx(1 / 155e-9)
    assert freqs[line] == pytest.approx(4.0e9, abs=1.0)
    assert dbm[line] == pytest.approx(hand_dbm, abs=0.01)
    assert np.max(others) < -150.0


def test_a_zero_wave_gives_lines_of_no_power_and_no_margin():
    time = grid()
    freqs, dbm = spectrum.line_psd(time, np.zeros_like(time))
    print("zero wave:", dbm[:3])
    assert np.all(np.isneginf(dbm))
    with pytest.raises(delay.WaveError, match="carries power") as caught:
        spectrum.psd_margin_db(freqs, dbm)
    print(caught.value)


@pytest.mark.parametrize("line_dbm, hand_margin, passes", [
    (-41.3 + 0.1, -0.1, False),
    (-44.3 + 0.1, 2.9, False),
    (-44.3 - 0.1, 3.1, True),
])
def test_margin_just_past_each_limit(line_dbm, hand_margin, passes):
    # -41.3 dBm/MHz holds at 4.0 GHz; the backoff wants 3 dB under it
    freqs, dbm = spectrum.line_psd(*line_sines([(620, line_dbm)]))
    margin, worst = spectrum.psd_margin_db(freqs, dbm)
    print(f"line of {line_dbm:.1f} dBm at 4.0 GHz: margin {margin:.4f} dB at {worst / 1e9:.4f} GHz")
    assert margin == pytest.approx(hand_margin, abs=0.01)
    assert worst == pytest.approx(4.0e9, abs=1.0)
    assert (margin >= spectrum.MASK_BACKOFF_DB) == passes


def test_a_line_on_10_6_ghz_is_held_to_the_lower_limit():
    # -51.3 - (-50) = -1.3 dB, not -41.3 - (-50) = 8.7 dB
    freqs, dbm = spectrum.line_psd(*line_sines([(1643, -50.0)]))
    margin, worst = spectrum.psd_margin_db(freqs, dbm)
    print(f"line of -50 dBm at {worst / 1e9:.6f} GHz: margin {margin:.4f} dB")
    assert margin == pytest.approx(-1.3, abs=0.01)
    assert worst == pytest.approx(10.6e9, abs=1.0)


def test_a_line_on_3_1_ghz_is_held_to_the_lower_limit():
    # 3.1 GHz is no line of the 155 ns pattern, so the test sets the line frequency directly: -51.3 - (-50) = -1.3 dB
    margin, worst = spectrum.psd_margin_db([2.0e9, 3.1e9, 4.0e9], [-70.0, -50.0, -60.0])
    print(f"line of -50 dBm at 3.1 GHz: margin {margin:.4f} dB")
    assert margin == pytest.approx(-1.3, abs=1e-9) and worst == 3.1e9


@pytest.mark.parametrize("worse", ["lower", "higher"])
def test_the_worst_line_is_picked_in_either_order(worse):
    # 3.2 GHz (k 496) and 6.0 GHz (k 930), both under -41.3 dBm/MHz: the -45 dBm line leaves 3.7 dB
    powers = (-45.0, -47.0) if worse == "lower" else (-47.0, -45.0)
    freqs, dbm = spectrum.line_psd(*line_sines([(496, powers[0]), (930, powers[1])]))
    margin, worst = spectrum.psd_margin_db(freqs, dbm)
    print(f"3.2 GHz at {powers[0]} dBm, 6.0 GHz at {powers[1]} dBm: margin {margin:.4f} dB at {worst / 1e9:.4f} GHz")
    assert margin == pytest.approx(3.7, abs=0.01)
    assert worst == pytest.approx(3.2e9 if worse == "lower" else 6.0e9, abs=1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_equal_margins_go_to_the_lower_line(order):
    freqs = np.array([3.2e9, 6.0e9, 20.0e9])[::order]
    dbm = np.array([-46.0, -46.0, -70.0])[::order]
    margin, worst = spectrum.psd_margin_db(freqs, dbm)
    print(f"lines given in {'rising' if order == 1 else 'falling'} order: {margin} dB at {worst / 1e9} GHz")
    assert margin == pytest.approx(4.7) and worst == 3.2e9


@pytest.mark.parametrize("freqs, dbm, message", [
    ([1e9, 2e9], [-60.0], "against"),
    ([1e9, 2e9], [-60.0, math.nan], "nan"),
    ([1e9, math.nan], [-60.0, -60.0], "nan"),
    ([0.1e9, 0.4e9, 51e9], [-60.0, -60.0, -60.0], "no line"),
    ([], [], "no line"),
])
def test_garbled_lines_fail(freqs, dbm, message):
    with pytest.raises(delay.WaveError, match=message) as caught:
        spectrum.psd_margin_db(freqs, dbm)
    print(caught.value)


@pytest.mark.parametrize("time", [grid()[:-1], grid(start=spectrum.WARMUP_S + 5e-12)], ids=["ends early", "starts late"])
def test_a_record_short_of_the_period_fails(time):
    _, wave = line_sines([(620, -10.0)], time)
    with pytest.raises(delay.WaveError, match="not over") as caught:
        spectrum.line_psd(time, wave)
    print(caught.value)


# Band


@pytest.mark.parametrize("low_hz, high_hz, inside", [(3.02e9, 4.88e9, False), (3.12e9, 4.88e9, True)])
def test_the_band_of_a_gaussian_burst(low_hz, high_hz, inside):
    time, wave = gaussian_burst(low_hz, high_hz)
    freqs, esd = spectrum.esd_db(time, wave, SETTLED_SLOT_S)
    low, high = spectrum.band_edges(freqs, esd)
    print(f"true band {low_hz / 1e9} to {high_hz / 1e9} GHz, measured {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    assert freqs.size == 100001 and freqs[200] == 200e6
    assert low == pytest.approx(low_hz, abs=3e6)
    assert high == pytest.approx(high_hz, abs=3e6)
    assert spectrum.band_inside(low, high) == inside


def test_lines_alone_would_pass_a_band_that_starts_at_3_02_ghz():
    # At 200 MHz multiples the lines follow the pulse's ESD, but the 3.0 GHz line is 10.4 dB down and
    # the next is 3.2 GHz, so the lines put the band's low edge at 3.2 GHz although the pulse starts at 3.02
    time, wave = gaussian_burst(3.02e9, 4.88e9)
    freqs, dbm = spectrum.line_psd(time, wave)
    prf_freqs, prf_dbm = freqs[PRF_LINE - 1::PRF_LINE], dbm[PRF_LINE - 1::PRF_LINE]
    assert prf_freqs[0] == pytest.approx(200e6)
    lowest = np.min(prf_freqs[prf_dbm >= np.max(prf_dbm) - spectrum.BAND_DROP_DB])
    print(f"lowest 200 MHz line within 10 dB of the line peak: {lowest / 1e9:.4f} GHz")
    assert lowest >= 3.2e9 - 1.0


# Small grid in GHz with two humps over -10 dB of the peak
HUMPS = [-30.0, -20.0, -4.0, 0.0, -20.0, -30.0, -20.0, -5.0, -8.0, -25.0, -40.0]


@pytest.mark.parametrize("higher", ["lower", "upper"])
def test_band_edges_span_both_humps_in_either_order(higher):
    levels = list(HUMPS)
    if higher == "upper":
        levels[3], levels[7] = -5.0, 0.0
    freqs = np.arange(len(levels)) * 1e9
    low, high = spectrum.band_edges(freqs, levels)

    # Level -10 dB: low between -20 and -4 dB at 1 and 2 GHz, high between -8 and -25 dB at 8 and 9 GHz
    hand_low = 1 + (-10 + 20) / (-4 + 20)
    hand_high = 8 + (-10 + 8) / (-25 + 8)
    print(f"{higher} hump higher: {low / 1e9:.4f} to {high / 1e9:.4f} GHz, hand {hand_low:.4f} to {hand_high:.4f}")
    assert low == pytest.approx(hand_low * 1e9) and high == pytest.approx(hand_high * 1e9)


@pytest.mark.parametrize("higher", ["lower", "upper"])
def test_the_level_follows_the_higher_peak(higher):
    # Peak 0 dB sets the level at -10 dB; a hump of -12 dB beside it stays out of the band
    levels = [-40.0, -12.0, -40.0, -40.0, 0.0, -40.0, -40.0, -12.0, -40.0]
    levels[4], levels[1 if higher == "lower" else 7] = -12.0, 0.0
    low, high = spectrum.band_edges(np.arange(9) * 1.0, levels)
    edge = 1 if higher == "lower" else 7

    # Lines from -40 to 0 dB cross -10 dB three quarters of the way
    print(f"peak at {edge}: band {low:.4f} to {high:.4f}")
    assert low == pytest.approx(edge - 0.25) and high == pytest.approx(edge + 0.25)


def test_a_band_from_dc_starts_at_zero():
    low, high = spectrum.band_edges([0.0, 1e9, 2e9, 3e9], [0.0, -5.0, -20.0, -30.0])
    print(f"band {low} to {high / 1e9:.4f} GHz")
    assert low == 0.0 and high == pytest.approx((1 + 5 / 15) * 1e9)


def test_an_edge_next_to_no_power_is_the_grid_point():
    low, high = spectrum.band_edges([0.0, 1.0, 2.0, 3.0], [-math.inf, 0.0, -math.inf, -math.inf])
    print(f"band {low} to {high}")
    assert (low, high) == (1.0, 1.0)


@pytest.mark.parametrize("freqs, levels, message", [
    ([0.0, 1.0, 2.0], [-30.0, -20.0, 0.0], "end of the grid"),
    ([], [], "empty"),
    ([0.0, 1.0, 2.0], [-math.inf] * 3, "flat zero"),
    ([0.0, 1.0, 2.0], [-30.0, math.nan, -30.0], "nan"),
    ([0.0, 1.0, 2.0], [-30.0, 0.0], "against"),
    ([0.0, 2.0, 1.0], [-30.0, 0.0, -30.0], "increase"),
])
def test_a_band_that_cannot_be_read_fails(freqs, levels, message):
    with pytest.raises(delay.WaveError, match=message) as caught:
        spectrum.band_edges(freqs, levels)
    print(caught.value)


@pytest.mark.parametrize("low_hz, high_hz, inside", [
    (3.1e9, 5.0e9, True), (3.1e9 - 1, 5.0e9, False), (3.1e9, 5.0e9 + 1, False), (3.5e9, 4.5e9, True),
])
def test_band_inside_just_past_each_edge(low_hz, high_hz, inside):
    print(f"{low_hz:.0f} to {high_hz:.0f} Hz inside: {inside}")
    assert spectrum.band_inside(low_hz, high_hz) is inside


def test_a_nan_band_edge_fails():
    with pytest.raises(delay.WaveError, match="nan"):
        spectrum.band_inside(math.nan, 5e9)
    print("nan edge refused")


def test_a_slot_off_the_record_fails():
    time, wave = gaussian_burst(3.12e9, 4.88e9, step=5e-12)
    with pytest.raises(delay.WaveError, match="not over") as caught:
        spectrum.esd_db(time, wave, STOP_S - 4e-9)
    print(caught.value)


# Energy


def test_pulse_energy_of_a_sine_slot():
    # 20 whole cycles of 0.1 V at 4 GHz: 0.1^2 / 2 x 5 ns / 50 ohm = 0.5 pJ
    time, wave = line_sines([(620, -10.0)])
    energy = spectrum.pulse_energy_j(time, wave, SETTLED_SLOT_S)
    print(f"slot energy {energy * 1e12:.6f} pJ")
    assert energy == pytest.approx(0.5e-12, rel=1e-9)


def step_current(time, start, amps, edge=2e-12):
    """Current that steps to amps with its edge centred on start."""
    return np.interp(time, [start - edge / 2, start + edge / 2], [0.0, amps])


ENERGY_TIME = np.linspace(0.0, 175e-9, 1751)


@pytest.mark.parametrize("step_at, hand_pj", [(-1e-9, 11.625), (77.5e-9, 11.625 / 2)])
def test_energy_of_a_current_step(step_at, hand_pj):
    # 1.2 V x 1 mA x 155 ns / 16 = 11.625 pJ; a step at the window's middle draws half
    current = step_current(ENERGY_TIME, step_at, -1e-3)
    energy = spectrum.energy_pj(ENERGY_TIME, {"vdd": current}, 1.2, 0.0, 155e-9)
    print(f"step at {step_at * 1e9} ns: {energy:.6f} pJ a pulse")
    assert energy == pytest.approx(hand_pj, rel=1e-9)


def test_energy_window_ends_are_interpolated():
    # 1.2 V x 1 mA x (165.05 - 10.05) ns / 16, the window ends between samples
    current = np.full_like(ENERGY_TIME, -1e-3)
    energy = spectrum.energy_pj(ENERGY_TIME, {"vdd": current}, 1.2, 10.05e-9, 165.05e-9)
    print(f"window 10.05 to 165.05 ns: {energy:.6f} pJ")
    assert energy == pytest.approx(11.625, rel=1e-9)


def test_energy_of_two_supplies_adds_and_a_sink_subtracts():
    # 1.2 V x 1 mA + 0.6 V x 2 mA - 1.2 V x 0.5 mA, over 155 ns and 16 pulses
    currents = {"vdd": np.full_like(ENERGY_TIME, -1e-3), "vdrv": np.full_like(ENERGY_TIME, -2e-3),
                "vsink": np.full_like(ENERGY_TIME, 0.5e-3)}
    volts = {"vdd": 1.2, "vdrv": 0.6, "vsink": 1.2}
    energy = spectrum.energy_pj(ENERGY_TIME, currents, volts, 0.0, 155e-9)
    hand = (1.2e-3 + 1.2e-3 - 0.6e-3) * 155e-9 / 16 * 1e12
    print(f"three supplies: {energy:.6f} pJ, hand {hand:.6f} pJ")
    assert energy == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(17.4375)


@pytest.mark.parametrize("currents, volts, stop, message", [
    ({"vdd": np.full(1751, -1e-3)}, 1.2, 176e-9, "not over"),
    ({"vdd": np.full(1750, -1e-3)}, 1.2, 155e-9, "against"),
    ({"vdd": np.where(np.arange(1751) == 9, math.nan, -1e-3)}, 1.2, 155e-9, "nan"),
    ({}, 1.2, 155e-9, "no supply"),
    ({"vdd": np.full(1751, -1e-3)}, {"vss": 1.2}, 155e-9, "supplies"),
    ({"vdd": np.full(1751, -1e-3)}, math.nan, 155e-9, "supply nan"),
])
def test_garbled_supply_currents_fail(currents, volts, stop, message):
    with pytest.raises(delay.WaveError, match=message) as caught:
        spectrum.energy_pj(ENERGY_TIME, currents, volts, 0.0, stop)
    print(caught.value)


# Overlap

OVERLAP_TIME = np.arange(-200.0, 2400.0, 0.5) * 1e-12


@pytest.mark.parametrize("first", ["p", "n"])
def test_overlap_of_two_trapezoids(first):
    # Edges of 10 ps cross a tenth of their own peak 1 ps in: 0-100 ps is on 1-99, 80-180 ps is on 81-179,
    # so they overlap 99 - 81 = 18 ps; a threshold from the other's peak would give 18.6 or 15.5 ps
    early = trapezoid(OVERLAP_TIME, np.array([0.0, 10.0, 90.0, 100.0]) * 1e-12, 2e-3)
    late = trapezoid(OVERLAP_TIME, np.array([80.0, 90.0, 170.0, 180.0]) * 1e-12, -5e-3)
    currents = (early, late) if first == "p" else (late, early)
    overlap = spectrum.overlap_ps(OVERLAP_TIME, *currents)
    print(f"{first} first: overlap {overlap:.4f} ps")
    assert overlap == pytest.approx(18.0, abs=1e-6)


@pytest.mark.parametrize("order", ["short first", "long first"])
def test_the_longest_of_two_overlaps(order):
    # On 0-100 ps against 90-190 ps overlaps 10 ps; on 1000-1100 ps against 1070-1170 ps, 30 ps
    starts = [(0.0, 90.0), (1000.0, 1070.0)]
    if order == "long first":
        starts = [(0.0, 70.0), (1000.0, 1090.0)]
    current_p = sum(conducting(OVERLAP_TIME, p * 1e-12, (p + 100) * 1e-12, 1e-3) for p, _ in starts)
    current_n = sum(conducting(OVERLAP_TIME, n * 1e-12, (n + 100) * 1e-12, -1e-3) for _, n in starts)
    overlap = spectrum.overlap_ps(OVERLAP_TIME, current_p, current_n)
    print(f"{order}: overlap {overlap:.4f} ps")
    assert overlap == pytest.approx(30.0, abs=1e-6)


def test_disjoint_devices_do_not_overlap():
    current_p = conducting(OVERLAP_TIME, 0.0, 100e-12, 1e-3)
    current_n = conducting(OVERLAP_TIME, 150e-12, 250e-12, -1e-3)
    overlap = spectrum.overlap_ps(OVERLAP_TIME, current_p, current_n)
    print(f"disjoint: {overlap} ps")
    assert overlap == 0.0


def test_overlap_uses_the_fraction():
    # At half the peak the 0-100 and 80-180 ps trapezoids are on 5-95 and 85-175 ps: 10 ps
    current_p = trapezoid(OVERLAP_TIME, np.array([0.0, 10.0, 90.0, 100.0]) * 1e-12, 1e-3)
    current_n = trapezoid(OVERLAP_TIME, np.array([80.0, 90.0, 170.0, 180.0]) * 1e-12, 1e-3)
    overlap = spectrum.overlap_ps(OVERLAP_TIME, current_p, current_n, fraction=0.5)
    print(f"at half the peak: {overlap:.4f} ps")
    assert overlap == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda p, n: (np.zeros_like(p), n), "p device never conducts"),
    (lambda p, n: (p, np.zeros_like(n)), "n device never conducts"),
    (lambda p, n: (p + 1e-3, n + 1e-3), "start of the record"),
    (lambda p, n: (p, np.where(np.arange(n.size) == 300, math.nan, n)), "nan"),
    (lambda p, n: (p, n[:-1]), "against"),
])
def test_an_overlap_that_cannot_be_read_fails(change, message):
    current_p = conducting(OVERLAP_TIME, 0.0, 100e-12, 1e-3)
    current_n = conducting(OVERLAP_TIME, 80e-12, 180e-12, -1e-3)
    with pytest.raises(delay.WaveError, match=message) as caught:
        spectrum.overlap_ps(OVERLAP_TIME, *change(current_p, current_n))
    print(caught.value)


def test_an_overlap_open_at_the_end_fails():
    current_p = conducting(OVERLAP_TIME, 2000e-12, 3000e-12, 1e-3)
    current_n = conducting(OVERLAP_TIME, 2100e-12, 3000e-12, -1e-3)
    with pytest.raises(delay.WaveError, match="end of the record") as caught:
        spectrum.overlap_ps(OVERLAP_TIME, current_p, current_n)
    print(caught.value)


# Lobe widths

WIDTHS_PS = [100.0, 104.0, 93.0, 101.0, 99.0, 100.0]


def lobe_train(widths_ps, first_ps=200.0, spacing_ps=250.0, edge_ps=20.0):
    """Lobes that cross half of 1.2 V at the middle of each edge."""
    time = np.arange(0.0, 2000.0, 0.5)
    wave = np.zeros_like(time)
    for index, width in enumerate(widths_ps):
        rise = first_ps + index * spacing_ps
        corners = [rise - edge_ps / 2, rise + edge_ps / 2, rise + width - edge_ps / 2, rise + width + edge_ps / 2]
        wave += trapezoid(time, corners, 1.2)
    return time * 1e-12, wave


def test_lobe_widths_of_a_train():
    widths = spectrum.lobe_widths(*lobe_train(WIDTHS_PS), 0.6)
    print("widths", [f"{width * 1e12:.4f}" for width in widths])
    assert np.allclose(np.array(widths) * 1e12, WIDTHS_PS, atol=1e-6)

    # 93 ps is 7 ps off the tuned 100 ps
    assert spectrum.train_width_err_ps(widths, 100e-12) == pytest.approx(7.0, abs=1e-6)


@pytest.mark.parametrize("widths_ps, hand_ps", [
    ([93.0, 100.0, 104.0, 101.0, 99.0, 100.0], 7.0),
    ([100.0, 104.0, 101.0, 99.0, 100.0, 93.0], 7.0),
    ([107.0, 100.0, 95.0, 101.0, 99.0, 100.0], 7.0),
    ([93.0, 100.0, 105.0, 101.0, 99.0, 100.0], 7.0),
])
def test_train_width_error_takes_the_largest_miss(widths_ps, hand_ps):
    error = spectrum.train_width_err_ps(np.array(widths_ps) * 1e-12, 100e-12)
    print(f"widths {widths_ps}: {error:.4f} ps")
    assert error == pytest.approx(hand_ps, abs=1e-6)


@pytest.mark.parametrize("widths_ps, message", [
    (WIDTHS_PS[:5], "5 lobes, 6 expected"),
    (WIDTHS_PS + [100.0], "7 lobes, 6 expected"),
    (WIDTHS_PS[:5] + [math.nan], "nan"),
])
def test_a_train_of_the_wrong_lobes_fails(widths_ps, message):
    with pytest.raises(delay.WaveError, match=message) as caught:
        spectrum.train_width_err_ps(np.array(widths_ps) * 1e-12, 100e-12)
    print(caught.value)


@pytest.mark.parametrize("change, message", [
    (lambda time, wave: (time, 1.2 - wave), "high at its start"),
    (lambda time, wave: (time, np.where(time > 1900e-12, 1.2, wave)), "high at its end"),
    (lambda time, wave: (time, np.zeros_like(wave)), "no lobe"),
    (lambda time, wave: (time[::-1], wave), "does not increase"),
])
def test_a_wave_that_is_not_a_lobe_train_fails(change, message):
    time, wave = change(*lobe_train(WIDTHS_PS))
    with pytest.raises(delay.WaveError, match=message) as caught:
        spectrum.lobe_widths(time, wave, 0.6)
    print(caught.value)


# Pulse in the mask


def lines_against_formula(time, wave, duty):
    """Lines at 200 MHz multiples from line_psd, and from 2 |duty PRF X(n PRF)|^2 / 50 ohm with the slot's ESD."""
    freqs, dbm = spectrum.line_psd(time, wave)
    esd_freqs, esd = spectrum.esd_db(time, wave, SETTLED_SLOT_S)
    harmonics = np.arange(1, 100)
    formula = 10 * np.log10(2 * (duty * spectrum.PRF_HZ) ** 2 * 10 ** (esd[harmonics * 200] / 10)
                            / spectrum.LOAD_OHM / 1e-3)
    assert np.allclose(esd_freqs[harmonics * 200], harmonics * spectrum.PRF_HZ)
    assert np.allclose(freqs[harmonics * PRF_LINE - 1], harmonics * spectrum.PRF_HZ)
    return dbm[harmonics * PRF_LINE - 1], formula


@pytest.mark.parametrize("pattern, duty", [("all ones", 1.0), ("prbs5", 16 / 31)])
def test_prf_lines_match_the_line_spectrum(pattern, duty):
    # Over 31 slots the DFT at k = 31 n is (ones / 31000) x the slot's 1000-point DFT at n, and
    # X(n PRF) = step x that DFT, so the line is duty x PRF x X(n PRF) with duty = ones / 31
    bits = [1] * 31 if pattern == "all ones" else None
    time, wave = gaussian_burst(3.12e9, 4.88e9, amplitude=0.05, bits=bits, step=5e-12)
    lines, formula = lines_against_formula(time, wave, duty)
    strong = formula > np.max(formula) - 100
    print(f"{pattern}: {np.count_nonzero(strong)} lines within 100 dB of the peak, largest difference "
          f"{np.max(np.abs(lines - formula)[strong]):.2e} dB")
    assert np.count_nonzero(strong) > 20
    assert np.allclose(lines[strong], formula[strong], atol=1e-6)

    # For all ones the pattern carries no other line, so the mask margin matches too
    if pattern == "all ones":
        margin = spectrum.psd_margin_db(*spectrum.line_psd(time, wave))[0]
        energy = spectrum.pulse_energy_j(time, wave, SETTLED_SLOT_S)
        judged = spectrum.pulse_in_mask(time, wave, SETTLED_SLOT_S, energy, duty=1.0)
        print(f"margin {margin:.6f} dB from the lines, {judged['margin_db']:.6f} dB from the slot")
        assert judged["margin_db"] == pytest.approx(margin, abs=1e-6)


def scaled_burst(low_hz, high_hz, margin_db):
    """Burst scaled so its PRF lines sit margin_db under the mask at the worst."""
    time, wave = gaussian_burst(low_hz, high_hz, step=5e-12)
    energy = spectrum.pulse_energy_j(time, wave, SETTLED_SLOT_S)
    unit = spectrum.pulse_in_mask(time, wave, SETTLED_SLOT_S, energy)["margin_db"]
    return time, wave * 10 ** ((unit - margin_db) / 20)


@pytest.mark.parametrize("margin_db, inside", [(3.1, True), (2.9, False)])
def test_pulse_in_mask_just_past_the_backoff(margin_db, inside):
    time, wave = scaled_burst(3.12e9, 4.88e9, margin_db)
    energy = spectrum.pulse_energy_j(time, wave, SETTLED_SLOT_S)
    judged = spectrum.pulse_in_mask(time, wave, SETTLED_SLOT_S, energy)
    print(judged)
    assert judged["margin_db"] == pytest.approx(margin_db, abs=1e-6)
    assert judged["energy_db"] == pytest.approx(0.0, abs=1e-9)
    assert judged["inside"] is inside


@pytest.mark.parametrize("off_db, inside", [(0.9, True), (-0.9, True), (1.1, False), (-1.1, False)])
def test_pulse_in_mask_just_past_the_energy_match(off_db, inside):
    time, wave = scaled_burst(3.12e9, 4.88e9, 6.0)
    energy = spectrum.pulse_energy_j(time, wave, SETTLED_SLOT_S)
    judged = spectrum.pulse_in_mask(time, wave, SETTLED_SLOT_S, energy * 10 ** (-off_db / 10))
    print(judged)
    assert judged["energy_db"] == pytest.approx(off_db, abs=1e-9)
    assert judged["inside"] is inside


def test_pulse_in_mask_fails_a_band_from_3_02_ghz():
    time, wave = scaled_burst(3.02e9, 4.88e9, 6.0)
    energy = spectrum.pulse_energy_j(time, wave, SETTLED_SLOT_S)
    judged = spectrum.pulse_in_mask(time, wave, SETTLED_SLOT_S, energy)
    print(judged)
    assert judged["low_hz"] == pytest.approx(3.02e9, abs=3e6)
    assert judged["margin_db"] == pytest.approx(6.0, abs=1e-6) and judged["inside"] is False


@pytest.mark.parametrize("settled", [0.0, -1e-12, math.nan])
def test_pulse_in_mask_needs_a_settled_energy(settled):
    time, wave = gaussian_burst(3.12e9, 4.88e9, step=5e-12)
    with pytest.raises(delay.WaveError, match="settled energy") as caught:
        spectrum.pulse_in_mask(time, wave, SETTLED_SLOT_S, settled)
    print(caught.value)


def test_pulse_in_mask_of_a_silent_slot_is_outside():
    time = grid()
    with pytest.raises(delay.WaveError, match="flat zero") as caught:
        spectrum.pulse_in_mask(time, np.zeros_like(time), SETTLED_SLOT_S, 1e-12)
    print(caught.value)


# Command line


def test_a_wave_file_is_measured(tmp_path):
    time, wave = gaussian_burst(3.12e9, 4.88e9, amplitude=0.2, step=5e-12)
    path = write_wave(tmp_path / "tx_wave.txt", time, wave)
    result = run_cli(str(path), "--slot-start", "30")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert list(figures) == ["band_low_ghz", "band_high_ghz", "psd_margin_db", "worst_line_ghz", "vpp_mv"]
    assert figures["band_low_ghz"] == pytest.approx(3.12, abs=0.003)
    assert figures["band_high_ghz"] == pytest.approx(4.88, abs=0.003)
    margin, worst = spectrum.psd_margin_db(*spectrum.line_psd(time, wave))
    assert figures["psd_margin_db"] == pytest.approx(margin, abs=1e-4)
    assert figures["worst_line_ghz"] == pytest.approx(worst / 1e9, abs=1e-4)

    # 200 mV at each centre, down to -200 exp(-(125 ps)^2 / 2 s^2) mV half a cycle of 4 GHz away
    sigma = math.sqrt(math.log(10)) / (2 * math.pi * 0.88e9)
    hand = 200 * (1 + math.exp(-(125e-12) ** 2 / (2 * sigma ** 2)))
    print(f"vpp hand {hand:.2f} mV")
    assert figures["vpp_mv"] == pytest.approx(hand, rel=0.01)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("e-", "x-", 1000), "not a number"),
    (lambda text: text.replace("v(load)", "v(out)"), "lacks v(load)"),
    (lambda text: "\n".join(text.splitlines()[:30000]) + "\n", "not over"),
    (lambda text: text + text, "2 blocks"),
    (lambda text: "", "empty"),
])
def test_a_garbled_wave_file_fails(tmp_path, change, message):
    time, wave = gaussian_burst(3.12e9, 4.88e9, amplitude=0.2, step=5e-12)
    path = write_wave(tmp_path / "tx_wave.txt", time, wave)
    path.write_text(change(path.read_text()))
    result = run_cli(str(path), "--slot-start", "30")
    print(result.stderr)
    assert result.returncode == 2
    assert result.stderr.startswith("error:") and message in result.stderr


def test_a_missing_wave_file_fails(tmp_path):
    result = run_cli(str(tmp_path / "absent.txt"), "--slot-start", "30")
    print(result.stderr)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("slot", ["thirty", "172"])
def test_a_bad_slot_fails(tmp_path, slot):
    time, wave = gaussian_burst(3.12e9, 4.88e9, amplitude=0.2, step=5e-12)
    path = write_wave(tmp_path / "tx_wave.txt", time, wave)
    result = run_cli(str(path), "--slot-start", slot)
    print(result.stderr)
    assert result.returncode == 2
    assert "error:" in result.stderr
