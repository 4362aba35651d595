#!/usr/bin/env python3
"""Parameters of the channel's SystemVerilog model from block runs at one corner and band, the model's beat in
Verilator, and the transistor beat at the same conditions, run by the sign-off tool as a command bench."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from trim import CODES, MID_CODE, analysis, code_bits, pwl_text, top_cell

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "sixport_i.sv", ROOT / "model" / "model_top.sv"]
MODEL_BINARY = ROOT / "build" / "model" / "model"

# source levels, available amplitude at a matched pin
LO_V = 0.1
RF_V = 0.01
RF_LARGE_V = 0.01 * 10 ** (13 / 20)
RF_PHASES_DEG = (0, 90, 180, 270)
# a third level for the compression term alone, where the RF equals the LO, at three phases, which cost one segment
# less than four and fold no third harmonic of the detector currents into the first. At -7 dBm the currents wandered
# by 1 to 2% between 2 ns windows at typ and slow_cold, however long the level was held.
RF_COMPRESSION_V = 0.01 * 10 ** (20 / 20)
RF_COMPRESSION_PHASES_DEG = (0, 120, 240)

# beat conditions, as in benches/beat.sp
BEAT_HZ = 10e6
BEAT_START_NS = 30
BEAT_END_NS = 130
POINTS_PER_PERIOD = 14

# front-end transient, in ns: LO settling, then RF and PTRIM segments, each read over its last whole LO periods
LO_SETTLE_NS = 10
# the detector currents settle with the gate bias node, some 7 ns, after each step of the RF phase
RF_SEGMENT_NS = 12
# lop and lon move by 5% in the fifth ns after a step of the code at slow_hot
PTRIM_SEGMENT_NS = 7
RAMP_NS = 0.5
WINDOW_NS = 2
TIME_STEP_S = 0.25e-9

# a segment is settled when each phasor and detector current over its read window is within this fraction of
# the same over the window before it, or within the floors below
SETTLED_FRACTION = 0.01
SETTLED_FLOOR_V = 0.2e-3
SETTLED_FLOOR_A = 0.1e-6

# amplifier fit and noise band
AC_START_HZ = 1e6
AC_STOP_HZ = 1e9
FIT_STOP_HZ = 100e6


class ExtractionError(RuntimeError):
    pass


# measurements

def finite_pair(times, values):
    times, values = np.asarray(times, dtype=float), np.asarray(values)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 3:
        raise ValueError("times and values must be equal lists of three or more points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("times and values must be finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must rise")
    return times, values


def phasor(times, values, frequency, start, end):
    """Complex amplitude X of values = Re{X exp(j 2 pi f t)} over start to end, which must hold whole periods."""
    times, values = finite_pair(times, values)
    if not (frequency > 0 and end > start):
        raise ValueError("the frequency must be positive and the window not empty")
    periods = (end - start) * frequency
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise ValueError(f"the window holds {periods:.6g} periods, not a whole number")
    if start < times[0] - 1e-15 or end > times[-1] * (1 + 1e-9):
        raise ValueError(f"the window {start:.4g} to {end:.4g} s is not inside the run")
    # the simulator's own points, because resampling a wave of 14 points a period loses 1.7% of its amplitude
    inside = (times > start) & (times < end)
    grid = np.concatenate([[start], times[inside], [end]])
    sampled = np.interp(grid, times, values.real) + 1j * np.interp(grid, times, np.imag(values))
    return 2 * np.trapezoid(sampled * np.exp(-2j * np.pi * frequency * grid), grid) / (end - start)


def unsettled(now, before, floor):
    """How far a reading moved between two windows, as a fraction of itself, less the floor; 0 when within it."""
    moved = abs(now - before)
    if not (math.isfinite(moved) and math.isfinite(abs(now))):
        raise ValueError("a reading is not finite")
    return 0.0 if moved <= floor else moved / max(abs(now), floor)


def window_mean(times, values, start, end):
    times, values = finite_pair(times, values)
    if start < times[0] - 1e-15 or end > times[-1] * (1 + 1e-9) or end <= start:
        raise ValueError("the window must lie inside the run")
    inside = (times > start) & (times < end)
    grid = np.concatenate([[start], times[inside], [end]])
    return float(np.trapezoid(np.interp(grid, times, values), grid) / (end - start))


def beat_amplitude(times, values, frequency=BEAT_HZ, start=BEAT_START_NS * 1e-9, end=BEAT_END_NS * 1e-9):
    """Peak amplitude of the beat over whole beat periods, in the unit of values."""
    return float(abs(phasor(times, values, frequency, start, end)))


def whole_periods_window(end, frequency, length):
    count = math.floor(length * frequency + 1e-9)
    if count < 1:
        raise ValueError("the window is shorter than one period")
    return end - count / frequency, end


def error_db(model, transistor):
    if not (model > 0 and transistor > 0 and math.isfinite(model) and math.isfinite(transistor)):
        raise ValueError("both amplitudes must be positive and finite")
    return 20 * math.log10(model / transistor)


# fits

def detector_law(envelopes, currents, odd_pairs=(), odd_weight=30.0):
    """Coefficients k2, k3, k4 of the rectified current k2 A^2 + k3 A^3 + k4 A^4 above the quiescent level, fitted to
    levels at the gate envelopes A. Each odd pair (A1, I1, A2, I2) is the same RF at opposite phases, and its
    difference sets the small-signal slope, so it is weighted well above the levels."""
    envelopes, currents = np.asarray(envelopes, dtype=float), np.asarray(currents, dtype=float)
    if envelopes.shape != currents.shape or len(envelopes) < 3:
        raise ValueError("the law needs three or more envelopes, each with its current")
    if not (np.all(np.isfinite(envelopes)) and np.all(np.isfinite(currents))) or np.any(envelopes < 0):
        raise ValueError("envelopes must be finite and not negative, currents finite")
    scale = max(float(np.max(np.abs(currents))), 1e-15)
    rows = [[a ** 2, a ** 3, a ** 4] for a in envelopes]
    targets = list(currents)
    for a1, i1, a2, i2 in odd_pairs:
        if not all(map(math.isfinite, (a1, i1, a2, i2))):
            raise ValueError("odd pairs must be finite")
        rows.append([odd_weight * (a1 ** n - a2 ** n) for n in (2, 3, 4)])
        targets.append(odd_weight * (i1 - i2))
    matrix, targets = np.array(rows), np.array(targets) / scale
    norms = np.max(np.abs(matrix), axis=0)
    if np.any(norms == 0):
        raise ValueError("the envelopes do not span the law")
    solution, _, rank, _ = np.linalg.lstsq(matrix / norms, targets, rcond=None)
    if rank < 3:
        raise ValueError("the envelopes do not determine three coefficients")
    return tuple(float(value) for value in solution / norms * scale)


def rectified(law, envelope, limit=math.inf):
    """The law up to limit, and above it a square law in the envelope with the same current and slope at limit."""
    k2, k3, k4 = law
    envelope = np.asarray(envelope, dtype=float)
    inside = np.minimum(envelope, limit)
    current = inside ** 2 * (k2 + inside * (k3 + inside * k4))
    if math.isfinite(limit):
        slope = limit * (2 * k2 + limit * (3 * k3 + limit * 4 * k4))
        current = current + slope * (envelope ** 2 - inside ** 2) / (2 * limit)
    return current if current.ndim else float(current)


def low_pass(frequencies, pole_hz, q, real_pole_hz):
    """Second-order section and a real pole, as the model's amplifier."""
    s = 1j * np.asarray(frequencies) / pole_hz
    return 1 / (1 + s / q + s * s) / (1 + 1j * np.asarray(frequencies) / real_pole_hz)


