# ----------------------------------------------------------------------------
# model_bench.py    Model fit, agreement with the circuit, and IIP3
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf

from brand import model
from brand.twotone import (TONES, TwoToneError, intercept, read_output, settled_products,
                           tone_dbm)

ROOT = Path.cwd()
OSDI = "brand_cell.osdi"
CELLS = {"a": "brand_cell_a", "b": "brand_cell_b"}
# Blocks that the model amplifier keeps from the extracted netlist
KEPT = ("brand_term_in", "brand_term_out")

SPOT = 26e9
# Tone levels of the two-tone runs (dBm), first the one that IIP3 is taken at
LEVELS = (-30, -40)
# Tone levels of the compression record (dBm), 1 dB apart where it bends
COMPRESSION_LEVELS = (-30, -20, -16) + tuple(range(-14, 11))
# The two windows of a compression run must agree this well (dB)
SETTLED_TONE = 0.02


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def prepare(folder, header, cells):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    return folder


def simulate(folder, deck):
    log = folder / f"{Path(deck).stem}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(ROOT / deck)], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or failed:
        raise BenchError(f"{deck} failed in {folder} (exit {result.returncode}): "
                         + (failed[0].strip() if failed else "see its log"))


# ----------------------------------------------------------------------------
# Model amplifier netlist
# ----------------------------------------------------------------------------

def subcircuits(text):
    """Each .subckt block of a netlist by its lower-case name."""
    blocks = {}
    current = None
    for line in text.splitlines(keepends=True):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"nested .subckt {words[1]} in {current[0]}")
            current = (words[1].lower(), [line])
        elif current is not None:
            current[1].append(line)
            if keyword == ".ends":
                blocks[current[0]] = "".join(current[1])
                current = None
    if current is not None:
        raise BenchError(f".subckt {current[0]} has no .ends")
    return blocks


def model_view(name, params, vce):
    values = " ".join(f"{key}={params[key]:.6g}" for key in model.LINEAR)
    terms = " ".join(f"{key}={params[key]:.6g}" for key in model.NONLINEAR)
    return (f".subckt {name} IN OUT VB VE VSS\n"
            f"NCELL IN OUT VE VSS brand_cell_model {values}\n"
            f"+ {terms} vce={vce:.6g}\n"
            f".ends {name}\n")


def model_netlist(extracted, fits, vce):
    blocks = subcircuits(extracted)
    missing = [name for name in KEPT if name not in blocks]
    if missing:
        raise BenchError(f"the netlist has no {', '.join(missing)}")
    parts = ["* Model amplifier: extracted terminations, model cells, no bias block\n",
             ".model brand_cell_model brand_cell\n"]
    parts += [blocks[name] for name in KEPT]
    parts += [model_view(CELLS[cell], fits[cell], vce) for cell in CELLS]

    # The model cells take their bias from the fit, so VB feeds nothing here
    parts.append(".subckt brand_bias IREF TRIM1 TRIM0 EN VB VDD VSS\n"
                 "RIREF IREF VSS 1k\nRVB VB VSS 1k\n.ends brand_bias\n")
    return "".join(parts)


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def s21_db(folder):
    path = folder / "amplifier.s2p"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    network = skrf.Network(str(path))
    index = int(np.argmin(np.abs(network.f - SPOT)))
    if abs(network.f[index] - SPOT) > 1e6:
        raise BenchError(f"{path} has no point at {SPOT / 1e9:g} GHz")
    return 20 * math.log10(abs(network.s[index, 1, 0])), network


def two_tone(folder, prefix="twotone", tones=TONES):
    """IIP3 at the first level, and the slopes between the two levels."""
    levels = {level: settled_products(folder / f"{prefix}_{-level}", tones) for level in LEVELS}
    return intercept(levels, LEVELS[0])


