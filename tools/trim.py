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
FIRST_HOLD_NS = 40
HOLD_NS = 40
HOLD_PER_BIT_NS = 8
SAMPLE_NS = 5
SETTLED_V = 50e-6
EDGE_NS = 2
SWEEP_STEP_NS = 5
# as in benches/lo_timestep.spice; against 40 points a period, the LO-on offset of one sample moved by 20 uV or less
# (typ at 2.4 GHz, slow_cold)
POINTS_PER_PERIOD = 14
FALLBACK = "transient op started"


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


def hold_times():
    """How long each code of the staircase is held, longer where a carry switches more bits at once. Code 0 is held
    as long as a one-bit step, because at ff, 85 C and 1.08 V the operating point still moved 0.12 mV in 10 ns."""
    holds = [FIRST_HOLD_NS * 1e-9]
    for code in range(1, CODES):
        switched = bin(code ^ (code - 1)).count("1")
        holds.append((HOLD_NS + HOLD_PER_BIT_NS * (switched - 1)) * 1e-9)
    return holds


def staircase_levels(times, values, holds):
    """The settled level of each step of a staircase whose steps last holds[0], holds[1] and so on."""
    if not holds or not all(isinstance(hold, float) and hold >= 2 * SAMPLE_NS * 1e-9 for hold in holds):
        raise ValueError(f"every hold must be at least {2 * SAMPLE_NS} ns")
    levels, end = [], 0.0
    for index, hold in enumerate(holds):
        end += hold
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
    holds = hold_times()
    trims = "\n".join(f"vs{bit} sa{bit} ma{bit} {pwl_text(staircase(bit, vdd, holds))}\n"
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


def staircase(bit, vdd, holds):
    """PWL points that hold code k for holds[k] seconds, with EDGE_NS edges."""
    if len(holds) != CODES:
        raise ValueError(f"the staircase needs {CODES} holds")
    points, start = [0.0, vdd * code_bits(0)[bit]], 0.0
    for code in range(1, CODES):
        start += holds[code - 1]
        before, after = vdd * code_bits(code - 1)[bit], vdd * code_bits(code)[bit]
        if before != after:
            points += [start, before, start + EDGE_NS * 1e-9, after]
    return points


def analysis(spice, text):
    """An analysis whose operating point is found without gmin stepping, which fails on this channel and costs
    about 6 s. Should ngspice fall back to a transient operating point, the run is repeated with gmin stepping."""
    start = len(spice.lines)
    spice.command("option gminsteps=0")
    spice.command(text)
    if any(FALLBACK in line.lower() for line in spice.lines[start:]):
        spice.command("option gminsteps=1")
        spice.command(text)


def output(spice):
    times = spice.vector("time")
    return times, [p - n for p, n in zip(spice.vector("v(outp)"), spice.vector("v(outn)"))]


def lo_on_offset(spice, flo):
    step = 1 / (POINTS_PER_PERIOD * flo)
    spice.command(f"alter @vlo[sin] = [ 0 0.2 {flo} ]")
    end = (SETTLE_NS + AVERAGE_NS) * 1e-9
    spice.command("save v(outp) v(outn)")
    analysis(spice, f"tran {step:.4g} {end:.4g} 0 {step:.4g}")
    return cycle_mean(*output(spice), 1 / flo, end)


def trimmed_offsets(spice, flo, vdd, choose):
    """The LO-on offset at mid code, and again at the code that choose picks for it. Each run starts from its
    own operating point, because a code changed with the LO on keeps settling for longer than the first run."""
    set_code(spice, MID_CODE, vdd)
    raw = lo_on_offset(spice, flo)
    code = choose(raw)
    if code == MID_CODE:
        return raw, code, raw
    set_code(spice, code, vdd)
    return raw, code, lo_on_offset(spice, flo)


def dc_sweep(spice, flo):
    """Every code with the LO off, as one staircase, so that each step starts from the settled one before."""
    spice.command(f"alter @vlo[sin] = [ 0 0 {flo} ]")
    holds = hold_times()
    spice.command("save v(outp) v(outn)")
    analysis(spice, f"tran {SWEEP_STEP_NS / 2}n {sum(holds):.6g} 0 {SWEEP_STEP_NS}n")
    return staircase_levels(*output(spice), holds)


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
    raw, code, trimmed = trimmed_offsets(spice, flo, vdd, lambda offset: chosen_code(offset, sweep))
    spice.log.write(f"cpu {time.process_time():.1f} s after the untrimmed and trimmed offsets\n")
    spice.log.write("sweep, mV at each code\n" + "\n".join(f"{index} {value * 1e3:.4f}" for index, value in enumerate(sweep)) + "\n")
    spice.close()

    lsb = (sweep[-1] - sweep[0]) / (CODES - 1)
    for name, value in (("raw_mv", raw * 1e3), ("trimmed_mv", trimmed * 1e3), ("range_mv", trim_range(sweep) * 1e3),
                        ("step_mv", largest_step(sweep) * 1e3), ("lsb_mv", lsb * 1e3), ("code", code)):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    main()