SEARCH = {"pole_hz": (3e6, 1e9), "q": (0.2, 5.0), "real_pole_hz": (10e6, 20e9)}


def amplifier_fit(frequencies, response, stop_hz=FIT_STOP_HZ):
    """Transimpedance, and the natural frequency, Q and real pole of the low pass that fits the response up to
    stop_hz, by a grid search narrowed three times. The scale is fitted with the shape, because the response
    still rises by a few parts in a thousand below its first point."""
    frequencies, response = np.asarray(frequencies, dtype=float), np.asarray(response, dtype=complex)
    if frequencies.shape != response.shape or len(frequencies) < 6 or not np.all(np.isfinite(response)):
        raise ValueError("the response needs six or more finite points")
    used = frequencies <= stop_hz
    if used.sum() < 6:
        raise ValueError("the response has too few points below the fit limit")
    if not response[0].real != 0 or abs(response[0].imag) > 0.2 * abs(response[0].real):
        raise ValueError("the first point of the response is not near its dc value")
    f, target = frequencies[used], response[used]
    grids = [np.geomspace(*SEARCH[name], 40) for name in SEARCH]
    best = None
    for round_ in range(4):
        poles, qs, reals = np.meshgrid(*grids, indexing="ij")
        shapes = low_pass(f[None, None, None, :], poles[..., None], qs[..., None], reals[..., None])
        scales = np.real(np.sum(np.conj(shapes) * target, axis=-1)) / np.sum(np.abs(shapes) ** 2, axis=-1)
        errors = np.sum(np.abs(scales[..., None] * shapes - target) ** 2, axis=-1)
        index = np.unravel_index(int(np.argmin(errors)), errors.shape)
        best = (float(scales[index]), float(poles[index]), float(qs[index]), float(reals[index]))
        span = 2.0 ** (1 / (round_ + 1))
        grids = [np.geomspace(value / span, value * span, 21) for value in best[1:]]
    for value, (low, high) in zip(best[1:], SEARCH.values()):
        if not low * 1.01 < value < high / 1.01:
            raise ValueError("the amplifier fit ran to the end of its search range")
    return best


def noise_current(frequencies, output_density, transimpedance, pole_hz, q, real_pole_hz):
    """White current density at the virtual grounds, A/rtHz, that gives the model the integrated output noise."""
    frequencies, output_density = np.asarray(frequencies, dtype=float), np.asarray(output_density, dtype=float)
    if frequencies.shape != output_density.shape or len(frequencies) < 3 or not np.all(np.isfinite(output_density)):
        raise ValueError("the noise spectrum needs three or more finite points")
    if np.any(output_density < 0) or not transimpedance:
        raise ValueError("noise densities must not be negative and the transimpedance not zero")
    power = np.trapezoid(output_density ** 2, frequencies)
    gain = np.trapezoid(np.abs(transimpedance * low_pass(frequencies, pole_hz, q, real_pole_hz)) ** 2, frequencies)
    return float(math.sqrt(power / gain))


def first_harmonic(phases_deg, values):
    """Complex first harmonic of values read at RF phases spread evenly over one turn."""
    phases, values = np.asarray(phases_deg, dtype=float), np.asarray(values, dtype=float)
    if phases.shape != values.shape or len(phases) < 3:
        raise ValueError("the first harmonic needs three or more phases, each with its value")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ValueError("phases and values must be finite")
    steps = np.diff(np.append(np.sort(phases % 360), np.min(phases % 360) + 360))
    if np.any(np.abs(steps - 360 / len(phases)) > 1e-6):
        raise ValueError("the phases are not spread evenly over one turn")
    return complex(2 * np.mean(values * np.exp(-1j * np.radians(phases))))


