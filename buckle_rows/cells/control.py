from dataclasses import dataclass
from typing import NamedTuple

COLUMNS = 4
INPUTS = ("CLK", "CE", "WE", "A0", "A1", "PD")
OUTPUTS = ("CK", "WLEN", "Y_B0", "Y_B1", "Y_B2", "Y_B3", "WS0", "WS1", "WS2", "WS3", "LOAD_B", "WEN", "RE", "SE",
           "NBIAS", "VSSA")
PORTS = " ".join(INPUTS + OUTPUTS + ("VDD", "VSS"))


@dataclass(frozen=True)
class ControlSizes:
    wlen_stages: int = 2        # delay stages from CK to the rise of WLEN
    wlen_pairs: int = 1         # and inv_1 pairs after them
    sense_stages: int = 3       # delay stages from WLEN to the rise of SE
    filter_stages: int = 2      # delay stages of the PD pulse filter


SIZES = ControlSizes()


class Instance(NamedTuple):
    name: str
    cell: str
    nets: tuple             # in the cell's port order, without VDD and VSS


def column_code(column):
    """Flop outputs of A[1:0] that are high when this column is addressed, A1's first."""
    return tuple(f"A{bit}Q" if column >> bit & 1 else f"A{bit}QB" for bit in (1, 0))


def chain(prefix, source, stages, last, pairs=0):
    """Delay stages in series from source to last, followed by pairs of inv_1."""
    cells = ["delay"] * stages + ["inv_1"] * (2 * pairs)
    nets = [source] + [f"{prefix}{index}" for index in range(1, len(cells))] + [last]
    return [Instance(f"X{prefix}{index}", cell, (nets[index - 1], nets[index]))
            for index, cell in enumerate(cells, 1)]


def instances(sizes=SIZES):
    """The control block's cells in the order they are drawn, the sense bias last.

    WLEN is CK and CK delayed, gated by CE. Y_B and RE follow the flops. The write pulses (WS,
    LOAD_B and the write driver's WE) are CK and CK delayed in a write, from a gate of their own
    beside WLEN's, so that they end ahead of the word line, which is three stages further on. SE is set by WLEN delayed in a read and reset at the next rising CK,
    by a pulse from CK and the CK chain's output, and holds between through a NAND latch. PD
    reaches the bias through a filter that passes only pulses longer than its chain.
    """
    found = []

    # CLOCK BUFFER
    found.append(Instance("XCK0", "inv_4", ("CLK", "CKB")))
    found.append(Instance("XCK1", "inv_16", ("CKB", "CK")))

    # INPUT FLOPS
    for port in ("CE", "WE", "A0", "A1"):
        found.append(Instance(f"XF{port}", "flop", (port, "CK", f"{port}Q")))
    for port in ("WE", "A0", "A1"):
        found.append(Instance(f"XI{port}", "inv_2", (f"{port}Q", f"{port}QB")))

    # READ AND WRITE
    found += [Instance("XREAD", "nand2", ("CEQ", "WEQB", "READB")),
              Instance("XREADI", "inv_1", ("READB", "READ")),
              Instance("XRE", "inv_4", ("READB", "RE")),
              Instance("XWRITE", "nand2", ("CEQ", "WEQ", "WRITEB"))]

    # WLEN
    found += chain("DW", "CK", sizes.wlen_stages, "CKD", sizes.wlen_pairs)
    found += [Instance("XWLEN", "nand3", ("CK", "CKD", "CEQ", "WLENB")),
              Instance("XWLENI", "inv_4", ("WLENB", "WLEN"))]

    # COLUMN SELECT OF A READ
    for column in range(COLUMNS):
        high, low = column_code(column)
        found += [Instance(f"XYS{column}", "nand3", ("READ", high, low, f"YSB{column}")),
                  Instance(f"XYI{column}", "inv_1", (f"YSB{column}", f"YS{column}")),
                  Instance(f"XYB{column}", "inv_4", (f"YS{column}", f"Y_B{column}"))]

    # WRITE PULSES
    found += [Instance("XWRITEI", "inv_1", ("WRITEB", "WRITE")),
              Instance("XWP", "nand3", ("CK", "CKD", "WRITE", "WPB")),
              Instance("XWPI", "inv_2", ("WPB", "WP")),
              Instance("XWPB", "inv_4", ("WP", "WPD")),
              Instance("XWEN", "inv_2", ("WPD", "WEN"))]
    found.append(Instance("XLB", "inv_16", ("WPD", "LOAD_B")))
    for column in range(COLUMNS):
        high, low = column_code(column)
        found += [Instance(f"XWS{column}", "nand3", ("WP", high, low, f"WSB{column}")),
                  Instance(f"XWSI{column}", "inv_2", (f"WSB{column}", f"WS{column}"))]

    # SENSE ENABLE
    found += chain("DS", "WLEN", sizes.sense_stages, "WLD")
    found += [Instance("XSET", "nand3", ("WLEN", "WLD", "READ", "SETB")),
              Instance("XCKDI", "inv_1", ("CKD", "CKDB")),
              Instance("XRESET", "nand2", ("CK", "CKDB", "RESETB")),
              Instance("XSR1", "nand2", ("SETB", "SRB", "SR")),
              Instance("XSR2", "nand2", ("RESETB", "SR", "SRB"))]
    found.append(Instance("XSE", "inv_8", ("SRB", "SE")))

    # PD FILTER AND SENSE BIAS
    found += chain("DP", "PD", sizes.filter_stages, "PDD")
    found += [Instance("XPDF", "nand2", ("PD", "PDD", "PDFB")),
              Instance("XPDFI", "inv_2", ("PDFB", "PDF")),
              Instance("XBIAS", "sense_bias", ("PDF", "NBIAS", "VSSA"))]
    return found


def netlist(sizes=SIZES):
    """The block's instance lines as a SPICE subcircuit."""
    lines = [f".subckt control {PORTS}"]
    lines += [f"{item.name} {' '.join(item.nets)} VDD VSS {item.cell}" for item in instances(sizes)]
    return "\n".join(lines + [".ends"]) + "\n"