def compression(folder):
    """Input power at which the gain at 26 GHz has fallen by 1 dB.

    The level rises until the gain has fallen by 1 dB and stops there,
    because the cubic model is no longer weakly nonlinear a few dB beyond.
    """
    previous = None
    for level in COMPRESSION_LEVELS:
        (folder / "tone.spice").write_text(f".param tone_dbm = {level:g}\n")
        simulate(folder, "benches/model_compression.sp")
        earlier, last = read_output(folder / "compression")
        before, after = tone_dbm(earlier, SPOT), tone_dbm(last, SPOT)
        if abs(before - after) > SETTLED_TONE:
            raise BenchError(f"the tone at {level:g} dBm moved {abs(before - after):.3g} dB "
                             "between the last two windows")
        gain = after - level
        if previous is None:
            small = gain
        elif gain <= small - 1:
            low, low_gain = previous
            point = low + (low_gain - (small - 1)) / (low_gain - gain) * (level - low)
            return {"gain_small_db": small, "p1db_in_dbm": point,
                    "p1db_out_dbm": point + small - 1}
        previous = (level, gain)
    raise BenchError(f"the gain never fell by 1 dB up to {COMPRESSION_LEVELS[-1]:g} dBm")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
             "SPICE_USERINIT_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")

    # ngspice reads the sign-off's own .spiceinit, which must load the model
    init = Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
    if not init.is_file() or OSDI not in init.read_text():
        raise BenchError(f"{init} does not load {OSDI} (the [spice] osdi key)")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            Path(os.environ["SIGNOFF_NETLIST"]).read_text(), float(os.environ["SIGNOFF_VDD"]))


def sweep_bias(path):
    """Parameters that hold the sweeps at the bias point of the cell bench."""
    bias = model.read_columns(path)
    names = {"vb_bias": "vb_bias", "base_bias_a": "vbase_a", "base_bias_b": "vbase_b"}
    lines = []
    for parameter, column in names.items():
        if column not in bias:
            raise BenchError(f"{path}: no column {column}")
        lines.append(f".param {parameter} = {bias[column][0][0]:.9g}\n")
    return "".join(lines)


def run(records=False):
    folder, header, extracted, vdd = environment()
    figures = {}

    # Fit of both cells at the amplifier's bias
    fit = prepare(folder / "fit", header, extracted)
    simulate(fit, "benches/model_cells.sp")
    (fit / "bias.spice").write_text(sweep_bias(fit / "bias.txt"))
    simulate(fit, "benches/model_sweeps.sp")
    fits = {cell: model.fit_cell(fit, cell) for cell in CELLS}
    for cell, params in fits.items():
        figures.update(model.figures(params, cell))
    figures["gm_ratio_b_a"] = fits["b"]["gm"] / fits["a"]["gm"]

    # Same top level with the extracted blocks, then with the model cells
    circuit = prepare(folder / "circuit", header, extracted)
    simulate(circuit, "benches/model_sparam.sp")
    circuit_db, circuit_network = s21_db(circuit)
    amplifier = prepare(folder / "model", header, model_netlist(extracted, fits, vdd))
    simulate(amplifier, "benches/model_sparam.sp")
    model_db, model_network = s21_db(amplifier)
    difference = np.abs(20 * np.log10(np.abs(model_network.s[:, 1, 0]))
                        - 20 * np.log10(np.abs(circuit_network.s[:, 1, 0])))
    figures.update({"s21_26g_circuit_db": circuit_db, "s21_26g_model_db": model_db,
                    "s21_26g_error_db": abs(model_db - circuit_db),
                    "s21_band_error_db": float(np.max(difference))})

    # Two tones into the model amplifier
    simulate(amplifier, "benches/model_twotone.sp")
    figures.update(two_tone(amplifier))
    if not records:
        return figures

    # Longer records: IIP3 across the band and compression at 26 GHz
    simulate(amplifier, "benches/model_band.sp")
    for ghz in range(22, 30):
        centre = two_tone(amplifier, f"band_{ghz}", (ghz * 1e9 - 0.5e9, ghz * 1e9 + 0.5e9))
        figures[f"iip3_{ghz}g_dbm"] = centre["iip3_dbm"]
    figures.update(compression(amplifier))
    return figures


def main(argv):
    records = argv[1:] == ["--records"]
    if argv[1:] and not records:
        print("usage: python3 -m brand.model_bench [--records]", file=sys.stderr)
        return 2
    try:
        figures = run(records)
    except (BenchError, TwoToneError, model.ModelError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
