from draw import Cap, Cell, Diode, Mos, Res

N = "nfet_01v8"
NL = "nfet_01v8_lvt"
PL = "pfet_01v8_lvt"

SUPPLIES = [("vdd", "inout"), ("vss", "inout")]

# bias units, 2.5 uA each at the nominal code
NMOS_UNIT = dict(model=N, w=2, l=4, nf=1)
PMOS_UNIT = dict(model=PL, w=4, l=2, nf=1)
# load unit, 2.5 uA, shared by the ota loads and the cmfb diodes
LOAD_UNIT = dict(model=PL, w=20, l=2, nf=4)
# pmos cascode unit, 2.5 uA, long for the ota's dc gain at ss_hot, wide for its vdsat at 1.62 V
CASCODE_UNIT = dict(model=PL, w=60, l=4, nf=4)
# input unit, 2.5 uA, shared by the input pair and its replica
INPUT_UNIT = dict(model=N, w=20, l=2, nf=4)
# trim unit, 0.33 uA
TRIM_UNIT = dict(model=N, w=1, l=4, nf=1)


def units(name, count, unit, why, **terminals):
    # the kit's models bin on total width, so every ratio is built from equal instances
    return [Mos(f"{name}_{index}", why=why if index == 0 else "", **unit, **terminals) for index in range(count)]


ota = Cell(
    "ota",
    ports=SUPPLIES + [("vip", "in"), ("vin", "in"), ("voutp", "out"), ("voutn", "out"),
                      ("vcmfb", "in"), ("vtail", "in"), ("vcasn", "in"), ("vcasp", "in")],
    devices=units("m1", 2, INPUT_UNIT, "input pair, 80 um2 for flicker, moderate inversion",
                  d="xn", g="vip", s="tail", b="vss")
    + units("m2", 2, INPUT_UNIT, "input pair", d="xp", g="vin", s="tail", b="vss")
    + units("m0", 4, NMOS_UNIT, "tail, four bias units", d="tail", g="vtail", s="vss", b="vss")
    + [
        Mos("m3", N, d="voutn", g="vcasn", s="xn", b="vss", w=20, l=2, nf=4,
            why="nmos cascode, weak inversion for the output low swing, long for gain"),
        Mos("m4", N, d="voutp", g="vcasn", s="xp", b="vss", w=20, l=2, nf=4, why="nmos cascode"),
    ]
    + units("m5", 2, CASCODE_UNIT, "pmos cascode, well on vdd so that its gate-to-bulk capacitance stays off yn",
            d="voutn", g="vcasp", s="yn", b="vdd")
    + units("m6", 2, CASCODE_UNIT, "pmos cascode", d="voutp", g="vcasp", s="yp", b="vdd")
    + units("m7", 2, LOAD_UNIT, "load, two cmfb diodes, vdsat 0.13 V at ss_hot",
            d="yn", g="vcmfb", s="vdd", b="vdd")
    + units("m8", 2, LOAD_UNIT, "load", d="yp", g="vcmfb", s="vdd", b="vdd"),
)

cmfb = Cell(
    "cmfb",
    ports=SUPPLIES + [("voutp", "in"), ("voutn", "in"), ("vocm", "in"), ("vtail", "in"), ("vcmfb", "out")],
    devices=[
        Mos("m1", NL, d="sense", g="voutp", s="taila", b="vss", w=2, l=2, nf=1,
            why="holds its gm at 0.2 V input, sized to lift the tails clear of vdsat at ss_hot"),
        Mos("m2", NL, d="vcmfb", g="vocm", s="taila", b="vss", w=2, l=2, nf=1, why="reference side"),
        Mos("m3", NL, d="sense", g="voutn", s="tailb", b="vss", w=2, l=2, nf=1, why="second pair"),
        Mos("m4", NL, d="vcmfb", g="vocm", s="tailb", b="vss", w=2, l=2, nf=1, why="reference side"),
    ]
    + units("m5", 2, NMOS_UNIT, "two bias units", d="taila", g="vtail", s="vss", b="vss")
    + units("m6", 2, NMOS_UNIT, "two bias units", d="tailb", g="vtail", s="vss", b="vss")
    + units("m7", 3, LOAD_UNIT, "diode, three load units, pole of vcmfb above the loop crossover; uncascoded "
            "because its vgs of 0.29 V at ff_hot leaves no room for a cascode", d="vcmfb", g="vcmfb", s="vdd", b="vdd")
    + [
        Mos("m9", d="vcmfb", g="vtail", s="vss", b="vss",
            why="third diode unit's current, lowers the common-mode loop gain for its phase margin", **NMOS_UNIT),
    ]
    + units("m8", 2, LOAD_UNIT, "balancing diode", d="sense", g="sense", s="vdd", b="vdd"),
)

