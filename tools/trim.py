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
LO_V = 0.2
AVERAGE_NS = 10
# each LO-on read must be within SETTLED_READ_V of where it settles, judged from it and the same window 10 and
# 20 ns earlier, or the run fails
RAW_WAIT_NS = 180
TRIM_WAIT_NS = 120
SETTLE_GAP_NS = 20
SETTLED_READ_V = 0.1e-3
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


def set_code(spice, code, vdd, running=False):
    """A fixed code from here on. The staircase is cut to zero for good, unless a paused run has cut it already."""
    for bit, value in enumerate(code_bits(code)):
        if not running:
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


def window_levels(times, values, period, end):
    """The means over the last whole LO periods before end, and before end less SETTLE_GAP_NS / 2 and SETTLE_GAP_NS."""
    return [cycle_mean(times, values, period, end - shift * SETTLE_GAP_NS * 1e-9 / 2) for shift in (0, 1, 2)]


def residual(levels):
    """How far the latest of three window means, each SETTLE_GAP_NS / 2 apart, can still be from where it settles.
    Steps that shrink in the same direction are taken as an exponential tail, whose remainder is the latest step
    times q / (1 - q) with q the ratio of the steps. Steps that change sign bound it by their sum, and steps that
    grow do not bound it at all."""
    latest, middle, earliest = levels
    step, before = latest - middle, middle - earliest
    # steps at the level of the simulator's rounding say nothing of their ratio
    if step * before <= 0 or abs(step) + abs(before) <= SETTLED_READ_V / 20:
        return abs(step) + abs(before)
    if abs(step) >= abs(before):
        return math.inf
    ratio = step / before
    return abs(step) * ratio / (1 - ratio)


def settled(levels):
    """The latest of the window means once it is within SETTLED_READ_V of where it settles, or None."""
    return levels[0] if residual(levels) <= SETTLED_READ_V else None


class LoOn:
    """One transient with the LO switched on at time zero. It pauses at each read, so that a code changed there
    settles from the LO-on state rather than from a new operating point. Every pause and resume disturbs the
    integration by some 50 uV, which decays within about 40 ns, so a read is never extended by pausing again."""

    def __init__(self, spice, flo, longest_ns):
        self.spice, self.flo, self.now = spice, flo, 0.0
        step = 1 / (POINTS_PER_PERIOD * flo)
        spice.command(f"alter @vlo[sin] = [ 0 {LO_V} {flo} ]")
        spice.command("save v(outp) v(outn)")
        self.tran = f"tran {step:.4g} {longest_ns * 1e-9:.4g} 0 {step:.4g}"
        self.started = False

    def run_to(self, end):
        self.spice.command(f"stop when time > {end:.6g}")
        if self.started:
            self.spice.command("resume", paused=True)
        else:
            self.started = True
            start = len(self.spice.lines)
            self.spice.command("option gminsteps=0")
            self.spice.command(self.tran, paused=True)
            if any(FALLBACK in line.lower() for line in self.spice.lines[start:]):
                self.spice.command("option gminsteps=1")
                self.spice.command(f"stop when time > {end:.6g}")
                self.spice.command(self.tran, paused=True)
        self.spice.command("delete all")
        self.now = end

    def read(self, wait_ns):
        """The offset wait_ns from now, which must have settled."""
        end = self.now + wait_ns * 1e-9
        self.run_to(end)
        levels = window_levels(*output(self.spice), 1 / self.flo, end)
        self.spice.log.write(f"read at {end * 1e9:.0f} ns: " + " ".join(f"{level * 1e3:.4f}" for level in levels) + " mV\n")
        level = settled(levels)
        if level is None:
            raise ValueError(f"the LO-on offset at {end * 1e9:.0f} ns moved by {(levels[0] - levels[1]) * 1e6:.0f} and "
                             f"{(levels[1] - levels[2]) * 1e6:.0f} uV in its last two steps of {SETTLE_GAP_NS / 2:g} ns, "
                             f"which leaves it more than {SETTLED_READ_V * 1e6:.0f} uV from where it settles")
        return level


def lo_on_offset(spice, flo, wait_ns=RAW_WAIT_NS):
    return LoOn(spice, flo, wait_ns + 1).read(wait_ns)


def trimmed_offsets(spice, flo, vdd, choose, raw_wait_ns=RAW_WAIT_NS, trim_wait_ns=TRIM_WAIT_NS):
    """The LO-on offset at mid code, then, in the same run, at the code that choose picks for it, and how long the
    run lasted."""
    set_code(spice, MID_CODE, vdd)
    run = LoOn(spice, flo, raw_wait_ns + trim_wait_ns + 1)
    raw = run.read(raw_wait_ns)
    code = choose(raw)
    if code == MID_CODE:
        return raw, code, raw, run.now
    set_code(spice, code, vdd, running=True)
    trimmed = run.read(trim_wait_ns)
    return raw, code, trimmed, run.now


def dc_sweep(spice, flo):
    """Every code with the LO off, as one staircase, so that each step starts from the settled one before."""
    spice.command(f"alter @vlo[sin] = [ 0 0 {flo} ]")
    holds = hold_times()
    spice.command("save v(outp) v(outn)")
    analysis(spice, f"tran {SWEEP_STEP_NS / 2}n {sum(holds):.6g} 0 {SWEEP_STEP_NS}n")
    return staircase_levels(*output(spice), holds)


def main():
    import argparse
    from ngspice import Ngspice

    parser = argparse.ArgumentParser(description="offset trim of one mismatch sample")
    parser.add_argument("--raw-ns", type=float, default=RAW_WAIT_NS, help="LO-on time before the untrimmed read")
    parser.add_argument("--trim-ns", type=float, default=TRIM_WAIT_NS, help="time after the code change before the trimmed read")
    arguments = parser.parse_args()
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
    raw, code, trimmed, lasted = trimmed_offsets(spice, flo, vdd, lambda offset: chosen_code(offset, sweep),
                                                 arguments.raw_ns, arguments.trim_ns)
    cpu = time.process_time()
    spice.log.write(f"cpu {cpu:.1f} s after the untrimmed and trimmed offsets\n")
    spice.log.write("sweep, mV at each code\n" + "\n".join(f"{index} {value * 1e3:.4f}" for index, value in enumerate(sweep)) + "\n")
    spice.close()

    lsb = (sweep[-1] - sweep[0]) / (CODES - 1)
    for name, value in (("raw_mv", raw * 1e3), ("trimmed_mv", trimmed * 1e3), ("range_mv", trim_range(sweep) * 1e3),
                        ("step_mv", largest_step(sweep) * 1e3), ("lsb_mv", lsb * 1e3), ("code", code),
                        ("lo_on_ns", lasted * 1e9), ("cpu_s", cpu)):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    main()
