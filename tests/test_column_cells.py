import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "schematics" / "column_cells.py"
TYPED = ("dl_load", "y_switch", "write_switch", "cd_load")


@pytest.fixture(scope="module")
def typed(tmp_path_factory):
    out = tmp_path_factory.mktemp("schematics")
    subprocess.run([sys.executable, str(GENERATOR), str(out)], check=True, timeout=60)
    return out


@pytest.mark.parametrize("name", TYPED)
def test_committed_schematic_is_what_the_generator_types(typed, name):
    assert (typed / f"{name}.sch").read_text() == (ROOT / "schematics" / f"{name}.sch").read_text()


def test_load_schematics_show_the_dummies(typed):
    text = (typed / "dl_load.sch").read_text()
    assert text.count("sg13_lv_pmos.sym") == 6
    assert "name=MD1" in text and "name=MD2" in text


def test_generator_takes_the_sizes_of_the_tile_given(tmp_path):
    tile = tmp_path / "tile.py"
    tile.write_text((ROOT / "tiles" / "tile_16x16_m4.py").read_text().replace("y_switch=dict(width=2.3,",
                                                                              "y_switch=dict(width=2.5,"))
    subprocess.run([sys.executable, str(GENERATOR), "--tile", str(tile), str(tmp_path)], check=True, timeout=60)
    assert "w=2.5u" in (tmp_path / "y_switch.sch").read_text()


def test_generator_refuses_a_bad_tile_and_types_nothing(tmp_path):
    tile = tmp_path / "tile.py"
    tile.write_text("TILE = dict(")
    run = subprocess.run([sys.executable, str(GENERATOR), "--tile", str(tile), str(tmp_path)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0 and "does not run" in run.stderr
    assert list(tmp_path.iterdir()) == [tile]