biasgen = Cell(
    "biasgen",
    ports=SUPPLIES + [("im", "in"), ("vocm", "in"), ("vtail", "out"), ("vcasn", "out"), ("vcasp", "out")],
    devices=units("m0", 4, PMOS_UNIT, "master diode, four units", d="im", g="im", s="vdd", b="vdd")
    + [
        Mos("m1", d="vtail", g="im", s="vdd", b="vdd", why="one unit", **PMOS_UNIT),
        Mos("m2", d="vtail", g="vtail", s="vss", b="vss", why="tail density reference", **NMOS_UNIT),
        Mos("m3", d="vcasn", g="im", s="vdd", b="vdd", why="one unit", **PMOS_UNIT),
        Mos("m4", N, d="vcasn", g="vcasn", s="replica", b="vss", w=1.5, l=4, nf=1,
            why="cascode diode, vgs of the cascode plus input vdsat plus margin"),
        Mos("m5", d="vdd", g="vocm", s="replica", b="vss", why="input device replica at vocm", **INPUT_UNIT),
    ]
    + units("m6", 2, NMOS_UNIT, "replica tail, two units", d="replica", g="vtail", s="vss", b="vss")
    + [
        Mos("m7", d="vcasp", g="vtail", s="vss", b="vss", why="one unit", **NMOS_UNIT),
    ]
    + [
        Mos("m8", PL, d="vcasp", g="vcasp", s="vdd", b="vdd", w=6, l=4, nf=1,
            why="pmos cascode diode, long like the cascode, splits the 0.42 V left at ff, 125 C, 1.62 V"),
    ],
)


def leg(bit):
    node, gate, inverse = f"n{bit}", f"g{bit}", f"trimb{bit}"
    count = 2 ** bit
    return units(f"mb{bit}", count, TRIM_UNIT, f"{count} trim units", d=node, g="iref", s="vss", b="vss") + [
        Mos(f"mc{bit}", N, d="im", g=gate, s=node, b="vss", w=2 * count, l=0.5, nf=count,
            why="cascode, switched at its gate"),
        Mos(f"ms{bit}", N, d="vcasm", g=f"trim{bit}", s=gate, b="vss", w=0.42, l=0.15, nf=1,
            why="passes the cascode bias"),
        Mos(f"mz{bit}", N, d=gate, g=inverse, s="vss", b="vss", w=0.42, l=0.15, nf=1,
            why="grounds the cascode gate"),
        Mos(f"mip{bit}", PL, d=inverse, g=f"trim{bit}", s="vdd", b="vdd", w=0.84, l=0.35, nf=1,
            why="code inverter"),
        Mos(f"min{bit}", N, d=inverse, g=f"trim{bit}", s="vss", b="vss", w=0.42, l=0.15, nf=1,
            why="code inverter"),
    ]


