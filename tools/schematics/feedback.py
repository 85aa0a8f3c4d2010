# ============================================================================
# feedback.py         device lists of fb_opamp, fb_diff and fb_gain
# ============================================================================

import math

from sheet import SYMBOLS, Sheet, note

# Capacitors in fF and the gain of fb_gain
C_D, C_SC, C_F = 2000.0, 40.0, 80.0
C_2, GAIN = 5.0, 28
C_P = 13.26

OPAMP_PORTS = [
    ("iopin", "vdd"), ("iopin", "gnd"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "out"),
    ("ipin", "ibias"),
]

CHAIN_PORTS = [
    ("iopin", "vdd"), ("iopin", "gnd"), ("ipin", "in"), ("opin", "out"), ("ipin", "ret"), ("ipin", "vcm"),
    ("ipin", "vcms"),
    ("ipin", "ph1"), ("ipin", "ph1b"), ("ipin", "ph2"), ("ipin", "ph2b"), ("ipin", "clr"),
    ("ipin", "clrb"), ("ipin", "ibias"),
]

AMPLIFIER = ("fb_opamp", "xamp", "vdd gnd vcm s out ibias", "",
             "fb_opamp, never in open loop; out and ret are joined above, so the loop can be broken there")

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------


def cap(x, y, name, nets, c_ff, reason):
    """Square cap_cmim of c_ff: 1.5 fF/um2 of area plus 0.04 fF/um of edge."""
    side = (-0.16 + math.sqrt(0.16 ** 2 + 6.0 * c_ff)) / 3.0
    side = f"{side:.3f}".rstrip("0").rstrip(".") + "u"
    return (x, y, "cmim", name, nets, f"w={side} l={side}", reason)


def gate(name, x, y, a, b, on, off, reason, size="w=0.6u l=0.45u"):
    """Transmission gate between a and b, NMOS driven by on and PMOS by off."""
    return [(x, y, "nmos", f"{name}n", f"{a} {on} {b} gnd", size, reason),
            (x + 200, y + 120, "pmos", f"{name}p", f"{a} {off} {b} vdd", size, f"equal to {name}n")]


def dummy(name, x, y, node, on, off, reason, size="w=0.3u l=0.45u"):
    """Half-size dummies on a summing node, driven opposite to the gate they serve."""
    return [(x, y, "nmos", f"{name}n", f"{node} {off} {node} gnd", size, reason),
            (x + 200, y + 120, "pmos", f"{name}p", f"{node} {on} {node} vdd", size, f"equal to {name}n")]


def chain_sheet(title, rows):
    sheet = Sheet(__file__)
    sheet.text(title, 0, -260, 0.35)
    sheet.ports(CHAIN_PORTS, 0, -180, step=(150, 0))
    sheet.device(AMPLIFIER, 0, 100, reason_at=(200, 90))
    sheet.place(rows)
    return sheet


# ----------------------------------------------------------------------------
# fb_opamp
# ----------------------------------------------------------------------------

OPAMP_DEVICES = [
    # x    y    kind    name  nets                   size              reason
    (0,   0,   "nmos", "M0", "ibias ibias gnd gnd", "w=2u l=4u",       "ibias diode, unit of the 0.25 uA mirror"),
    (400, 0,   "nmos", "M5", "tail ibias gnd gnd",  "w=4u l=4u ng=2",  "tail, two units: 0.5 uA"),
    (800, 0,   "nmos", "M7", "out ibias gnd gnd",   "w=8u l=4u ng=4",  "output sink, four units: 1.0 uA"),
    (0,   250, "nmos", "M1", "n1 inn tail gnd",     "w=10u l=4u",      "pair in weak inversion, 40 um2 for 1.1 mV sigma"),
    (400, 250, "nmos", "M2", "n2 inp tail gnd",     "w=10u l=4u",      "pair in weak inversion, 40 um2 for 1.1 mV sigma"),
    (0,   500, "pmos", "M3", "n1 n1 vdd vdd",       "w=4u l=2u",       "mirror load, L 2u: pole above 5 MHz"),
    (400, 500, "pmos", "M4", "n2 n1 vdd vdd",       "w=4u l=2u",       "mirror load, matched to M3"),
    (800, 500, "pmos", "M6", "out n2 vdd vdd",      "w=8u l=1u ng=4",  "second stage, M3's current density at 1 uA"),
    cap(1200, 500, "Cc", "n2 out", 64.4, "Miller cap 64 fF: GBW 13 MHz with gm1 near 6 uS"),
]

