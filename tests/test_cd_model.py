import math

import pytest

from buckle_rows.analysis import cd_model
from buckle_rows.analysis.cd_model import ModelError, Network

# 80 uA into 2 k, 1 k and 2 k with 20 fF on each line: dV = 80u 4M / 5k = 64 mV,
# omega_n^2 = 5k / (4G 400e-30) = 3.125e21, 2 zeta omega_n = 2 x 3k / (2M 20f) = 1.5e11.
HAND = Network(current=80e-6, r1=2e3, r2=1e3, r3=2e3, c_d=20e-15, c_cd=20e-15)
HAND_SWING = 0.064
HAND_OMEGA = math.sqrt(3.125e21)
HAND_ZETA = 1.5e11 / (2 * HAND_OMEGA)

# equal lines joined by a Y switch far stiffer than their loads are nearly critical (zeta 1.00001)
NEAR = Network(current=80e-6, r1=100.0, r2=20e3, r3=100.0, c_d=20e-15, c_cd=20e-15)
OVERDAMPED = Network(current=80e-6, r1=2e3, r2=5e3, r3=2e3, c_d=80e-15, c_cd=10e-15)


def runge_kutta(slope, state, end, steps=20000):
    """State of two variables at `end`, from `state` at 0, by fourth-order Runge-Kutta."""
    dt = end / steps
    first, second = state
    for _ in range(steps):
        k1 = slope(first, second)
        k2 = slope(first + dt / 2 * k1[0], second + dt / 2 * k1[1])
        k3 = slope(first + dt / 2 * k2[0], second + dt / 2 * k2[1])
        k4 = slope(first + dt * k3[0], second + dt * k3[1])
        first += dt / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        second += dt / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
    return first, second


def integrate(network, end, start="rest"):
    """CD differential at `end` from the two node equations. Each side is integrated on its own:
    the read side from rest with I on, and in the opposite case the other side from its settled
    drop with I off."""
    def side(current, drops):
        def slope(d, cd):
            through = (d - cd) / network.r2
            return ((current - d / network.r1 - through) / network.c_d,
                    (through - cd / network.r3) / network.c_cd)
        return runge_kutta(slope, drops, end)[1]

    read = side(network.current, (0.0, 0.0))
    if start == "rest":
        return read
    total = network.r1 + network.r2 + network.r3
    settled_d = network.current * network.r1 * (network.r2 + network.r3) / total
    return read - side(0.0, (settled_d, cd_model.swing(network)))


# HAND POINT

def test_hand_point():
    assert cd_model.swing(HAND) == pytest.approx(HAND_SWING, rel=1e-12)
    assert cd_model.natural_frequency(HAND) == pytest.approx(HAND_OMEGA, rel=1e-12)
    assert cd_model.damping(HAND) == pytest.approx(HAND_ZETA, rel=1e-12)
    assert HAND_ZETA == pytest.approx(1.3416, abs=1e-4)


def test_swing_is_a_voltage_not_the_printed_form():
    printed = HAND.current * HAND.r1 * HAND.r2 * HAND.r3 / (HAND.r1 + HAND.r2 + HAND.r3)
    assert cd_model.swing(HAND) != pytest.approx(printed, rel=0.5)


def test_omega_matches_the_papers_form_with_the_corrected_swing():
    papers = math.sqrt(HAND.current / (cd_model.swing(HAND) * HAND.r2 * HAND.c_d * HAND.c_cd))
    assert cd_model.natural_frequency(HAND) == pytest.approx(papers, rel=1e-12)


# STEP RESPONSE AGAINST THE NODE EQUATIONS

@pytest.mark.parametrize("network", [HAND, NEAR, OVERDAMPED], ids=["hand", "near", "over"])
@pytest.mark.parametrize("start", cd_model.STARTS)
def test_response_follows_the_node_equations(network, start):
    settle = 10 / (cd_model.damping(network) * cd_model.natural_frequency(network))
    for fraction in (0.05, 0.2, 0.5, 1.0):
        end = settle * fraction
        assert cd_model.response(network, end, start) == pytest.approx(integrate(network, end, start),
                                                                        abs=1e-4 * cd_model.swing(network))


def integrate_second_order(omega, zeta, end):
    """x'' + 2 zeta omega x' + omega^2 x = omega^2 from rest."""
    return runge_kutta(lambda x, v: (v, omega * omega * (1 - x) - 2 * zeta * omega * v), (0.0, 0.0), end)[0]


@pytest.mark.parametrize("zetas", [(0.4, 2.5), (2.5, 0.4), (1.0, 0.7), (0.7, 1.0)])
def test_step_with_zeta_below_and_above_one(zetas):
    omega = 5e10
    for zeta in zetas:
        for time in (5e-12, 20e-12, 60e-12, 200e-12):
            assert cd_model.second_order_step(omega, zeta, time) == pytest.approx(
                integrate_second_order(omega, zeta, time), abs=1e-6)