trim_mirror = Cell(
    "trim_mirror",
    ports=SUPPLIES + [("iref", "in"), ("im", "out")] + [(f"trim{bit}", "in") for bit in range(4, -1, -1)],
    devices=units("mr", 30, TRIM_UNIT, "reference, 30 units of 0.33 uA", d="iref", g="iref", s="vss", b="vss")
    + units("mbf", 18, TRIM_UNIT, "fixed leg, 18 units", d="fixed", g="iref", s="vss", b="vss")
    + [
        Mos("mcf", N, d="im", g="vcasm", s="fixed", b="vss", w=36, l=0.5, nf=18, why="fixed leg cascode"),
    ]
    + units("mk", 3, TRIM_UNIT, "uncascoded copy of iref, so the cascode bias never waits for im",
            d="copy", g="iref", s="vss", b="vss")
    + [
        Mos("mpk", d="copy", g="copy", s="vdd", b="vdd", why="copy mirror", **PMOS_UNIT),
        Mos("mpc", d="vcasm", g="copy", s="vdd", b="vdd", why="copy mirror", **PMOS_UNIT),
        Mos("mcd", N, d="vcasm", g="vcasm", s="vss", b="vss", w=0.5, l=4, nf=1,
            why="cascode diode, vth plus two vdsat plus margin"),
    ]
    + [device for bit in range(5) for device in leg(bit)],
)

P = "pfet_01v8"

# the stack's output end is a feed section into a node held quiet by a capacitor, and the
# stack proper runs from there to the input in its own well, so that no junction on the
# input sees the output swing and every well's leakage is fed through a resistance that
# the feed's gate bias keeps within 70 mohm to 5 gohm at every corner
pseudores = Cell(
    "pseudores",
    ports=[("vout", "inout"), ("vin", "inout"), ("rst", "in"), ("vfeed", "in"), ("vdd", "inout"), ("vss", "inout")],
    devices=[
        Mos("mfa", P, d="vout", g="gate", s="feed", b="vout", w=0.42, l=4, nf=1,
            why="feed, gate a follower's vgs below the feed node, 75 mohm at 125 C; its well is on its outer end, "
            "because a well on the feed node is a capacitance that the feed charges at the output's peaks and "
            "cannot discharge below 27 C, which rectifies the swing"),
        Mos("mfb", P, d="quiet", g="gate", s="feed", b="quiet", w=0.42, l=4, nf=1,
            why="feed twin, well on its outer end, so that either half-cycle sees the same forward body bias"),
        Mos("mfollow", N, d="vdd", g="feed", s="gate", b="gate", w=0.42, l=2, nf=1,
            why="follower, a copy of the replica follower in feedbias, so its vgs is the feed's vsg at the "
            "replica's current; weak, so that a vgs of 0.86 V at sf -40 C stays under a few microamperes; in a "
            "p-well over deep n-well with its body on its source, because body effect grew its vgs as the feed rose "
            "with the output, and the feed then rectified the output swing"),
        Mos("msink", N, d="gate", g="vfeed", s="vss", b="vss", w=8, l=2, nf=1,
            why="follower bias from feedbias, the replica sink's twin; wide for its vdsat, the gate node falls "
            "to 0.12 V at the negative output peak at sf -40 C"),
        Mos("mhold", N, d="vss", g="quiet", s="vss", b="vss", w=8.5, l=8.5, nf=1,
            why="0.6 pF, corner of the feed near 3 khz at 125 C"),
        Mos("m1", P, d="quiet", g="mid1", s="mid1", b="quiet", w=0.42, l=1, nf=1,
            why="stack, regular vt, 14 gohm a section at ff_hot"),
        Mos("m2", P, d="link", g="mid1", s="mid1", b="quiet", w=0.42, l=1, nf=1, why="twin of its section"),
        Mos("m3", P, d="link", g="mid2", s="mid2", b="quiet", w=0.42, l=1, nf=1, why=""),
        Mos("m4", P, d="vin", g="mid2", s="mid2", b="quiet", w=0.42, l=1, nf=1, why=""),
        Mos("mreset", PL, d="vin", g="rst_b", s="quiet", b="quiet", w=0.42, l=0.35, nf=1,
            why="to the quiet node, not the output: off, an lvt at 125 C and 1.62 V leaks exponentially "
            "in the output swing"),
        Mos("mresetq", P, d="quiet", g="rst_b", s="vout", b="quiet", w=0.42, l=0.5, nf=1,
            why="resets the quiet node, which the feed alone brings up in milliseconds when cold; regular vt, "
            "because an lvt device here leaked on each positive output peak at fs, 125 C, 1.62 V and pumped "
            "quiet up by 54 mV"),
        Mos("minvp", PL, d="rst_b", g="rst", s="vdd", b="vdd", w=0.42, l=0.35, nf=1, why="reset inverter"),
        Mos("minvn", N, d="rst_b", g="rst", s="vss", b="vss", w=0.42, l=0.15, nf=1, why="reset inverter"),
        Diode("dwellquiet", "sky130_fd_pr__model__parasitic__diode_ps2nw", anode="vss", cathode="quiet",
              area=28, pj=22, why="well of the stack and reset switches, 4 x 7 um"),
        Diode("dwellout", "sky130_fd_pr__model__parasitic__diode_ps2nw", anode="vss", cathode="vout",
              area=15, pj=16, why="well of the output-side feed device, 3 x 5 um"),
        Diode("dwellhold", "sky130_fd_pr__model__parasitic__diode_ps2nw", anode="vss", cathode="quiet",
              area=15, pj=16, why="well of the quiet-side feed device, 3 x 5 um"),
        Diode("dfollowwell", "sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor", anode="gate", cathode="vdd",
              area=12, pj=14, why="follower's p-well to the deep n-well on vdd, 4 x 3 um"),
        Diode("ddeepwell", "sky130_fd_pr__model__parasitic__diode_ps2dn", anode="vss", cathode="vdd",
              area=42, pj=26, why="deep n-well to the substrate, 7 x 6 um"),
        Diode("dwellinv", "sky130_fd_pr__model__parasitic__diode_ps2nw", anode="vss", cathode="vdd", area=1.9, pj=5.5,
              why="inverter well"),
    ],
)

