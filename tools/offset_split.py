#!/usr/bin/env python3
"""Split of the LO-on output offset of one mismatch sample into the parts that each group of blocks brings."""

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

GROUPS = {
    "detector": ("detector", "core"),
    "lo": ("balun", "lobuf", "combiner"),
    "diffamp": ("diffamp",),
    "atrim": ("atrim",),
    "bias": ("bias",),
}
MISMATCH_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rsil", "rhigh", "cap_cmim",
                   "cap_rfcmim"}
NOMINAL = "nominal"
SUBCKT = re.compile(r"(?i)^\.subckt\s+(\S+)")


def group_of(subckt):
    """The group of a block, by the start of its subcircuit name (lobuf_slice belongs to lobuf)."""
    found = [group for group, prefixes in GROUPS.items() if any(subckt.lower().startswith(prefix) for prefix in prefixes)]
    if len(found) != 1:
        raise ValueError(f"subcircuit {subckt} belongs to {len(found)} groups instead of one")
    return found[0]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def mismatch_device(line):
    """Name, nodes, model and parameters of a kit device with mismatch, or None for any other line."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if not positional or positional[-1].lower() not in MISMATCH_MODELS:
        return None
    return words[0], positional[:-1], positional[-1], [word for word in words[1:] if "=" in word]


def keep_mismatch_of(text, group):
    """The netlist with mismatch only in the blocks of group (none for NOMINAL). Each device that loses it gets a
    grounded twin that keeps it, because a device with mm_ok=0 draws no random numbers and would shift the draws
    of every device after it."""
    if group != NOMINAL and group not in GROUPS:
        raise ValueError(f"unknown group {group}")
    lines, current = [], None
    for line in joined_lines(text):
        opened = SUBCKT.match(line)
        if opened:
            current = group_of(opened[1])
        elif line.strip().lower().startswith(".ends"):
            current = None
        device = mismatch_device(line)
        if device is None or current == group:
            lines.append(line)
            continue
        if current is None:
            raise ValueError(f"device {device[0]} is outside every block")
        name, nodes, model, parameters = device
        kept = [word for word in parameters if not word.lower().startswith("mm_ok=")]
        lines.append(" ".join([name, *nodes, model, *kept, "mm_ok=0"]))
        lines.append(" ".join([f"{name}_twin", *["0"] * len(nodes), model, *kept]))
    return "\n".join(lines) + "\n"


def parts(offsets, nominal):
    """Each group's share of the offset, over the offset with no mismatch at all."""
    return {group: offsets[group] - nominal for group in GROUPS}


def trimmed_parts(shares, raw, trimmed):
    """The trim acts on the sum, so after trim each part keeps the fraction of itself that the total keeps."""
    if not raw:
        raise ValueError("the untrimmed total is zero, so the trim can't be shared")
    return {group: share * trimmed / raw for group, share in shares.items()}


def lo_off_offset(spice, vdd):
    import trim

    trim.set_code(spice, trim.MID_CODE, vdd)
    trim.analysis(spice, "op")
    return spice.vector("v(outp)")[0] - spice.vector("v(outn)")[0]


def measure(group):
    """One copy of the channel in this process: the LO-off and LO-on offsets at mid code, and for the whole
    mismatch also the trim, as the trim bench does it."""
    import trim
    from ngspice import Ngspice

    header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    vdd, flo = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_FLO"])
    root = Path(__file__).resolve().parent.parent
    if group == "total":
        copy = Path(netlist)
    else:
        copy = Path(folder) / f"cells_{group}.spice"
        copy.write_text(keep_mismatch_of(Path(netlist).read_text(), group))
    path = Path(folder) / f"split_{group}.sp"
    path.write_text(trim.deck(header, copy, trim.top_cell(root / "circuits" / "sixport_i.spice"), vdd, flo))

    spice = Ngspice(Path(folder) / f"split_{group}.log")
    spice.command(f"source {path}")

    # the sweep comes first, because setting a code cuts the staircase for good
    result = {}
    if group == "total":
        sweep = trim.dc_sweep(spice, flo)
        result["on"], result["code"], result["trimmed"], _ = trim.trimmed_offsets(
            spice, flo, vdd, lambda offset: trim.chosen_code(offset, sweep))
    else:
        trim.set_code(spice, trim.MID_CODE, vdd)
        result["on"] = trim.lo_on_offset(spice, flo)
    result["off"] = lo_off_offset(spice, vdd)
    spice.log.write(f"cpu {time.process_time():.1f} s\n")
    spice.close()
    return result


def main(band):
    # the bench has no row with a band, so the band comes on the command line, and the copies inherit it
    os.environ["SIGNOFF_FLO"] = str(float(band))
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
            os.environ[name]
    except KeyError as error:
        sys.exit(f"offset_split: the sign-off setting {error} is missing")

    # every copy in its own ngspice process, one after the other, so that each draws the same sample
    results = {}
    for group in ("total", NOMINAL, *GROUPS):
        done = subprocess.run([sys.executable, __file__, group], capture_output=True, text=True)
        if done.returncode != 0:
            sys.exit(f"offset_split: the copy '{group}' failed: {done.stderr.strip()[-400:]}")
        results[group] = json.loads(done.stdout)

    total, nominal = results["total"], results[NOMINAL]
    before = parts({group: results[group]["on"] for group in GROUPS}, nominal["on"])
    off = parts({group: results[group]["off"] for group in GROUPS}, nominal["off"])
    after = trimmed_parts(before, total["on"], total["trimmed"])
    figures = {"split_total_mv": total["on"], "split_nominal_mv": nominal["on"]}
    figures.update({f"split_{group}_mv": value for group, value in before.items()})
    figures["split_sum_mv"] = nominal["on"] + sum(before.values())
    figures["split_self_mixing_mv"] = before["lo"] - off["lo"]
    figures["split_total_off_mv"] = total["off"]
    figures.update({f"split_{group}_off_mv": value for group, value in off.items()})
    figures["split_off_sum_mv"] = nominal["off"] + sum(off.values())
    figures["split_total_trimmed_mv"] = total["trimmed"]
    figures.update({f"split_{group}_trimmed_mv": value for group, value in after.items()})
    for name, value in figures.items():
        print(f"{name} = {value * 1e3:.6g}")
    print(f"split_code = {total['code']}")


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    if len(sys.argv) == 3 and sys.argv[1] == "--flo":
        main(sys.argv[2])
    elif len(sys.argv) == 2:
        print(json.dumps(measure(sys.argv[1])))
    else:
        sys.exit("usage: offset_split.py --flo FREQUENCY, or offset_split.py GROUP for one copy")