def test_below_one_overshoots_and_above_one_does_not():
    def peak(zeta):
        return max(cd_model.second_order_step(5e10, zeta, 1e-12 * index) for index in range(1, 1000))

    assert peak(0.4) > 1.2
    assert peak(2.5) <= 1 + 1e-9


@pytest.mark.parametrize("network", [HAND, NEAR, OVERDAMPED], ids=["hand", "near", "over"])
def test_two_lines_of_resistors_and_capacitors_never_ring(network):
    assert cd_model.damping(network) > 1


@pytest.mark.parametrize("first, second", [(NEAR, OVERDAMPED), (OVERDAMPED, NEAR)])
def test_delays_do_not_depend_on_the_order_of_calls(first, second):
    alone = cd_model.delay(second, cd_model.swing(second) / 2)
    cd_model.delay(first, cd_model.swing(first) / 2)
    assert cd_model.delay(second, cd_model.swing(second) / 2) == alone


@pytest.mark.parametrize("c_d, c_cd", [(10e-15, 40e-15), (40e-15, 10e-15)])
def test_capacitances_in_both_orders(c_d, c_cd):
    network = Network(current=80e-6, r1=2e3, r2=1e3, r3=2e3, c_d=c_d, c_cd=c_cd)
    late = cd_model.delay(network, 0.02)
    assert integrate(network, late * 0.999) < 0.02 <= integrate(network, late * 1.001)


@pytest.mark.parametrize("omega, zeta, time", [(0, 1, 1e-12), (5e10, 0, 1e-12), (5e10, 1, float("nan"))])
def test_step_refuses_nonsense(omega, zeta, time):
    with pytest.raises(ModelError):
        cd_model.second_order_step(omega, zeta, time)


# DELAY

def test_delay_by_hand_point():
    settle = cd_model.delay(HAND, HAND_SWING / 2)
    assert cd_model.response(HAND, settle) == pytest.approx(HAND_SWING / 2, rel=1e-6)
    assert integrate(HAND, settle) == pytest.approx(HAND_SWING / 2, rel=1e-3)


def test_delay_just_under_and_past_the_swing():
    assert cd_model.delay(OVERDAMPED, cd_model.swing(OVERDAMPED) * 0.999) > 0
    with pytest.raises(ModelError, match="never reaches"):
        cd_model.delay(OVERDAMPED, cd_model.swing(OVERDAMPED) * 1.001)


def test_opposite_data_is_slower_than_a_read_from_rest():
    assert cd_model.delay(HAND, 0.005, "opposite") > cd_model.delay(HAND, 0.005, "rest")


def test_opposite_delay_to_zero_is_ln2_tau_for_a_single_line():
    # with C_CD small against C_D the pair is one pole at (R1 || (R2 + R3)) C_D
    network = Network(current=80e-6, r1=2e3, r2=1e3, r3=2e3, c_d=20e-15, c_cd=1e-18)
    tau = (2e3 * 3e3 / 5e3) * 20e-15
    assert cd_model.delay(network, 1e-9, "opposite") == pytest.approx(math.log(2) * tau, rel=0.01)


# INPUTS

def test_from_figures_in_printed_units():
    network = cd_model.from_figures(dict(cell_ua=80, r1_kohm=2, r2_kohm=1, r3_kohm=2, c_d_ff=20, c_cd_ff=20))
    for field in ("current", "r1", "r2", "r3", "c_d", "c_cd"):
        assert getattr(network, field) == pytest.approx(getattr(HAND, field), rel=1e-12)


@pytest.mark.parametrize("missing", ["cell_ua", "r1_kohm", "r2_kohm", "r3_kohm", "c_d_ff", "c_cd_ff"])
def test_missing_input_fails(missing):
    figures = dict(cell_ua=80, r1_kohm=2, r2_kohm=1, r3_kohm=2, c_d_ff=20, c_cd_ff=20)
    del figures[missing]
    with pytest.raises(ModelError, match=missing):
        cd_model.from_figures(figures)


@pytest.mark.parametrize("value", ["", "2k", None, float("nan"), 0, -1])
def test_garbled_input_fails(value):
    figures = dict(cell_ua=80, r1_kohm=value, r2_kohm=1, r3_kohm=2, c_d_ff=20, c_cd_ff=20)
    with pytest.raises(ModelError):
        cd_model.from_figures(figures)


def test_bad_start_and_differential_fail():
    with pytest.raises(ModelError):
        cd_model.response(HAND, 1e-12, "settled")
    with pytest.raises(ModelError):
        cd_model.delay(HAND, -0.01)
    with pytest.raises(ModelError):
        cd_model.delay(HAND, float("nan"))
