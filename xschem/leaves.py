from draw import Cell, Diode, Mos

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

CELLS = [ota, biasgen, trim_mirror, cmfb, pseudores, feedbias, gain_switch]
