"""Netlists of the bias-matching attempts, written from the schematic netlist.

    python3 design/mismatch/attempts.py          writes build/mismatch/*.spice and attempts.toml
    signoff sim build/mismatch/attempts.toml supply --schematic --corner fast --at temp=125 \
        --samples 30 -D schem=build/mismatch/q3x2.spice
"""

import os
import re
import sys

SOURCE = "build/netlist/lna_feedback.spice"
CONFIG = "signoff/lna_feedback.toml"
OUT = "build/mismatch"


def fail(message):
    sys.exit(f"attempts.py: {message}")


def q3_instances(lines, count):
    """Q3 as COUNT devices of Nx=1, the reference and RB3 scaled so Q1 keeps its current."""
    ratio = 30 // count
    if ratio * count != 30:
        fail(f"{count} Q3 devices do not divide Q1's 30 emitters")
    out = []
    seen = {"XQ3": 0, "XMPC": 0, "XRB3": 0}
    for line in lines:
        if line.startswith("XQ3 "):
            seen["XQ3"] += 1
            out += [f"XQ3_{k} b3 b3x GND GND npn13G2 Nx=1" for k in range(1, count + 1)]
            continue
        match = re.match(r"XRB3_(\d+) \S+ \S+ (.*)", line)
        if match:
            seen["XRB3"] += 1
            k = int(match.group(1))
            if k <= ratio:
                head = "b3" if k == 1 else f"rb3_{k - 1}"
                tail = "b3x" if k == ratio else f"rb3_{k}"
                out.append(f"XRB3_{k} {head} {tail} {match.group(2)}")
            continue
        if line.startswith("XMPC "):
            seen["XMPC"] += 1
            line = re.sub(r"\bw=200u", f"w={200 * count}u", line)
            line = re.sub(r"\bng=20\b", f"ng={20 * count}", line)
        out.append(line)
    if seen != {"XQ3": 1, "XMPC": 1, "XRB3": 30}:
        fail(f"{SOURCE} does not hold one XQ3, one XMPC w=200u ng=20 and 30 XRB3 ({seen})")
    return out


def q1_split(lines, count, nx):
    """Q1 as COUNT devices of Nx=NX in place of three of Nx=10."""
    out = []
    found = 0
    for line in lines:
        if re.match(r"XQ1[abc] c1 b1 GND GND npn13G2 Nx=10$", line):
            found += 1
            if found == 1:
                out += [f"XQ1_{k} c1 b1 GND GND npn13G2 Nx={nx}" for k in range(1, count + 1)]
            continue
        out.append(line)
    if found != 3:
        fail(f"{SOURCE} does not hold Q1 as three Nx=10 devices")
    return out


def main():
    try:
        lines = open(SOURCE).read().split("\n")
    except OSError as error:
        fail(f"{error.filename}: {error.strerror} (run make netlist first)")
    try:
        config = open(CONFIG).read()
    except OSError as error:
        fail(f"{error.filename}: {error.strerror}")

    attempts = {
        "q3x2": q3_instances(lines, 2),
        "q3x3": q3_instances(lines, 3),
        "q1x6_q3x2": q1_split(q3_instances(lines, 2), 6, 5),
    }

    # the same configuration with the schematic taken from -D schem=..., and no faults
    key = 'schematic = "build/netlist/lna_feedback.spice"'
    if key not in config:
        fail(f"{CONFIG} has no line {key}")
    tables = re.split(r"(?m)^(?=\[)", config.replace(key, 'schematic = "$schem"'))
    config = "".join(table for table in tables if not table.startswith("[[fault]]"))
    config += f'\n[vars]\nschem = "{SOURCE}"\n'

    os.makedirs(OUT, exist_ok=True)
    for name, text in attempts.items():
        with open(f"{OUT}/{name}.spice", "w") as handle:
            handle.write("\n".join(text))
    with open(f"{OUT}/attempts.toml", "w") as handle:
        handle.write(config)
    print(f"attempts.py: wrote {', '.join(attempts)} and attempts.toml in {OUT}")


if __name__ == "__main__":
    main()