# The order of these pins is the pin order of every fb_opamp instance, so it
# must stay equal to OPAMP_PORTS and to the fb_opamp entry in sheet.SYMBOLS.
SYMBOL_PINS = [
    # pin     stub end     direction  label
    ("vdd",   (-20, -60),  "inout",   (-28, -56)),
    ("gnd",   (0, 60),     "inout",   (-8, 44)),
    ("inp",   (-60, 20),   "in",      (-56, 14)),
    ("inn",   (-60, -20),  "in",      (-56, -26)),
    ("out",   (60, 0),     "out",     (42, 4)),
    ("ibias", (20, -60),   "in",      (12, -56)),
]


def opamp_symbol():
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}"]
    box = [(-60, -60), (60, -60), (60, 60), (-60, 60)]
    for (x1, y1), (x2, y2) in zip(box, box[1:] + box[:1]):
        lines.append(f"L 4 {x1} {y1} {x2} {y2} {{}}")
    for name, (sx, sy), direction, (tx, ty) in SYMBOL_PINS:
        px, py = SYMBOLS["fb_opamp"].pins[name]
        lines.append(f"L 4 {px} {py} {sx} {sy} {{}}")
        lines.append(f"B 5 {px - 2.5} {py - 2.5} {px + 2.5} {py + 2.5} {{name={name} dir={direction}}}")
        lines.append(f"T {{{name}}} {tx} {ty} 0 0 0.15 0.15 {{}}")
    lines.append("T {@name} 62 -72 0 0 0.2 0.2 {}")
    lines.append("T {fb_opamp} -30 -6 0 0 0.2 0.2 {}")
    lines.append(f"T {{{note(__file__)}}} -80 120 0 0 0.15 0.15 {{hide=instance}}")
    return "\n".join(lines) + "\n"


def draw_opamp():
    sheet = Sheet(__file__)
    sheet.text("fb_opamp  two-stage Miller op-amp of the feedback chain", 0, -260, 0.35)
    sheet.ports(OPAMP_PORTS, 0, -180, step=(150, 0))
    sheet.place(OPAMP_DEVICES)
    return {"fb_opamp.sch": sheet.render(), "fb_opamp.sym": opamp_symbol()}


# ----------------------------------------------------------------------------
# fb_diff
# ----------------------------------------------------------------------------

DIFF_DEVICES = [
    cap(600, 100, "Cd", "s in", C_D, "C_d 2 pF: tau_d = C_d/(f C_sc) = 10 us at 5 MHz"),
    cap(1000, 100, "Cf", "s ret", C_F, "C_f 80 fF: pole 400 kHz, keeps the averaged loop above 60 deg"),
    cap(1400, 100, "Csc", "a b", C_SC, "C_sc 40 fF switched resistor, 5 MOhm at 5 MHz"),
    cap(1800, 100, "Cv", "vcms gnd", 1000.0, "1 pF local hold of vcms against plate charge"),
    *gate("S1", 0, 400, "s", "a", "ph1", "ph1b", "ph1: C_sc onto the summing node, 0.6/0.45 for small charge"),
    *gate("S2", 600, 400, "b", "ret", "ph1", "ph1b", "ph1: C_sc onto the output"),
    *gate("S3", 1200, 400, "a", "vcms", "ph2", "ph2b", "ph2: C_sc plate to vcms, off the quiet vcm"),
    *gate("S4", 1800, 400, "b", "vcms", "ph2", "ph2b", "ph2: C_sc plate to vcms"),
    *gate("S5", 0, 750, "s", "ret", "clr", "clrb", "clr: shorts C_f after each row"),
    *dummy("D1", 600, 750, "s", "ph1", "ph1b", "half-size dummies of S1 on the summing node"),
    *dummy("D5", 1200, 750, "s", "clr", "clrb", "half-size dummies of S5 on the summing node"),
]


