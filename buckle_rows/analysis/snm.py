"""Static noise margin from the two transfer curves of a bitcell.

Curve A is QB against a forced Q, curve B is Q against a forced QB. Both are drawn in
the (Q, QB) plane, where they form the butterfly. The margin of a lobe is the side of
the largest square that fits between the curves, and the read margin is the smaller lobe.
"""

import math
import os
import pathlib
import sys

import numpy as np

ROOT2 = math.sqrt(2.0)


class ButterflyError(ValueError):
    pass


def load_curves(path):
    """Read ngspice wrdata output with columns: sweep, QB of curve A, sweep, Q of curve B."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ButterflyError(f"no curve file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ButterflyError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != 4:
            raise ButterflyError(f"{path}:{number}: {len(values)} columns, expected 4")
        rows.append(values)
    if len(rows) < 20:
        raise ButterflyError(f"{path}: {len(rows)} rows, too few for a butterfly")
    data = np.array(rows)
    if not np.allclose(data[:, 0], data[:, 2]):
        raise ButterflyError(f"{path}: the two curves were not swept together")
    return data[:, 0], data[:, 1], data[:, 3]


def _check_curve(sweep, response, name):
    if sweep.shape != response.shape or sweep.ndim != 1 or len(sweep) < 20:
        raise ButterflyError(f"curve {name}: sweep and response differ in length or are too short")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(response))):
        raise ButterflyError(f"curve {name} holds a value that is not a number")
    if np.any(np.diff(sweep) <= 0):
        raise ButterflyError(f"curve {name}: the sweep does not rise")
    span = sweep[-1] - sweep[0]
    if np.any(np.diff(response) > 1e-3 * span):
        raise ButterflyError(f"curve {name} rises, so it is no inverter transfer curve")


def lobes(sweep, qb_of_q, q_of_qb, points=4001):
    """Squares of the two lobes in volts: (upper left, lower right).

    The axes are turned by 45 degrees, so the diagonal of a square lies along v and the
    two curves become functions of u. A lobe is bounded by the metastable crossing,
    where v_A - v_B goes from negative to positive with rising u. A cell with no such
    crossing holds one state only, and both lobes are 0.
    """
    sweep, qb_of_q, q_of_qb = (np.asarray(array, dtype=float) for array in (sweep, qb_of_q, q_of_qb))
    _check_curve(sweep, qb_of_q, "A")
    _check_curve(sweep, q_of_qb, "B")

    u_a, v_a = (qb_of_q - sweep) / ROOT2, (qb_of_q + sweep) / ROOT2
    u_b, v_b = (sweep - q_of_qb) / ROOT2, (sweep + q_of_qb) / ROOT2
    order_a, order_b = np.argsort(u_a), np.argsort(u_b)
    low, high = max(u_a.min(), u_b.min()), min(u_a.max(), u_b.max())
    if high <= low:
        raise ButterflyError("the curves share no range")
    u = np.linspace(low, high, points)
    gap = np.interp(u, u_a[order_a], v_a[order_a]) - np.interp(u, u_b[order_b], v_b[order_b])

    negative = gap < 0
    rising = np.flatnonzero(negative[:-1] & ~negative[1:])
    if len(rising) == 0:
        return 0.0, 0.0
    if len(rising) > 1:
        raise ButterflyError(f"{len(rising)} metastable crossings; the curves are garbled")
    middle = rising[0]
    upper = middle + 1
    while upper < len(gap) and not negative[upper]:
        upper += 1
    lower = middle
    while lower >= 0 and negative[lower]:
        lower -= 1
    upper_lobe = gap[middle + 1:upper].max() / ROOT2
    lower_lobe = -gap[lower + 1:middle + 1].min() / ROOT2
    return float(upper_lobe), float(lower_lobe)


def read_margin(sweep, qb_of_q, q_of_qb):
    return min(lobes(sweep, qb_of_q, q_of_qb))


def brute_force_lobes(sweep, qb_of_q, q_of_qb, steps=2000):
    """The same squares by direct search in the (Q, QB) plane, as a second method.

    For every point of one curve taken as the lower left corner, the side grows until
    the upper right corner leaves the lobe across the other curve.
    """
    sweep, qb_of_q, q_of_qb = (np.asarray(array, dtype=float) for array in (sweep, qb_of_q, q_of_qb))
    _check_curve(sweep, qb_of_q, "A")
    _check_curve(sweep, q_of_qb, "B")
    sides = np.linspace(0.0, sweep[-1] - sweep[0], steps)

    def qb_on_a(q):          # curve A as QB(Q)
        return np.interp(q, sweep, qb_of_q, left=np.inf, right=-np.inf)

    def q_on_b(qb):          # curve B as Q(QB)
        return np.interp(qb, sweep, q_of_qb, left=np.inf, right=-np.inf)

    def search(corners_q, corners_qb, inside):
        best = 0.0
        for q, qb in zip(corners_q, corners_qb):
            fits = inside(q + sides, qb + sides)
            if not fits[0]:
                continue
            last = np.argmin(fits) - 1 if not fits.all() else len(sides) - 1
            best = max(best, sides[last])
        return best

    # upper left: lower left corner on B, upper right corner under A
    upper = search(q_of_qb, sweep, lambda q, qb: qb <= qb_on_a(q))
    # lower right: lower left corner on A, upper right corner left of B
    lower = search(sweep, qb_of_q, lambda q, qb: q <= q_on_b(qb))
    return float(upper), float(lower)


def main(argv=None):
    """Bench post step: print read_snm_mv and both lobes from the run's butterfly file."""
    argv = sys.argv[1:] if argv is None else argv
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    path = pathlib.Path(argv[0]) if argv else folder / "butterfly.txt"
    try:
        sweep, qb_of_q, q_of_qb = load_curves(path)
        upper, lower = lobes(sweep, qb_of_q, q_of_qb)
    except ButterflyError as problem:
        print(f"snm: {problem}", file=sys.stderr)
        return 1
    print(f"lobe_upper_mv = {upper * 1e3:.2f}")
    print(f"lobe_lower_mv = {lower * 1e3:.2f}")
    print(f"read_snm_mv = {min(upper, lower) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
