# ============================================================================
# cmd_sample.py       device list of the command sampler
# ============================================================================

from sheet import Sheet

PORTS = [
    ("iopin", "vdd"), ("iopin", "gnd"), ("ipin", "vcmd"), ("ipin", "vref"), ("ipin", "fb"),
    ("ipin", "vb"), ("ipin", "az"), ("ipin", "azb"), ("opin", "outp"), ("opin", "outn"),
]

# The plates switch on a delayed copy of az, so both outputs are already open
# when a plate moves from vcmd (or fb) to vref.
DEVICES = [
    # kind   name      nets                 size                   reason
    # sampling capacitors
    ("cmim", "Cazp",   "outp cp",           "w=25.6e-6 l=25.6e-6", "C_az 0.99 pF, matches Cazn"),
    ("cmim", "Cazn",   "outn fp",           "w=25.6e-6 l=25.6e-6", "C_az 0.99 pF, matches Cazp"),

    # reset to vb
    ("nmos", "Mrnp",   "outp az vb gnd",    "w=0.5u l=0.5u",       "reset to vb, small for low injection"),
    ("pmos", "Mrpp",   "outp azb vb vdd",   "w=0.5u l=0.5u",       "reset to vb, pmos half"),
    ("nmos", "Mdnp",   "outp azb outp gnd", "w=0.3u l=0.45u",      "dummy, about half of the reset nmos"),
    ("pmos", "Mdpp",   "outp az outp vdd",  "w=0.3u l=0.45u",      "dummy, about half of the reset pmos"),
    ("nmos", "Mrnn",   "outn az vb gnd",    "w=0.5u l=0.5u",       "reset to vb, small for low injection"),
    ("pmos", "Mrpn",   "outn azb vb vdd",   "w=0.5u l=0.5u",       "reset to vb, pmos half"),
    ("nmos", "Mdnn",   "outn azb outn gnd", "w=0.3u l=0.45u",      "dummy, about half of the reset nmos"),
    ("pmos", "Mdpn",   "outn az outn vdd",  "w=0.3u l=0.45u",      "dummy, about half of the reset pmos"),

    # command plate
    ("nmos", "Mcn",    "cp azd vcmd gnd",   "w=1u l=0.5u",         "plate to vcmd, 3 ns with 1 pF"),
    ("pmos", "Mcp",    "cp azdb vcmd vdd",  "w=2u l=0.5u",         "plate to vcmd, pmos half"),
    ("nmos", "Mvn",    "cp azdb vref gnd",  "w=1u l=0.5u",         "plate to vref after az"),
    ("pmos", "Mvp",    "cp azd vref vdd",   "w=2u l=0.5u",         "plate to vref, pmos half"),

    # feedback plate
    ("nmos", "Mfn1",   "fp azd fb gnd",     "w=1u l=0.5u",         "twin of Mcn, keeps the sides equal"),
    ("pmos", "Mfp1",   "fp azdb fb vdd",    "w=2u l=0.5u",         "twin of Mcp"),
    ("nmos", "Mfn2",   "fp azdb fb gnd",    "w=1u l=0.5u",         "twin of Mvn"),
    ("pmos", "Mfp2",   "fp azd fb vdd",     "w=2u l=0.5u",         "twin of Mvp"),

    # delayed az for the plates
    ("nmos", "Mdly1n", "dl az gnd gnd",     "w=0.3u l=10u",        "weak inverter, sets the delay"),
    ("pmos", "Mdly1p", "dl az vdd vdd",     "w=0.3u l=10u",        "weak inverter, pmos half"),
    ("cmim", "Cdly",   "dl gnd",            "w=6e-6 l=6e-6",       "55 fF, plate moves about 45 ns after az falls"),
    ("nmos", "Minv2n", "azd dl gnd gnd",    "w=0.3u l=2u",         "restores the edge, long to limit crowbar"),
    ("pmos", "Minv2p", "azd dl vdd vdd",    "w=0.6u l=2u",         "restores the edge, pmos half"),
    ("nmos", "Minv3n", "azdb azd gnd gnd",  "w=0.5u l=0.5u",       "complement for the plate gates"),
    ("pmos", "Minv3p", "azdb azd vdd vdd",  "w=1u l=0.5u",         "complement, pmos half"),
]


def draw():
    sheet = Sheet(__file__, reason_at=(50, 40))
    sheet.ports(PORTS, -400, -600)
    sheet.grid(DEVICES, columns=6, pitch=(440, 220))
    return {"cmd_sample.sch": sheet.render()}
