"""Types out the control bench: the control block over a read, a write, an idle cycle and a second
read, its lines loaded as the four column slices and the row decoder load them.

The wire capacitances come from our extractor on the drawn column slice, row decoder and leaf
cells, and the word line's resistance from the bitcell, so build/gds must exist (make). Writes
beside itself, or into the folder given as its first argument; --tile names another tile
description.
"""

import argparse
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from buckle_rows.analysis import extract  # noqa: E402
from buckle_rows.analysis.control_post import (COLUMNS, FIRST_EDGE, INPUT_DELAY, LINES, PATTERN,  # noqa: E402
                                               PERIOD, WAVES, edge)
from buckle_rows.analysis.spice import kit_device  # noqa: E402
from buckle_rows.description import DEFAULT, load  # noqa: E402
from row_benches import cell_resistance, row  # noqa: E402

ARGUMENTS = argparse.ArgumentParser()
ARGUMENTS.add_argument("out", nargs="?", type=pathlib.Path, default=HERE)
ARGUMENTS.add_argument("--tile", type=pathlib.Path, default=DEFAULT)
ARGUMENTS.add_argument("--gds", type=pathlib.Path, default=pathlib.Path("build/gds"))

RAMP = 50e-12
SLICE_FLOPS = 1             # the D flop at each slice's foot
DECODER_FLOPS = 4           # A[5:2]
PD_SHORT = 12e-9            # start of the short PD pulse, in the idle cycle
SWAP = 13e-9                # SO - SOB turns from +100 to -100 mV, between the reads
EMITTER = 0.35              # V, the pair's emitter node while a slice reads
END = edge(len(PATTERN) - 1) + 1e-9

# SLICE LINES: control port, the slice's port, the leaf cell on it, that cell's port and its count a slice
SLICE_LINES = ([(f"Y_B{k}", f"Y_B{k}", "y_switch", "Y_B", 1) for k in range(COLUMNS)]
               + [(f"WS{k}", f"WS{k}", "write_switch", "WS", 1) for k in range(COLUMNS)]
               + [("LOAD_B", "LOAD_B", "dl_load", "LOAD_B", COLUMNS), ("WEN", "WE", "write_driver", "WE", 1),
                  ("SE", "SE", "sense_latch", "SE", 1), ("RE", "RE", None, None, 0), ("NBIAS", "NBIAS", None, None, 0),
                  ("CK", "CK", "flop", "CK", SLICE_FLOPS)])


def ns(seconds):
    return f"{seconds * 1e9:.6g}n"


def wires(gds, tile):
    """fF of wiring on each control port: the slice's net less the leaf cells' own part of it, for every
    slice, and the row decoder's WLEN and CK lines less their gates' and flops' own parts."""
    slices = tile.columns // tile.mux
    found = {}
    leaves = {}

    def leaf(cell, port):
        if cell not in leaves:
            leaves[cell] = extract.extract(str(gds / f"{cell}.gds"), cell).capacitance()
        return leaves[cell].total(port)

    column_slice = extract.extract(str(gds / "column_slice.gds"), "column_slice").capacitance()
    for port, slice_port, cell, cell_port, count in SLICE_LINES:
        own = count * leaf(cell, cell_port) if cell else 0.0
        found[port] = slices * (column_slice.total(slice_port) - own)
    decoder = extract.extract(str(gds / "row_decoder.gds"), "row_decoder").capacitance()
    found["WLEN"] = decoder.total("WLEN") - tile.rows * leaf("nand3", "A")
    found["CK"] += decoder.total("CK") - DECODER_FLOPS * leaf("flop", "CK")
    if negative := [port for port, value in found.items() if value < 0]:
        raise ValueError(f"less wiring than the leaf cells' own on {', '.join(negative)}")
    return found


def levels(value):
    """PWL of an input that takes value(cycle) for each cycle of the pattern, changing INPUT_DELAY
    after the falling edge of CLK before the cycle's rising edge."""
    points = [(0.0, value(PATTERN[0]))]
    for index, cycle in enumerate(PATTERN[1:], 1):
        if value(cycle) != points[-1][1]:
            change = edge(index) - PERIOD / 2 + INPUT_DELAY
            points += [(change - RAMP / 2, points[-1][1]), (change + RAMP / 2, value(cycle))]
    return "PWL(" + " ".join(f"{ns(time) if time else 0} {'{vdd}' if high else 0}" for time, high in points) + ")"


