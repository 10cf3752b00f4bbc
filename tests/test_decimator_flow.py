import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from noovar import decimator  # noqa: E402
from noovar.decimator import ReportError  # noqa: E402

CASES = Path(__file__).parent / "cases"

POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.200e-03  2.000e-04  5.00e-07   1.400500e-03  60.0%
Combinational          6.000e-04  3.000e-04  3.00e-07   9.003000e-04  40.0%
----------------------------------------------------------------
Total                  1.800e-03  5.000e-04  8.00e-07   2.300800e-03 100.0%
                          78.2%      21.7%       0.0%
"""


def timing(setup, hold):
    return f"check_setup\nsetup_slack_ns = {setup:.4f}\nhold_slack_ns = {hold:.4f}\n"


def test_bitstream_columns_and_rates(tmp_path):
    path = tmp_path / "bits.txt"
    # bits[14] first: bits[0] toggles every sample, bits[14] is always high, bits[1] once in three changes
    path.write_text("// header\n100000000000001\n100000000000010\n\n100000000000011\n// tail\n100000000000000\n")
    samples = decimator.read_bitstream(path)
    assert samples.shape == (4, 15)
    rates = decimator.activities(samples)
    assert rates[0] == pytest.approx((1.0, 0.5))
    assert rates[14] == pytest.approx((0.0, 1.0))
    assert rates[1] == pytest.approx((2 / 3, 0.5))
    assert rates[7] == pytest.approx((0.0, 0.0))
    text = decimator.activity_tcl(samples, 2.0)
    assert "{bits[0]}] -density 0.500000 -duty 0.500000" in text
    assert "{bits[14]}] -density 0.000000 -duty 1.000000" in text
    assert "{bits[1]}] -density 0.333333 -duty 0.500000" in text


def test_recorded_bitstream_case():
    samples = decimator.read_bitstream(CASES / "bitstream_short.txt")
    codes = samples.sum(axis=1)
    assert list(codes[:4]) == [15, 0, 1, 8]
    assert samples[2, 0] == 1 and samples[3, 14] == 1


@pytest.mark.parametrize("text", ["10000000000000\n100000000000000\n", "1000000000000x0\n100000000000000\n",
                                  "100000000000000\n", "// only a comment\n"])
def test_garbled_bitstream_fails(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(ReportError):
        decimator.read_bitstream(path)


def test_clock_period_from_sdc(tmp_path):
    assert decimator.clock_period_ns(Path(__file__).parents[1] / "flow/decimator/constraint.sdc") == 2.0
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text("create_clock -name clk -period 2.0 [get_ports clk]\n")
    with pytest.raises(ReportError, match="clk_period"):
        decimator.clock_period_ns(sdc)


def test_missing_bitstream_fails(tmp_path):
    with pytest.raises(ReportError, match="no bitstream"):
        decimator.read_bitstream(tmp_path / "absent.txt")


def test_power_total():
    assert decimator.total_power_w(POWER) == pytest.approx(2.3008e-3)
    with pytest.raises(ReportError, match="one 'Total'"):
        decimator.total_power_w(POWER.replace("Total ", "Totals "))
    with pytest.raises(ReportError, match="add up"):
        decimator.total_power_w(POWER.replace("2.300800e-03", "4.600800e-03"))


@pytest.mark.parametrize("slow, fast", [((-0.40, 0.30), (0.20, 0.05)), ((0.20, 0.05), (-0.40, 0.30))])
def test_worst_across_corners_in_both_orders(slow, fast):
    setup, hold, each_setup, each_hold = decimator.worst_slacks({"slow": timing(*slow), "fast": timing(*fast)})
    assert setup == pytest.approx(-0.40)
    assert hold == pytest.approx(0.05)
    assert set(each_setup) == {"slow", "fast"}


def test_garbled_timing_fails():
    with pytest.raises(ReportError, match="setup_slack_ns"):
        decimator.worst_slacks({"slow": timing(0.1, 0.1), "fast": "setup_slack_ns = nan\nhold_slack_ns = 0.1\n"})
    with pytest.raises(ReportError, match="hold_slack_ns"):
        decimator.worst_slacks({"slow": "setup_slack_ns = 0.1\n"})
    with pytest.raises(ReportError):
        decimator.worst_slacks({})
    with pytest.raises(ReportError, match="no constrained path"):
        decimator.worst_slacks({"slow": "setup_slack_ns = 1000000000000000019884624838656.0000\nhold_slack_ns = 0.1\n"})
    with pytest.raises(ReportError, match="check_setup"):
        decimator.check_setup_clean("Warning: There is 1 input port missing set_input_delay.\n  rst_n\n")
    decimator.check_setup_clean(timing(0.1, 0.1))


ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 128.
[INFO DRT-0199]   Number of violations = {count}.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""

VIOLATION = "violation type: Metal Spacing\n\tsrcs: net:clk net:VDD\n\tbbox = (1.06, 158.44) - (1.36, 158.66) on Layer Metal3\n"


def test_route_and_antenna_counts(tmp_path):
    report, log = tmp_path / "5_route_drc.rpt", tmp_path / "5_2_route.log"
    report.write_text("")
    log.write_text(ROUTE_LOG.format(count=0, nets=0, pins=0))
    assert decimator.route_violations(report, log) == 0
    assert decimator.antenna_violations(log) == 0
    report.write_text(VIOLATION * 2)
    log.write_text(ROUTE_LOG.format(count=2, nets=1, pins=2))
    assert decimator.route_violations(report, log) == 2
    assert decimator.antenna_violations(log) == 1


def test_missing_or_disagreeing_route_reports_fail(tmp_path):
    report, log = tmp_path / "5_route_drc.rpt", tmp_path / "5_2_route.log"
    log.write_text(ROUTE_LOG.format(count=0, nets=0, pins=0))
    with pytest.raises(ReportError, match="no "):
        decimator.route_violations(report, log)
    report.write_text(VIOLATION)
    with pytest.raises(ReportError, match="lists 1"):
        decimator.route_violations(report, log)
    log.write_text("[INFO DRT-0199]   Number of violations = 1.\n")
    with pytest.raises(ReportError, match="finished"):
        decimator.route_violations(report, log)
    with pytest.raises(ReportError, match="antenna"):
        decimator.antenna_violations(log)
    with pytest.raises(ReportError, match="antenna"):
        decimator.antenna_violations(tmp_path / "absent.log")


def test_bench_without_routed_result_fails(tmp_path):
    bench = Path(__file__).parents[1] / "benches/decimator_flow.py"
    environment = dict(os.environ, DECIMATOR_BUILD=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run([sys.executable, str(bench)], env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "no routed decimator" in done.stderr
    assert "setup_slack_ns" not in done.stdout