# Replica of the feed's bias. The loop sets the follower current at which a follower's vgs equals
# the vsg of a feed device at ireplica/8, so the feed holds 2 ut / (ireplica/8) over every skew.
feedbias = Cell(
    "feedbias",
    ports=SUPPLIES + [("vtail", "in"), ("vfeed", "out")],
    devices=[
        Mos("mref", N, d="refp", g="vtail", s="vss", b="vss", w=0.42, l=16, nf=1,
            why="about 100 nA from the tail bias; not 20 um long, where the kit's ss bin has a negative pclm"),
        Mos("mrefp", PL, d="refp", g="refp", s="vdd", b="vdd", w=2, l=1, nf=1,
            why="wide diode in weak inversion, so that mirep steps the current down about forty times"),
        Mos("mirep", PL, d="vfeed", g="refp", s="vdd", b="vdd", w=0.42, l=8, nf=1,
            why="2 to 5 nA into the loop node over the corners, the current that the eight feed replicas must match"),
    ]
    + units("mrep", 8, dict(model="pfet_01v8", w=0.42, l=4, nf=1),
            "feed replicas, each at an eighth of the reference, 0.3 to 0.6 nA, so a feed pair is 140 to 340 mohm",
            d="sense", g="replica", s="vdd", b="vdd")
    + [
        Mos("msense", N, d="sense", g="sense", s="vss", b="vss", w=0.42, l=2, nf=1,
            why="diode, small so that its pole stays above 200 kHz at nanoamperes"),
        Mos("mcompare", N, d="vfeed", g="sense", s="vss", b="vss", w=0.42, l=2, nf=1,
            why="returns the replicas' current against the reference at vfeed"),
        Mos("mfollow", N, d="vdd", g="vdd", s="replica", b="replica", w=0.42, l=2, nf=1,
            why="replica follower, twin of the followers in pseudores, body on its source"),
        Mos("msink", N, d="replica", g="vfeed", s="vss", b="vss", w=8, l=2, nf=1,
            why="replica sink, twin of the sinks in pseudores"),
        Mos("mcomp", "pfet_01v8", d="vdd", g="vfeed", s="vdd", b="vdd", w=5, l=5, nf=1,
            why="about 0.2 pF, the loop's dominant pole"),
        Diode("dfollowwell", "sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor", anode="replica", cathode="vdd",
              area=12, pj=14, why="replica follower's p-well to the deep n-well on vdd, 4 x 3 um"),
        Diode("ddeepwell", "sky130_fd_pr__model__parasitic__diode_ps2dn", anode="vss", cathode="vdd",
              area=42, pj=26, why="deep n-well to the substrate, 7 x 6 um"),
        Diode("dwell", "sky130_fd_pr__model__parasitic__diode_ps2nw", anode="vss", cathode="vdd",
              area=60, pj=32, why="well of the replicas, the reference mirror and the capacitor"),
    ],
)

