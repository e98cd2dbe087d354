"""Fit the lna_feedback model parameters to the output of model/fit.sh, read on stdin."""

import math
import re
import sys

import numpy as np

Z0 = 50.0
CENTRE = 2.44e9
TNOM = 27.0

# coupling capacitors of the block, cap_cmim at 1.5 fF/um2
CCOUPLE_IN = 2 * 66.08**2 * 1.5e-15
CCOUPLE_OUT = 63.245**2 * 1.5e-15


def read_figures(text):
    figures = {}
    sparameters = {}
    frequency = None
    for line in text.splitlines():
        found = re.match(r"^typical (-?\d+) (\w+) = (\S+)$", line)
        if found:
            figures[(found[2], float(found[1]))] = float(found[3])
            continue
        found = re.match(r"^(power-down )?at (\S+) Hz$", line)
        if found:
            frequency = None if found[1] else float(found[2])
            continue
        found = re.match(r"^(db|cph)\(s_(\d)_(\d)\) = (\S+)$", line)
        if found and frequency is not None:
            entry = sparameters.setdefault(frequency, {}).setdefault((int(found[2]), int(found[3])), {})
            entry[found[1]] = float(found[4])
    matrices = {}
    for frequency, entries in sparameters.items():
        matrix = np.zeros((2, 2), complex)
        for (i, j), entry in entries.items():
            matrix[i - 1, j - 1] = 10 ** (entry["db"] / 20) * np.exp(1j * entry["cph"])
        matrices[frequency] = matrix
    for frequency in (1e9, CENTRE, 5e9):
        if frequency not in matrices:
            sys.exit(f"fit.py: no S-parameters at {frequency:g} Hz")
    return figures, matrices


def model_s(frequency, p):
    omega = 2 * math.pi * frequency
    y = np.array([[1 / p["rin"] + 1j * omega * p["cin"], -p["grev"]],
                  [p["gm"] / (1 + 1j * frequency / p["fpole"]), 1 / p["rout"] + 1j * omega * p["cout"]]])
    z = np.linalg.inv(y) + np.diag([1 / (1j * omega * CCOUPLE_IN), 1 / (1j * omega * CCOUPLE_OUT)])
    return (z - Z0 * np.eye(2)) @ np.linalg.inv(z + Z0 * np.eye(2))


def db(value):
    return 20 * math.log10(abs(value))


# Match S11 and S22 and the size of S21 and S12 at the centre for a given pole.
# The networks take the port admittances less the feedback term, and gm and grev
# are scaled. Where the iteration does not settle the pole is passed over.
def fit_at_centre(target, fpole):
    omega = 2 * math.pi * CENTRE
    y = np.linalg.inv(Z0 * (np.eye(2) + target) @ np.linalg.inv(np.eye(2) - target)
                      - np.diag([1 / (1j * omega * CCOUPLE_IN), 1 / (1j * omega * CCOUPLE_OUT)]))
    p = {"rin": 1 / y[0, 0].real, "cin": y[0, 0].imag / omega, "rout": 1 / y[1, 1].real, "cout": 0.0,
         "grev": -y[0, 1].real, "gm": abs(y[1, 0]), "fpole": fpole}
    zin = Z0 * (1 + target[0, 0]) / (1 - target[0, 0]) - 1 / (1j * omega * CCOUPLE_IN)
    zout = Z0 * (1 + target[1, 1]) / (1 - target[1, 1]) - 1 / (1j * omega * CCOUPLE_OUT)
    source = 1 / (Z0 + 1 / (1j * omega * CCOUPLE_IN))
    load = 1 / (Z0 + 1 / (1j * omega * CCOUPLE_OUT))
    for _ in range(200):
        feedback = -p["grev"] * p["gm"] / (1 + 1j * CENTRE / fpole)
        y11 = 1 / p["rin"] + 1j * omega * p["cin"]
        y22 = 1 / p["rout"] + 1j * omega * p["cout"]
        y11, y22 = 1 / zin + feedback / (y22 + load), 1 / zout + feedback / (y11 + source)
        p["rin"], p["cin"] = 1 / y11.real, y11.imag / omega
        p["rout"], p["cout"] = 1 / y22.real, y22.imag / omega
        s = model_s(CENTRE, p)
        p["gm"] *= abs(target[1, 0]) / abs(s[1, 0])
        p["grev"] *= abs(target[0, 1]) / abs(s[0, 1])
    s = model_s(CENTRE, p)
    if max(abs(s[0, 0] - target[0, 0]), abs(s[1, 1] - target[1, 1]),
           abs(abs(s[1, 0]) - abs(target[1, 0])), abs(abs(s[0, 1]) - abs(target[0, 1]))) > 1e-6:
        return None
    return p


def main():
    figures, matrices = read_figures(sys.stdin.read())

    # pole from S21 at 1 and 5 GHz
    best = None
    for step in range(851):
        fpole = 3e9 + step * 0.02e9
        p = fit_at_centre(matrices[CENTRE], fpole)
        if p is None:
            continue
        error = sum((db(model_s(f, p)[1, 0]) - db(matrices[f][1, 0])) ** 2 for f in (1e9, 5e9))
        if best is None or error < best[0]:
            best = (error, p)
    if best is None:
        sys.exit("fit.py: no pole from 3 to 20 GHz fits at the centre")
    p = best[1]

    # supply current, linear through the 27 C value
    idd = figures[("idd_ma", TNOM)] * 1e-3
    points = [(t, figures[("idd_ma", t)] * 1e-3) for t in (-40.0, 125.0)]
    slope = sum((t - TNOM) * (i - idd) for t, i in points) / sum((t - TNOM) ** 2 for t, _ in points)

    # noise resistance giving the band's largest NF at 27 C
    excess = 10 ** (figures[("nf_max_db", TNOM)] / 10) - 1
    rnoise = Z0 * excess * 290 / (TNOM + 273.15)

    for name in ("rin", "cin", "rout", "cout", "gm", "fpole", "grev"):
        print(f"{name} = {p[name]:.4g}")
    print(f"rnoise = {rnoise:.4g}")
    print(f"idd = {idd:.4g}")
    print(f"tc_idd = {slope / idd:.4g}")
    print(f"idd_pd = {figures[('idd_pd_ua', TNOM)] * 1e-6:.4g}")
    for frequency in (1e9, CENTRE, 5e9):
        s = model_s(frequency, p)
        print(f"at {frequency:g} Hz, model less schematic, S11 S21 S12 S22 in dB:",
              " ".join(f"{db(s[i, j]) - db(matrices[frequency][i, j]):+.2f}" for i, j in ((0, 0), (1, 0), (0, 1), (1, 1))))


main()