def matched_gain(magnitude_at, target, low=0.05, high=1.5, points=146):
    """The least RF gain between low and high at which magnitude_at(gain) rises through target, found on a grid and
    then by bisection."""
    if not (math.isfinite(target) and target > 0):
        raise ValueError("the target must be positive and finite")
    grid = np.linspace(low, high, points)
    values = [magnitude_at(gain) for gain in grid]
    if not all(map(math.isfinite, values)):
        raise ValueError("the magnitude is not finite over the gains")
    for (below, value_below), (above, value_above) in zip(zip(grid, values), zip(grid[1:], values[1:])):
        if value_below < target <= value_above:
            for _ in range(50):
                middle = (below + above) / 2
                if magnitude_at(middle) < target:
                    below = middle
                else:
                    above = middle
            return float((below + above) / 2)
    raise ValueError(f"no RF gain from {low} to {high} reaches the target")


def compression_terms(powers, gains):
    """c2 and c4 of the RF gain 1 - c2 P - c4 P^2 through two levels, each a power P in V^2 and its gain."""
    powers, gains = np.asarray(powers, dtype=float), np.asarray(gains, dtype=float)
    if powers.shape != (2,) or gains.shape != (2,):
        raise ValueError("the compression needs two levels, each with its gain")
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(gains))):
        raise ValueError("levels and gains must be finite")
    if np.any(powers <= 0) or np.any(gains <= 0):
        raise ValueError("levels and gains must be positive")
    if abs(powers[1] - powers[0]) < 0.01 * np.max(powers):
        raise ValueError("the two levels are too close to tell c2 from c4")
    c2, c4 = np.linalg.solve(np.array([[power, power ** 2] for power in powers]), 1 - gains)
    return float(c2), float(c4)


def lobuf_terms(direct, mid, lagged):
    """Code 0, code 127 and the bow that puts code 64 on the measured gain."""
    x = MID_CODE / (CODES - 1)
    return direct, lagged, (mid - direct * (1 - x) - lagged * x) / (x * (1 - x))


def rf_gain(offsets, baseline):
    """RF gains to a node under the LO, from the node's phasor at each RF phasor less the phasor with the RF off:
    the direct gain, and the mirrored gain of conj(RF) turned by twice the LO phase at the node. RF in phase with
    the LO is compressed by the LO and RF in quadrature is not, so the two differ. The phases must come in
    opposite pairs, which cancel the RF's even effect on the LO part."""
    if len(offsets) < 4 or len(offsets) % 2:
        raise ValueError("the RF gains need two or more pairs of opposite phases")
    if baseline == 0:
        raise ValueError("the LO phasor at the node is zero")
    turn = (baseline / abs(baseline)) ** 2
    matrix = np.array([[rf, turn * np.conj(rf)] for rf, _ in offsets])
    changes = np.array([node - baseline for _, node in offsets])
    (direct, mirror), _, rank, _ = np.linalg.lstsq(matrix, changes, rcond=None)
    if rank < 2:
        raise ValueError("the RF phasors do not separate the direct and the mirrored gain")
    return complex(direct), complex(mirror)


# parameter file

PARAMETER_NAMES = [
    "time_step_s", "flo_hz", "lo_ref_v", "rf_ref_v",
    "balun_p_re", "balun_p_im", "balun_n_re", "balun_n_im",
    "lobuf_direct_re", "lobuf_direct_im", "lobuf_lagged_re", "lobuf_lagged_im", "lobuf_bow_re", "lobuf_bow_im",
    "combiner_lo_s1_re", "combiner_lo_s1_im", "combiner_lo_s2_re", "combiner_lo_s2_im",
    "combiner_rf_s1_re", "combiner_rf_s1_im", "combiner_rf_s2_re", "combiner_rf_s2_im",
    "combiner_rf_s1_mirror_re", "combiner_rf_s1_mirror_im", "combiner_rf_s2_mirror_re", "combiner_rf_s2_mirror_im",
    "combiner_rf_compression_per_v2", "combiner_rf_compression_per_v4", "combiner_lo_desense_per_v2",
    "detector_coupling_re", "detector_coupling_im", "detector_k2", "detector_k3", "detector_k4", "detector_law_limit_v",
    "detector_offset_a", "detector_gain_mismatch",
    "amp_transimpedance_ohm", "amp_pole_hz", "amp_q", "amp_real_pole_hz", "amp_offset_v",
    "atrim_step_v", "offset_v", "noise_current_a_rthz",
]


