# ============================================================================
# lvlshift.py         device list of the clock level shifter
# ============================================================================

from sheet import Sheet

PORTS = [
    ("iopin", "vdd"), ("iopin", "vddl"), ("iopin", "gnd"), ("ipin", "in"), ("opin", "out"),
    ("opin", "outb"),
]

DEVICES = [
    # x    y     kind    name      nets               size              reason
    (500,  0,    "nmos", "Mpulla", "a in gnd gnd",    "w=4u l=0.45u",   "3x the width that meets 20 ns at ss, 0 C, 1.08 V"),
    (900,  0,    "nmos", "Mpullb", "b vddl in gnd",   "w=4u l=0.45u",   "in on the source replaces the lv inverter, gate on vddl keeps in below vddl"),
    (500,  -200, "pmos", "Mkeepa", "a b vdd vdd",     "w=0.3u l=0.45u", "short so the rising latch node lags by under 0.3 ns"),
    (900,  -200, "pmos", "Mkeepb", "b a vdd vdd",     "w=0.3u l=0.45u", "matches Mkeepa"),
    (1400, 0,    "nmos", "Moutn",  "out a gnd gnd",   "w=0.3u l=0.45u", "1 ns edges into 50 fF"),
    (1400, -200, "pmos", "Moutp",  "out a vdd vdd",   "w=0.7u l=0.4u",  "rise equal to fall of Moutn"),
    (1800, 0,    "nmos", "Moutbn", "outb b gnd gnd",  "w=0.3u l=0.45u", "as Moutn on the other latch node, equal out and outb edges"),
    (1800, -200, "pmos", "Moutbp", "outb b vdd vdd",  "w=0.7u l=0.4u",  "as Moutp"),
]


def sheet(source, devices):
    """A shifter's sheet: the shared ports, then its devices."""
    drawn = Sheet(source, reason_at=(-20, 50))
    drawn.ports(PORTS, -400, -300)
    drawn.place(devices)
    return drawn.render()


def draw():
    return {"lvlshift.sch": sheet(__file__, DEVICES)}
