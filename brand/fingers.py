# ----------------------------------------------------------------------------
# fingers.py    Parallel MOS fingers of an extracted netlist combined
# ----------------------------------------------------------------------------
"""Combine the MOS fingers of a capacitance-only extraction into one device.

Magic writes each gate stripe as a device of its own, so the bias block's
mirror comes out as 278 PSP instances, which take about nine tenths of every
transient's time. Fingers that share all four nets (drain and source either
way round), the model and every size are one device with m fingers. Junction
charge is linear in area and perimeter, so each finger's as, ad, ps and pd
are the mean over the group, with drain and source exchanged where a finger
was written the other way round. Every other line is kept as it is.

The kit scales a MOS device's mismatch by 1/sqrt(m w l), so a combined
device draws the mismatch of its fingers' mean.
"""
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = ("as", "ad", "ps", "pd")
SIZES = ("w", "l")

SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa]?)", re.IGNORECASE)


class FingerError(ValueError):
    pass


def value(text):
    """A SPICE number with its scale suffix, such as 3.8p or 20.38u."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise FingerError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise FingerError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def mos_device(line, number):
    """(name, nodes, model, parameters) of a MOS instance, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "Xx" or fields[5].lower() not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise FingerError(f"line {number}: '{field}' is not a parameter of {fields[0]}")
        key, text = field.split("=", 1)
        parameters[key.lower()] = text
    missing = [key for key in SIZES + JUNCTION if key not in parameters]
    if missing:
        raise FingerError(f"line {number}: {fields[0]} has no {', '.join(missing)}")
    if "m" in parameters or "ng" in parameters:
        raise FingerError(f"line {number}: {fields[0]} is already a multiple device")
    for key in SIZES + JUNCTION:
        value(parameters[key])
    return fields[0], tuple(fields[1:5]), fields[5], parameters


# ----------------------------------------------------------------------------
# Combining
# ----------------------------------------------------------------------------

def combine(text):
    """The netlist with parallel fingers combined, and the device counts before and after."""
    out = []
    groups = {}
    fingers = 0
    scope = 0
    for number, line in enumerate(logical_lines(text), start=1):
        device = mos_device(line, number)
        if device is None:
            if line.lower().startswith((".subckt", ".ends")):
                scope += 1
            out.append(line)
            continue
        fingers += 1
        name, (drain, gate, source, body), model, parameters = device
        junction = {key: value(parameters[key]) for key in JUNCTION}
        others = tuple(sorted((key, text) for key, text in parameters.items() if key not in JUNCTION))
        key = (scope, frozenset((drain, source)), gate, body, model.lower(), others)
        if key not in groups:
            groups[key] = {"name": name, "nodes": (drain, gate, source, body), "model": model,
                           "others": others, "count": 0, "sums": dict.fromkeys(JUNCTION, 0.0)}
            out.append(key)
        group = groups[key]
        if drain != group["nodes"][0]:
            junction = {"as": junction["ad"], "ad": junction["as"],
                        "ps": junction["pd"], "pd": junction["ps"]}
        group["count"] += 1
        for item in JUNCTION:
            group["sums"][item] += junction[item]

    if fingers == 0:
        raise FingerError("the netlist holds no MOS device")
    lines = []
    for entry in out:
        if isinstance(entry, str):
            lines.append(entry)
            continue
        group = groups[entry]
        count = group["count"]
        sizes = dict(group["others"])
        words = [group["name"], *group["nodes"], group["model"]]
        words += [f"{key}={sizes.pop(key)}" for key in SIZES]
        words += [f"{key}={group['sums'][key] / count:.6g}" for key in JUNCTION]
        words += [f"{key}={text}" for key, text in sizes.items()]
        words.append(f"m={count}")
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n", fingers, len(groups)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    if len(arguments) != 2:
        print("usage: python3 -m brand.fingers EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = (Path(argument) for argument in arguments)
    try:
        if not source.is_file():
            raise FingerError(f"{source} does not exist")
        text, fingers, devices = combine(source.read_text())
    except FingerError as error:
        print(f"brand.fingers: {error}", file=sys.stderr)
        return 1
    header = (f"* Generated by python3 -m brand.fingers from {source}: "
              f"{fingers} MOS fingers combined into {devices} devices\n")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + text)
    print(f"{target}: {fingers} MOS fingers combined into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
