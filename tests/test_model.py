# ------------------------------------------------------------------
# test_model.py
# Model terms, block readers and command line
# ------------------------------------------------------------------

import math
import os
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from conftest import CASES, ROOT
from thrum import model, spectrum, spice
from thrum.model import ModelError, Parameters

FINE = tuple(np.round(np.linspace(0.4, 1.2, 801), 6).tolist())
LEVELS = tuple(np.round(np.linspace(-0.6, 0.6, 13), 6).tolist())


def linear(**changes):
    parameters = Parameters(
        switch_levels=FINE,
        ron=(85.0,) * len(FINE),
        track_capacitance=2.06e-12,
        source_resistance=200.0,
        output_levels=LEVELS,
        gain=(2400.0,) * len(LEVELS),
        beta=0.85,
        cs=2e-12,
        load_capacitance=1.5e-12,
        adc_capacitance=1e-12,
        ugb=300e6,
        slew_rate=1e12,
        hold_read=48e-9,
        sampled_noise=70e-6,
        hold_noise=200e-6,
        supply_gain=1e-4,
        offset_sigma=1.7e-3,
        injection_levels=tuple(np.round(np.linspace(0.5, 1.1, 13), 6).tolist()),
        injection=(-0.013,) * 13,
    )
    return replace(parameters, **changes).checked()


def bin_amplitude(samples, bin):
    return math.sqrt(2 * spectrum.power_spectrum(np.asarray(samples))[bin])


def record(parameters, count=model.THD_SAMPLES, bin=model.THD_BIN):
    differential, slope, _ = model.tone(count, bin)
    return model.held_record(parameters, differential, slope)


# ------------------------------------------------------------------
# Track
# ------------------------------------------------------------------

def test_linear_switch_gives_no_harmonics():
    held = record(linear())
    fundamental = bin_amplitude(held, model.THD_BIN)
    for bin in spectrum.harmonic_bins(model.THD_SAMPLES, model.THD_BIN, 5):
        assert bin_amplitude(held, bin) < 1e-9 * fundamental


def test_tracking_lags_the_input():
    parameters = linear()
    tau = (200 + 85) * 2.06e-12
    assert model.sampled(parameters, 0.2, 1e6) == pytest.approx(0.2 - tau * 1e6, rel=1e-12)
    assert model.sampled(parameters, 0.2, -1e6) == pytest.approx(0.2 + tau * 1e6, rel=1e-12)


def test_quadratic_switch_third_harmonic():
    # Ron = R0 + r2 x^2 on each side lags the difference by 2 r2 C x^2 x',
    # whose third harmonic is r2 C a^3 w / 2 for a side amplitude a
    r2 = 2000.0
    ron = tuple(85.0 + r2 * (level - model.VCM) ** 2 for level in FINE)
    parameters = linear(ron=ron)
    held = record(parameters)
    frequency = spectrum.coherent_frequency(model.SAMPLE_RATE, model.THD_SAMPLES, model.THD_BIN)
    side = model.AMPLITUDE / 2
    expected = r2 * parameters.track_capacitance * side ** 3 * 2 * math.pi * frequency / 2
    measured = bin_amplitude(held, 3 * model.THD_BIN)
    assert 20 * math.log10(measured / expected) == pytest.approx(0.0, abs=0.1)


# ------------------------------------------------------------------
# Hold
# ------------------------------------------------------------------

def test_constant_gain_closed_loop():
    parameters = linear()
    expected = 0.3 / (1 + 1 / (2400 * 0.85))
    assert model.hold_output(parameters, np.array([0.3]))[0] == pytest.approx(expected, rel=1e-9)
    assert model.gain_error(parameters) == pytest.approx(1 / (1 + 2400 * 0.85))


def cubic(a0=1 / 2400, a2=0.01):
    return tuple(1 / (a0 + a2 * level ** 2) for level in LEVELS)


def test_cubic_gain_error_third_harmonic():
    # 1 / A = a0 + a2 v^2 integrates to a cubic a2 v^3 / 3, held through 1 / beta
    a2 = 0.01
    parameters = linear(gain=cubic(a2=a2))
    held = record(parameters)
    expected = a2 / (3 * parameters.beta) * model.AMPLITUDE ** 3 / 4
    measured = bin_amplitude(held, 3 * model.THD_BIN)
    assert 20 * math.log10(measured / expected) == pytest.approx(0.0, abs=0.1)

    # compressive: the third harmonic over the cube of the fundamental is negative
    values = np.fft.rfft(held)
    assert np.real(values[3 * model.THD_BIN] / values[model.THD_BIN] ** 3) < 0