def write_parameters(path, parameters, first_line, notes=()):
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    extra = [name for name in parameters if name not in PARAMETER_NAMES]
    if missing or extra:
        raise ValueError(f"parameters missing {missing}, unknown {extra}")
    bad = [name for name in PARAMETER_NAMES if not math.isfinite(parameters[name])]
    if bad:
        raise ValueError(f"parameters not finite: {bad}")
    lines = [f"# {first_line}", *(f"# {note}" for note in notes)]
    lines += [f"{name} {parameters[name]:.9g}" for name in PARAMETER_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ValueError(f"{path} line {number} is not a name and a number")
        values[words[0]] = float(words[1])
    return values


def complex_parameters(parameters, name, value):
    parameters[f"{name}_re"], parameters[f"{name}_im"] = float(value.real), float(value.imag)


def model_lo_gates(parameters, code, lo_amp):
    """The model's LO at the detector gates, as sixport_i.sv computes it."""
    p = parameters
    x = code / (CODES - 1)
    balun = (complex(p["balun_p_re"], p["balun_p_im"]) - complex(p["balun_n_re"], p["balun_n_im"])) * lo_amp
    lobuf = (complex(p["lobuf_direct_re"], p["lobuf_direct_im"]) * (1 - x) + complex(p["lobuf_lagged_re"], p["lobuf_lagged_im"]) * x
             + complex(p["lobuf_bow_re"], p["lobuf_bow_im"]) * x * (1 - x))
    coupling = complex(p["detector_coupling_re"], p["detector_coupling_im"])
    gates = balun * lobuf
    return (coupling * complex(p["combiner_lo_s1_re"], p["combiner_lo_s1_im"]) * gates,
            coupling * complex(p["combiner_lo_s2_re"], p["combiner_lo_s2_im"]) * gates)


def model_currents(parameters, rf, lo_amp=LO_V, code=MID_CODE, gain=None):
    """The model's two detector currents above their quiescent level for a steady RF phasor, as sixport_i.sv computes
    them. A given gain stands in for the model's RF compression."""
    p = parameters
    power = abs(rf) ** 2
    if gain is None:
        gain = 1 - power * (p["combiner_rf_compression_per_v2"] + power * p["combiner_rf_compression_per_v4"])
    lo_gain = 1 - p["combiner_lo_desense_per_v2"] * power
    coupling = complex(p["detector_coupling_re"], p["detector_coupling_im"])
    law = (p["detector_k2"], p["detector_k3"], p["detector_k4"])
    gates, currents = model_lo_gates(p, code, lo_amp), []
    for side, gate, sign in (("s1", gates[0], 1), ("s2", gates[1], -1)):
        lo_part = gate / coupling
        turn = (lo_part / abs(lo_part)) ** 2 if lo_part else 0
        direct = complex(p[f"combiner_rf_{side}_re"], p[f"combiner_rf_{side}_im"])
        mirror = complex(p[f"combiner_rf_{side}_mirror_re"], p[f"combiner_rf_{side}_mirror_im"])
        node = lo_gain * lo_part + gain * (direct * rf + mirror * turn * np.conj(rf))
        currents.append((1 + sign * p["detector_gain_mismatch"] / 2) * rectified(law, abs(coupling * node), p["detector_law_limit_v"]))
    return tuple(currents)


def model_difference_harmonic(parameters, level, phases_deg, gain=None):
    rfs = [level * complex(math.cos(math.radians(phase)), math.sin(math.radians(phase))) for phase in phases_deg]
    return first_harmonic(phases_deg, [np.subtract(*model_currents(parameters, rf, gain=gain)) for rf in rfs])


# decks

def front_cell(top):
    """The channel without its difference amplifier, with the virtual grounds as pins."""
    if not re.search(r"(?m)^XAMP ", top):
        raise ValueError("the top cell has no XAMP")
    cell = re.sub(r"(?m)^XAMP .*\n", "", top)
    cell, count = re.subn(r"(?i)^\.subckt\s+sixport_i\s+VDD\s+VSS\s+LO\s+RF\s+OUTP\s+OUTN",
                          ".subckt sixport_i_front VDD VSS LO RF vga vgb", cell)
    if count != 1:
        raise ValueError("the top cell's pins are not VDD VSS LO RF OUTP OUTN first")
    return re.sub(r"(?im)^\.ends\b.*$", ".ends sixport_i_front", cell)


def segment_plan(flo):
    """RF and PTRIM segments of the front-end transient as (name, rf phasor, ptrim, start, end)."""
    plan, start = [("lo", 0j, MID_CODE, 0.0, LO_SETTLE_NS * 1e-9)], LO_SETTLE_NS * 1e-9
    for level, phases in ((RF_V, RF_PHASES_DEG), (RF_LARGE_V, RF_PHASES_DEG), (RF_COMPRESSION_V, RF_COMPRESSION_PHASES_DEG)):
        for phase in phases:
            rf = level * complex(math.cos(math.radians(phase)), math.sin(math.radians(phase)))
            plan.append((f"rf_{level:.4g}_{phase}", rf, MID_CODE, start, start + RF_SEGMENT_NS * 1e-9))
            start += RF_SEGMENT_NS * 1e-9
    for code in (0, CODES - 1):
        plan.append((f"ptrim_{code}", 0j, code, start, start + PTRIM_SEGMENT_NS * 1e-9))
        start += PTRIM_SEGMENT_NS * 1e-9
    return plan


def front_deck(header, netlist, cell, vdd, flo, vga, vgb):
    plan = segment_plan(flo)
    ramp = RAMP_NS * 1e-9
    rf_i, rf_q, ptrims = [0.0, 0.0], [0.0, 0.0], [[0.0, vdd * bit] for bit in code_bits(MID_CODE)]
    for _, rf, code, start, end in plan[1:]:
        rf_i += [start, rf_i[-1], start + ramp, 2 * rf.real]
        rf_q += [start, rf_q[-1], start + ramp, 2 * rf.imag]
        for bit, value in enumerate(code_bits(code)):
            ptrims[bit] += [start, ptrims[bit][-1], start + ramp, vdd * value]
    pins = "\n".join(f"vp{bit} sp{bit} 0 {pwl_text(ptrims[bit])}\nrp{bit} sp{bit} p{bit} 1k\n"
                     f"va{bit} sa{bit} 0 dc {vdd * value}\nra{bit} sa{bit} a{bit} 1k"
                     for bit, value in enumerate(code_bits(MID_CODE)))
    return f"""sixport_i model parameters, channel without the difference amplifier
.include "{header}"
.include "{netlist}"
{cell}
vdd vdd 0 dc {vdd}
xdut vdd 0 lo rf vga vgb p0 p1 p2 p3 p4 p5 p6 a0 a1 a2 a3 a4 a5 a6 sixport_i_front
{pins}
vloa loa 0 {pwl_text([0, 0, ramp, 2 * LO_V])}
blo los 0 v = v(loa)*cos(2*pi*{flo}*time)
rlo los lo 50
vrfi rfi 0 {pwl_text(rf_i)}
vrfq rfq 0 {pwl_text(rf_q)}
brf rfs 0 v = v(rfi)*cos(2*pi*{flo}*time) - v(rfq)*sin(2*pi*{flo}*time)
rrf rfs rf 50
vga vga 0 dc {vga}
vgb vgb 0 dc {vgb}
.end
""", plan


def channel_deck(header, netlist, top, vdd, flo, lo_amplitude, rf_amplitude, rf_hz):
    pins = "\n".join(f"vp{bit} sp{bit} 0 dc {vdd * value}\nrp{bit} sp{bit} p{bit} 1k\n"
                     f"va{bit} sa{bit} 0 dc {vdd * value}\nra{bit} sa{bit} a{bit} 1k"
                     for bit, value in enumerate(code_bits(MID_CODE)))
    return f"""sixport_i model parameters, whole channel
.include "{header}"
.include "{netlist}"
{top}
vdd vdd 0 dc {vdd}
xdut vdd 0 lo rf outp outn p0 p1 p2 p3 p4 p5 p6 a0 a1 a2 a3 a4 a5 a6 sixport_i
{pins}
vlo los 0 dc 0 sin(0 {2 * lo_amplitude} {flo})
rlo los lo 50
vrf rfs 0 dc 0 sin(0 {2 * rf_amplitude} {rf_hz})
rrf rfs rf 50
cloadp outp 0 2p
cloadn outn 0 2p
iac xdut.vga xdut.vgb dc 0 ac 1
.end
"""


# simulations

def gate_nodes(netlist_text):
    if "xdeta_g" in netlist_text:
        return "xdut.xcore.xdeta_g", "xdut.xcore.xdetb_g"
    return "xdut.xcore.xdeta.g", "xdut.xcore.xdetb.g"


def channel_runs(spice, vdd, flo, log):
    """Operating point, transimpedance, noise and ATRIM step of the whole channel with the LO off."""
    start = time.process_time()
    analysis(spice, "op")
    op = {name: spice.vector(name)[0] for name in ("v(outp)", "v(outn)", "v(xdut.vga)", "v(xdut.vgb)")}
    offset = op["v(outp)"] - op["v(outn)"]

    spice.command("save v(outp) v(outn)")
    analysis(spice, f"ac dec 20 {AC_START_HZ:g} {AC_STOP_HZ:g}")
    spice.command("let response_re = real(v(outp) - v(outn))")
    spice.command("let response_im = imag(v(outp) - v(outn))")
    spice.command("let response_hz = real(frequency)")
    frequencies = np.array(spice.vector("response_hz"))
    response = np.array(spice.vector("response_re")) + 1j * np.array(spice.vector("response_im"))

    # KLU gives wrong noise, so the sparse solver is set for this analysis
    spice.command("delete all")
    spice.command("option sparse")
    analysis(spice, f"noise v(outp,outn) iac dec 20 {AC_START_HZ:g} {AC_STOP_HZ:g}")
    spice.command("setplot noise1")
    spice.command("let noise_hz = real(frequency)")
    noise_frequencies = np.array(spice.vector("noise_hz"))
    density = np.array(spice.vector("onoise_spectrum"))
    spice.command("option klu")

    levels = {}
    for code in (0, CODES - 1):
        for bit, value in enumerate(code_bits(code)):
            spice.command(f"alter va{bit} dc = {vdd * value}")
        analysis(spice, "op")
        levels[code] = spice.vector("v(outp)")[0] - spice.vector("v(outn)")[0]
    for bit, value in enumerate(code_bits(MID_CODE)):
        spice.command(f"alter va{bit} dc = {vdd * value}")
    log(f"channel op, ac, noise and atrim: {time.process_time() - start:.1f} s")
    return {"offset": offset, "vga": op["v(xdut.vga)"], "vgb": op["v(xdut.vgb)"], "frequencies": frequencies,
            "response": response, "noise_frequencies": noise_frequencies, "density": density,
            "atrim_step": (levels[CODES - 1] - levels[0]) / (CODES - 1)}


LO_PATH_NODES = ["xdut.lobp", "xdut.lobn", "xdut.lop", "xdut.lon"]


def front_run(spice, plan, flo, gates, log):
    start = time.process_time()
    nodes = [*LO_PATH_NODES, "xdut.xcore.s1", "xdut.xcore.s2", *gates]
    spice.command("save " + " ".join(f"v({node})" for node in nodes) + " i(vga) i(vgb)")
    step = 1 / (POINTS_PER_PERIOD * flo)
    analysis(spice, f"tran {step:.6g} {plan[-1][4]:.6g} 0 {step:.6g}")
    times = np.array(spice.vector("time"))
    waves = {node: np.array(spice.vector(f"v({node})")) for node in nodes}
    # current drawn from each virtual ground by its detector
    sinks = {"a": -np.array(spice.vector("i(vga)")), "b": -np.array(spice.vector("i(vgb)"))}
    segments, worst = {}, (0.0, "")
    for name, rf, code, begin, end in plan:
        window = whole_periods_window(end, flo, WINDOW_NS * 1e-9)
        earlier = (2 * window[0] - window[1], window[0])
        segments[name] = {"rf": rf, "code": code,
                          **{node: phasor(times, waves[node], flo, *window) for node in nodes},
                          **{side: window_mean(times, sinks[side], *window) for side in sinks}}
        # the PTRIM segments give the LO path alone
        used = LO_PATH_NODES if name.startswith("ptrim") else nodes
        for node in used:
            moved = unsettled(segments[name][node], phasor(times, waves[node], flo, *earlier), SETTLED_FLOOR_V)
            worst = max(worst, (moved, f"{node} in {name}"))
        for side in [] if name.startswith("ptrim") else sinks:
            moved = unsettled(segments[name][side], window_mean(times, sinks[side], *earlier), SETTLED_FLOOR_A)
            worst = max(worst, (moved, f"detector {side} current in {name}"))
    log(f"largest move between the last two windows: {worst[0]:.3g} of the reading, {worst[1]}")
    if worst[0] > SETTLED_FRACTION:
        raise ExtractionError(f"{worst[1]} moved by {worst[0]:.3g} of itself over its last {WINDOW_NS} ns, "
                              f"against {SETTLED_FRACTION}")
    quiescent = {side: float(sinks[side][0]) for side in sinks}
    log(f"front-end transient, {plan[-1][4] * 1e9:.0f} ns: {time.process_time() - start:.1f} s")
    return segments, quiescent


def extract(spice, header, netlist, vdd, flo, folder, log):
    top = top_cell(ROOT / "circuits" / "sixport_i.spice")
    netlist_text = Path(netlist).read_text()
    gates = gate_nodes(netlist_text)

    channel_path = Path(folder) / "model_channel.sp"
    channel_path.write_text(channel_deck(header, netlist, top, vdd, flo, 0.0, 0.0, flo))
    spice.command(f"source {channel_path}")
    channel = channel_runs(spice, vdd, flo, log)

    text, plan = front_deck(header, netlist, front_cell(top), vdd, flo, channel["vga"], channel["vgb"])
    front_path = Path(folder) / "model_front.sp"
    front_path.write_text(text)
    spice.command("remcirc")
    spice.command(f"source {front_path}")
    segments, quiescent = front_run(spice, plan, flo, gates, log)
    spice.command("remcirc")
    return fit(channel, segments, quiescent, gates, flo)


def fit(channel, segments, quiescent, gates, flo):
    gate_a, gate_b = gates
    lo = segments["lo"]
    p = {"time_step_s": TIME_STEP_S, "flo_hz": flo, "lo_ref_v": LO_V, "rf_ref_v": RF_V}

    # balun and lobuf
    complex_parameters(p, "balun_p", lo["xdut.lobp"] / LO_V)
    complex_parameters(p, "balun_n", lo["xdut.lobn"] / LO_V)
    lobuf = {}
    for name in ("ptrim_0", "lo", f"ptrim_{CODES - 1}"):
        seg = segments[name]
        lobuf[seg["code"]] = (seg["xdut.lop"] - seg["xdut.lon"]) / (seg["xdut.lobp"] - seg["xdut.lobn"])
    for name, value in zip(("lobuf_direct", "lobuf_lagged", "lobuf_bow"), lobuf_terms(lobuf[0], lobuf[MID_CODE], lobuf[CODES - 1])):
        complex_parameters(p, name, value)

    # combiner under the LO
    gate_drive = lo["xdut.lop"] - lo["xdut.lon"]
    complex_parameters(p, "combiner_lo_s1", lo["xdut.xcore.s1"] / gate_drive)
    complex_parameters(p, "combiner_lo_s2", lo["xdut.xcore.s2"] / gate_drive)
    small = [segments[f"rf_{RF_V:.4g}_{phase}"] for phase in RF_PHASES_DEG]
    large = [segments[f"rf_{RF_LARGE_V:.4g}_{phase}"] for phase in RF_PHASES_DEG]
    gains = {}
    for node in ("xdut.xcore.s1", "xdut.xcore.s2"):
        gains[node, "small"] = rf_gain([(seg["rf"], seg[node]) for seg in small], lo[node])
        gains[node, "large"] = rf_gain([(seg["rf"], seg[node]) for seg in large], lo[node])
    for side, node in (("s1", "xdut.xcore.s1"), ("s2", "xdut.xcore.s2")):
        complex_parameters(p, f"combiner_rf_{side}", gains[node, "small"][0])
        complex_parameters(p, f"combiner_rf_{side}_mirror", gains[node, "small"][1])
    # compression of the RF in phase with the LO at the drains, for the log; the model's term is fitted below
    ratio = np.mean([abs(sum(gains[node, "large"]) / sum(gains[node, "small"])) for node in ("xdut.xcore.s1", "xdut.xcore.s2")])
    desense = np.mean([abs(np.mean([seg[node] for seg in large]) / lo[node]) for node in ("xdut.xcore.s1", "xdut.xcore.s2")])
    p["combiner_lo_desense_per_v2"] = float((1 - desense) / RF_LARGE_V ** 2)

    # detector coupling and law
    coupling = (lo[gate_a] / lo["xdut.xcore.s1"] + lo[gate_b] / lo["xdut.xcore.s2"]) / 2
    complex_parameters(p, "detector_coupling", coupling)
    envelopes, currents, pairs = [], [], []
    for side, gate in (("a", gate_a), ("b", gate_b)):
        for seg in [lo, *small, *large]:
            envelopes.append(abs(seg[gate]))
            currents.append(seg[side] - quiescent[side])
        for group in (small, large):
            for first, second in ((group[0], group[2]), (group[1], group[3])):
                pairs.append((abs(first[gate]), first[side], abs(second[gate]), second[side]))
    law = detector_law(envelopes, currents, pairs)
    p["detector_k2"], p["detector_k3"], p["detector_k4"] = law
    # the quartic term bends the law down above the fitted envelopes, where the detector stays near a square law
    p["detector_law_limit_v"] = max(envelopes)

    # offsets: detector quiescent mismatch, then the LO-on difference that the lo phasors leave unexplained
    p["detector_offset_a"] = quiescent["a"] - quiescent["b"]
    rect_a, rect_b = rectified(law, abs(lo[gate_a])), rectified(law, abs(lo[gate_b]))
    measured = (lo["a"] - quiescent["a"]) - (lo["b"] - quiescent["b"])
    p["detector_gain_mismatch"] = float(2 * (measured - (rect_a - rect_b)) / (rect_a + rect_b))

    # RF compression: at each large level, the RF gain that gives the model the transistors' first harmonic of the
    # detector difference over the RF phase, each taken relative to its own at -30 dBm. The term so takes in the
    # detectors' departure from the law above the envelopes that the law is fitted to, and the law and the
    # small-signal gains stay as fitted.
    def difference(readings):
        return [(seg["a"] - quiescent["a"]) - (seg["b"] - quiescent["b"]) for seg in readings]

    scale = abs(model_difference_harmonic(p, RF_V, RF_PHASES_DEG, 1.0)) / abs(first_harmonic(RF_PHASES_DEG, difference(small)))
    compressed, checks = {}, {}
    for level, phases in ((RF_LARGE_V, RF_PHASES_DEG), (RF_COMPRESSION_V, RF_COMPRESSION_PHASES_DEG)):
        readings = [segments[f"rf_{level:.4g}_{phase}"] for phase in phases]
        target = scale * first_harmonic(phases, difference(readings))
        gain = matched_gain(lambda value: abs(model_difference_harmonic(p, level, phases, value)), abs(target))
        compressed[level] = gain
        name = f"m{-dbm(level):.0f}_dbm"
        checks[f"rf_gain_{name}_db"] = 20 * math.log10(gain)
        checks[f"model_phase_error_{name}_deg"] = math.degrees(np.angle(model_difference_harmonic(p, level, phases, gain) / target))
        checks[f"lo_desense_{name}"] = float(np.mean([abs(np.mean([seg[node] for seg in readings]) / lo[node])
                                                      for node in ("xdut.xcore.s1", "xdut.xcore.s2")]))
        checks[f"lo_desense_{name}_model"] = 1 - p["combiner_lo_desense_per_v2"] * level ** 2
    c2, c4 = compression_terms([level ** 2 for level in compressed], list(compressed.values()))
    p["combiner_rf_compression_per_v2"], p["combiner_rf_compression_per_v4"] = c2, c4

    # difference amplifier, trim and noise
    dc, pole, q, real_pole = amplifier_fit(channel["frequencies"], channel["response"])
    p["amp_transimpedance_ohm"] = dc / 2
    p["amp_pole_hz"], p["amp_q"], p["amp_real_pole_hz"] = pole, q, real_pole
    p["amp_offset_v"] = channel["offset"] - p["amp_transimpedance_ohm"] * p["detector_offset_a"]
    p["atrim_step_v"] = channel["atrim_step"]
    p["noise_current_a_rthz"] = noise_current(channel["noise_frequencies"], channel["density"], dc / 2, pole, q, real_pole)

    model_a, model_b = model_lo_gates(p, MID_CODE, LO_V)
    delta = p["detector_gain_mismatch"]
    p["offset_v"] = p["amp_transimpedance_ohm"] * ((1 + delta / 2) * rectified(law, abs(model_a))
                                                   - (1 - delta / 2) * rectified(law, abs(model_b))
                                                   + p["detector_offset_a"]) + p["amp_offset_v"]
    checks = {
        **checks,
        "lo_gate_a_mv": abs(lo[gate_a]) * 1e3, "lo_gate_b_mv": abs(lo[gate_b]) * 1e3,
        "rf_gate_in_phase_mv": abs(coupling * sum(gains["xdut.xcore.s1", "small"])) * RF_V * 1e3,
        "rf_gate_quadrature_mv": abs(coupling * (gains["xdut.xcore.s1", "small"][0] - gains["xdut.xcore.s1", "small"][1])) * RF_V * 1e3,
        "lo_combiner_gates_mv": abs(gate_drive) / 2 * 1e3,
        "rf_compression_db": 20 * math.log10(ratio),
        "detector_fit_rms_ua": float(np.sqrt(np.mean((np.array(currents) - rectified(law, np.array(envelopes))) ** 2))) * 1e6,
    }
    checks["model_small_signal_error_db"] = 20 * math.log10(scale)
    return p, checks


# model and transistor beat

def built_model():
    """The Verilator build of the model and its top that make model leaves in build/model. It is built once for a
    sign-off run, because each build costs about 12 s. A fault planted in the model's sources must therefore name
    make model as its build."""
    binary = MODEL_BINARY
    if not binary.is_file():
        raise ExtractionError(f"{binary} is missing, run make model")
    return binary


def run_model(binary, parameters_path, *arguments):
    result = subprocess.run([str(binary), f"+model_params={parameters_path}", *arguments], capture_output=True, text=True)
    if result.returncode != 0 or "%Fatal" in result.stdout or "%Error" in result.stdout:
        raise ExtractionError(f"the model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return result.stdout


def model_samples(output):
    rows = [line.split()[1:] for line in output.splitlines() if line.startswith("sample ")]
    if len(rows) < 3:
        raise ValueError("the model printed fewer than three samples")
    values = np.array(rows, dtype=float)
    return np.concatenate([[0.0], values[:, 0]]), np.concatenate([[values[0, 1]], values[:, 1]])


def transistor_beat(spice, header, netlist, vdd, flo, folder, log):
    start = time.process_time()
    path = Path(folder) / "model_beat.sp"
    path.write_text(channel_deck(header, netlist, top_cell(ROOT / "circuits" / "sixport_i.spice"),
                                 vdd, flo, LO_V, RF_V, flo + BEAT_HZ))
    spice.command(f"source {path}")
    spice.command("save v(outp) v(outn)")
    step = 1 / (POINTS_PER_PERIOD * flo)
    analysis(spice, f"tran {step:.6g} {BEAT_END_NS * 1e-9:.6g} 0 {step:.6g}")
    times = np.array(spice.vector("time"))
    values = np.array(spice.vector("v(outp)")) - np.array(spice.vector("v(outn)"))
    spice.command("remcirc")
    log(f"transistor beat: {time.process_time() - start:.1f} s")
    return beat_amplitude(times, values)


def dbm(amplitude):
    """Available power of a 50 ohm source whose matched-pin amplitude is amplitude."""
    return 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)


def amplitude_at(power_dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))


