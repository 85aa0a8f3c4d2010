# ============================================================================
# pixel.py            device list of the pixel
# ============================================================================

from sheet import Sheet

PORTS = [
    ("iopin", "vdd"), ("iopin", "gnd"), ("iopin", "drive"), ("iopin", "sense"), ("iopin", "anode"),
    ("iopin", "pd"), ("ipin", "drv"), ("ipin", "drvb"), ("ipin", "rst"), ("ipin", "rstb"),
    ("ipin", "sel"), ("ipin", "selb"),
]

DEVICES = [
    # kind   name       nets                   size               reason
    ("pmos", "Mdrive",  "anode gate vdd vdd",  "w=4u l=2u",       "M_drive: IC about 0.1 at 10 nA, gm/I 24 /V"),
    ("cmim", "Cstore",  "gate vdd",            "w=18.4u l=18.4u", "C_store 510 fF to vdd, halves the drv release step"),
    ("pmos", "Mdrv",    "gate drvb drive vdd", "w=0.3u l=0.45u",  "drive switch, minimum: its overlap sets the release step"),
    ("pmos", "Mdrvd",   "gate drv gate vdd",   "w=0.3u l=0.45u",  "dummy, opposite phase: 6% FS less release step"),
    ("pmos", "Mrst",    "pd rstb vdd vdd",     "w=0.5u l=0.5u",   "reset to vdd, small to keep injection low"),
    ("pmos", "Mrstd",   "pd rst pd vdd",       "w=0.3u l=0.45u",  "dummy, cancels the release kick that reads as dark"),
    ("cmim", "Csense",  "pd gnd",              "w=17.5u l=17.5u", "sense cap 466 fF, 0.2 V swing at full scale"),
    ("nmos", "Mfollow", "vdd pd src gnd",      "w=2u l=1u",       "follower, 0.5 uA sink, gain about 0.85"),
    ("nmos", "Mseln",   "src sel sense gnd",   "w=1u l=0.5u",     "row select, NMOS half of the gate"),
    ("pmos", "Mselp",   "sense selb src vdd",  "w=2u l=0.5u",     "row select, PMOS passes the 2.5 V line"),
]


def draw():
    sheet = Sheet(__file__)
    sheet.ports(PORTS, -400, -400, step=(0, 20))
    sheet.grid(DEVICES, columns=4, pitch=(400, 200))
    return {"pixel.sch": sheet.render()}
