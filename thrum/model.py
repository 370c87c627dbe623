# ------------------------------------------------------------------
# model.py
# Behavioural model of the track-and-hold
# ------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from thrum import alive, budget, spectrum, spice
from thrum.alive import DeadCircuit

ROOT = Path(__file__).resolve().parent.parent

SAMPLE_RATE   = 10e6
THD_SAMPLES   = 64
THD_BIN       = 7
LONG_SAMPLES  = 4096
LONG_BIN      = 449          # 1.0962 MHz, beside the 64-sample tone
AMPLITUDE     = 0.5
RIPPLE        = 0.02
VCM           = 0.8
VCMI          = 0.5
SOURCE_OHMS   = 200.0
BITS          = 10
FULL_SCALE    = 1.0
BOLTZMANN     = 1.380649e-23
NOISE_SEED    = 1
THD_RELTOL    = 1e-5

SWITCH_LEVELS = np.round(np.arange(0.50, 1.1001, 0.05), 3)
OTA_LEVELS    = np.round(np.arange(-0.6, 0.6001, 0.1), 3)
ADC_LEVELS    = np.round(np.arange(0.55, 1.0501, 0.05), 3)

ADC_CYCLE     = 8            # first cycle whose hold is read
ADC_SEARCH    = ADC_CYCLE * 100e-9 - 20e-9

ADC_MIM       = "sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2"
OUTPUT_WIRING = 40e-15