def compression_point(powers, gains_db, drop_db=1.0):
    """Input power at which the gain has fallen drop_db below its value at the lowest power, interpolated in dB,
    or None when it never falls that far."""
    if len(powers) != len(gains_db) or len(powers) < 2 or not all(map(math.isfinite, [*powers, *gains_db])):
        raise ValueError("the curve needs two or more finite points")
    if any(high <= low for low, high in zip(powers, powers[1:])):
        raise ValueError("the powers must rise")
    target = gains_db[0] - drop_db
    for (p0, g0), (p1, g1) in zip(zip(powers, gains_db), zip(powers[1:], gains_db[1:])):
        if g0 > target >= g1:
            return p0 + (p1 - p0) * (g0 - target) / (g0 - g1)
    return None


def beat_window(frequency, settle=BEAT_START_NS * 1e-9, least=100e-9):
    """Start and end of a window of whole beat periods after settle, at least least long."""
    if not frequency > 0:
        raise ValueError("the beat frequency must be positive")
    return settle, settle + math.ceil(least * frequency - 1e-9) / frequency


def model_beat(binary, parameters_path, amplitude, offset_hz, noise=False):
    start, end = beat_window(offset_hz)
    times, values = model_samples(run_model(binary, parameters_path, "+mode=beat", f"+rf_amp={amplitude:.9g}",
                                            f"+rf_offset_hz={offset_hz:.9g}", f"+lo_amp={LO_V}", f"+run_s={end + 1e-9:.9g}",
                                            f"+model_noise={int(noise)}"))
    return beat_amplitude(times, values, offset_hz, start, end)


