#!/usr/bin/env python3
"""Offset drift after trim of one mismatch sample: the code is chosen at the corner's temperature as the trim
bench does, then held while the LO-on offset is measured at both ends of the temperature range."""

import os
import re
import sys
import time
from pathlib import Path

ENDS = (-20, 85)
BAND = 2.4e9
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


def drift_uv_per_c(offsets, reference):
    """The largest offset change from the reference temperature, per degree, in uV/C."""
    if reference not in offsets or len(offsets) < 2:
        raise ValueError("the offsets need the reference temperature and at least one other")
    if not all(isinstance(value, float) and value == value and abs(value) != float("inf") for value in offsets.values()):
        raise ValueError("every offset must be a finite number")
    return max(abs(offsets[temp] - offsets[reference]) / abs(temp - reference) for temp in offsets if temp != reference) * 1e6


def analysis_temperature(lines):
    """The temperature that ngspice reports for the last analysis in lines."""
    found = [float(match[1]) for line in lines if (match := TEMPERATURE.search(line))]
    if not found:
        raise ValueError("ngspice reported no analysis temperature")
    return found[-1]


def figure_name(temp):
    return f"offset_{'m' if temp < 0 else ''}{abs(temp):g}_mv"


def main():
    import trim
    from ngspice import Ngspice

    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd, reference = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        flo = float(os.environ.get("SIGNOFF_FLO", sys.argv[1] if len(sys.argv) > 1 else BAND))
    except (KeyError, ValueError) as error:
        sys.exit(f"drift: the sign-off settings are missing or unreadable: {error}")
    root = Path(__file__).resolve().parent.parent
    path = Path(folder) / "drift.sp"
    path.write_text(trim.deck(header, netlist, trim.top_cell(root / "circuits" / "sixport_i.spice"), vdd, flo))

    spice = Ngspice(Path(folder) / "drift.log")
    spice.command(f"source {path}")
    sweep = trim.dc_sweep(spice, flo)
    raw, code, trimmed, _ = trim.trimmed_offsets(spice, flo, vdd, lambda offset: trim.chosen_code(offset, sweep))
    offsets = {reference: trimmed}
    spice.log.write(f"cpu {time.process_time():.1f} s after the trim at {reference:g} C\n")

    # the code stays as chosen, and only the temperature of the loaded circuit moves
    for temp in ENDS:
        spice.command(f"option temp={temp}")
        trim.set_code(spice, code, vdd)
        start = len(spice.lines)
        offsets[temp] = trim.lo_on_offset(spice, flo)
        if analysis_temperature(spice.lines[start:]) != temp:
            raise RuntimeError(f"ngspice did not simulate at {temp} C")
        spice.log.write(f"cpu {time.process_time():.1f} s after {temp} C\n")
    spice.close()

    print(f"raw_mv = {raw * 1e3:.6g}")
    print(f"code = {code}")
    for temp in sorted(offsets):
        print(f"{figure_name(temp)} = {offsets[temp] * 1e3:.6g}")
    print(f"uv_per_c = {drift_uv_per_c(offsets, reference):.6g}")


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    main()
