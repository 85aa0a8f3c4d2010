# ============================================================================
# bias.py             device list of the bias cell
# ============================================================================

from sheet import Sheet

PORTS = [
    ("iopin", "vdd"), ("iopin", "gnd"), ("iopin", "iref"), ("opin", "vb"), ("opin", "vcm"),
    ("opin", "ib_pri"), ("opin", "ib_diff"), ("opin", "ib_gain"), ("iopin", "isink"),
]

# The kit's rhigh model adds head resistance and width loss, so Rvcm0 and
# Rvcm1 are shorter than 1360 Ohm/sq alone gives; together they set 1.800 V
# at tt. vb comes from a diode stack of its own: tapped off the vcm string
# (1.6 MOhm) it took 3 us to recover from the C_az charge at az on, and it
# dragged vcm with it.
DEVICES = [
    # kind    name     nets                    size              reason
    ("pmos",  "Mref0", "iref iref vdd vdd",    "w=1u l=4u",      "iref diode, unit 1 of 4"),
    ("pmos",  "Mref1", "iref iref vdd vdd",    "w=1u l=4u",      "iref diode, unit 2 of 4"),
    ("pmos",  "Mref2", "iref iref vdd vdd",    "w=1u l=4u",      "iref diode, unit 3 of 4"),
    ("pmos",  "Mref3", "iref iref vdd vdd",    "w=1u l=4u",      "iref diode, unit 4 of 4"),
    ("pmos",  "Mpri",  "ib_pri iref vdd vdd",  "w=1u l=4u",      "one unit, 0.25 uA to primary"),
    ("pmos",  "Mdiff", "ib_diff iref vdd vdd", "w=1u l=4u",      "one unit, 0.25 uA to fb_diff"),
    ("pmos",  "Mgain", "ib_gain iref vdd vdd", "w=1u l=4u",      "one unit, 0.25 uA to fb_gain"),
    ("pmos",  "Msnk0", "nsink iref vdd vdd",   "w=1u l=4u",      "sink branch, unit 1 of 2"),
    ("pmos",  "Msnk1", "nsink iref vdd vdd",   "w=1u l=4u",      "sink branch, unit 2 of 2"),
    ("nmos",  "Mndio", "nsink nsink gnd gnd",  "w=2u l=4u",      "sink diode, long for matching"),
    ("nmos",  "Msink", "isink nsink gnd gnd",  "w=2u l=4u",      "sense-line sink 0.5 uA"),
    ("pmos",  "Mstr0", "vcm iref vdd vdd",     "w=1u l=4u",      "string branch, unit 1 of 4"),
    ("pmos",  "Mstr1", "vcm iref vdd vdd",     "w=1u l=4u",      "string branch, unit 2 of 4"),
    ("pmos",  "Mstr2", "vcm iref vdd vdd",     "w=1u l=4u",      "string branch, unit 3 of 4"),
    ("pmos",  "Mstr3", "vcm iref vdd vdd",     "w=1u l=4u",      "string branch, unit 4 of 4"),
    ("rhigh", "Rvcm0", "vcm_tap gnd",          "w=0.5u l=492u",  "1.6 MOhm, lower part of the vcm string"),
    ("rhigh", "Rvcm1", "vcm vcm_tap",          "w=0.5u l=61.5u", "200 kOhm, vcm = 1.8 V at 1 uA"),
    ("pmos",  "Mvb0",  "vb iref vdd vdd",      "w=1u l=4u",      "vb branch, unit 1 of 2"),
    ("pmos",  "Mvb1",  "vb iref vdd vdd",      "w=1u l=4u",      "vb branch, unit 2 of 2"),
    ("nmos",  "Mvbu",  "vb vb vb_mid gnd",     "w=1u l=2u",      "vb diode, 1.61 V stack at 0.5 uA"),
    ("nmos",  "Mvbl",  "vb_mid vb_mid gnd gnd", "w=1u l=2u",     "vb diode, 130 kOhm stack"),
    ("cmim",  "Cvb",   "vb gnd",               "w=36u l=36u",    "2 pF, holds vb against az charge"),
    ("cmim",  "Cvcm",  "vcm gnd",              "w=36u l=36u",    "2 pF, holds vcm against SC charge"),
]


def draw():
    sheet = Sheet(__file__)
    sheet.ports(PORTS, -400, -400, step=(0, 20))
    sheet.grid(DEVICES, columns=4, pitch=(400, 200))
    return {"bias.sch": sheet.render()}