gain_switch = Cell(
    "gain_switch",
    ports=SUPPLIES + [("plate", "inout"), ("vout", "inout"), ("vocm", "in"), ("gain", "in")],
    devices=[
        Mos("mno", N, d="plate", g="gain_b", s="vout", b="vss", w=2, l=0.15, nf=1,
            why="output gate, carries the low half of the swing; with the pmos under 3 kohm at ss_cold, "
            "a zero with 100 fF above 500 MHz"),
        Mos("mpo", PL, d="plate", g="gain_d", s="vout", b="vdd", w=4, l=0.35, nf=1,
            why="output gate, carries the high half, where the nmos has 0.4 V of drive at 1.62 V"),
        Mos("mnc", N, d="plate", g="gain_d", s="vocm", b="vss", w=1, l=0.15, nf=1,
            why="parks the plate at vocm when the unit is out, no signal through it"),
        Mos("mpc", PL, d="plate", g="gain_b", s="vocm", b="vdd", w=1, l=0.35, nf=1, why="parking gate"),
        Mos("minvp", PL, d="gain_b", g="gain", s="vdd", b="vdd", w=0.84, l=0.35, nf=1,
            why="control buffer, so that the pin loads the register with one small inverter like a trim pin "
            "and both gate phases are made beside the switches"),
        Mos("minvn", N, d="gain_b", g="gain", s="vss", b="vss", w=0.42, l=0.15, nf=1, why="control buffer"),
        Mos("mbufp", PL, d="gain_d", g="gain_b", s="vdd", b="vdd", w=0.84, l=0.35, nf=1, why="second stage"),
        Mos("mbufn", N, d="gain_d", g="gain_b", s="vss", b="vss", w=0.42, l=0.15, nf=1, why="second stage"),
        Diode("dwell", "sky130_fd_pr__model__parasitic__diode_ps2nw", anode="vss", cathode="vdd",
              area=16, pj=16, why="well of the four pmos, 4 x 4 um"),
    ],
)


PH = "pfet_01v8_hvt"

# static gates, hvt pmos so that idle leakage at ff_hot stays in nanoamperes
SMALL_GATE = dict(wn=0.42, wp=0.84)
DRIVE_GATE = dict(wn=1, wp=2)


def inverter(name, a, y, wn, wp, why=""):
    return [
        Mos(f"{name}p", PH, d=y, g=a, s="vdd", b="vdd", w=wp, l=0.15, nf=1, why=why),
        Mos(f"{name}n", N, d=y, g=a, s="vss", b="vss", w=wn, l=0.15, nf=1),
    ]


def nand(name, inputs, y, wn, wp, why=""):
    devices = [Mos(f"{name}p{index}", PH, d=y, g=a, s="vdd", b="vdd", w=wp, l=0.15, nf=1,
                   why=why if index == 0 else "") for index, a in enumerate(inputs)]
    # series stack, first input nearest the output
    nodes = [y] + [f"{name}_s{index}" for index in range(1, len(inputs))] + ["vss"]
    devices += [Mos(f"{name}n{index}", N, d=nodes[index], g=a, s=nodes[index + 1], b="vss",
                    w=wn * len(inputs), l=0.15, nf=1) for index, a in enumerate(inputs)]
    return devices


