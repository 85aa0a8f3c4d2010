# ============================================================================
# primary.py          device list of the primary gain op-amp
# ============================================================================

from sheet import Sheet

PORTS = [
    ("iopin", "vdd"), ("iopin", "gnd"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "out"),
    ("iopin", "ibias"), ("ipin", "hold"), ("ipin", "holdb"), ("ipin", "lead"),
]

DEVICES = [
    # kind    name       nets                   size                   reason
    # bias
    ("nmos",  "Mbias",   "ibias ibias gnd gnd", "w=5u l=4u",           "ibias diode, 5 units of 50 nA"),
    ("nmos",  "Mpref",   "pb ibias gnd gnd",    "w=1u l=10u",          "0.4 unit of ibias, 20 nA to the pmos reference"),
    ("pmos",  "Mpdio",   "pb pb vdd vdd",       "w=1u l=4u",           "pmos reference unit, 20 nA"),
    ("pmos",  "Mtail",   "s pb vdd vdd",        "w=4u l=4u",           "pair tail, 4 units, 80 nA"),
    ("pmos",  "Mload2",  "g2 pb vdd vdd",       "w=19u l=4u ng=2",     "second stage load, 19 units, 380 nA"),
    ("pmos",  "Mosrc",   "out pb vdd vdd",      "w=21u l=4u ng=3",     "follower pull-up, 21 units, 420 nA"),
    ("pmos",  "Mefn",    "en pb vdd vdd",       "w=1u l=8u",           "follower bias, half unit, 10 nA"),
    ("pmos",  "Mefp",    "ep pb vdd vdd",       "w=1u l=8u",           "follower bias, half unit, 10 nA"),
    ("pmos",  "Mdsrc1",  "dmps pb vdd vdd",     "w=1u l=8u",           "dump bias, two half units in series, 5 nA"),
    ("pmos",  "Mdsrc2",  "dmp pb dmps vdd",     "w=1u l=8u",           "dump bias, series half"),

    # input pair
    ("pmos",  "Minp",    "d1 inp s s",          "w=20u l=2u ng=2",     "weak inversion, 40 um2 for pair offset 1 mV"),
    ("pmos",  "Minn",    "d2 inn s s",          "w=20u l=2u ng=2",     "matches Minp, well on the tail node"),

    # side 1 divided in pmos
    ("nmos",  "Minvd",   "d1 d1 gnd gnd",       "w=4u l=10u ng=4",     "side 1 diode, 40 um2 for matching"),
    ("nmos",  "Minvm",   "e1c d1 gnd gnd",      "w=4u l=10u ng=4",     "1:1 copy of side 1 toward the pmos divider"),
    ("pmos",  "Mpdivd",  "e1 e1 vdd vdd",       "w=16u l=2u ng=4",     "pmos divider diode, 4 fingers of one unit"),
    ("pmos",  "Mpdivs1", "ps1 e1 vdd vdd",      "w=4u l=2u",           "stack unit 1 of 6, divides side 1 by 24"),
    ("pmos",  "Mpdivs2", "ps2 e1 ps1 vdd",      "w=4u l=2u",           "stack unit 2 of 6, divides side 1 by 24"),
    ("pmos",  "Mpdivs3", "ps3 e1 ps2 vdd",      "w=4u l=2u",           "stack unit 3 of 6, divides side 1 by 24"),
    ("pmos",  "Mpdivs4", "ps4 e1 ps3 vdd",      "w=4u l=2u",           "stack unit 4 of 6, divides side 1 by 24"),
    ("pmos",  "Mpdivs5", "ps5 e1 ps4 vdd",      "w=4u l=2u",           "stack unit 5 of 6, divides side 1 by 24"),
    ("pmos",  "Mpdivs6", "pso e1 ps5 vdd",      "w=4u l=2u",           "stack unit 6 of 6, divides side 1 by 24"),
    ("pmos",  "Mcasp",   "n1 vcp pso vdd",      "w=2u l=2u",           "cascode, holds the stack drain near e1"),
    ("nmos",  "Mcasn",   "e1 vcn e1c gnd",      "w=2u l=2u",           "cascode, holds the Minvm drain near d1"),

    # cascode bias
    ("pmos",  "Mvcsrc",  "vcn pb vdd vdd",      "w=1u l=8u",           "half unit, 10 nA for the cascode bias"),
    ("nmos",  "Mvcn1",   "vcn vcn vcn1 gnd",    "w=1u l=4u",           "cascode bias diode, vcn about 1.2 V"),
    ("nmos",  "Mvcn2",   "vcn1 vcn1 gnd gnd",   "w=1u l=4u",           "cascode bias diode, lower"),
    ("nmos",  "Mvpsnk1", "vcp ibias vcps gnd",  "w=1u l=10u",          "10 nA sink for the pmos cascode bias"),
    ("nmos",  "Mvpsnk2", "vcps ibias gnd gnd",  "w=1u l=10u",          "10 nA sink, series half"),
    ("pmos",  "Mvcp1",   "vcp1 vcp1 vdd vdd",   "w=1u l=4u",           "cascode bias diode, vcp about 1.7 V"),
    ("pmos",  "Mvcp2",   "vcp vcp vcp1 vdd",    "w=1u l=4u",           "cascode bias diode, lower"),

    # side 2 divided in nmos
    ("nmos",  "Mndivd",  "d2 d2 gnd gnd",       "w=24u l=2u ng=4",     "nmos divider diode, 4 fingers of one unit"),
    ("nmos",  "Mndivs1", "n1 d2 ns1 gnd",       "w=6u l=2u",           "stack unit 1 of 6, divides side 2 by 24"),
    ("nmos",  "Mndivs2", "ns1 d2 ns2 gnd",      "w=6u l=2u",           "stack unit 2 of 6, divides side 2 by 24"),
    ("nmos",  "Mndivs3", "ns2 d2 ns3 gnd",      "w=6u l=2u",           "stack unit 3 of 6, divides side 2 by 24"),
    ("nmos",  "Mndivs4", "ns3 d2 ns4 gnd",      "w=6u l=2u",           "stack unit 4 of 6, divides side 2 by 24"),
    ("nmos",  "Mndivs5", "ns4 d2 ns5 gnd",      "w=6u l=2u",           "stack unit 5 of 6, divides side 2 by 24"),
    ("nmos",  "Mndivs6", "ns5 d2 gnd gnd",      "w=6u l=2u",           "stack unit 6 of 6, divides side 2 by 24"),

    # dead-zone boost supply
    ("nmos",  "Mdzc1",   "t1 d1 gnd gnd",       "w=2u l=10u ng=2",     "side 1 copy at 1/2, excess detector"),
    ("nmos",  "Mdzc2",   "t2 d1 gnd gnd",       "w=2u l=10u ng=2",     "side 1 copy at 1/2, excess detector"),
    ("pmos",  "Mdzth1",  "t1 pb vdd vdd",       "w=2u l=4.9u ng=2",    "threshold 0.9 of the tail at 1/2 scale: boost above 9% FS of error"),
    ("pmos",  "Mdzth2a", "t2a pb vdd vdd",      "w=2u l=21.7u ng=2",   "threshold 0.1 of the tail at 1/2 scale"),
    ("pmos",  "Mdzth2b", "t2 pb t2a vdd",       "w=2u l=21.7u ng=2",   "threshold 0.1, series half"),
    ("pmos",  "Mdzd1",   "t1 t1 vdd vdd",       "w=4u l=2u ng=4",      "takes the side 1 excess"),
    ("pmos",  "Mdze1",   "en t1 vdd vdd",       "w=13.5u l=0.5u ng=3", "excess times 13 feeds the boost 1 follower"),
    ("nmos",  "Mdzd2",   "t2 t2 gnd gnd",       "w=4u l=2u ng=4",      "takes the side 2 excess"),
    ("nmos",  "Mdze2n",  "e2d t2 gnd gnd",      "w=10u l=1u ng=10",    "excess times 5"),
    ("pmos",  "Mdze2d",  "e2d e2d vdd vdd",     "w=4u l=2u ng=4",      "diode of the boost 2 supply"),
    ("pmos",  "Mdze2",   "ep e2d vdd vdd",      "w=22u l=2u ng=22",    "times 5.5 feeds the boost 2 follower"),

    # class AB boost
    ("pmos",  "Mfln",    "gnd inn en en",       "w=30u l=1u ng=3",     "follower of inn, W/L 30, sets the boost onset"),
    ("pmos",  "Mflp",    "gnd inp ep ep",       "w=30u l=1u ng=3",     "follower of inp, W/L 30, sets the boost onset"),
    ("pmos",  "Mbst1",   "n1 inp en en",        "w=1u l=1u",           "W/L 1, 1/30 of the follower: onset near 0.15 V, 0.3 nA idle"),
    ("pmos",  "Mbst2",   "kb inn ep ep",        "w=1u l=1u",           "matches Mbst1, the dimming boost"),
    ("nmos",  "Mkbd",    "kb kb gnd gnd",       "w=1u l=8u",           "boost 2 diode, long for low DIBL"),
    ("nmos",  "Mkbo",    "n1 kb gnd gnd",       "w=1u l=8u",           "boost 2 mirror out of the Miller node"),

    # hold gates
    ("nmos",  "Mhn",     "x holdb n1 gnd",      "w=0.5u l=0.5u",       "integrate gate, small for low injection"),
    ("pmos",  "Mhp",     "x hold n1 vdd",       "w=0.5u l=0.5u",       "integrate gate, pmos half"),
    ("nmos",  "Mhdn",    "x hold x gnd",        "w=0.3u l=0.45u",      "dummy, half of Mhn, cancels its charge on x"),
    ("pmos",  "Mhdp",    "x holdb x vdd",       "w=0.3u l=0.45u",      "dummy, half of Mhp"),
    ("nmos",  "Mdn",     "dmp hold n1 gnd",     "w=0.5u l=0.5u",       "dump gate, steers n1 away while held"),
    ("pmos",  "Mdp",     "dmp holdb n1 vdd",    "w=0.5u l=0.5u",       "dump gate, pmos half"),
    ("nmos",  "Mdump",   "dmp dmp gnd gnd",     "w=0.5u l=4u",         "Mstage2 replica at 5 nA, keeps n1 near x"),

    # second stage
    ("nmos",  "Mstage2", "g2 x gnd gnd",        "w=20u l=2u ng=2",     "W/L 10 at 380 nA, gm2 10 uS"),
    ("rhigh", "Rz",      "x xz",                "w=0.5e-6 l=120e-6",   "355 kOhm, Miller zero to the LHP near 120 kHz"),
    ("cmim",  "Cc",      "xz g2",               "w=57.7e-6 l=57.7e-6", "5.0 pF, f_u1 about 1 kHz"),
    ("cmim",  "Clead",   "lead x",              "w=11.5e-6 l=11.5e-6", "200 fF from fb: drive backs off while the OLED charges"),

    # output follower
    ("pmos",  "Mfollow", "gnd g2 out out",      "w=20u l=1u ng=2",     "follower, own well, gm 10 uS drives 2 pF"),

    # clamp
    ("pmos",  "Mrep",    "c out vdd vdd",       "w=4u l=2u",           "replica of M_drive, w and l equal"),
    ("nmos",  "Mcsnk",   "c ibias gnd gnd",     "w=1u l=10u",          "0.4 unit of ibias, 20 nA clamp level"),
    ("nmos",  "Mcdio",   "c c gnd gnd",         "w=0.5u l=2u",         "takes the replica current above 20 nA"),
    ("nmos",  "Mcout",   "x c gnd gnd",         "w=5u l=2u",           "clamp excess times 10 out of x"),
    ("nmos",  "Mckill",  "cq c gnd gnd",        "w=0.5u l=2u",         "clamp excess copy"),
    ("pmos",  "Mckd",    "cq cq vdd vdd",       "w=1u l=2u",           "diode of the boost kill"),
    ("pmos",  "Mckr1",   "cqs pb vdd vdd",      "w=1u l=8u",           "5 nA pull-up, releases the kill as the clamp lets go"),
    ("pmos",  "Mckr2",   "cq pb cqs vdd",       "w=1u l=8u",           "pull-up, series half"),
    ("pmos",  "Mcko",    "t1 cq vdd vdd",       "w=1u l=2u",           "excess above 5 nA into t1, trims boost 1 in proportion"),
]


def draw():
    sheet = Sheet(__file__, reason_at=(50, 40))
    sheet.ports(PORTS, -400, -600)
    sheet.grid(DEVICES, columns=6, pitch=(440, 220))
    return {"primary.sch": sheet.render()}
