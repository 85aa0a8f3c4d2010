# ============================================================================
# testmux.py          device list of the test multiplexer
# ============================================================================

from sheet import Sheet

PORTS = [
    ("iopin", "vdd"), ("iopin", "gnd"), ("iopin", "ain"), ("iopin", "out"), ("iopin", "drive"),
    ("iopin", "sense"), ("iopin", "pad"), ("ipin", "byp"), ("ipin", "bypb"), ("ipin", "sout"),
    ("ipin", "soutb"),
]

DEVICES = [
    # kind   name      nets                   size           reason
    ("pmos", "Mloopp", "drive byp out vdd",   "w=2u l=0.5u", "loop gate, PMOS carries 2.6 to 3.3 V"),
    ("nmos", "Mloopn", "out bypb drive gnd",  "w=1u l=0.5u", "loop gate, NMOS half"),
    ("pmos", "Mbypp",  "drive bypb ain vdd",  "w=2u l=0.5u", "bypass gate, ain to drive line"),
    ("nmos", "Mbypn",  "ain byp drive gnd",   "w=1u l=0.5u", "bypass gate, NMOS half"),
    ("pmos", "Msoutp", "pad soutb sense vdd", "w=4u l=0.5u", "sensor-out gate into 2 pF pad"),
    ("nmos", "Msoutn", "sense sout pad gnd",  "w=2u l=0.5u", "sensor-out gate, NMOS half"),
]


def draw():
    sheet = Sheet(__file__)
    sheet.ports(PORTS, -400, -400, step=(0, 20))
    sheet.grid(DEVICES, columns=4, pitch=(400, 200))
    return {"testmux.sch": sheet.render()}