def nor(name, inputs, y, wn, wp, why=""):
    # series stack, first input nearest the output
    nodes = [y] + [f"{name}_s{index}" for index in range(1, len(inputs))] + ["vdd"]
    devices = [Mos(f"{name}p{index}", PH, d=nodes[index], g=a, s=nodes[index + 1], b="vdd",
                   w=wp * len(inputs), l=0.15, nf=1, why=why if index == 0 else "") for index, a in enumerate(inputs)]
    devices += [Mos(f"{name}n{index}", N, d=y, g=a, s="vss", b="vss", w=wn, l=0.15, nf=1)
                for index, a in enumerate(inputs)]
    return devices


def gate_switch(name, a, b, on, off, wn, wp, why=""):
    # transmission gate, nmos gate on, pmos gate off
    return [
        Mos(f"{name}n", N, d=a, g=on, s=b, b="vss", w=wn, l=0.15, nf=1, why=why),
        Mos(f"{name}p", PL, d=a, g=off, s=b, b="vdd", w=wp, l=0.35, nf=1),
    ]


# ladder unit, about 1.6 kohm; eighteen in series, taps hi, mid and lo at units 7, 9 and 11
LADDER_UNIT = dict(model="res_high_po", w=1, l=4)
LADDER_NODES = ["top"] + [f"t{index}" for index in range(1, 7)] + ["hi", "u1", "mid", "d1", "lo"] \
    + [f"b{index}" for index in range(1, 7)] + ["bot"]


def ladder():
    return [Res(f"r{index}", p=LADDER_NODES[index], m=LADDER_NODES[index + 1], b="vss",
                why="ladder unit; hi and lo four of eighteen units apart, 0.4 V at 1.8 V" if index == 0 else "",
                **LADDER_UNIT) for index in range(len(LADDER_NODES) - 1)]


def plate(name, node, up, up_b, down, down_b):
    # up: plate to hi, down: plate to lo
    return (
        gate_switch(f"mv{name}", node, "vocm", "calon_b", "calon_d", 0.42, 0.84,
                    why="parks the plate on vocm outside a search, no speed needed")
        + gate_switch(f"mm{name}", node, "mid", "mid_on", "mid_b", 2, 4,
                      why="rest level for the whole search, so zeroing and reversals share one common mode")
        + gate_switch(f"mh{name}", node, "hi", up, up_b, 2, 4,
                      why="lvt pmos at l 0.35, its shortest model; with the tap about 7 kohm, under 2 ns into 130 fF")
        + gate_switch(f"ml{name}", node, "lo", down, down_b, 2, 4, why="")
    )


