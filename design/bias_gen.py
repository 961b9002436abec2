#!/usr/bin/env python3
"""Types out design/bias.spice, whose stacked unit devices are too regular to write by hand."""

from pathlib import Path

out = []
w = out.append
def stack(prefix, dev, top, gate, bottom, bulk, par, ser, size):
    for p in range(par):
        for s in range(ser):
            a = top if s == 0 else f"{prefix}_{p+1}_{s}"
            b = bottom if s == ser - 1 else f"{prefix}_{p+1}_{s+1}"
            if dev == "p":
                w(f"x{prefix}_{p+1}_{s+1} {b} {gate} {a} {bulk} sg13_lv_pmos {size}")
            else:
                w(f"x{prefix}_{p+1}_{s+1} {a} {gate} {b} {bulk} sg13_lv_nmos {size}")
    w("")
w("* Self-biased constant-gm reference (rppd beta multiplier) with zero-current start-up")
w("* Typed out by design/bias_gen.py, so edit the generator and run it again")
w(".subckt bias vbn vbp vdd vss")
w("")
w("* PMOS DIODE")
w("* 4 strings of 4 unit 5u/5u devices act as one unit of 16 times the area, so vbp")
w("* copies exactly into unit devices and the 72 copies in the Gm1 tail see less flicker.")
stack("mpd", "p", "vdd", "vbp", "vbp", "vdd", 4, 4, "w=5u l=5u ng=1")
w("* PMOS MIRROR")
w("* same composite as the diode, 1:1 into the nMOS diode")
stack("mpm", "p", "vdd", "vbp", "vbn", "vdd", 4, 4, "w=5u l=5u ng=1")
w("* NMOS DIODE")
w("* 9 strings of 8 unit 1u/5u devices, 72 units for area. The composite is 9/8 of a unit")
w("* because a stack runs weaker than one unit and the copies see DIBL at VDS 0.6 V against")
w("* 0.32 V here, so a unit copy sinks the same current as the pMOS unit sources.")
stack("mnd", "n", "vbn", "vbn", "vss", "vss", 9, 8, "w=1u l=5u ng=1")
w("* NMOS SOURCE DEVICE")
w("* K = 4 times the diode (18 strings of 4), weak to moderate inversion at 0.5 uA")
stack("mns", "n", "vbp", "vbn", "source", "vss", 18, 4, "w=1u l=5u ng=1")
w("* RESISTOR")
w("* 8 segments of 17.9 kOhm, 143 kOhm in all, set 0.5 uA at tt, w 2u for flicker")
RSEG = 8
for i in range(RSEG):
    a = "source" if i == 0 else f"resistor_{i}"
    b = "vss" if i == RSEG - 1 else f"resistor_{i+1}"
    w(f"xr{i+1} {a} {b} vss rppd w=2u l=138u b=0")
w("")
w("* WIRE LOADS")
w("xwire_source source vss cparasitic c=10f")
w("xwire_start start vss cparasitic c=5f")
w("")
w("* START-UP")
w("* While the core is off, msense is off and the weak pull-down holds start low, so minject feeds")
w("* the nMOS diode. Once the core conducts, msense pulls start to within millivolts of vdd and")
w("* minject is off. The pull-down leaves no zero-current DC solution, so a plain .op finds the")
w("* running state. A pMOS injects because an nMOS at VGS 0 leaks nA at ff_hot.")
w("xminject vbn start vdd vdd sg13_lv_pmos w=1u l=2u ng=1  ; small gate to couple little charge onto start")
w("xmsense start vbp vdd vdd sg13_lv_pmos w=10u l=5u ng=1  ; two vbp units, ten times the pull-down")
w("xpull_1 start vdd pull vss sg13_lv_nmos w=0.15u l=50u ng=1  ; about 0.1 uA, always on")
w("xpull_2 pull vdd vss vss sg13_lv_nmos w=0.15u l=50u ng=1")
w("xcstart start vss cap_cmim w=18u l=18u  ; 0.49 pF against the gate of minject")
w("")
w(".ends bias")
Path(__file__).with_name("bias.spice").write_text("\n".join(out) + "\n")
