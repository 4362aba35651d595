#!/usr/bin/env python3
"""The datasheet's curves, drawn from the records in runs/."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "runs"
DOC = ROOT / "doc"
CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")
BEAT_LINE = re.compile(r"^beat (\w+) flo=([0-9.eE+]+): (.*)$")


def records(name):
    path = RUNS / name
    if not path.exists():
        raise SystemExit(f"plots: {path} is missing; run the make target that records it")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# written by make"):
        raise SystemExit(f"plots: {path} does not start with the line of the make target that wrote it")
    return lines


def summary_figure(text, name):
    """One figure of a testbench's summary line; the others may be ranges over repeated measures."""
    for item in text.split(","):
        key, _, value = item.strip().partition("=")
        if key == name:
            return float(value)
    raise SystemExit(f"plots: a summary line has no {name}")


def baseband():
    amplitudes = {}
    for line in records("baseband.txt"):
        found = BEAT_LINE.match(line)
        if found:
            amplitudes[found[1], float(found[2])] = summary_figure(found[3], "amp_mv")
    bands = sorted({band for _, band in amplitudes})
    missing = [(corner, band) for corner in CORNERS for band in bands if (corner, band) not in amplitudes]
    if len(bands) != 2 or missing:
        raise SystemExit(f"plots: runs/baseband.txt lacks the beat of {missing or 'both bands'}")

    figure, axis = plt.subplots(figsize=(6, 3.2))
    width = 0.38
    for offset, band in enumerate(bands):
        xs = [index + (offset - 0.5) * width for index in range(len(CORNERS))]
        axis.bar(xs, [amplitudes[corner, band] for corner in CORNERS], width, label=f"{band / 1e9:.1f} GHz")
    axis.axhline(10, color="black", linestyle="--", linewidth=1, label="limit")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("OUTP - OUTN beat (mV peak)")
    axis.set_title("Baseband output, RF -30 dBm, LO -10 dBm, 10 MHz offset, extracted core", fontsize=9)
    axis.legend(fontsize=8)
    save(figure, "baseband.png")


def phase_codes():
    codes, phases = [], []
    for line in records("phase_codes.txt"):
        words = line.split()
        if words[:1] == ["code"]:
            codes.append(int(words[1]))
            phases.append(float(words[3]))
    if codes != list(range(128)):
        raise SystemExit("plots: runs/phase_codes.txt does not hold the phase of every code from 0 to 127")

    steps = [abs(high - low) for low, high in zip(phases, phases[1:])]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, height_ratios=(2, 1))
    top.plot(codes, phases, marker=".", markersize=3, linewidth=0.8)
    top.set_ylabel("LO phase (deg)")
    top.set_title("LO phase at the combiner gates against PTRIM, 2.4 GHz, typ", fontsize=9)
    bottom.plot(codes[1:], steps, marker=".", markersize=3, linewidth=0.8)
    bottom.axhline(0.5, color="black", linestyle="--", linewidth=1)
    bottom.set_ylabel("step (deg)")
    bottom.set_xlabel("PTRIM code")
    save(figure, "phase_codes.png")


def staircase():
    lines = records("trim_staircase.txt")
    if "sweep, mV at each code" not in lines:
        raise SystemExit("plots: runs/trim_staircase.txt holds no sweep")
    levels = [line.split() for line in lines[lines.index("sweep, mV at each code") + 1:] if line.strip()]
    codes = [int(code) for code, _ in levels]
    if codes != list(range(128)):
        raise SystemExit("plots: runs/trim_staircase.txt does not hold every code from 0 to 127")
    values = [float(value) for _, value in levels]

    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.step(codes, values, where="mid", linewidth=0.9)
    axis.axhline(values[64], color="grey", linewidth=0.6)
    axis.set_xlabel("ATRIM code")
    axis.set_ylabel("OUTP - OUTN (mV)")
    axis.set_title("Offset trim staircase, LO off, typ, 2.4 GHz, nominal, extracted core", fontsize=9)
    save(figure, "trim_staircase.png")


