# ============================================================================
# lvlshift.py         device list of the level shifter
# ============================================================================

from sheet import Sheet

PORTS = [
    ("iopin", "vdd"), ("iopin", "vddl"), ("iopin", "gnd"), ("ipin", "in"), ("opin", "out"),
    ("opin", "outb"),
]

DEVICES = [
    # x    y     kind       name      nets                size              reason
    (0,    0,    "lv_nmos", "Mlvn",   "inb in gnd gnd",   "w=0.3u l=0.13u", "input inverter, shortest L leaks least (halo implant)"),
    (0,    -200, "lv_pmos", "Mlvp",   "inb in vddl vddl", "w=0.6u l=0.5u",  "long L for low leakage, drives 2.5 fF"),
    (500,  0,    "nmos",    "Mpulla", "a in gnd gnd",     "w=2u l=0.45u",   "3x the width that meets 20 ns at ss, 0 C, 1.08 V"),
    (900,  0,    "nmos",    "Mpullb", "b inb gnd gnd",    "w=2u l=0.45u",   "matches Mpulla, symmetric latch"),
    (500,  -200, "pmos",    "Mkeepa", "a b vdd vdd",      "w=0.3u l=1u",    "weak and long, loses to a 1.08 V gate drive"),
    (900,  -200, "pmos",    "Mkeepb", "b a vdd vdd",      "w=0.3u l=1u",    "matches Mkeepa"),
    (1400, 0,    "nmos",    "Moutn",  "out a gnd gnd",    "w=0.3u l=0.45u", "1 ns edges into 50 fF"),
    (1400, -200, "pmos",    "Moutp",  "out a vdd vdd",    "w=0.7u l=0.4u",  "rise equal to fall of Moutn"),
    (1800, 0,    "nmos",    "Mmidn",  "mid a gnd gnd",    "w=0.3u l=0.45u", "as Moutn, same threshold so outb tracks out"),
    (1800, -200, "pmos",    "Mmidp",  "mid a vdd vdd",    "w=0.7u l=0.4u",  "as Moutp"),
    (2200, 0,    "nmos",    "Moutbn", "outb mid gnd gnd", "w=0.3u l=0.45u", "as Moutn, equal out and outb edges"),
    (2200, -200, "pmos",    "Moutbp", "outb mid vdd vdd", "w=0.7u l=0.4u",  "as Moutp"),
]


def draw():
    sheet = Sheet(__file__, reason_at=(-20, 50))
    sheet.ports(PORTS, -400, -300)
    sheet.place(DEVICES)
    return {"lvlshift.sch": sheet.render()}
