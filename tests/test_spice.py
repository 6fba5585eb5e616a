import pytest

from buckle_rows.analysis import spice

LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
wl0_at              =  1.005000e-09
rest_ps = 18.076
gain_settled = 4.5694
"""


def test_echoed_figures_are_read_and_meas_lines_are_not():
    assert spice.figures(LOG, ["rest_ps"], "log") == {"rest_ps": 18.076, "gain_settled": 4.5694}


@pytest.mark.parametrize("text, problem", [(LOG.replace("18.076", "$&rest"), "not a number"),
                                           (LOG.replace("18.076", "inf"), "is inf"),
                                           (LOG.replace("rest_ps = 18.076\n", ""), "no rest_ps"), ("", "no rest_ps")])
def test_a_garbled_or_missing_figure_fails(text, problem):
    with pytest.raises(LookupError, match=problem):
        spice.figures(text, ["rest_ps"], "log", LookupError)


def test_kit_device_lines():
    assert spice.kit_device("A1", "d", "g", "s", "b", "pmos", 1.0, 0.3) == \
        "XA1 d g s b sg13_lv_pmos w=1u l=0.3u ng=1 m=1"
    assert spice.kit_device("A1", "d", "g", "s", "b", "nmos", 0.54, 0.13, varied=False).endswith("l=0.13u ng=1 m=1 mm_ok=0")