def compression():
    curves, points = {}, None
    for line in records("model-curves.txt"):
        found = re.search(r"/model_curves/(\w+?)_flo_([0-9.eE+]+)/command\.log$", line)
        if found:
            points = curves.setdefault((found[1], float(found[2])), [])
            continue
        found = re.fullmatch(r"gain_at_(m?)(\d+)_dbm_db = (\S+)", line.strip())
        if found and points is not None:
            points.append((-float(found[2]) if found[1] else float(found[2]), float(found[3])))
    curves = {key: sorted(points) for key, points in curves.items()}
    if not curves or any(len(points) < 20 for points in curves.values()):
        raise SystemExit("plots: runs/model-curves.txt holds no full gain curve")

    figure, axis = plt.subplots(figsize=(6, 3.4))
    for (corner, band), points in sorted(curves.items()):
        powers, gains = zip(*points)
        axis.plot(powers, [gain - gains[0] for gain in gains], label=f"{corner}, {band / 1e9:.1f} GHz")
    axis.axhline(-1, color="black", linestyle="--", linewidth=1)
    axis.axvline(-22, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("RF power (dBm)")
    axis.set_ylabel("gain change (dB)")
    axis.set_title("Model: conversion gain against RF power, LO -10 dBm", fontsize=9)
    axis.legend(fontsize=8)
    save(figure, "model_compression.png")


def eye():
    import bpsk
    import model

    parameters_path = ROOT / "tests" / "cases" / "model_typ_2p4.params"
    parameters = model.read_parameters(parameters_path)
    binary = model.built_model()

    code = bpsk.trim_code(parameters["offset_v"], parameters["atrim_step_v"])
    common = [f"+atrim={code}", f"+lo_amp={model.LO_V}", "+model_noise=0", f"+run_s={bpsk.ALIGN_S}", "+mode=beat"]
    rest = bpsk.last_output(model.run_model(binary, parameters_path, "+rf_amp=0", *common))
    changes = [bpsk.last_output(model.run_model(binary, parameters_path, f"+rf_amp={model.RF_V}", "+rf_offset_hz=0",
                                                f"+rf_phase_deg={phase}", *common)) - rest for phase in (0, 90)]
    delay = bpsk.group_delay(parameters["amp_pole_hz"], parameters["amp_q"], parameters["amp_real_pole_hz"])
    output = model.run_model(binary, parameters_path, "+mode=bpsk", "+trace", "+bits=400", f"+sample_delay_s={delay:.6g}",
                             f"+rf_amp={model.RF_V}", f"+rf_phase_deg={bpsk.aligned_phase(*changes):.6g}",
                             f"+atrim={code}", f"+lo_amp={model.LO_V}", f"+model_seed={bpsk.SEED}")
    times, values = model.model_samples(output)

    bit = 1 / bpsk.BIT_RATE
    start = 8 * bit + delay
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for index in range(400):
        window = [(time - start - index * bit, value) for time, value in zip(times, values)
                  if start + index * bit <= time <= start + (index + 1) * bit]
        if window:
            xs, ys = zip(*window)
            axis.plot([x * 1e9 for x in xs], [y * 1e3 for y in ys], color="tab:blue", alpha=0.08, linewidth=0.8)
    axis.axvline(bit / 2 * 1e9, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("time in the bit (ns)")
    axis.set_ylabel("OUTP - OUTN (mV)")
    axis.set_title("Model: BPSK eye, 40 Mb/s, RF -30 dBm, typ, 2.4 GHz, noise and trimmed offset", fontsize=9)
    save(figure, "bpsk_eye.png")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=110)
    plt.close(figure)


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT / "tools"))
    for plot in (baseband, phase_codes, staircase, compression, eye):
        plot()
    sys.exit(0)
