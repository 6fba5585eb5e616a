"""Types out sense_latch.sch with the sizes the layout uses.

Writes beside itself, or into the folder given as its one argument.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from buckle_rows.cells import sense_latch  # noqa: E402
import typed  # noqa: E402

OUT = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).parent
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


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
    title = f"{title}, typed out by schematics/sense_latch.py"
    (OUT / "sense_latch.sch").write_text(typed.text(title, notes, parts, ports, per_row=6))


sizes = sense_latch.SIZES
schematic("Sense latch: nMOS pair on SO and SOB, second stage A and B, NAND2 set-reset latch",
          ["SE low precharges FS and FR and holds A and B low. SO above SOB sets Q.",
           "The pair's end dummies have drain, gate and source on X."],
          devices(sizes), sense_latch.PORTS)