class ModelError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Parameters from the block benches
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Parameters:
    switch_levels: tuple
    ron: tuple
    track_capacitance: float
    source_resistance: float
    output_levels: tuple
    gain: tuple
    beta: float
    cs: float
    load_capacitance: float
    adc_capacitance: float
    ugb: float
    slew_rate: float
    hold_read: float
    sampled_noise: float
    hold_noise: float
    supply_gain: float
    offset_sigma: float
    injection_levels: tuple
    injection: tuple

    @property
    def tau_loop(self):
        return 1 / (2 * math.pi * self.ugb * self.beta)

    @property
    def start_share(self):
        return self.adc_capacitance / (self.adc_capacitance + self.load_capacitance)

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path}: no parameter file")
        try:
            fields = json.loads(path.read_text())
            parameters = cls(**{key: tuple(value) if isinstance(value, list) else value
                                for key, value in fields.items()})
        except (ValueError, TypeError) as error:
            raise ModelError(f"{path}: garbled parameters ({error})") from None
        return parameters.checked()

    def checked(self):
        for name, value in asdict(self).items():
            try:
                values = np.atleast_1d(np.asarray(value, dtype=float))
            except (TypeError, ValueError):
                raise ModelError(f"parameter {name} is not a number") from None
            if values.size == 0 or not np.all(np.isfinite(values)):
                raise ModelError(f"parameter {name} is not a number")
            if name not in ("output_levels", "injection") and np.any(values < 0):
                raise ModelError(f"parameter {name} is negative")
        if len(self.ron) != len(self.switch_levels) or len(self.ron) < 3:
            raise ModelError("on-resistance needs one value per level, at least three")
        if len(self.gain) != len(self.output_levels) or len(self.gain) < 5:
            raise ModelError("OTA gain needs one value per level, at least five")
        if len(self.injection) != len(self.injection_levels) or len(self.injection) < 5:
            raise ModelError("injection needs one value per level, at least five")
        for levels in (self.switch_levels, self.output_levels):
            if np.any(np.diff(levels) <= 0):
                raise ModelError("levels must rise")
        if not 0 < self.beta <= 1:
            raise ModelError(f"feedback factor {self.beta} is out of range")
        if min(self.gain) <= 1 / self.beta:
            raise ModelError("OTA gain is too low to close the hold loop")
        for name in ("ugb", "slew_rate", "track_capacitance", "cs", "hold_read"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive")
        return self


# ------------------------------------------------------------------
# Track: the sampled value lags the input by tau(v)
# ------------------------------------------------------------------

def tracking_tau(parameters, level):
    ron = np.interp(level, parameters.switch_levels, parameters.ron)
    return (parameters.source_resistance + ron) * parameters.track_capacitance


def sampled(parameters, differential, slope):
    # each side of a 1 Vpp differential input swings around vcm
    positive = VCM + differential / 2
    negative = VCM - differential / 2
    lag_positive = tracking_tau(parameters, positive) * slope / 2
    lag_negative = -tracking_tau(parameters, negative) * slope / 2
    return (positive - lag_positive) - (negative - lag_negative)


# ------------------------------------------------------------------
# Hold: flip-around loop around the OTA's static curve
# ------------------------------------------------------------------

def inverse_gain_integral(parameters):
    # The AC gain is incremental, so the input that holds an output v is
    # the integral of 1 / A from zero to v, not v / A(v).
    levels = np.asarray(parameters.output_levels)
    inverse = 1 / np.asarray(parameters.gain)
    fit = np.polyfit(levels, inverse, min(4, len(levels) - 1))
    return np.poly1d(np.polyint(fit))


def hold_output(parameters, sampled_value, iterations=8):
    sampled_value = np.asarray(sampled_value, dtype=float)
    integral = inverse_gain_integral(parameters)

    # v_s = v_o + E(v_o) / beta, a fixed point since E / beta is under 1e-2
    output = sampled_value.copy()
    for _ in range(iterations):
        output = sampled_value - integral(output) / parameters.beta
    return output


# ------------------------------------------------------------------
# ADC switch: charge left on the ADC capacitor as it opens
# ------------------------------------------------------------------

def injection(parameters, level):
    fit = np.polyfit(parameters.injection_levels, parameters.injection, 3)
    return np.polyval(fit, level)


def injected(parameters, differential):
    return (injection(parameters, VCM + differential / 2)
            - injection(parameters, VCM - differential / 2))


def gain_error(parameters, step=1e-3):
    held = hold_output(parameters, np.array([-step, step]))
    held = held + injected(parameters, held)
    return 1 - (held[1] - held[0]) / (2 * step)


# ------------------------------------------------------------------
# Settling: slew, then the loop's single pole
# ------------------------------------------------------------------

def settling_error(start, final, time, tau, slew_rate):
    step = np.asarray(final, dtype=float) - np.asarray(start, dtype=float)
    linear_range = slew_rate * tau
    slewing = np.abs(step) > linear_range
    slew_time = np.where(slewing, (np.abs(step) - linear_range) / slew_rate, 0.0)
    remaining = np.where(slewing, np.sign(step) * linear_range, step)
    return np.where(time < slew_time,
                    step - np.sign(step) * slew_rate * time,
                    remaining * np.exp(-(time - slew_time) / tau))


def settling_time(parameters, start, final, accuracy=1e-3):
    tau = parameters.tau_loop
    step = final - start
    band = accuracy * abs(final)
    linear_range = parameters.slew_rate * tau
    if abs(step) <= band:
        return 0.0
    if abs(step) > linear_range:
        slew_time = (abs(step) - linear_range) / parameters.slew_rate
        return slew_time + tau * math.log(linear_range / band)
    return tau * math.log(abs(step) / band)


# ------------------------------------------------------------------
# Noise and supply
# ------------------------------------------------------------------

def sampled_noise(cs, beta, temperature):
    # kT/C on each side, and the top-plate parasitics scale the charge by 1 / beta
    return math.sqrt(2 * BOLTZMANN * (temperature + 273.15) / (beta * cs))


# ------------------------------------------------------------------
# Held record
# ------------------------------------------------------------------

def held_record(parameters, differential, slope, noise=False, offset=0.0, ripple=0.0,
                ripple_phase=None, seed=NOISE_SEED):
    differential = np.asarray(differential, dtype=float)
    generator = np.random.default_rng(seed)

    # track and sample
    values = sampled(parameters, differential, np.asarray(slope, dtype=float))
    if noise:
        values = values + generator.normal(0.0, parameters.sampled_noise, values.size)
    values = values + offset

    # static hold
    final = hold_output(parameters, values)

    # hold starts from the ADC capacitor's previous sample shared with the shorted output
    previous = np.concatenate(([final[-1]], final[:-1]))
    start = parameters.start_share * previous
    held = final - settling_error(start, final, parameters.hold_read, parameters.tau_loop,
                                  parameters.slew_rate)
    held = held + injected(parameters, held)

    if noise:
        held = held + generator.normal(0.0, parameters.hold_noise, held.size)
    if ripple:
        held = held + ripple * parameters.supply_gain * np.sin(ripple_phase)
    return held


def tone(count, bin, amplitude=AMPLITUDE, sample_rate=SAMPLE_RATE):
    frequency = spectrum.coherent_frequency(sample_rate, count, bin)
    times = np.arange(count) / sample_rate
    phase = 2 * math.pi * frequency * times
    return amplitude * np.sin(phase), amplitude * 2 * math.pi * frequency * np.cos(phase), phase


def thd_db(parameters, count=THD_SAMPLES, bin=THD_BIN):
    differential, slope, _ = tone(count, bin)
    return spectrum.thd_db(held_record(parameters, differential, slope), bin)


def long_record(parameters, count=LONG_SAMPLES, bin=LONG_BIN):
    differential, slope, _ = tone(count, bin)
    return held_record(parameters, differential, slope, noise=True,
                       offset=parameters.offset_sigma)


def sndr_db(parameters, count=LONG_SAMPLES, bin=LONG_BIN):
    return spectrum.sndr_db(long_record(parameters, count, bin), bin)


def sfdr_db(samples, bin):
    power = spectrum.power_spectrum(spectrum.record(samples, bin))
    spurs = np.delete(power[1:], bin - 1)
    return 10 * math.log10(power[bin] / np.max(spurs))


def psrr_db(parameters, count=THD_SAMPLES, bin=THD_BIN):
    zero = np.zeros(count)
    _, _, phase = tone(count, bin)
    held = held_record(parameters, zero, zero, ripple=RIPPLE, ripple_phase=phase)
    return 20 * math.log10(RIPPLE / spectrum.amplitude(held, bin, largest=False))


def ramp_inl_lsb(parameters, points=1025):
    # a ramp slow against the sample rate, read as DC levels
    differential = np.linspace(-FULL_SCALE / 2, FULL_SCALE / 2, points)
    held = held_record(parameters, differential, np.zeros(points))
    ends = np.polyfit(differential[[0, -1]], held[[0, -1]], 1)
    lsb = (held[-1] - held[0]) / (2 ** BITS)
    return (held - np.polyval(ends, differential)) / lsb


# ------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------

def preamble(title, header, netlist):
    return [
        f"* {title}",
        f'.include "{Path(header).resolve()}"',
        f'.include "{Path(netlist).resolve()}"',
        "",
    ]


def bias_lines():
    return [
        "ven   en    0      {vdd}",
        "bib   0     ibias  i = 20u * max(0, min(1, (v(vdd) - v(ibias)) / 0.2))",
        "rib   ibias 0      10meg",
        "xbias ibias en vbp vbpc vbnc vbn vbn_ref vdd 0 thrum_bias",
    ]


def switch_deck(title, header, netlist, levels=SWITCH_LEVELS):
    points = [f"0 {levels[0]:.3f}"]
    for index, level in enumerate(levels[1:], start=1):
        points.append(f"{index * 100 + 10}n {levels[index - 1]:.3f}")
        points.append(f"{index * 100 + 10.5}n {level:.3f}")
    end = len(levels) * 100 + 10
    return "\n".join(preamble(title, header, netlist) + [
        "vdd vdd 0 {vdd}",
        "",
        "* open for the first half of each cycle, so the boost capacitor is charged",
        "von     ondrive  0 pulse(0 {vdd} 50n 0.2n 0.2n 49.6n 100n)",
        "vonb    onbdrive 0 pulse({vdd} 0 50n 0.2n 0.2n 49.6n 100n)",
        "rdrive  ondrive  on  200",
        "rdriveb onbdrive onb 200",
        "",
        "* input staircase, output held 10 mV below it",
        f"vin     vin      0 pwl({' '.join(points)})",
        "efollow follow   0 vin 0 1",
        "vsense  follow   vout dc 10m",
        "xdut    vin vout on onb vdd 0 thrum_bootsw",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save v(vin) i(vsense)",
        f"tran 0.5n {end}n 0 20p",
        "linearize v(vin) i(vsense)",
        "wrdata switch.txt v(vin) i(vsense)",
        ".endc",
        ".end",
        "",
    ])


def ron_from_waveforms(path, levels=SWITCH_LEVELS, drop=0.01):
    time, vin, current = spice.read_wrdata(path, vectors=2, single_scale=True)
    ron = []
    for index, level in enumerate(levels):
        at = index * 100e-9 + 99.5e-9
        if at > time[-1]:
            raise ModelError(f"{path}: the run stops before level {level} V")
        position = int(np.argmin(np.abs(time - at)))
        if abs(vin[position] - level) > 1e-3:
            raise ModelError(f"{path}: input is {vin[position]:.4f} V, not {level} V")
        if not abs(current[position]) > drop / 1e6:
            raise ModelError(f"switch does not conduct at {level} V")
        ron.append(drop / abs(current[position]))
    return np.array(ron)


def ota_deck(title, header, netlist, feedback_load, levels=OTA_LEVELS):
    lines = preamble(title, header, netlist) + [
        "* sparse, because KLU breaks .noise",
        ".option sparse",
        "",
        "vdd   vdd   0      dc {vdd} ac 0",
        *bias_lines(),
        "",
        "* hold phase with the common-mode loop open: the sinks' control gate",
        "* sits on vbn_ref, and the CMFB output reaches it only through 1 GH",
        "vrun  run   0      {vdd}",
        "vp1   p1    0      0",
        "vp1b  p1b   0      {vdd}",
        "vp2   p2    0      {vdd}",
        "vp2b  p2b   0      0",
        "vvcm  vcm   0      0.8",
        "lfb   vcmfb vbn_ref 1g",
        "xcore inp inn outp outn vcmfb vbn_ref vcm vbn_ref vbp vbpc vbnc vbn p1 p1b p2 p2b run vdd 0 thrum_core",
        "",
        "* differential input around vcmi",
        f"vicm  icm   0      {VCMI}",
        "vid   diff  0      dc 0 ac 1 pulse(0 0.3 5n 0.1n 0.1n 1u 2u)",
        "eip   inp   icm    diff 0 0.5",
        "ein   inn   icm    diff 0 -0.5",
        "",
        "* outputs held at their level through 1 GH",
        "lop   outp  vop    1g",
        "lon   outn  von    1g",
        f"vop   vop   0      {VCM}",
        f"von   von   0      {VCM}",
        "",
        "* hold load: ADC capacitor, Cs and its bottom plate, wiring",
        f"xadcp outp  0      {ADC_MIM}",
        f"xadcn outn  0      {ADC_MIM}",
        f"cfbp  outp  0      {feedback_load:.6g}",
        f"cfbn  outn  0      {feedback_load:.6g}",
        f"cwp   outp  0      {OUTPUT_WIRING:.6g}",
        f"cwn   outn  0      {OUTPUT_WIRING:.6g}",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "set wr_singlescale",
        "op",
        "print @c.xadcp.c1[capacitance]",
    ]

    # gain over the differential output swing
    for index, level in enumerate(levels):
        lines += [
            f"alter vop dc = {VCM + level / 2:.6g}",
            f"alter von dc = {VCM - level / 2:.6g}",
            "ac lin 1 1k 1k",
            f"let gain_{index} = mag(v(outp) - v(outn))",
            f"print gain_{index}",
        ]

    frequency = spectrum.coherent_frequency(SAMPLE_RATE, THD_SAMPLES, THD_BIN)
    lines += [
        f"alter vop dc = {VCM}",
        f"alter von dc = {VCM}",
        "",
        "* open-loop response and noise at the centre",
        "ac dec 20 1k 10g",
        "let gain_real = real(v(outp) - v(outn))",
        "let gain_imag = imag(v(outp) - v(outn))",
        "wrdata ota_ac.txt gain_real gain_imag",
        "noise v(outp, outn) vid dec 20 1k 10g",
        "setplot previous",
        "wrdata ota_noise.txt onoise_spectrum",
        "",
        "* supply to the differential output at the ripple tone",
        f"ac lin 1 {frequency:.6g} {frequency:.6g}",
        "let tone_real = real(v(outp) - v(outn))",
        "let tone_imag = imag(v(outp) - v(outn))",
        "print tone_real tone_imag",
        "alter @vid[acmag] = 0",
        "alter @vdd[acmag] = 1",
        f"ac lin 1 {frequency:.6g} {frequency:.6g}",
        "let supply_real = real(v(outp) - v(outn))",
        "let supply_imag = imag(v(outp) - v(outn))",
        "print supply_real supply_imag",
        "",
        "* Slew from -0.5 V with the pair fully steered. The 1 GH inductors",
        "* collapse the time step in a transient, and at 10 H they pass under",
        "* 10 nA in the 60 ns against the 60 uA of slew current.",
        f"alter vop dc = {VCM - 0.25}",
        f"alter von dc = {VCM + 0.25}",
        "alter lop = 10",
        "alter lon = 10",
        "alter lfb = 10",
        "tran 0.05n 60n 0 0.05n",
        "linearize v(outp) v(outn)",
        "let output = v(outp) - v(outn)",
        "wrdata ota_slew.txt output",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def adc_deck(title, header, netlist, root=ROOT, levels=ADC_LEVELS):
    # Each side steps to its next level in hold, after the sample is taken,
    # so the next track phase sees a settled input.
    def staircase(values):
        points = [f"0 {values[0]:.4f}"]
        for index, level in enumerate(values[1:], start=1):
            step = (ADC_CYCLE - 2 + index) * 100 + 70
            points.append(f"{step}n {values[index - 1]:.4f}")
            points.append(f"{step + 0.5}n {level:.4f}")
        return " ".join(points)

    end = (ADC_CYCLE + len(levels) - 1) * 100 + 10
    return "\n".join(preamble(title, header, netlist) + [
        f".option reltol={THD_RELTOL:g}",
        *circuit_lines(root),
        "",
        "vdd  vdd  0 {vdd}",
        "xfix sigp sign clks ens runs vcms outp outn adcp adcn hold vdd 0 thrum_fixture",
        "",
        "* clock, enable and run as in the THD bench",
        "vclk clks 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)",
        "ven  ens  0 pwl(0 0 5n 0 5.2n {vdd})",
        "vrun runs 0 pwl(0 0 425n 0 425.2n {vdd})",
        f"vvcm vcms 0 {VCM}",
        "",
        "* one level a cycle on each side, mirrored about vcm",
        f"vsp  sigp 0 pwl({staircase(levels)})",
        f"vsn  sign 0 pwl({staircase(2 * VCM - levels)})",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save v(outp) v(outn) v(adcp) v(adcn) v(hold)",
        f"tran 0.1n {end}n 0 0.5n",
        "wrdata adc.txt v(outp) v(outn) v(adcp) v(adcn) v(hold)",
        ".endc",
        ".end",
        "",
    ])


def crossing(time, wave, start, level, rising=False):
    sign = -1 if rising else 1
    after = np.nonzero((time > start) & (sign * wave < sign * level))[0]
    if after.size == 0 or after[0] == 0 or sign * wave[after[0] - 1] < sign * level:
        return None
    index = after[0]
    fraction = (wave[index - 1] - level) / (wave[index - 1] - wave[index])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def falling_edge(time, wave, start, level):
    return crossing(time, wave, start, level)


def injection_from_waveforms(path, count=len(ADC_LEVELS), before=0.5e-9, after=1e-9,
                             first=ADC_SEARCH):
    time, outp, outn, adcp, adcn, hold = spice.read_wrdata(path, vectors=5, single_scale=True)
    half = np.max(hold) / 2
    levels, steps = [], []
    for index in range(1, count + 1):
        edge = falling_edge(time, hold, first + (index - 1) * 100e-9, half)
        if edge is None or edge + after > time[-1]:
            raise ModelError(f"{path}: no end of hold {index}")
        for output, adc in ((outp, adcp), (outn, adcn)):
            level = np.interp(edge - before, time, output)
            tracked = np.interp(edge - before, time, adc)
            if abs(tracked - level) > 5e-3:
                raise ModelError(f"{path}: ADC capacitor is {tracked:.4f} V against "
                                 f"{level:.4f} V before it opens")
            levels.append(level)
            steps.append(np.interp(edge + after, time, adc) - tracked)
    order = np.argsort(levels)
    return np.asarray(levels)[order], np.asarray(steps)[order]


def hold_window(path, count=len(ADC_LEVELS), first=ADC_SEARCH):
    # the held value settles from the start of hold until the ADC switch opens
    time, _, _, _, _, hold = spice.read_wrdata(path, vectors=5, single_scale=True)
    half = np.max(hold) / 2
    widths = []
    for index in range(1, count + 1):
        start = crossing(time, hold, first + (index - 1) * 100e-9 - 50e-9, half, rising=True)
        end = None if start is None else falling_edge(time, hold, start, half)
        if end is None:
            raise ModelError(f"{path}: no whole hold phase {index}")
        widths.append(end - start)
    if np.ptp(widths) > 0.5e-9:
        raise ModelError(f"{path}: hold phases differ by {np.ptp(widths) * 1e9:.2f} ns")
    return float(np.mean(widths))


def read_ac(path):
    frequency, real, imag = spice.read_wrdata(path, vectors=2, single_scale=True)
    if np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{path}: frequencies do not rise")
    return frequency, real + 1j * imag


def unity_frequency(frequency, gain):
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or below.size == 0:
        raise ModelError("the OTA gain never crosses unity")
    index = below[0]
    fraction = math.log(magnitude[index - 1]) / math.log(magnitude[index - 1] / magnitude[index])
    low, high = math.log(frequency[index - 1]), math.log(frequency[index])
    return math.exp(low + fraction * (high - low))


def slew_rate(path, low=-0.3, high=0.3):
    time, output = spice.read_wrdata(path, vectors=1, single_scale=True)
    crossings = []
    for level in (low, high):
        above = np.nonzero(output > level)[0]
        if above.size == 0 or above[0] == 0:
            raise ModelError(f"{path}: output never rises through {level} V")
        index = above[0]
        fraction = (level - output[index - 1]) / (output[index] - output[index - 1])
        crossings.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return (high - low) / (crossings[1] - crossings[0])


def hold_noise(frequency, output_noise, gain, beta, adc_capacitance, temperature):
    # The OTA's open-loop output noise falls by |1 + A beta| once the loop is
    # closed; the ADC switch adds kT/C on each side.
    closed = output_noise / np.abs(1 + gain * beta)
    ota = np.trapezoid(closed ** 2, frequency)
    adc = 2 * BOLTZMANN * (temperature + 273.15) / adc_capacitance
    return math.sqrt(ota + adc), math.sqrt(ota)


# ------------------------------------------------------------------
# Whole-circuit THD deck
# ------------------------------------------------------------------

INCLUDE = re.compile(r"^\s*\.include\b", re.IGNORECASE)


def circuit_lines(root=ROOT):
    # thrum_core is a listed cell and comes with the netlist, so the fixture's
    # own includes are dropped and thrum_th is copied in
    fixture = (root / "benches" / "thrum_bench.spice").read_text().splitlines()
    top = (root / "cells" / "thrum_th.spice").read_text().splitlines()
    return top + [line for line in fixture if not INCLUDE.match(line)]


def thd_deck(title, header, netlist, root=ROOT, reltol=THD_RELTOL):
    bench = (root / "benches" / "thd.sp").read_text().splitlines()
    includes = [index for index, line in enumerate(bench) if INCLUDE.match(line)]
    if len(includes) != 1:
        raise ModelError("benches/thd.sp must include the fixture exactly once")
    return "\n".join(preamble(title, header, netlist) + [
        f".option reltol={reltol:g}",
        *circuit_lines(root),
        *bench[1:includes[0]],
        *bench[includes[0] + 1:],
        "",
    ])


def transistor_thd(folder, title, header, netlist, timeout):
    deck = folder / "model_thd.sp"
    deck.write_text(thd_deck(title, header, netlist))
    spice.run(deck, timeout=timeout)
    held = alive.checked_samples(folder / "samples.txt", THD_SAMPLES, VCM)
    return spectrum.thd_db(held, THD_BIN)


# ------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------

def number(values, name):
    if name not in values:
        raise ModelError(f"missing from the log: {name}")
    return values[name]


def block_parameters(settings, timeout):
    header = Path(settings["SIGNOFF_HEADER"])
    netlist = Path(settings["SIGNOFF_NETLIST"])
    folder = Path(settings["SIGNOFF_DIR"])
    corner = (f"corner {settings['SIGNOFF_CORNER']}, {settings['SIGNOFF_VDD']} V, "
              f"{settings['SIGNOFF_TEMP']} C")
    temperature = float(settings["SIGNOFF_TEMP"])

    # offset, Cs and beta from the budget's operating point
    offset = budget.run_corner(settings, timeout=timeout)
    cells = spice.read_netlist(netlist)
    bottom = budget.capacitance_on(cells, budget.HOLD_CELL, ("bp", "bn"))
    bottom_plate = sum(bottom.values()) / len(bottom)
    track_capacitance = offset.cs + bottom_plate

    # in hold the output carries the bottom plate and Cs in series with the OTA input
    feedback_load = offset.cs * (1 - offset.beta) + bottom_plate

    # switch
    deck = folder / "model_switch.sp"
    deck.write_text(switch_deck(f"thrum model switch on-resistance, {corner}", header, netlist))
    spice.run(deck, timeout=timeout)
    ron = ron_from_waveforms(folder / "switch.txt")

    # OTA
    deck = folder / "model_ota.sp"
    deck.write_text(ota_deck(f"thrum model OTA, {corner}", header, netlist, feedback_load))
    values = spice.parse_values(spice.run(deck, timeout=timeout))
    gain = np.array([number(values, f"gain_{index}") for index in range(len(OTA_LEVELS))])
    adc_capacitance = number(values, "@c.xadcp.c1[capacitance]")
    frequency, response = read_ac(folder / "ota_ac.txt")
    noise_frequency, output_noise = spice.read_wrdata(folder / "ota_noise.txt", vectors=1,
                                                      single_scale=True)
    if not np.allclose(noise_frequency, frequency, rtol=1e-6):
        raise ModelError("noise and AC runs use different frequencies")
    tone_gain = number(values, "tone_real") + 1j * number(values, "tone_imag")
    supply = number(values, "supply_real") + 1j * number(values, "supply_imag")
    supply_gain = abs(supply / (1 + tone_gain * offset.beta))
    hold, _ = hold_noise(frequency, output_noise, response, offset.beta, adc_capacitance,
                         temperature)
    ugb = unity_frequency(frequency, response)
    load = adc_capacitance + feedback_load + OUTPUT_WIRING

    # The ADC switch's step depends on the node it opens against, which holds
    # the OTA's nonlinear output devices and the CMFB. A fixed resistance and
    # capacitance there gave half the circuit's third-order step, so the
    # switch opens in the whole circuit instead.
    deck = folder / "model_adc.sp"
    deck.write_text(adc_deck(f"thrum model ADC switch, {corner}", header, netlist))
    spice.run(deck, timeout=timeout)
    injection_levels, injection = injection_from_waveforms(folder / "adc.txt")
    hold_read = hold_window(folder / "adc.txt")

    parameters = Parameters(
        switch_levels=tuple(SWITCH_LEVELS.tolist()),
        ron=tuple(ron.tolist()),
        track_capacitance=track_capacitance,
        source_resistance=SOURCE_OHMS,
        output_levels=tuple(OTA_LEVELS.tolist()),
        gain=tuple(gain.tolist()),
        beta=offset.beta,
        cs=offset.cs,
        load_capacitance=load,
        adc_capacitance=adc_capacitance,
        ugb=ugb,
        slew_rate=slew_rate(folder / "ota_slew.txt"),
        hold_read=hold_read,
        sampled_noise=sampled_noise(offset.cs, offset.beta, temperature),
        hold_noise=hold,
        supply_gain=supply_gain,
        offset_sigma=offset.sigma_mv * 1e-3,
        injection_levels=tuple(injection_levels.tolist()),
        injection=tuple(injection.tolist()),
    )
    return parameters.checked()


def cubic_part(parameters):
    # third-order part of the differential injection at full scale
    levels = np.linspace(-AMPLITUDE, AMPLITUDE, 41)
    return np.polyfit(levels, injected(parameters, levels), 3)[0] * AMPLITUDE ** 3


def figures(parameters):
    long = long_record(parameters)
    noise = math.hypot(parameters.sampled_noise, parameters.hold_noise)
    settle = settling_time(parameters, -parameters.start_share * AMPLITUDE, AMPLITUDE)
    return [
        ("thd_db", thd_db(parameters)),
        ("sndr_db", spectrum.sndr_db(long, LONG_BIN)),
        ("sfdr_db", sfdr_db(long, LONG_BIN)),
        ("offset_sigma_mv", parameters.offset_sigma * 1e3),
        ("gain_error_pct", gain_error(parameters) * 100),
        ("settle_hold_ns", settle * 1e9),
        ("noise_uv", noise * 1e6),
        ("noise_sampled_uv", parameters.sampled_noise * 1e6),
        ("noise_hold_uv", parameters.hold_noise * 1e6),
        ("psrr_db", psrr_db(parameters)),
        ("ron_min_ohm", min(parameters.ron)),
        ("ron_max_ohm", max(parameters.ron)),
        ("cs_pf", parameters.cs * 1e12),
        ("c_track_pf", parameters.track_capacitance * 1e12),
        ("beta", parameters.beta),
        ("gain_centre_db", 20 * math.log10(np.interp(0.0, parameters.output_levels,
                                                     parameters.gain))),
        ("gain_edge_db", 20 * math.log10(min(np.interp([-AMPLITUDE, AMPLITUDE],
                                                       parameters.output_levels,
                                                       parameters.gain)))),
        ("ugb_mhz", parameters.ugb / 1e6),
        ("tau_loop_ns", parameters.tau_loop * 1e9),
        ("slew_v_per_us", parameters.slew_rate / 1e6),
        ("c_load_pf", parameters.load_capacitance * 1e12),
        ("supply_gain_db", 20 * math.log10(parameters.supply_gain)),
        ("hold_ns", parameters.hold_read * 1e9),
        ("injection_mv", injection(parameters, VCM) * 1e3),
        ("injection_cubic_uv", cubic_part(parameters) * 1e6),
    ]


def linearity(parameters):
    inl = ramp_inl_lsb(parameters)
    long = long_record(parameters)
    clean = held_record(parameters, *tone(LONG_SAMPLES, LONG_BIN)[:2])
    return [
        ("inl_lsb", float(np.max(np.abs(inl)))),
        ("inl_positive_lsb", float(np.max(inl))),
        ("inl_negative_lsb", float(np.min(inl))),
        ("sndr_db", spectrum.sndr_db(long, LONG_BIN)),
        ("thd_db", spectrum.thd_db(long, LONG_BIN)),
        ("thd_clean_db", spectrum.thd_db(clean, LONG_BIN)),
        ("sfdr_db", sfdr_db(long, LONG_BIN)),
    ]


def report(rows):
    return "\n".join(f"{name:<20}= {value:.6g}" for name, value in rows)


def environment():
    settings = budget.environment()
    for name in ("SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        if settings[name] == "unknown":
            raise ModelError(f"{name} not set")
    return settings


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m thrum.model",
        description="Track-and-hold model from block simulations at one corner, "
                    "against the transistors' THD")
    parser.add_argument("--compare-at", default="tt", metavar="CORNER",
                        help="corner at which the whole-circuit THD deck runs (default tt), "
                             "or none for the block simulations alone")
    parser.add_argument("--linearity", action="store_true",
                        help="print the ramp and the long spectrum instead")
    parser.add_argument("--timeout", type=float, default=1800.0,
                        help="seconds allowed for each ngspice run (default 1800)")
    args = parser.parse_args(argv)

    try:
        settings = environment()
        folder = Path(settings["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        comparing = not args.linearity and settings["SIGNOFF_CORNER"] == args.compare_at

        # The whole-circuit deck needs no block parameter, so it runs beside
        # the block simulations to keep the bench as short as its longest run.
        with ThreadPoolExecutor(max_workers=1) as pool:
            if comparing:
                title = (f"thrum model THD deck, corner {settings['SIGNOFF_CORNER']}, "
                         f"reltol {THD_RELTOL:g}")
                transistors = pool.submit(transistor_thd, folder, title, settings["SIGNOFF_HEADER"],
                                          settings["SIGNOFF_NETLIST"], args.timeout)
            parameters = block_parameters(settings, args.timeout)
            parameters.save(folder / "parameters.json")

            if args.linearity:
                rows = linearity(parameters)
            else:
                rows = figures(parameters)
                if comparing:
                    model = dict(rows)["thd_db"]
                    rows += [("thd_transistors_db", transistors.result()),
                             ("thd_error_db", abs(model - transistors.result()))]
                elif args.compare_at != "none":
                    print(f"note: the transistors' THD is compared at {args.compare_at} only")
    except (ModelError, budget.BudgetError, DeadCircuit, spice.SpiceError,
            spectrum.SpectrumError, OSError, ValueError) as error:
        # signoff reads every name=value pair it is given as a figure
        print(f"model: {str(error).replace('=', ' ')}", file=sys.stderr)
        return 1
    print(report(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