def start_of_flop(name, data, stored, joint="."):
    """.ic of a flop holding `stored` with `data` at its D while CK is low. Inside the extracted
    block the flop's nodes are flat, joined to its name by an underscore."""
    def level(high):
        return "{vdd}" if high else "0"
    return (f".ic v({name}{joint}m)={level(not data)} v({name}{joint}mb)={level(data)} "
            f"v({name}{joint}s)={level(stored)} v({name}{joint}sb)={level(not stored)}")


def control(tile, capacitance, resistance):
    sense = tile.sizes["hbt_sense"]
    slices = tile.columns // tile.mux
    first = PATTERN[0]
    inputs = {"CE": lambda cycle: cycle.kind != "idle", "WE": lambda cycle: cycle.kind == "write",
              "A0": lambda cycle: bool(cycle.column & 1), "A1": lambda cycle: bool(cycle.column & 2)}

    sources = "\n".join(f"V{port} {port.lower()} 0 {levels(value)}" for port, value in inputs.items())
    flops = [start_of_flop(f"xdut.xf{port.lower()}", value(first), False, "_") for port, value in inputs.items()]
    flops += [start_of_flop(f"xdut.xfy{k}", not (first.kind == "read" and first.column == k), True, "_")
              for k in range(COLUMNS)]
    flops.append(start_of_flop("xdut.xfre", first.kind == "read", False, "_"))
    flops = "\n".join(flops)
    wiring = "\n".join(f"CW{port} {port.lower()} 0 {value:.2f}f" for port, value in capacitance.items())

    loads = []
    for k in range(COLUMNS):
        loads += [f"XY{k}S{s} vdd vdd vdd vdd y_b{k} vdd y_switch" for s in range(slices)]
    for k in range(COLUMNS):
        loads += [f"XW{k}S{s} vdd vdd wd{s} wdb{s} ws{k} 0 write_switch" for s in range(slices)]
    loads += [f"XL{k}S{s} vdd vdd load_b vdd dl_load" for s in range(slices) for k in range(COLUMNS)]
    loads += [f"XD{s} {'vdd' if s % 2 else '0'} wen wd{s} wdb{s} vdd 0 write_driver" for s in range(slices)]

    latches = ["VCM cm 0 1.0", f"VDIFF diff 0 PWL(0 0.1 {ns(SWAP)} 0.1 {ns(SWAP + RAMP)} -0.1)",
               "ESO so_drive cm diff 0 0.5", "ESOB sob_drive cm diff 0 -0.5"]
    for s in range(slices):
        latches += [f"RSO{s} so_drive so{s} 2k", f"RSOB{s} sob_drive sob{s} 2k",
                    f"XSL{s} so{s} sob{s} se q{s} qb{s} vdd 0 sense_latch", f"CQ{s} q{s} 0 5f", f"CQB{s} qb{s} 0 5f",
                    f".ic v(q{s})=0 v(qb{s})={{vdd}}"]
    latches += ["XOUT q0 qpin vdd 0 output_driver", "CQPIN qpin 0 10f"]

    tails = ["VE emitter 0 " + f"{EMITTER}"]
    for s in range(slices):
        for finger in (1, 2):
            tails.append(kit_device(f"SW{s}{finger}", "emitter", "re", f"tail{s}", "0", "nmos",
                                    sense.switch_width, sense.switch_length))
            tails.append(kit_device(f"TAIL{s}{finger}", f"tail{s}", "nbias", "0", "0", "nmos",
                                    sense.tail_width, sense.tail_length))

    clocked = []
    for index in range(DECODER_FLOPS + SLICE_FLOPS * slices):
        data = bool(index % 2)
        clocked += [f"XCKF{index} {'vdd' if data else '0'} ck ckq{index} vdd 0 flop",
                    start_of_flop(f"xckf{index}", data, data)]

    gates = [f"XGATE{r} wlen 0 0 gate{r} vdd 0 nand3" for r in range(1, tile.rows)]
    delay, inverter = tile.sizes["delay"], tile.sizes["inv_1"]
    lone = [kit_device("LONG", "long_d", "vdd", "0", "0", "nmos", delay.nmos_width, delay.length, varied=False),
            kit_device("SHORT", "short_d", "vdd", "0", "0", "nmos", inverter.nmos_width, inverter.length,
                       varied=False),
            kit_device("PULLUP", "pullup_d", "0", "vdd", "vdd", "pmos", inverter.pmos_width, inverter.length,
                       varied=False)]
    probes = " ".join(["v(vdd)", "v(clk)", "v(ck)"] + [name for name in WAVES if name not in ("v(vdd)", "v(clk)")]
                      + ["v(q0)", "v(pd)", "v(xdut.pdf)", "v(nbias)"])
    nl = "\n"
    return f"""\
Control block over a read, a write, an idle cycle and a read, its lines loaded as in the tile
* Typed out by benches/control_bench.py.
* Every line carries the leaf cells that it drives in four slices, or in the row decoder, and the
* wiring that our extractor finds for it in the drawn column slice (four times) and row decoder,
* less the leaf cells' own part, lumped at the port. The routes from the control block to the
* slices and to the decoder are not drawn yet and are not included. The tail switch and mirror of
* each hbt_sense are kit devices of the tile's sizes, the switch's drain held at {EMITTER} V for the
* pair's emitters. SO - SOB of every latch is +100 mV for the first read and -100 mV for the second.
* The first latch drives the slice's output driver into 10 fF, the Q pin.
* The addressed row gate drives the word driver and the row of {tile.columns} bitcells of the wordline
* bench, so the far end of the word line is timed in the same run.

* SUPPLY
VDD vdd 0 {{vdd}}

* CLOCK
* 200 MHz with 50 ps ramps, rising through 50% at {ns(FIRST_EDGE)}s and every {ns(PERIOD)}s after.
VCLK clk 0 PULSE(0 {{vdd}} {ns(FIRST_EDGE - RAMP / 2)} 50p 50p {ns(PERIOD / 2 - RAMP)} {ns(PERIOD)})

* INPUTS
* Cycles: {', '.join(f'{cycle.kind} of column {cycle.column}' if cycle.kind != 'idle' else 'idle'
                    for cycle in PATTERN)}. Each input changes
* {ns(INPUT_DELAY)}s after CLK falls. The flops start as after an idle cycle, with the first cycle's
* inputs in their masters.
{sources}

* PD
* The first run times the filter with a pulse from 0.1 ns, before the first clock edge. The second
* run has a pulse 30% shorter than that time at {ns(PD_SHORT)}s, in the idle cycle.
.param pd_start=0.1n pd_width=2n
VPD pd 0 PWL(0 0 {{pd_start}} 0 {{pd_start+50p}} {{vdd}} {{pd_start+50p+pd_width}} {{vdd}} {{pd_start+100p+pd_width}} 0)

* BLOCK
XDUT clk ce we a0 a1 pd ck wlen y_b0 y_b1 y_b2 y_b3 ws0 ws1 ws2 ws3 load_b wen re se nbias 0 vdd 0 control
{flops}
.ic v(xdut.sr)=0 v(xdut.srb)={{vdd}}

* WIRING, fF
{wiring}

* SELECT LINES AND WRITE PULSES
* Data, common data and unselected write lines sit at VDD.
{nl.join(loads)}

* SENSE LATCHES
{nl.join(latches)}

* TAILS ON RE AND NBIAS
{nl.join(tails)}

* CK: THE DECODER'S FLOPS AND ONE AT THE FOOT OF EACH SLICE
{nl.join(clocked)}

* WLEN: ROW GATES, THE ADDRESSED ONE WITH ITS DRIVER AND ROW
XGATE0 wlen vdd vdd gate0 vdd 0 nand3
XDRIVER gate0 wl vdd 0 word_driver
{row(resistance, tile.columns)}
{nl.join(gates)}

* LONE DEVICES: THE nMOS OF THE DELAY STAGE'S LONG INVERTER, AND THE nMOS AND pMOS OF inv_1, |VGS| = |VDS| = VDD
VLONG vdd long_d 0
VSHORT vdd short_d 0
VPULLUP pullup_d 0 0
{nl.join(lone)}

.control
* FILTER TIME
tran 20p 2.4n
let top = v(vdd)[0]
let half = top / 2
set half = "$&half"
meas tran pd_rise when v(pd)=$half rise=1
meas tran pdf_rise when v(xdut.pdf)=$half rise=1
let pd_filter_ns = (pdf_rise - pd_rise) * 1e9
echo "pd_filter_ns = $&pd_filter_ns"

* PATTERN
* The short pulse's 50% width is its flat top and one ramp.
let flat = 0.7 * (pdf_rise - pd_rise) - 50e-12
set flat = "$&flat"
alterparam pd_start = {ns(PD_SHORT)}
alterparam pd_width = $flat
reset
tran 20p {ns(END)}
let top = v(vdd)[0]
let half = top / 2
let tenth = top / 10
let ninety = top * 0.9
set half = "$&half"
set tenth = "$&tenth"
set ninety = "$&ninety"
{measures(tile)}
let far = v(t{tile.columns})
set wr_singlescale
set wr_vecnames
wrdata {LINES} {probes}
.endc
.end
"""