def averages():
    """Time-average factors k_diff and k_avg of the chain, ph1 high 45% of the period."""
    q = C_SC / C_F
    d1, d2 = 0.45, 0.55
    k_diff = 1 + q / 2 * (d2 ** 2 - d1 ** 2 / (1 + q))
    ratio_in = (C_P + GAIN * C_2) / (C_P + C_2)
    k_avg = 1 + q / (2 * GAIN) * (d2 ** 2 - ratio_in * d1 ** 2 / (1 + q))
    return k_diff, k_avg


def draw_diff():
    sheet = chain_sheet("fb_diff  switched-capacitor differentiator of the sense line", DIFF_DEVICES)
    k_diff, k_avg = averages()
    sheet.text("Time average of the chain on a falling slope s of the sense line\n"
               "(ideal op-amps, d1 = 0.45 and d2 = 0.55 are the shares of the period\n"
               "with ph1 high and low, q = C_sc/C_f, G = C1/C2 of fb_gain):\n"
               "  out: mean(out - vcm) = tau_d s k_diff,\n"
               "       k_diff = 1 + q/2 (d2^2 - d1^2/(1 + q))"
               f" = {k_diff:.4f}\n"
               "  fb:  mean(vcm - fb) = tau_d G s k_avg,\n"
               "       k_avg = 1 + q/(2G) (P1/P2 d2^2 - (P1 + C1)/(P2 + C2) d1^2/(1 + q))"
               f" = {k_avg:.4f}\n"
               "tau_d = 10 us, G = 28. fb_gain samples this output at the end of ph1,\n"
               "where it equals tau_d s exactly, so the chain follows k_avg, not k_diff.",
               0, 1100, 0.22)
    return {"fb_diff.sch": sheet.render()}


# ----------------------------------------------------------------------------
# fb_gain
# ----------------------------------------------------------------------------

GAIN_DEVICES = [
    cap(600, 100, "C1", "d c", GAIN * C_2, "C1 140 fF = 28 C2: sets the DC gain"),
    cap(1000, 100, "C2", "e f", C_2, "C2 5 fF: small, so C1 loads fb_diff little"),
    cap(1400, 100, "P1", "s in", C_P, "P1 = P2: unity gain at the clock"),
    cap(1800, 100, "P2", "s ret", C_P, "P2 13.3 fF: roll-off at f C2/(2 pi P2) = 300 kHz"),
    cap(2200, 100, "Cg", "s gnd", 400.0, "400 fF on the summing node: feedback factor under 1/29 in both phases"),
    cap(2600, 100, "Cv", "vcms gnd", 1000.0, "1 pF local hold of vcms against plate charge"),
    *gate("S1", 0, 400, "in", "c", "ph1", "ph1b", "ph1: C1 onto the input"),
    *gate("S2", 600, 400, "d", "s", "ph1", "ph1b", "ph1: C1 onto the summing node"),
    *gate("S3", 1200, 400, "c", "vcms", "ph2", "ph2b", "ph2: C1 plate to vcms, off the quiet vcm"),
    *gate("S4", 1800, 400, "d", "vcms", "ph2", "ph2b", "ph2: C1 plate to vcms"),
    *gate("S5", 0, 750, "s", "e", "ph1", "ph1b", "ph1: C2 onto the summing node"),
    *gate("S6", 600, 750, "f", "ret", "ph1", "ph1b", "ph1: C2 onto the output"),
    *gate("S7", 1200, 750, "e", "vcms", "ph2", "ph2b", "ph2: C2 plate to vcms"),
    *gate("S8", 1800, 750, "f", "vcms", "ph2", "ph2b", "ph2: C2 plate to vcms"),
    *gate("S9", 0, 1100, "s", "ret", "clr", "clrb", "clr: shorts P2 after each row"),
    *dummy("D2", 600, 1100, "s", "ph1", "ph1b", "half-size dummies of S2 on the summing node"),
    *dummy("D5", 1200, 1100, "s", "ph1", "ph1b", "half-size dummies of S5 on the summing node"),
    *dummy("D9", 1800, 1100, "s", "clr", "clrb", "half-size dummies of S9 on the summing node"),
]


def draw_gain():
    sheet = chain_sheet("fb_gain  switched-capacitor gain stage, G = 28", GAIN_DEVICES)
    return {"fb_gain.sch": sheet.render()}
