"""Second-order response of the common data line to a read current.

The read current I enters the data line D (capacitance C_D, load R1 to VDD), which feeds
the common data line CD (C_CD, load R3) through the Y switch R2. The Hitachi paper (A 7 ns/350 mW
16Kb Hi-BiCMOS Static RAM, section 3) prints the settled swing as R1 R2 R3 I / (R1 + R2 + R3),
which is not a voltage. The DC solution of the same two nodes is I R1 R3 / (R1 + R2 + R3), and
it gives the paper's omega_n and zeta unchanged, so that form is used here (design review R10).

Both lines of a pair have the same network, so a read that starts from rest gives
dv(t) = dV s(t), and a read of opposite data right after a settled read gives
dv(t) = dV (2 s(t) - 1), where s is the unit step response. The second case is the paper's
Fig. 4; the first is a read in our tile, whose word line falls between reads.

Two capacitors and three resistors have real poles, so zeta of a real pair is above 1. The
paper's general form with zeta below 1 is kept in second_order_step all the same.
"""

import dataclasses
import math

STARTS = ("rest", "opposite")
CRITICAL = 1e-6             # |zeta - 1| below this takes the critically damped form
HORIZON = 60.0              # search span for a delay, in units of 1 / (zeta omega_n)


class ModelError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Network:
    current: float          # A, the cell's read current
    r1: float               # ohm, data-line load
    r2: float               # ohm, Y switch
    r3: float               # ohm, CD load
    c_d: float              # F, data line
    c_cd: float             # F, common data line

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
                raise ModelError(f"{field.name} must be a positive number, not {value!r}")


FIGURES = dict(current=("cell_ua", 1e-6), r1=("r1_kohm", 1e3), r2=("r2_kohm", 1e3), r3=("r3_kohm", 1e3),
               c_d=("c_d_ff", 1e-15), c_cd=("c_cd_ff", 1e-15))


def from_figures(figures):
    """A network from bench figures in their printed units (cell_ua, r1_kohm ... c_cd_ff)."""
    if missing := [name for name, _ in FIGURES.values() if name not in figures]:
        raise ModelError(f"the CD model needs {', '.join(missing)}")
    values = {}
    for field, (name, scale) in FIGURES.items():
        try:
            values[field] = float(figures[name]) * scale
        except (TypeError, ValueError):
            raise ModelError(f"{name} is not a number: {figures[name]!r}") from None
    return Network(**values)


def swing(network):
    """Settled CDB - CD of a read, in V."""
    return network.current * network.r1 * network.r3 / (network.r1 + network.r2 + network.r3)


def natural_frequency(network):
    """omega_n in rad/s."""
    r1, r2, r3 = network.r1, network.r2, network.r3
    return math.sqrt((r1 + r2 + r3) / (r1 * r2 * r3 * network.c_d * network.c_cd))


def damping(network):
    """zeta."""
    r1, r2, r3 = network.r1, network.r2, network.r3
    rate = (r1 + r2) / (r1 * r2 * network.c_d) + (r2 + r3) / (r2 * r3 * network.c_cd)
    return rate / (2 * natural_frequency(network))


def step(network, time):
    """Unit step response s(t) of CD, 0 at t = 0 and 1 when settled."""
    return second_order_step(natural_frequency(network), damping(network), time)


def second_order_step(omega, zeta, time):
    """Step response of omega^2 / (s^2 + 2 zeta omega s + omega^2) at time t."""
    if not all(math.isfinite(value) for value in (omega, zeta, time)) or omega <= 0 or zeta <= 0:
        raise ModelError(f"no step response for omega_n {omega!r}, zeta {zeta!r} at {time!r}")
    if time <= 0:
        return 0.0
    if abs(zeta - 1) < CRITICAL:
        return 1 - math.exp(-omega * time) * (1 + omega * time)
    if zeta > 1:
        # two real poles, written as exponentials so that large zeta neither overflows nor cancels
        root = math.sqrt(zeta * zeta - 1)
        fast, slow = -omega * (zeta + root), -omega * (zeta - root)
        return 1 + (fast * math.exp(slow * time) - slow * math.exp(fast * time)) / (slow - fast)
    root = math.sqrt(1 - zeta * zeta)
    ringing = omega * root * time
    return 1 - math.exp(-zeta * omega * time) * (math.cos(ringing) + zeta / root * math.sin(ringing))


def response(network, time, start="rest"):
    """CD differential in V at time t after the read current steps on, with the sign of the new read."""
    if start not in STARTS:
        raise ModelError(f"start must be one of {', '.join(STARTS)}, not {start!r}")
    settled = swing(network)
    if start == "rest":
        return settled * step(network, time)
    return settled * (2 * step(network, time) - 1)


def delay(network, differential, start="rest"):
    """First time in s at which the CD differential reaches `differential` (V) of the new read's sign."""
    if not (isinstance(differential, (int, float)) and math.isfinite(differential) and differential > 0):
        raise ModelError(f"the differential must be a positive number of volts, not {differential!r}")
    omega, zeta = natural_frequency(network), damping(network)
    horizon = HORIZON / (min(zeta, 1.0) * omega) if zeta < 1 else HORIZON * 2 * zeta / omega
    points = 4000
    earlier = 0.0
    for index in range(1, points + 1):
        later = horizon * index / points
        if response(network, later, start) >= differential:
            break
        earlier = later
    else:
        raise ModelError(f"the CD differential never reaches {differential * 1e3:g} mV "
                         f"(settled swing {swing(network) * 1e3:.3g} mV)")
    for _ in range(80):
        middle = (earlier + later) / 2
        if response(network, middle, start) >= differential:
            later = middle
        else:
            earlier = middle
    return later
