#!/usr/bin/env python3
"""Write partial_dips.cir: the startup bench's pdramp10n transient run four
times, each followed by three partial dips of its own.

    python3 design/settling/partial_dips.py [BENCH OUTPUT]
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "xschem" / "benches" / "startup.cir"
OUTPUT = Path(__file__).with_name("partial_dips.cir")

# level (V), hold (s), edge (s); three dips a transient
DIPS = [
    [(0.3, 1e-6, 5e-9), (0.4, 1e-6, 5e-9), (0.7, 1e-6, 5e-9)],
    [(0.4, 100e-9, 5e-9), (0.6, 100e-9, 5e-9), (0.7, 100e-9, 5e-9)],
    [(0.5, 300e-9, 5e-9), (0.6, 300e-9, 5e-9), (0.5, 1e-6, 20e-9)],
    [(0.6, 1e-6, 20e-9), (0.5, 30e-9, 5e-9), (0.4, 30e-9, 5e-9)],
]
FIRST_DIP = 2.5e-6
TAIL = 1.5e-6
PACE_PERIOD = 40e-9
PACE_AFTER = 1.04e-6


def micro(seconds):
    return f"{seconds * 1e6:.6g}u"


def arrays():
    names = ("tramp pdstart tpd1 wpd1 tpd2 wpd2 tpd3 wpd3 tdip1 wdip1 ldip1 edip1 tdip2 wdip2 ldip2 "
             "edip2 tdip3 wdip3 ldip3 edip3 stop step pace1 pacelen1 pace2 pacelen2 pace3 pacelen3 "
             "pace4 pacelen4").split()
    table = {name: [] for name in names}
    windows = {key: [] for key in ("names", "run", "from", "until", "event")}
    for run, dips in enumerate(DIPS, 1):
        # pdramp10n: PD held for 1 us while VCC ramps in 10 ns
        for name, value in (("tramp", "10n"), ("pdstart", "1"), ("tpd1", "1n"), ("wpd1", "1u"),
                            ("tpd2", "2"), ("wpd2", "1n"), ("tpd3", "3"), ("wpd3", "1n"),
                            ("pace1", "1.003u"), ("pacelen1", "1u"), ("step", "50n")):
            table[name].append(value)
        for key, value in (("names", f"pdramp10n_{run}"), ("run", str(run)), ("from", "0"),
                           ("until", micro(FIRST_DIP)), ("event", "1.003u")):
            windows[key].append(value)

        start = FIRST_DIP
        for slot, (level, hold, edge) in enumerate(dips, 1):
            event = start + 2 * edge + hold
            periods = int((event + PACE_AFTER - start) / PACE_PERIOD) + 1
            table[f"tdip{slot}"].append(micro(start))
            table[f"wdip{slot}"].append(micro(hold))
            table[f"ldip{slot}"].append(f"{level:g}")
            table[f"edip{slot}"].append(micro(edge))
            table[f"pace{slot + 1}"].append(micro(start))
            table[f"pacelen{slot + 1}"].append(micro(periods * PACE_PERIOD))
            label = f"dip{level * 1000:.0f}mv{hold * 1e9:.0f}n_edge{edge * 1e9:.0f}n"
            for key, value in (("names", label), ("run", str(run)), ("from", micro(start)),
                               ("until", micro(event + TAIL)), ("event", micro(event))):
                windows[key].append(value)
            start = event + TAIL
        table["stop"].append(micro(start))

    lines = [f"set runs = ( {' '.join(str(run) for run in range(1, len(DIPS) + 1))} )"]
    lines += [f"set {name} = ( {' '.join(values)} )" for name, values in table.items()]
    lines += [f"set {key} = ( {' '.join(values)} )" for key, values in windows.items()]
    return "\n".join(lines) + "\n", len(windows["names"])


def main(argv):
    if len(argv) not in (0, 2):
        raise SystemExit("usage: partial_dips.py [BENCH OUTPUT]")
    bench, output = (Path(argv[0]), Path(argv[1])) if argv else (BENCH, OUTPUT)
    try:
        text = bench.read_text()
    except OSError as error:
        raise SystemExit(f"partial_dips.py: {bench}: {error.strerror}")
    block, count = arrays()
    start = text.find("set runs   = (")
    end = text.find("* starting values: enabled at 27 C")
    if start < 0 or end < start:
        raise SystemExit(f"partial_dips.py: {bench}: no case table ahead of the starting values")
    text = text[:start] + block + "\n" + text[end:]
    runs = " ".join(str(run) for run in range(1, len(DIPS) + 1))
    for old, new in (("foreach i 1 2 3 4 5\n", f"foreach i {runs}\n"),
                     ("    foreach w 1 2 3 4 5 6 7 8 9 10 11 12 13 14\n",
                      f"    foreach w {' '.join(str(w) for w in range(1, count + 1))}\n")):
        if text.count(old) != 1:
            raise SystemExit(f"partial_dips.py: {bench}: expected one line '{old.strip()}'")
        text = text.replace(old, new)
    # the bench's note on its own partial dips does not hold here
    note = ("* truncation-error control, and leave the block alone. The partial dips run\n"
            "* without them: held short after each return they cost a third of pdramp10n's\n"
            "* transient, and without them the settling reads at most 46 ns late against\n"
            "* steps under 1 ns (slow, -40 C), with vce_max within 1.1 mV.\n")
    if text.count(note) != 1:
        raise SystemExit(f"partial_dips.py: {bench}: expected the note on the partial dips' steps")
    text = text.replace(note, "* truncation-error control, and leave the block alone. Here the steps stay\n"
                              "* under 5 ns from each dip's fall to 1.04 us after its return.\n")
    header = ("* partial VCC dips after pdramp10n, four transients of three dips each\n"
              "* Generated by design/settling/partial_dips.py from xschem/benches/startup.cir,"
              " edit those instead\n")
    # written whole or not at all
    partial = output.with_name(output.name + ".part")
    partial.write_text(header + text.split("\n", 1)[1])
    partial.replace(output)


if __name__ == "__main__":
    main(sys.argv[1:])
