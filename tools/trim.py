#!/usr/bin/env python3
"""Offset trim of one mismatch sample at one corner and band, run by the sign-off tool as a command bench."""

import math
import os
import re
import sys
import time
from pathlib import Path

CODES = 128
MID_CODE = 64
BITS = 7
SETTLE_NS = 40
AVERAGE_NS = 10
HOLD_NS = 50
SAMPLE_NS = 5
SETTLED_V = 50e-6
EDGE_NS = 2


def window_mean(times, values, start, end):
    """Mean of values from start to end, by the trapezoid rule on the simulator's own points."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("times and values must be equal lists of two or more points")
    if not all(map(math.isfinite, [*times, *values, start, end])) or end <= start:
        raise ValueError("times, values and the window must be finite, and the window must not be empty")
    if start < times[0] or end > times[-1] * (1 + 1e-9):
        raise ValueError(f"the window {start:.4g} to {end:.4g} s is not inside the run")
    area = 0.0
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        low, high = max(t0, start), min(t1, end)
        if high <= low:
            continue
        slope = (v1 - v0) / (t1 - t0)
        area += (v0 + slope * (low - t0) + v0 + slope * (high - t0)) / 2 * (high - low)
    return area / (end - start)


def cycle_mean(times, values, period, end):
    """Mean over the whole periods that fit in the last AVERAGE_NS before end."""
    if not period > 0:
        raise ValueError("the period must be positive")
    count = max(1, math.floor(AVERAGE_NS * 1e-9 / period))
    return window_mean(times, values, end - count * period, end)


def staircase_levels(times, values, codes, hold):
    """The settled level of each step of a staircase, one step of length hold for each code in turn."""
    levels = []
    for index in range(codes):
        end = (index + 1) * hold
        level = window_mean(times, values, end - SAMPLE_NS * 1e-9, end)
        earlier = window_mean(times, values, end - 2 * SAMPLE_NS * 1e-9, end - SAMPLE_NS * 1e-9)
        if abs(level - earlier) > SETTLED_V:
            raise ValueError(f"step {index} moved {abs(level - earlier) * 1e3:.3g} mV in its last {SAMPLE_NS} ns, so it had not settled")
        levels.append(level)
    return levels


def _checked(sweep):
    if len(sweep) != CODES or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in sweep):
        raise ValueError(f"the sweep needs {CODES} finite values, one for each code")
    return sweep


def chosen_code(raw, sweep):
    """The code whose trim step best cancels the offset raw measured at mid code."""
    _checked(sweep)
    if not math.isfinite(raw):
        raise ValueError("the untrimmed offset is not finite")
    return min(range(CODES), key=lambda code: (abs(raw + sweep[code] - sweep[MID_CODE]), abs(code - MID_CODE)))


def trim_range(sweep):
    """The reach of the trim on the weaker side of the mid-code output."""
    _checked(sweep)
    return min(max(sweep) - sweep[MID_CODE], sweep[MID_CODE] - min(sweep))


def largest_step(sweep):
    _checked(sweep)
    return max(abs(high - low) for low, high in zip(sweep, sweep[1:]))


def code_bits(code):
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    return [(code >> bit) & 1 for bit in range(BITS)]


def top_cell(path):
    """The sixport_i subcircuit alone. Its blocks come from the sign-off netlist."""
    found = re.search(r"(?ims)^\.subckt\s+sixport_i\b.*?^\.ends\b[^\n]*", Path(path).read_text())
    if not found:
        raise ValueError(f"{path} has no .subckt sixport_i")
    return found[0]


def pwl_text(points, per_line=8):
    words = [f"{value:.6g}" for value in points]
    lines = [" ".join(words[start:start + per_line]) for start in range(0, len(words), per_line)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def deck(header, netlist, top, vdd, flo):
    """The channel with each ATRIM pin fed by a code source in series with a staircase source, LO off."""
    hold = HOLD_NS * 1e-9
    trims = "\n".join(f"vs{bit} sa{bit} ma{bit} {pwl_text(staircase(bit, vdd, hold))}\n"
                      f"vc{bit} ma{bit} 0 dc 0\nra{bit} sa{bit} a{bit} 1k" for bit in range(BITS))
    phase = "\n".join(f"vp{bit} sp{bit} 0 dc {vdd * bit_value}\nrp{bit} sp{bit} p{bit} 1k"
                      for bit, bit_value in enumerate(code_bits(MID_CODE)))
    return f"""sixport_i offset trim