def test_ramp_inl_of_a_cubic():
    a2 = 0.01
    parameters = linear(gain=cubic(a2=a2))
    inl = model.ramp_inl_lsb(parameters, points=3001)
    c = a2 / (3 * parameters.beta)
    peak = c * 0.5 / math.sqrt(3) * (0.25 - 1 / 12)
    assert np.max(np.abs(inl)) == pytest.approx(peak * 1024, rel=0.01)
    assert np.max(np.abs(model.ramp_inl_lsb(linear()))) < 1e-6


# ------------------------------------------------------------------
# ADC switch
# ------------------------------------------------------------------

def test_injection_common_step_cancels():
    held = record(linear())
    assert np.all(np.abs(held - record(linear(injection=(0.0,) * 13))) < 1e-12)


def test_injection_cubic_third_harmonic():
    # q3 x^3 on each side gives q3 v^3 / 4 across the two, so a third harmonic of q3 A^3 / 16
    q3 = -4e-3
    levels = np.round(np.linspace(0.5, 1.1, 13), 6)
    parameters = linear(injection_levels=tuple(levels.tolist()),
                        injection=tuple((-0.013 + q3 * (levels - model.VCM) ** 3).tolist()))
    held = record(parameters)
    expected = abs(q3) * model.AMPLITUDE ** 3 / 16
    measured = bin_amplitude(held, 3 * model.THD_BIN)
    assert 20 * math.log10(measured / expected) == pytest.approx(0.0, abs=0.1)
    assert model.cubic_part(parameters) == pytest.approx(q3 / 4 * model.AMPLITUDE ** 3, rel=1e-6)


# search for the first end of hold from here
FIRST = 180e-9


