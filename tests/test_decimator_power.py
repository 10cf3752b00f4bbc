import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dc_codes  # noqa: E402
from noovar import codes  # noqa: E402


def test_power_report_is_read(tmp_path):
    report = tmp_path / "power.txt"
    report.write_text("decimator_power_mw = 0.8125\n")
    assert dc_codes.decimator_power_mw(report) == pytest.approx(0.8125)


@pytest.mark.parametrize("text", ["", "decimator_power_mw = -0.2\n", "power = 0.8\n", "decimator_power_mw = x\n"])
def test_missing_or_garbled_power_report_fails(tmp_path, text):
    report = tmp_path / "power.txt"
    report.write_text(text)
    with pytest.raises(codes.MeasurementError):
        dc_codes.decimator_power_mw(report)


def test_absent_power_report_fails(tmp_path):
    with pytest.raises(codes.MeasurementError):
        dc_codes.decimator_power_mw(tmp_path / "none.txt")
