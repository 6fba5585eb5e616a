"""Types out hbt_sense.sch: every device with a label on each pin, and the ports."""

import pathlib

PORTS = "CD CDB SO SOB RE NBIAS VSSA VDD VSS"
HEADER = "v {xschem version=3.4.8RC file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

lines = ["T {npn13G2 sense amplifier, typed out by schematics/hbt_sense.py} -420 -360 0 0 0.4 0.4 {}"]


def label(x, y, net, flip=0):
    lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{len(lines)} sig_type=std_logic lab={net}}}")


def npn(name, x, y, collector, base):
    lines.append(f"C {{sg13g2_pr/npn13G2.sym}} {x} {y} 0 0 {{name={name}\nmodel=npn13G2\nspiceprefix=X\nNx=1\n}}")
    label(x + 20, y - 30, collector, 1)
    label(x - 20, y, base)
    label(x + 20, y + 30, "E", 1)
    label(x + 20, y, "VSS", 1)


def rppd(name, x, y, plus, minus, width, length):
    lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name}\nw={width}\nl={length}\nmodel=rppd\n"
                 f"body=VSS\nspiceprefix=X\nb=0\nm=1\n}}")
    label(x, y - 30, plus, 1)
    label(x, y + 30, minus, 1)


def nmos(name, x, y, drain, gate, source, width, length, fingers=1):
    lines.append(f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} {y} 0 0 {{name={name}\nl={length}\nw={width}\nng={fingers}\n"
                 f"m=1\nmodel=sg13_lv_nmos\nspiceprefix=X\n}}")
    label(x + 20, y - 30, drain, 1)
    label(x - 20, y, gate)
    label(x + 20, y + 30, source, 1)
    label(x + 20, y, "VSS", 1)


# PAIR: the CD side drives SOB, so SO - SOB follows CD - CDB
for index in range(4):
    npn(f"QA{index + 1}", -400 + 120 * index, 0, "SOB", "CD")
    npn(f"QB{index + 1}", 200 + 120 * index, 0, "SO", "CDB")

# LOADS
rppd("RA", -400, -200, "VDD", "SOB", "1e-6", "7.3e-6")
rppd("RB", 200, -200, "VDD", "SO", "1e-6", "7.3e-6")

# TAIL: sources on the quiet return, bulk on VSS
nmos("MSW", -400, 200, "E", "RE", "T", "10u", "0.13u", 2)
nmos("MT1", -200, 200, "T", "NBIAS", "VSSA", "5u", "0.5u")
nmos("MT2", -80, 200, "T", "NBIAS", "VSSA", "5u", "0.5u")
nmos("MTD1", 100, 200, "VSSA", "VSSA", "VSSA", "5u", "0.5u")
nmos("MTD2", 220, 200, "VSSA", "VSSA", "VSSA", "5u", "0.5u")

for index, port in enumerate(PORTS.split()):
    lines.append(f"C {{devices/iopin.sym}} -600 {-300 + 20 * index} 0 0 {{name=p{index + 1} lab={port}}}")

pathlib.Path(__file__).with_name("hbt_sense.sch").write_text(HEADER + "\n".join(lines) + "\n")