.include "{header}"
.include "{netlist}"
{top}
vdd vdd 0 dc {vdd}
xdut vdd 0 lo rf outp outn p0 p1 p2 p3 p4 p5 p6 a0 a1 a2 a3 a4 a5 a6 sixport_i
vlo los 0 dc 0 sin(0 0 {flo})
rlo los lo 50
rrf rf 0 50
cloadp outp 0 2p
cloadn outn 0 2p
{trims}
{phase}
.end
"""


def set_code(spice, code, vdd):
    """A fixed code from here on. The staircase is cut to zero for good."""
    for bit, value in enumerate(code_bits(code)):
        spice.command(f"alter @vs{bit}[pwl] = [ 0 0 1 0 ]")
        spice.command(f"alter vc{bit} dc = {vdd * value}")


def staircase(bit, vdd, hold):
    """PWL points that hold each code for hold seconds, with EDGE_NS edges."""
    points = [0.0, vdd * code_bits(0)[bit]]
    for code in range(1, CODES):
        before, after = vdd * code_bits(code - 1)[bit], vdd * code_bits(code)[bit]
        if before != after:
            points += [code * hold, before, code * hold + EDGE_NS * 1e-9, after]
    return points


def lo_on_offset(spice, flo):
    spice.command(f"alter @vlo[sin] = [ 0 0.2 {flo} ]")
    step = 1 / (20 * flo)
    end = SETTLE_NS * 1e-9 + AVERAGE_NS * 1e-9
    spice.command("save v(outp) v(outn)")
    spice.command(f"tran {step:.4g} {end:.4g} 0 {step:.4g}")
    times = spice.vector("time")
    difference = [p - n for p, n in zip(spice.vector("v(outp)"), spice.vector("v(outn)"))]
    return cycle_mean(times, difference, 1 / flo, end)


def dc_sweep(spice, flo):
    """Every code with the LO off, as one staircase, so that each step starts from the settled one before."""
    spice.command(f"alter @vlo[sin] = [ 0 0 {flo} ]")
    hold = HOLD_NS * 1e-9
    spice.command("save v(outp) v(outn)")
    spice.command(f"tran 1n {CODES * hold:.6g} 0 2n")
    times = spice.vector("time")
    difference = [p - n for p, n in zip(spice.vector("v(outp)"), spice.vector("v(outn)"))]
    return staircase_levels(times, difference, CODES, hold)


def main():
    from ngspice import Ngspice

    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd, flo = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_FLO"])
    except (KeyError, ValueError) as error:
        sys.exit(f"trim: the sign-off settings are missing or unreadable: {error}")
    root = Path(__file__).resolve().parent.parent
    path = Path(folder) / "trim.sp"
    path.write_text(deck(header, netlist, top_cell(root / "circuits" / "sixport_i.spice"), vdd, flo))

    spice = Ngspice(Path(folder) / "trim.log")
    spice.command(f"source {path}")
    sweep = dc_sweep(spice, flo)
    spice.log.write(f"cpu {time.process_time():.1f} s after the sweep\n")
    set_code(spice, MID_CODE, vdd)
    raw = lo_on_offset(spice, flo)
    spice.log.write(f"cpu {time.process_time():.1f} s after the untrimmed offset\n")
    code = chosen_code(raw, sweep)
    set_code(spice, code, vdd)
    trimmed = lo_on_offset(spice, flo)
    spice.log.write(f"cpu {time.process_time():.1f} s after the trimmed offset\n")
    spice.log.write("sweep, mV at each code\n" + "\n".join(f"{index} {value * 1e3:.4f}" for index, value in enumerate(sweep)) + "\n")
    spice.close()

    lsb = (sweep[-1] - sweep[0]) / (CODES - 1)
    for name, value in (("raw_mv", raw * 1e3), ("trimmed_mv", trimmed * 1e3), ("range_mv", trim_range(sweep) * 1e3),
                        ("step_mv", largest_step(sweep) * 1e3), ("lsb_mv", lsb * 1e3), ("code", code)):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    main()
