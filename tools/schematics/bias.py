# ============================================================================
# bias.py             device list of the bias cell
# ============================================================================

from sheet import Sheet

PORTS = [
    ("iopin", "vdd"), ("iopin", "gnd"), ("iopin", "iref"), ("opin", "vb"), ("opin", "vcm"), ("opin", "vcms"),
    ("opin", "ib_pri"), ("opin", "ib_diff"), ("opin", "ib_gain"), ("iopin", "isink"),
]

# vcm drives only the chain op-amps' (+) inputs, and the switched plates take
# vcms, a follower of its own on the same gate, so no plate charge reaches
# vcm. Both followers are PMOS in their own wells (no body effect), about
# 95 kOhm at tt, and copy r through the replica diode Mrd.
DEVICES = [
    # kind    name     nets                    size               reason
    ("pmos",  "Mref0", "iref iref vdd vdd",    "w=1u l=4u",       "iref diode, unit 1 of 4"),
    ("pmos",  "Mref1", "iref iref vdd vdd",    "w=1u l=4u",       "iref diode, unit 2 of 4"),
    ("pmos",  "Mref2", "iref iref vdd vdd",    "w=1u l=4u",       "iref diode, unit 3 of 4"),
    ("pmos",  "Mref3", "iref iref vdd vdd",    "w=1u l=4u",       "iref diode, unit 4 of 4"),
    ("pmos",  "Mpri",  "ib_pri iref vdd vdd",  "w=1u l=4u",       "one unit, 0.25 uA to primary"),
    ("pmos",  "Mdiff", "ib_diff iref vdd vdd", "w=1u l=4u",       "one unit, 0.25 uA to fb_diff"),
    ("pmos",  "Mgain", "ib_gain iref vdd vdd", "w=1u l=4u",       "one unit, 0.25 uA to fb_gain"),
    ("pmos",  "Msnk0", "nsink iref vdd vdd",   "w=1u l=4u",       "sink branch, unit 1 of 2"),
    ("pmos",  "Msnk1", "nsink iref vdd vdd",   "w=1u l=4u",       "sink branch, unit 2 of 2"),
    ("nmos",  "Mndio", "nsink nsink gnd gnd",  "w=2u l=4u",       "sink diode, long for matching"),
    ("nmos",  "Msink", "isink nsink gnd gnd",  "w=2u l=4u",       "sense-line sink 0.5 uA"),
    ("pmos",  "Mrsrc", "r iref vdd vdd",       "w=1u l=4u",       "replica branch, 0.25 uA"),
    ("pmos",  "Mrd",   "g g r r",              "w=8u l=1u ng=2",  "replica of the followers at their current density"),
    ("nmos",  "Mgd0",  "g g gm gnd",           "w=20u l=2u ng=2", "gate stack, upper diode, sets vcm = 1.80 V at tt"),
    ("nmos",  "Mgd1",  "gm gm gnd gnd",        "w=20u l=2u ng=2", "gate stack, lower diode"),
    ("pmos",  "Mcm0",  "vcm iref vdd vdd",     "w=1u l=4u",       "vcm follower bias, unit 1 of 2"),
    ("pmos",  "Mcm1",  "vcm iref vdd vdd",     "w=1u l=4u",       "vcm follower bias, unit 2 of 2"),
    ("pmos",  "Mfcm",  "gnd g vcm vcm",        "w=16u l=1u ng=4", "vcm follower, twice Mrd at 0.5 uA, 95 kOhm"),
    ("pmos",  "Mcs0",  "vcms iref vdd vdd",    "w=1u l=4u",       "vcms follower bias, 0.25 uA"),
    ("pmos",  "Mfcs",  "gnd g vcms vcms",      "w=8u l=1u ng=2",  "vcms follower, equal to Mrd, takes the plate charge"),
    ("cmim",  "Cg",    "g gnd",                "w=18u l=18u",     "0.5 pF, keeps vcms kicks off the follower gate"),
    ("pmos",  "Mvb0",  "vb iref vdd vdd",      "w=1u l=4u",       "vb branch, unit 1 of 2"),
    ("pmos",  "Mvb1",  "vb iref vdd vdd",      "w=1u l=4u",       "vb branch, unit 2 of 2"),
    ("nmos",  "Mvbu",  "vb vb vb_mid gnd",     "w=1u l=2u",       "vb diode, 1.61 V stack at 0.5 uA"),
    ("nmos",  "Mvbl",  "vb_mid vb_mid gnd gnd", "w=1u l=2u",      "vb diode, lower"),
    ("cmim",  "Cvb",   "vb gnd",               "w=36u l=36u",     "2 pF, holds vb against az charge"),
    ("cmim",  "Cvcm",  "vcm gnd",              "w=36u l=36u",     "2 pF on vcm"),
    ("cmim",  "Cvcms", "vcms gnd",             "w=36u l=36u",     "2 pF, takes the plates' charge"),
]


def draw():
    sheet = Sheet(__file__)
    sheet.ports(PORTS, -400, -400, step=(0, 20))
    sheet.grid(DEVICES, columns=4, pitch=(400, 200))
    return {"bias.sch": sheet.render()}