calstep = Cell(
    "calstep",
    ports=SUPPLIES + [("cal_on", "in"), ("plate_on", "in"), ("plate_dir", "in"), ("vocm", "in"),
                      ("calp", "out"), ("caln", "out"), ("vref", "out")],
    devices=[
        Mos("mhead", "pfet_01v8", d="top", g="calon_b", s="vdd", b="vdd", w=16, l=0.5, nf=4,
            why="ladder header, regular vt, off leakage tens of picoamperes at ff_hot"),
        Mos("mfoot", N, d="bot", g="calon_d", s="vss", b="vss", w=4, l=0.5, nf=1,
            why="ladder footer; with both ends open the taps float to vocm through the off plate gates"),
    ]
    + ladder()
    + [
        # the latch resets to lo, where its nmos zero gates keep 0.3 V of overdrive at ss_cold and
        # stay far from conducting while the preamp swings the storage nodes at ff_hot
        Res("rref", "res_high_po", p="lo", m="vref", b="vss", w=1, l=1,
            why="short link from the lo tap to the comparator's reset level"),
    ]
    + plate("p", "calp", "up", "up_b", "down", "down_b")
    + plate("n", "caln", "down", "down_b", "up", "up_b")
    + inverter("mi0", "cal_on", "calon_b", **SMALL_GATE, why="local phases of cal_on")
    + inverter("mi1", "calon_b", "calon_d", **DRIVE_GATE)
    + inverter("mi2", "plate_on", "plate_on_b", **SMALL_GATE, why="plate select decode")
    + inverter("mi3", "plate_dir", "plate_dir_b", **SMALL_GATE)
    + nand("mg0", ["calon_d", "plate_on_b"], "mid_b", **SMALL_GATE)
    + inverter("mi4", "mid_b", "mid_on", **DRIVE_GATE)
    + nand("mg1", ["calon_d", "plate_on", "plate_dir"], "up_b", **SMALL_GATE,
           why="plate_dir 1: calp to hi, caln to lo, outp - outn at +vs")
    + inverter("mi5", "up_b", "up", **DRIVE_GATE)
    + nand("mg2", ["calon_d", "plate_on", "plate_dir_b"], "down_b", **SMALL_GATE)
    + inverter("mi6", "down_b", "down", **DRIVE_GATE)
    + [
        Diode("dwell", "sky130_fd_pr__model__parasitic__diode_ps2nw", anode="vss", cathode="vdd",
              area=120, pj=50, why="well of the header, the plate gates and the decode, 12 x 10 um"),
    ],
)

# preamplifier load, about 30 kohm, 0.3 V at 10 uA
LOAD_RES = dict(model="res_high_po", w=0.35, l=30)