def adc_waveforms(path, steps, levels=(0.6, 0.8, 1.0), tracked=0.0):
    # holds end at 210.6, 310.6 and 410.6 ns; the staircase moves 20 ns later
    time = np.arange(0, 440e-9, 0.1e-9)
    rows = []
    for t in time:
        index = min(max(int((t - 130e-9) // 100e-9), 0), len(levels) - 1)
        level = levels[index]
        mirrored = 2 * model.VCM - level
        phase = t % 100e-9
        hold = 1.8 if phase > 62e-9 or phase < 10.6e-9 else 0.0
        ended = 10.6e-9 <= phase < 30e-9
        adcp = level + tracked + (steps[index] if ended else 0.0)
        adcn = mirrored + tracked + (steps[index] if ended else 0.0)
        rows.append(f"{t:.6e} {level:.6e} {mirrored:.6e} {adcp:.6e} {adcn:.6e} {hold:.6e}")
    path.write_text("\n".join(rows) + "\n")


def test_injection_from_waveforms(tmp_path):
    path = tmp_path / "adc.txt"
    adc_waveforms(path, (-0.012, -0.013, -0.014))
    levels, steps = model.injection_from_waveforms(path, count=3, first=FIRST)
    pairs = sorted((round(level, 6), round(step, 9)) for level, step in zip(levels, steps))
    assert pairs == [(0.6, -0.014), (0.6, -0.012), (0.8, -0.013), (0.8, -0.013),
                     (1.0, -0.014), (1.0, -0.012)]


def test_hold_window(tmp_path):
    path = tmp_path / "adc.txt"
    adc_waveforms(path, (-0.012, -0.013, -0.014))
    assert model.hold_window(path, count=3, first=FIRST) == pytest.approx(48.6e-9, abs=0.15e-9)
    with pytest.raises(ModelError, match="no whole hold phase 4"):
        model.hold_window(path, count=4, first=FIRST)


def test_injection_from_bad_waveforms(tmp_path):
    path = tmp_path / "adc.txt"
    adc_waveforms(path, (-0.012, -0.013, -0.014), tracked=0.02)
    with pytest.raises(ModelError, match="before it opens"):
        model.injection_from_waveforms(path, count=3, first=FIRST)
    adc_waveforms(path, (-0.012, -0.013, -0.014))
    with pytest.raises(ModelError, match="no end of hold 4"):
        model.injection_from_waveforms(path, count=4, first=FIRST)
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(spice.SpiceError, match="cannot read"):
        model.injection_from_waveforms(path, count=3, first=FIRST)


# ------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------

def test_single_pole_settles_exponentially():
    tau = 4e-9
    for time in (4e-9, 12e-9, 30e-9):
        error = model.settling_error(0.0, 0.01, time, tau, 1e12)
        assert error == pytest.approx(0.01 * math.exp(-time / tau), rel=1e-9)
    assert model.settling_error(0.0, -0.01, 8e-9, tau, 1e12) == pytest.approx(
        -0.01 * math.exp(-2), rel=1e-9)


def test_slew_then_single_pole():
    # 1 V at 0.1 V/ns with tau 1 ns slews for 9 ns down to its 0.1 V linear range
    tau, rate = 1e-9, 1e8
    assert model.settling_error(0.0, 1.0, 5e-9, tau, rate) == pytest.approx(0.5)
    assert model.settling_error(0.0, 1.0, 10e-9, tau, rate) == pytest.approx(0.1 * math.exp(-1))
    assert model.settling_error(0.5, -0.5, 10e-9, tau, rate) == pytest.approx(-0.1 * math.exp(-1))


def test_settling_time():
    parameters = linear(ugb=1 / (2 * math.pi * 1e-9 * 0.85), slew_rate=1e8)
    assert parameters.tau_loop == pytest.approx(1e-9)
    assert model.settling_time(parameters, 0.0, 1.0) == pytest.approx(9e-9 + 1e-9 * math.log(100))
    assert model.settling_time(parameters, 0.0, 0.05) == pytest.approx(1e-9 * math.log(1000))


# ------------------------------------------------------------------
# Noise and supply
# ------------------------------------------------------------------

def test_sampled_noise_two_kt_over_c():
    expected = math.sqrt(2 * 1.380649e-23 * 300.15 / 2e-12)
    assert model.sampled_noise(2e-12, 1.0, 27.0) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(64.4e-6, rel=1e-3)
    assert model.sampled_noise(2e-12, 0.5, 27.0) == pytest.approx(expected * math.sqrt(2))


def test_noise_in_the_record():
    parameters = linear(sampled_noise=100e-6, hold_noise=0.0)
    zero = np.zeros(4096)
    quiet = model.held_record(parameters, zero, zero)
    noisy = model.held_record(parameters, zero, zero, noise=True)
    assert np.std(noisy - quiet) == pytest.approx(100e-6, rel=0.05)
    again = model.held_record(parameters, zero, zero, noise=True)
    assert np.array_equal(noisy, again)


def test_hold_noise_without_loop():
    frequency = np.linspace(1e3, 1e9, 1001)
    density = np.full(frequency.size, 10e-9)
    total, ota = model.hold_noise(frequency, density, np.zeros(frequency.size), 0.85, 1e-12, 27.0)
    assert ota == pytest.approx(10e-9 * math.sqrt(1e9 - 1e3), rel=1e-9)
    adc = 2 * 1.380649e-23 * 300.15 / 1e-12
    assert total == pytest.approx(math.sqrt(ota ** 2 + adc), rel=1e-9)


def test_psrr_from_supply_gain():
    assert model.psrr_db(linear(supply_gain=1e-2)) == pytest.approx(40.0, abs=0.01)
    assert model.psrr_db(linear(supply_gain=1e-3)) == pytest.approx(60.0, abs=0.01)


# ------------------------------------------------------------------
# Block readers
# ------------------------------------------------------------------

def test_unity_frequency_single_pole():
    frequency = np.logspace(3, 10, 141)
    gain = 2400 / (1 + 1j * frequency / 100e3)
    assert model.unity_frequency(frequency, gain) == pytest.approx(240e6, rel=0.005)
    with pytest.raises(ModelError, match="unity"):
        model.unity_frequency(frequency, gain / 1e4)


def switch_waveforms(path, end=300e-9):
    # 0.6, 0.7 and 0.8 V for 100 ns each, 10 mV across 80, 85 and 100 ohm while closed
    rows = ["time v(vin) i(vsense)"]
    for t in np.arange(0, end + 1e-12, 0.5e-9):
        index = min(int(t // 100e-9), 2)
        closed = (t % 100e-9) >= 50e-9
        current = 0.01 / (80.0, 85.0, 100.0)[index] if closed else 1e-12
        rows.append(f"{t:.6e} {(0.6, 0.7, 0.8)[index]:.6e} {current:.6e}")
    path.write_text("\n".join(rows) + "\n")


def test_ron_from_waveforms(tmp_path):
    switch_waveforms(tmp_path / "switch.txt")
    ron = model.ron_from_waveforms(tmp_path / "switch.txt", levels=(0.6, 0.7, 0.8))
    assert ron == pytest.approx([80.0, 85.0, 100.0])


def test_ron_from_bad_waveforms(tmp_path):
    path = tmp_path / "switch.txt"
    switch_waveforms(path, end=150e-9)
    with pytest.raises(ModelError, match="stops before"):
        model.ron_from_waveforms(path, levels=(0.6, 0.7, 0.8))
    switch_waveforms(path)
    with pytest.raises(ModelError, match="not 0.65 V"):
        model.ron_from_waveforms(path, levels=(0.6, 0.65, 0.8))
    path.write_text(path.read_text().replace("e-", "x-", 3))
    with pytest.raises(spice.SpiceError, match="cannot read"):
        model.ron_from_waveforms(path, levels=(0.6, 0.7, 0.8))
    with pytest.raises(spice.SpiceError, match="no such"):
        model.ron_from_waveforms(tmp_path / "missing.txt", levels=(0.6, 0.7, 0.8))


def test_slew_rate_known_ramp(tmp_path):
    time = np.linspace(0, 60e-9, 1201)
    output = np.clip(-0.5 + 0.08e9 * (time - 5e-9), -0.5, 1.0)
    path = tmp_path / "slew.txt"
    path.write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(time, output)))
    assert model.slew_rate(path) == pytest.approx(0.08e9, rel=1e-3)

    path.write_text("".join(f"{t:.9e} {-0.5:.9e}\n" for t in time))
    with pytest.raises(ModelError, match="never rises"):
        model.slew_rate(path)


def test_parameters_refuse_garbled(tmp_path):
    path = tmp_path / "parameters.json"
    linear().save(path)
    assert Parameters.load(path) == linear()

    path.write_text(path.read_text().replace('"beta": 0.85', '"beta": "x"'))
    with pytest.raises(ModelError, match="beta"):
        Parameters.load(path)
    path.write_text("{ not json")
    with pytest.raises(ModelError, match="garbled"):
        Parameters.load(path)
    with pytest.raises(ModelError, match="no parameter file"):
        Parameters.load(tmp_path / "missing.json")


def test_parameters_refuse_bad_values():
    with pytest.raises(ModelError, match="not a number"):
        linear(ugb=math.nan)
    with pytest.raises(ModelError, match="one value per level"):
        linear(ron=(85.0, 86.0))
    with pytest.raises(ModelError, match="too low"):
        linear(gain=(1.0,) * len(LEVELS))


# ------------------------------------------------------------------
# Whole-circuit THD deck
# ------------------------------------------------------------------

def test_thd_deck_takes_the_core_from_the_netlist(tmp_path):
    deck = model.thd_deck("title", tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = deck.splitlines()
    assert lines[0] == "* title"
    includes = [line for line in lines if line.lower().startswith(".include")]
    assert [line.split("/")[-1] for line in includes] == ['header.spice"', 'cells.spice"']
    assert ".option reltol=1e-05" in lines
    assert ".subckt thrum_th vinp vinn voutp voutn hold holdb clk ibias en run vcm vcmi vdd vss" in lines
    assert not any(line.startswith(".subckt thrum_core") for line in lines)
    assert "wrdata samples.txt held common input" in lines


def test_adc_deck_steps_in_hold_before_each_read(tmp_path):
    deck = model.adc_deck("title", tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = deck.splitlines()
    assert ".subckt thrum_fixture sigp sign clks ens runs vcms voutp voutn adcp adcn hold vdd vss" in lines
    assert not any(line.startswith(".subckt thrum_core") for line in lines)
    source = next(line for line in lines if line.startswith("vsp"))
    points = source[source.index("(") + 1:source.rindex(")")].split()
    times = [float(point.rstrip("n")) * 1e-9 for point in points[0::2]]
    values = [float(value) for value in points[1::2]]
    assert values[0] == pytest.approx(model.ADC_LEVELS[0])
    assert values[-1] == pytest.approx(model.ADC_LEVELS[-1])

    # each level stands through the whole track phase before the hold that is read
    for index, level in enumerate(model.ADC_LEVELS):
        read = model.ADC_SEARCH + index * 100e-9 + 20e-9
        for tracked in (read - 98e-9, read - 50e-9):
            assert np.interp(tracked, times, values) == pytest.approx(level)


def test_thd_deck_needs_one_include(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches" / "thd.sp").write_text("title\nvdd vdd 0 1.8\n.end\n")
    (tmp_path / "benches" / "thrum_bench.spice").write_text("")
    (tmp_path / "cells" / "thrum_th.spice").write_text("")
    with pytest.raises(ModelError, match="exactly once"):
        model.thd_deck("title", "header", "netlist", root=tmp_path)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def run_model(tmp_path, path_prefix=None, drop=()):
    tmp_path.mkdir(parents=True, exist_ok=True)
    header = tmp_path / "empty_header.spice"
    header.write_text("* empty\n")
    environment = dict(os.environ,
                       SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(CASES / "ota_small.spice"),
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="tt",
                       SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", PYTHONPATH=str(ROOT))
    if path_prefix:
        environment["PATH"] = f"{path_prefix}{os.pathsep}{environment['PATH']}"
    for name in drop:
        environment.pop(name, None)
    return subprocess.run([sys.executable, "-m", "thrum.model"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def test_command_line_without_environment(tmp_path):
    result = run_model(tmp_path, drop=["SIGNOFF_NETLIST"])
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr
    assert "=" not in result.stdout + result.stderr


def test_command_line_with_silent_ngspice(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\nexit 0\n")
    script.chmod(0o755)
    result = run_model(tmp_path, path_prefix=folder)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "=" not in result.stdout + result.stderr