def measures(tile):
    """The deck's measures and figures over the pattern's cycles."""
    far = f"t{tile.columns}"
    reads = [index for index, cycle in enumerate(PATTERN) if cycle.kind == "read"]
    writes = [index for index, cycle in enumerate(PATTERN) if cycle.kind == "write"]
    active = sorted(reads + writes)
    lines = ["", "* WLEN AND THE FAR END OF THE WORD LINE, every active cycle"]
    for index in active:
        at = ns(edge(index))
        lines += [f"meas tran wlen_rise{index} when v(wlen)=$half rise=1 td={at}",
                  f"meas tran far_rise{index} when v({far})=$half rise=1 td={at}",
                  f"let ck_wlen{index} = wlen_rise{index} - {edge(index):.4g}",
                  f"let wlen_far{index} = far_rise{index} - wlen_rise{index}"]

    lines += ["", "* READS: selected Y_B through 10% and RE through 90%, SE, and Q of the first latch"]
    for number, index in enumerate(reads):
        at, next_edge = ns(edge(index)), ns(edge(index + 1))
        column = PATTERN[index].column
        q_edge = "rise" if number % 2 == 0 else "fall"
        lines += [f"meas tran select{index} when v(y_b{column})=$tenth fall=1 td={at}",
                  f"meas tran re_at{index} when v(re)=$ninety rise=1 td={at}",
                  f"meas tran se_rise{index} when v(se)=$half rise=1 td={at}",
                  f"meas tran chain_end{index} when v(xdut.wld)=$half rise=1 td={at}",
                  f"meas tran wlen_fall{index} when v(wlen)=$half fall=1 td={ns(edge(index) + PERIOD / 2)}",
                  f"meas tran chain_fall_end{index} when v(xdut.wld)=$half fall=1 td={ns(edge(index) + PERIOD / 2)}",
                  f"meas tran se_fall{index} when v(se)=$half fall=1 td={next_edge}",
                  f"meas tran q_at{index} when v(q0)=$half {q_edge}=1 td={at}",
                  f"meas tran pin_at{index} when v(qpin)=$half {q_edge}=1 td={at}",
                  f"meas tran pin_low{index} when v(qpin)=$tenth {q_edge}=1 td={at}",
                  f"meas tran pin_high{index} when v(qpin)=$ninety {q_edge}=1 td={at}",
                  f"let clock_q{index} = pin_at{index} - {edge(index):.4g}",
                  f"let q_edge{index} = abs(pin_high{index} - pin_low{index}) * 1e3",
                  f"let settled{index} = select{index}",
                  f"if re_at{index} > settled{index}",
                  f"  let settled{index} = re_at{index}",
                  "end",
                  f"let select_margin{index} = wlen_rise{index} - settled{index}",
                  f"let se_after_wl{index} = se_rise{index} - far_rise{index}",
                  f"let wlen_se{index} = se_rise{index} - wlen_rise{index}",
                  f"let chain{index} = chain_end{index} - wlen_rise{index}",
                  f"let chain_fall{index} = chain_fall_end{index} - wlen_fall{index}",
                  f"let se_high{index} = se_fall{index} - se_rise{index}",
                  f"let latch{index} = q_at{index} - se_rise{index}"]

    lines += ["", "* WRITE: the word line at the driver against WS, LOAD_B and WE of the drivers, all falling"]
    for index in writes:
        column = PATTERN[index].column
        after = ns(edge(index) + PERIOD / 2 - 0.5e-9)
        lines += [f"meas tran wl_fall{index} when v(wl)=$half fall=1 td={after}",
                  f"meas tran ws_fall{index} when v(ws{column})=$half fall=1 td={after}",
                  f"meas tran load_fall{index} when v(load_b)=$half fall=1 td={after}",
                  f"meas tran wen_fall{index} when v(wen)=$half fall=1 td={after}",
                  f"let ended{index} = ws_fall{index}",
                  f"if load_fall{index} > ended{index}",
                  f"  let ended{index} = load_fall{index}",
                  "end",
                  f"if wen_fall{index} > ended{index}",
                  f"  let ended{index} = wen_fall{index}",
                  "end",
                  f"let write_end{index} = wl_fall{index} - ended{index}"]

    lines += ["", "* WORST OF THE CYCLES"]
    worst = [("select_margin_ns", "select_margin", reads, "least"),
             ("write_end_margin_ns", "write_end", writes, "least"),
             ("se_after_wl_ns", "se_after_wl", reads, "least"), ("se_high_ns", "se_high", reads, "least"),
             ("latch_delay_ns", "latch", reads, "most"), ("ck_to_wlen_ns", "ck_wlen", active, "most"),
             ("wlen_to_se_ns", "wlen_se", reads, "least"), ("se_chain_ns", "chain", reads, "least"),
             ("se_chain_fall_ns", "chain_fall", reads, "least"),
             ("wlen_far_ns", "wlen_far", active, "most"), ("clock_to_q_ns", "clock_q", reads, "most"),
             ("q_edge_ps", "q_edge", reads, "most")]
    for figure, name, cycles, pick in worst:
        lines.append(f"let {figure} = {name}{cycles[0]} * 1e9")
        for index in cycles[1:]:
            lines += [f"if {name}{index} * 1e9 {'<' if pick == 'least' else '>'} {figure}",
                      f"  let {figure} = {name}{index} * 1e9", "end"]
    lines.append("let se_high_ratio = se_high_ns / latch_delay_ns")
    for figure, *_ in worst:
        lines.append(f'echo "{figure} = $&{figure}"')
    lines.append('echo "se_high_ratio = $&se_high_ratio"')

    lines += ["", "* LONE DEVICES"]
    for name in ("long", "short", "pullup"):
        lines += [f"meas tran {name}_a find i(v{name}) at=1n", f"let lone_{name}_ua = {name}_a * 1e6",
                  f'echo "lone_{name}_ua = $&lone_{name}_ua"']

    idle = ns(PD_SHORT - 0.5e-9)
    start, end = ns(PD_SHORT), ns(PD_SHORT + 3e-9)
    lines += ["", "* SHORT PD PULSE: PDF must stay under 10% and NBIAS within 10% of its level before the pulse",
              f"meas tran pdf_peak max v(xdut.pdf) from={start} to={end}",
              f"meas tran nbias_before avg v(nbias) from={idle} to={start}",
              f"meas tran nbias_low min v(nbias) from={start} to={end}",
              "let pd_short_errors = 0",
              "if pdf_peak > top * 0.1",
              "  let pd_short_errors = 1",
              "end",
              "if nbias_low < nbias_before * 0.9",
              "  let pd_short_errors = 1",
              "end",
              "let pd_short_pdf_mv = pdf_peak * 1e3",
              "let pd_short_nbias_mv = (nbias_before - nbias_low) * 1e3",
              'echo "pd_short_errors = $&pd_short_errors"',
              'echo "pd_short_pdf_mv = $&pd_short_pdf_mv"',
              'echo "pd_short_nbias_mv = $&pd_short_nbias_mv"', ""]
    return "\n".join(lines)


def main():
    options = ARGUMENTS.parse_args()
    tile = load(options.tile)
    deck = control(tile, wires(options.gds, tile), cell_resistance(options.gds / "bitcell.gds", tile))
    (options.out / "control.sp").write_text(deck)


if __name__ == "__main__":
    main()
