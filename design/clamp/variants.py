#!/usr/bin/env python3
"""Write the block's netlist with one c1 clamp variant added after RC2."""
import sys

VARIANTS = {
    # divider QK, RK and RG of rhigh, RF coupling CK of cap_cmim
    "k3": ["XQK c1 kb GND GND npn13G2 Nx=1",
           "XRK c1 kb GND rhigh w=0.5u l=12u m=1 b=0",
           "XRG kb GND GND rhigh w=0.5u l=22u m=1 b=0",
           "XCK c1 kb cap_cmim w=5u l=5u m=1"],
    "k7": ["XQK c1 kb GND GND npn13G2 Nx=1",
           "XRK c1 kb GND rhigh w=0.5u l=16u m=1 b=0",
           "XRG kb GND GND rhigh w=0.5u l=22u m=1 b=0",
           "XCK c1 kb cap_cmim w=5u l=5u m=1"],
    "kf": ["XQK c1 kb GND GND npn13G2 Nx=1",
           "XRK c1 kb GND rhigh w=0.5u l=16u m=1 b=0",
           "XRG kb GND GND rhigh w=0.5u l=22u m=1 b=0",
           "XCK c1 kb cap_cmim w=5u l=8.45u m=1"],
    "v3": ["XQK c1 kb GND GND npn13G2 Nx=1",
           "XRK c1 kb GND rhigh w=0.5u l=13u m=1 b=0",
           "XRG kb GND GND rhigh w=0.5u l=22u m=1 b=0",
           "XCK c1 kb cap_cmim w=4u l=4u m=1"],
    "v4": ["XQK c1 kb GND GND npn13G2 Nx=1",
           "XRK c1 kb GND rhigh w=0.5u l=15u m=1 b=0",
           "XRG kb GND GND rhigh w=0.5u l=22u m=1 b=0",
           "XCK c1 kb cap_cmim w=5.5u l=5.5u m=1"],
    # the same divider with an accumulation-mode PMOS as the coupling
    "m6": ["XQK c1 kb GND GND npn13G2 Nx=1",
           "XRK c1 kb GND rhigh w=0.5u l=16u m=1 b=0",
           "XRG kb GND GND rhigh w=0.5u l=22u m=1 b=0",
           "XMK kb c1 kb kb sg13_hv_pmos w=12u l=3u ng=2 m=1"],
    # a PTAT sink at kb from the bias loop's mirror (nr)
    "p1": ["XQK c1 kb GND GND npn13G2 Nx=1",
           "XRK c1 kb GND rhigh w=0.5u l=5.2u m=1 b=0",
           "XRG kb GND GND rhigh w=0.5u l=14.6u m=1 b=0",
           "XCK c1 kb cap_cmim w=5u l=8.45u m=1",
           "XMKP kb nr GND GND sg13_hv_nmos w=5u l=2u ng=1 m=1"],
    # kb biased from a diode-connected replica, coupled to c1 only at RF
    "b2": ["XQK c1 kb GND GND npn13G2 Nx=1",
           "XCK c1 kb cap_cmim w=6.5u l=6.5u m=1",
           "XRBK kr kb GND rhigh w=0.5u l=8u m=1 b=0",
           "XQR kr kr GND GND npn13G2 Nx=1",
           "XMPK kr nb vbias vbias sg13_hv_pmos w=4u l=1u ng=1 m=1"],
}

if len(sys.argv) != 4 or sys.argv[1] not in VARIANTS and sys.argv[1] != "none":
    sys.exit("usage: variants.py none|" + "|".join(VARIANTS) + " NETLIST OUT")
name, source, target = sys.argv[1:]
lines = open(source).read().split("\n")
added = VARIANTS.get(name, [])
out = []
found = False
for line in lines:
    out.append(line)
    if line.startswith("XRC2 "):
        out += ["* c1 clamp, variant " + name] + added
        found = True
if not found:
    sys.exit(f"{source}: no XRC2 line to add the clamp after")
open(target, "w").write("\n".join(out))