comparator = Cell(
    "comparator",
    ports=SUPPLIES + [("inp", "in"), ("inn", "in"), ("vtail", "in"), ("vref", "in"), ("cal_on", "in"),
                      ("zero", "in"), ("strobe", "in"), ("decision", "out")],
    devices=[
        Mos("m1a", NL, d="s1n", g="inp", s="tail1", b="vss", w=4, l=0.5, nf=1,
            why="first pair, lvt for room under 1.0 V inputs, about 6 fF on each output"),
        Mos("m1b", NL, d="s1p", g="inn", s="tail1", b="vss", w=4, l=0.5, nf=1, why="first pair"),
        Res("r1a", p="vdd", m="s1n", b="vss", why="first load", **LOAD_RES),
        Res("r1b", p="vdd", m="s1p", b="vss", why="first load", **LOAD_RES),
        Mos("ms1", N, d="tail1", g="cal_on", s="foot1", b="vss", w=4, l=0.5, nf=1,
            why="bias switch, long for its off leakage"),
    ]
    + units("m1t", 8, NMOS_UNIT, "eight bias units, 20 uA at the nominal code into 30 kohm loads, which keeps "
            "the drop and gain of 10 uA into 60 kohm and halves the preamp delay and its spread over the corners",
            d="foot1", g="vtail", s="vss", b="vss")
    + [
        Mos("m2a", NL, d="s2n", g="s1p", s="tail2", b="vss", w=4, l=0.5, nf=1, why="second pair"),
        Mos("m2b", NL, d="s2p", g="s1n", s="tail2", b="vss", w=4, l=0.5, nf=1, why="second pair"),
        Res("r2a", p="vdd", m="s2n", b="vss", why="second load", **LOAD_RES),
        Res("r2b", p="vdd", m="s2p", b="vss", why="second load", **LOAD_RES),
        Mos("ms2", N, d="tail2", g="cal_on", s="foot2", b="vss", w=4, l=0.5, nf=1, why="bias switch"),
    ]
    + units("m2t", 8, NMOS_UNIT, "eight bias units", d="foot2", g="vtail", s="vss", b="vss")
    + [
        Cap("cca", "cap_mim_m3_1", top="la", bottom="s2p", w=7, l=7,
            why="offset storage, one array unit; bottom plate on the driven side"),
        Cap("ccb", "cap_mim_m3_1", top="lb", bottom="s2n", w=7, l=7, why="offset storage"),
    ]
    + [
        Mos("mzan", N, d="la", g="zero_d", s="vref", b="vss", w=1, l=0.15, nf=1,
            why="zero gate, nmos alone at the lo tap; a pmos half leaked the stored swing away at ff_hot"),
        Mos("mzbn", N, d="lb", g="zero_d", s="vref", b="vss", w=1, l=0.15, nf=1, why="zero gate"),
    ]
    + inverter("mi0", "zero", "zero_b", **SMALL_GATE, why="local buffer of zero")
    + inverter("mi1", "zero_b", "zero_d", **SMALL_GATE)
    + inverter("mi2", "strobe", "clk_b", **SMALL_GATE, why="local clock from strobe")
    + inverter("mi3", "clk_b", "clk", **DRIVE_GATE)
    + [
        Mos("mlt", N, d="ltail", g="clk", s="vss", b="vss", w=2, l=0.15, nf=1, why="latch tail"),
        Mos("mla", NL, d="da", g="la", s="ltail", b="vss", w=2, l=0.5, nf=1,
            why="latch pair, lvt for its drive at a 0.6 V input level; 1 um2, because a larger gate on the "
            "floating storage node slows the second stage, most of all at 125 C, and the preamp gain divides "
            "its offset"),
        Mos("mlb", NL, d="db", g="lb", s="ltail", b="vss", w=2, l=0.5, nf=1, why="latch pair"),
        Mos("mxa", N, d="xa", g="xb", s="da", b="vss", w=1, l=0.3, nf=1, why="cross-coupled pair"),
        Mos("mxb", N, d="xb", g="xa", s="db", b="vss", w=1, l=0.3, nf=1, why="cross-coupled pair"),
        Mos("mpa", PH, d="xa", g="xb", s="vdd", b="vdd", w=1, l=0.3, nf=1, why="cross-coupled pair"),
        Mos("mpb", PH, d="xb", g="xa", s="vdd", b="vdd", w=1, l=0.3, nf=1, why="cross-coupled pair"),
        Mos("mrxa", PH, d="xa", g="clk", s="vdd", b="vdd", w=0.84, l=0.15, nf=1, why="precharge"),
        Mos("mrxb", PH, d="xb", g="clk", s="vdd", b="vdd", w=0.84, l=0.15, nf=1, why="precharge"),
        Mos("mrda", PH, d="da", g="clk", s="vdd", b="vdd", w=0.84, l=0.15, nf=1, why="precharge"),
        Mos("mrdb", PH, d="db", g="clk", s="vdd", b="vdd", w=0.84, l=0.15, nf=1, why="precharge"),
    ]
    # inverters first, because a gate of the set-reset latch on xa or xb couples its switching back
    # into one side only and makes the latch favour its last decision
    + inverter("mi4", "xa", "ya", **SMALL_GATE, why="isolates the latch nodes, equal loads on xa and xb")
    + inverter("mi5", "xb", "yb", **SMALL_GATE)
    + nor("mg0", ["ya", "q"], "qb", **SMALL_GATE, why="set-reset latch, holds while both latch outputs are precharged")
    + nor("mg1", ["yb", "qb", "calon_b"], "q", **SMALL_GATE,
          why="third input clears the latch while the comparator is off, where it could otherwise rest at its balance point")
    + inverter("mi6", "qb", "decision", **DRIVE_GATE, why="output buffer, 1 when inp - inn was above its zeroed level")
    + inverter("mi7", "cal_on", "calon_b", **SMALL_GATE, why="clear of the set-reset latch")
    + [
        Diode("dwell", "sky130_fd_pr__model__parasitic__diode_ps2nw", anode="vss", cathode="vdd",
              area=80, pj=40, why="well of the latch, the gates and the zero switches, 10 x 8 um"),
    ],
)

CELLS = [ota, biasgen, trim_mirror, cmfb, pseudores, feedbias, gain_switch, calstep, comparator]