def curves(binary, parameters_path):
    """The model's compression curve at a 10 MHz beat and its baseband output over the RF offset at -30 dBm."""
    powers = list(range(-40, -4))
    gains = [20 * math.log10(model_beat(binary, parameters_path, amplitude_at(power), BEAT_HZ) / amplitude_at(power))
             for power in powers]
    for power, gain in zip(powers, gains):
        print(f"gain_at_{'m' if power < 0 else ''}{abs(power)}_dbm_db = {gain:.6g}")
    point = compression_point(powers, gains)
    print(f"p1db_dbm = {point:.6g}" if point is not None else "p1db_above_m5_dbm = 1")
    for offset_mhz in (1, 2, 5, 10, 15, 20, 25, 30, 35, 40):
        amplitude = model_beat(binary, parameters_path, RF_V, offset_mhz * 1e6)
        print(f"amp_at_{offset_mhz}_mhz_mv = {amplitude * 1e3:.6g}")


def settings():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    except (KeyError, ValueError) as error:
        raise ExtractionError(f"the sign-off settings are missing or unreadable: {error}")
    return header, netlist, folder, vdd, corner


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--flo", type=float, default=2.4e9)
    parser.add_argument("--params-only", metavar="PATH", help="write the parameter file to PATH and stop")
    parser.add_argument("--curves", action="store_true", help="the model's compression and offset curves, no transistor beat")
    parser.add_argument("--model-only", action="store_true", help="the model's own beat, no transistor beat")
    arguments = parser.parse_args()

    from ngspice import Ngspice

    header, netlist, folder, vdd, corner = settings()
    flo = float(os.environ.get("SIGNOFF_FLO", arguments.flo))
    log_file = open(Path(folder) / "model.log", "w")

    def log(text):
        log_file.write(text + "\n")
        log_file.flush()

    spice = Ngspice(Path(folder) / "model_spice.log")
    parameters, checks = extract(spice, header, netlist, vdd, flo, folder, log)
    for name, value in checks.items():
        log(f"{name} {value:.5g}")
    run_name = f"corner {corner}, {vdd:g} V, flo {flo / 1e9:g} GHz"
    parameters_path = Path(arguments.params_only or Path(folder) / "model.params")
    write_parameters(parameters_path, parameters, f"generated by tools/model.py from block runs at {run_name}",
                     ["the noise density is an estimate from .noise with the LO off, and the detectors are driven by the LO in operation"])
    log(f"cpu after the parameters {time.process_time():.1f} s")
    if arguments.params_only:
        spice.close()
        return

    binary = built_model()
    if arguments.curves:
        curves(binary, parameters_path)
        spice.close()
        return
    # noise off, as in the transistor transient
    model = model_beat(binary, parameters_path, RF_V, BEAT_HZ)
    if arguments.model_only:
        spice.close()
        log_file.close()
        print(f"amp_mv = {model * 1e3:.6g}")
        return
    transistor = transistor_beat(spice, header, netlist, vdd, flo, folder, log)
    log(f"cpu in all {time.process_time():.1f} s")
    spice.close()
    log_file.close()
    print(f"amp_mv = {model * 1e3:.6g}")
    print(f"transistor_mv = {transistor * 1e3:.6g}")
    print(f"error_db = {error_db(model, transistor):.6g}")


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    try:
        main()
    except (ExtractionError, ValueError, RuntimeError) as error:
        sys.exit(f"model: {error}")
