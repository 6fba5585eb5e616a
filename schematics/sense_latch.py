"""Types out sense_latch.sch with the sizes the layout uses.

Writes beside itself, or into the folder given as its one argument.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from buckle_rows.cells import sense_latch  # noqa: E402

HEADER = "v {xschem version=3.4.8RC file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
OUT = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).parent
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


def um(value):
    return f"{value:g}u"


def devices(sizes):
    """(name, model, drain, gate, source, bulk, w, l) of every device, one instance each."""
    found = [("MT", NMOS, "X", "SE", "VSS", "VSS", sizes.tail_width, sizes.tail_length)]

    # INPUT PAIR, one instance a finger, and the two dummies with every terminal on X
    for side, drain, gate in (("A", "FS", "SO"), ("B", "FR", "SOB")):
        found += [(f"M{side}{finger + 1}", NMOS, drain, gate, "X", "VSS", sizes.input_width, sizes.input_length)
                  for finger in range(sizes.input_fingers)]
    found += [(f"MD{index + 1}", NMOS, "X", "X", "X", "VSS", sizes.input_width, sizes.input_length) for index in range(2)]
    found += [("MPS", PMOS, "FS", "SE", "VDD", "VDD", sizes.precharge_width, sizes.logic_length),
              ("MPR", PMOS, "FR", "SE", "VDD", "VDD", sizes.precharge_width, sizes.logic_length)]

    # SECOND STAGE
    latch = sizes.latch_length
    found += [("MRA", NMOS, "A", "FS", "VSS", "VSS", sizes.reset_width, latch),
              ("MRB", NMOS, "B", "FR", "VSS", "VSS", sizes.reset_width, latch),
              ("MNA", NMOS, "A", "B", "VSS", "VSS", sizes.cross_n_width, latch),
              ("MNB", NMOS, "B", "A", "VSS", "VSS", sizes.cross_n_width, latch),
              ("MPA", PMOS, "A", "B", "T2", "VDD", sizes.cross_p_width, latch),
              ("MPB", PMOS, "B", "A", "T2", "VDD", sizes.cross_p_width, latch),
              ("MS1", PMOS, "T2", "SEB", "VDD", "VDD", sizes.switch_width, latch),
              ("MS2", PMOS, "T2", "SEB", "VDD", "VDD", sizes.switch_width, latch)]

    # INVERTERS AND NAND2 LATCH
    n, p, logic = sizes.logic_n_width, sizes.logic_p_width, sizes.logic_length
    for name, output, data in (("I", "SEB", "SE"), ("S", "SB", "A"), ("R", "RB", "B")):
        found += [(f"M{name}N", NMOS, output, data, "VSS", "VSS", n, logic),
                  (f"M{name}P", PMOS, output, data, "VDD", "VDD", p, logic)]
    for name, output, data, feedback, node in (("Q", "Q", "SB", "QB", "NQ"), ("B", "QB", "RB", "Q", "NB")):
        found += [(f"M{name}N1", NMOS, output, feedback, node, "VSS", n, logic),
                  (f"M{name}N2", NMOS, node, data, "VSS", "VSS", n, logic),
                  (f"M{name}P1", PMOS, output, feedback, "VDD", "VDD", p, logic),
                  (f"M{name}P2", PMOS, output, data, "VDD", "VDD", p, logic)]
    return found


def schematic(title, notes, parts, ports):
    """Each device gets a label on every pin."""
    lines = [f"T {{{title}, typed out by schematics/sense_latch.py}} -260 -440 0 0 0.4 0.4 {{}}"]
    lines += [f"T {{{note}}} -260 {-410 + 30 * index} 0 0 0.3 0.3 {{}}" for index, note in enumerate(notes)]
    for index, (device, model, drain, gate, source, bulk, width, length) in enumerate(parts):
        x, y = -100 + 220 * (index % 6), -180 + 200 * (index // 6)
        lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={device}\nl={um(length)}\nw={um(width)}\n"
                     f"ng=1\nm=1\nmodel={model}\nspiceprefix=X\n}}")
        top, bottom = (source, drain) if model.endswith("pmos") else (drain, source)  # the kit symbols' pins
        for pin_x, pin_y, turn, flip, net in ((x + 20, y - 30, 3, 1, top), (x + 20, y + 30, 1, 0, bottom),
                                              (x - 20, y, 0, 0, gate), (x + 20, y, 0, 1, bulk)):
            lines.append(f"C {{devices/lab_pin.sym}} {pin_x} {pin_y} {turn} {flip} {{name=l{len(lines)} lab={net}}}")
    for index, port in enumerate(ports.split()):
        lines.append(f"C {{devices/iopin.sym}} -240 {-300 + 20 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    (OUT / "sense_latch.sch").write_text(HEADER + "\n".join(lines) + "\n")


sizes = sense_latch.SIZES
schematic("Sense latch: nMOS pair on SO and SOB, second stage A and B, NAND2 set-reset latch",
          ["SE low precharges FS and FR and holds A and B low. SO above SOB sets Q.",
           "The pair's end dummies have drain, gate and source on X."],
          devices(sizes), sense_latch.PORTS)
