import pytest

from noovar import spice


def test_values_read_print_and_measure_lines():
    log = "current_low = 1.5e-05\nvsum                =  5.980160e-01 from=  2.000000e-08 to=  3.000000e-08\n"
    assert spice.values(log) == {"current_low": pytest.approx(1.5e-5), "vsum": pytest.approx(0.598016)}


def test_values_skip_garbled_lines():
    assert spice.values("vsum = failed\nnote = 1.2.3\n") == {}


def test_table_without_data_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path)
