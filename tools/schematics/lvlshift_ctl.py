# ============================================================================
# lvlshift_ctl.py     device list of the control level shifter
# ============================================================================

from lvlshift import sheet

DEVICES = [
    # x    y     kind    name      nets                size             reason
    (500,  0,    "nmos", "Mpulla", "outb in gnd gnd",  "w=3u l=0.45u",  "3x the width that meets 20 ns at ss, 0 C, 1.08 V into 50 fF"),
    (900,  0,    "nmos", "Mpullb", "out vddl in gnd",  "w=3u l=0.45u",  "in on the source replaces the lv inverter, gate on vddl keeps in below vddl"),
    (500,  -200, "pmos", "Mkeepa", "outb out vdd vdd", "w=0.3u l=1u",   "weak and long, loses to a 1.08 V gate drive, drives outb directly"),
    (900,  -200, "pmos", "Mkeepb", "out outb vdd vdd", "w=0.3u l=1u",   "matches Mkeepa"),
]


def draw():
    return {"lvlshift_ctl.sch": sheet(__file__, DEVICES)}
