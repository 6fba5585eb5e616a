"""Post step of the swing bench: the CD model fed from the bench's own figures and our extractor.

R1, R2, R3 and I come from the loads bench's read network in the same deck. C_D and C_CD are
the wire capacitances of DL0 and CD that our extractor finds in the slice's layout, plus the
lone kit devices that the deck measures at the read's levels. The model holds the collectors
still, as the paper's C_CD does. A second figure lets them follow the settled gain of the
pair (Miller), which bounds the real response from the other side.
"""

import os
import pathlib
import sys

from . import cd_model, spice

DATA_LINE, DATA_LINE_BAR = "DL0", "DLB0"
LINE, LINE_BAR = "CD", "CDB"
OUTPUT, OUTPUT_BAR = "SO", "SOB"        # collectors of the CDB and the CD side
DIFFERENTIAL = 5e-3                     # V, the CD differential that the swing bench times
NEEDED = ("cell_ua", "r1_kohm", "r2_kohm", "r3_kohm", "c_dl_device_ff", "c_cd_device_ff", "c_bases_held_ff",
          "c_bases_follow_ff", "rest_ps", "opposite_ps", "swing_rest_mv", "gain_settled")


class StepError(ValueError):
    pass


def read_log(path):
    """Figures echoed by the deck, name = number, from the run's log."""
    return spice.log_figures(path, NEEDED, StepError)


def factors(start, gain):
    """How far each neighbour of DL0 and CD moves against them, as a multiple of their own step:
    a coupling to a net that stands still counts once, to one that moves the other way twice."""
    if start not in cd_model.STARTS:
        raise StepError(f"no start {start!r}")
    partner = 1.0 if start == "rest" else 2.0
    # A read from rest moves CD alone, and the outputs by half the differential gain each way.
    output = gain / 2 if start == "rest" else gain
    return ({DATA_LINE_BAR: partner},
            {LINE_BAR: partner, OUTPUT_BAR: 1 + output, OUTPUT: 1 - output})


def line(wires, net, weights):
    """Wire capacitance of one net in fF, each coupling weighted by how its far net moves."""
    if net not in wires:
        raise StepError(f"the extractor found no net {net}")
    ground, couplings = wires[net]
    return ground + sum(value * weights.get(other, 1.0) for other, value in couplings.items())


def capacitances(figures, wires, start, miller=False):
    """C_D and C_CD in fF for a read from `start`. Without miller the collectors stand still."""
    gain = figures["gain_settled"] if miller else 0.0
    data_weights, line_weights = factors(start, gain)
    base_collector = figures["c_bases_held_ff"] - figures["c_bases_follow_ff"]
    if base_collector < 0:
        raise StepError("the bases held show less capacitance than the bases followed by their collectors")
    base_emitter = figures["c_bases_follow_ff"]
    emitter_share = 0.5 if start == "rest" else 1.0      # the emitters follow half of a lone CD step
    collector_factor = line_weights[OUTPUT_BAR]
    c_d = figures["c_dl_device_ff"] + line(wires, DATA_LINE, data_weights)
    c_cd = (figures["c_cd_device_ff"] + emitter_share * base_emitter + collector_factor * base_collector
            + line(wires, LINE, line_weights))
    return c_d, c_cd


def network(figures, c_d, c_cd):
    return cd_model.from_figures({**figures, "c_d_ff": c_d, "c_cd_ff": c_cd})


def results(figures, wires):
    """Figures to print: the model's capacitances, delays and their ratio to the simulated ones."""
    out = {"wire_dl_ff": line(wires, DATA_LINE, {}), "wire_cd_ff": line(wires, LINE, {})}
    for start, simulated in (("rest", figures["rest_ps"]), ("opposite", figures["opposite_ps"])):
        if simulated <= 0:
            raise StepError(f"the simulated {start} delay is {simulated} ps")
        for miller in (False, True):
            c_d, c_cd = capacitances(figures, wires, start, miller)
            model = network(figures, c_d, c_cd)
            suffix = f"{start}_miller" if miller else start
            out[f"model_{suffix}_ps"] = cd_model.delay(model, DIFFERENTIAL, start) * 1e12
            out[f"model_ratio_{suffix}"] = out[f"model_{suffix}_ps"] / simulated
            if not miller:
                out[f"c_d_{start}_ff"], out[f"c_cd_{start}_ff"] = c_d, c_cd
                out[f"zeta_{start}"] = cd_model.damping(model)
                out["model_swing_mv"] = cd_model.swing(model) * 1e3
    return out


def wires_of(capacitance, nets=(DATA_LINE, LINE)):
    """{net: (ground, {other net: coupling})} in fF from the extractor's result."""
    out = {}
    for net in nets:
        couplings = {}
        for (first, second), value in capacitance.coupling.items():
            if net in (first, second):
                couplings[second if first == net else first] = value
        if net not in capacitance.ground and not couplings:
            raise StepError(f"the extractor found no net {net}")
        out[net] = (float(capacitance.ground.get(net, 0.0)), {other: float(value) for other, value in couplings.items()})
    return out


def wires(layout, cell="column_slice"):
    from . import extract

    return wires_of(extract.extract(str(layout), cell).capacitance())


def main(argv=None):
    """Bench post step: python3 -m buckle_rows.analysis.cd_step LAYOUT, in the run's folder."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: cd_step LAYOUT.gds", file=sys.stderr)
        return 2
    from .extract import ExtractError

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = read_log(folder / "run.log")
        out = results(figures, wires(argv[0]))
    except (StepError, cd_model.ModelError, ExtractError) as problem:
        print(f"cd_step: {problem}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
