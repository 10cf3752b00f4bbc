import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from noovar import decimator  # noqa: E402
from noovar.decimator import ReportError  # noqa: E402


POWER = """vcd          2048
unannotated     0
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.970025e-03 1.434299e-04 7.760310e-08 3.113532e-03  54.1%
Combinational        3.976365e-04 2.542871e-04 7.690620e-08 6.520005e-04  11.3%
Clock                1.410797e-03 5.787896e-04 4.086285e-08 1.989628e-03  34.6%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                4.778458e-03 9.765067e-04 1.953722e-07 5.755160e-03 100.0%
                            83.0%        17.0%         0.0%
density clk = 1.00000e+09
density bank_gate_2/GCLK = 2.49950e+08
density comb_gate/GCLK = 6.24543e+07
density phase[1]$_DFF_PN0_ = 1.00000e+09
density bank[2][3]$_DFF_PN0_ = 2.49950e+08
density data[0]$_DFF_PN0_ = 6.24543e+07
density sample[4]$_DFF_PN0_ = 6.24543e+07
clock_buffers = 37
"""

IDLE = POWER.replace("2.970025e-03 1.434299e-04 7.760310e-08 3.113532e-03", "2.026634e-03 1.163530e-05 6.862233e-08 2.038338e-03")
IDLE = IDLE.replace("3.976365e-04 2.542871e-04 7.690620e-08 6.520005e-04", "6.039847e-06 6.015382e-06 7.584718e-08 1.213108e-05")
IDLE = IDLE.replace("4.778458e-03 9.765067e-04 1.953722e-07 5.755160e-03", "3.443472e-03 5.964403e-04 1.853323e-07 4.040098e-03")

DIVISIONS = {"bank_gate_": 4, "comb_gate": 16, "bank": 4, "sample": 16, "data": 16}

MODELS = """module sg13g2_xor2_1 (X, A, B);
\txor (X, A, B);
\tspecify
\t\tif ((B == 1'b0))
\t\t\t(posedge A => (X : A)) = (0.0,0.0);
\t\tifnone
\t\t\t(posedge A => (X:A)) = (0.0,0.0);
\t\tif ((A == 1'b1)) (negedge B => (X : B)) = (0.0,0.0);
\t\t$width (posedge A, 0.0, 0, notifier);
\tendspecify
endmodule
"""

SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (VOLTAGE 1.200::1.200)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sg13g2_xor2_1")
  (INSTANCE _354_)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT _355_/X _397_/A_N (0.0003:0.0003:0.0004) (0.0003:0.0003:0.0004))
    (IOPATH B X (0.0666:0.0684:0.0702) (0.0592:0.0618:0.0643))
   )
  )
 )
)
"""


def timing(setup, hold):
    return f"check_setup\nsetup_slack_ns = {setup:.4f}\nhold_slack_ns = {hold:.4f}\n"


def test_clock_period_from_sdc(tmp_path):
    assert decimator.clock_period_ns(Path(__file__).parents[1] / "flow/decimator/constraint.sdc") == 2.0
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text("create_clock -name clk -period 2.0 [get_ports clk]\n")
    with pytest.raises(ReportError, match="clk_period"):
        decimator.clock_period_ns(sdc)


def test_power_total():
    assert decimator.total_power_w(POWER) == pytest.approx(5.75516e-3)
    with pytest.raises(ReportError, match="one 'Total'"):
        decimator.total_power_w(POWER.replace("Total ", "Totals "))
    with pytest.raises(ReportError, match="add up"):
        decimator.total_power_w(POWER.replace("5.755160e-03", "1.151032e-02"))


def test_power_groups_and_a_missing_group():
    groups = decimator.power_groups(POWER)
    assert groups["Clock"] == pytest.approx((1.410797e-3, 5.787896e-4, 4.086285e-8, 1.989628e-3))
    assert groups["Sequential"][0] == pytest.approx(2.970025e-3)
    for group in ("Sequential", "Combinational", "Clock"):
        with pytest.raises(ReportError, match=group):
            decimator.power_groups("\n".join(line for line in POWER.split("\n") if not line.startswith(group)))
    with pytest.raises(ReportError, match="groups do not add up"):
        decimator.power_groups(POWER.replace("1.989628e-03  34.6%", "0.994814e-03  34.6%"))


def test_power_breakdown():
    shares = decimator.power_breakdown(decimator.power_groups(POWER), decimator.power_groups(IDLE))
    assert shares["clock_tree"] == pytest.approx(1.989628e-3)
    assert shares["register_clock"] == pytest.approx(2.026634e-3)
    assert shares["leakage"] == pytest.approx(1.953722e-7)
    assert shares["logic"] == pytest.approx(5.75516e-3 - 1.989628e-3 - 2.026634e-3 - 1.953722e-7)
    assert sum(shares.values()) == pytest.approx(5.75516e-3)
    with pytest.raises(ReportError, match="idle"):
        decimator.power_breakdown(decimator.power_groups(IDLE), decimator.power_groups(POWER))


def test_activity_annotation():
    assert decimator.annotated_pins(POWER) == 2048
    with pytest.raises(ReportError, match="unannotated"):
        decimator.annotated_pins(POWER.replace("unannotated     0", "unannotated     12"))
    for text in (POWER.replace("vcd          2048", "vcd          0"), "", POWER.replace("unannotated", "left")):
        with pytest.raises(ReportError):
            decimator.annotated_pins(text)


def test_clock_rates_at_the_gates_and_the_registers():
    densities = decimator.clock_densities(POWER)
    assert densities["comb_gate/GCLK"] == pytest.approx(6.24543e7)
    assert decimator.check_clock_rates(densities, 2.0, DIVISIONS) == {4: 2, 16: 3, 1: 1}
    with pytest.raises(ReportError, match="clock gate"):
        decimator.clock_densities(POWER.replace("/GCLK", "/Q"))
    with pytest.raises(ReportError, match="clk"):
        decimator.clock_densities(POWER.replace("density clk", "density clock"))
    with pytest.raises(ReportError, match="twice"):
        decimator.clock_densities(POWER + "density data[0]$_DFF_PN0_ = 6.24543e+07\n")


@pytest.mark.parametrize("name, density", [("comb_gate/GCLK", 1.25e8), ("bank_gate_2/GCLK", 1.25e8),
                                           ("bank_gate_2/GCLK", 5e8), ("clk", 5e8), ("data[0]$_DFF_PN0_", 1e9),
                                           ("bank[2][3]$_DFF_PN0_", 1e9), ("phase[1]$_DFF_PN0_", 2.5e8)])
def test_clock_rate_off_by_a_factor_fails(name, density):
    densities = decimator.clock_densities(POWER)
    densities[name] = density
    with pytest.raises(ReportError, match="toggles"):
        decimator.check_clock_rates(densities, 2.0, DIVISIONS)


def test_clock_rates_need_every_prefix_and_a_full_rate_register():
    densities = decimator.clock_densities(POWER)
    with pytest.raises(ReportError, match="none_"):
        decimator.check_clock_rates(densities, 2.0, {**DIVISIONS, "none_": 4})
    with pytest.raises(ReportError, match="full rate"):
        decimator.check_clock_rates(densities, 2.0, {**DIVISIONS, "phase": 4})


def test_clock_buffers():
    assert decimator.clock_buffers(POWER) == 37
    for text in (POWER.replace("clock_buffers = 37", "clock_buffers = 0"), "", POWER + "clock_buffers = 37\n"):
        with pytest.raises(ReportError, match="clock tree"):
            decimator.clock_buffers(text)


def test_specify_paths_made_unconditional():
    plain = decimator.plain_specify_paths(MODELS)
    assert "ifnone" not in plain and "if (" not in plain
    assert plain.count("(posedge A => (X : A)) = (0.0,0.0);") == 1
    assert "(negedge B => (X : B)) = (0.0,0.0);" in plain
    assert "$width (posedge A, 0.0, 0, notifier);" in plain
    assert "xor (X, A, B);" in plain
    with pytest.raises(ReportError, match="unread"):
        decimator.plain_specify_paths(MODELS.replace("(posedge A => (X:A)) = (0.0,0.0);", "(posedge A => (X:A)) = ;"))
    with pytest.raises(ReportError, match="no specify"):
        decimator.plain_specify_paths("module m (X);\nendmodule\n")


def test_sdf_for_icarus():
    text = decimator.sdf_for_icarus(SDF)
    assert "VOLTAGE" not in text and "TEMPERATURE" not in text and "PROCESS" not in text
    assert "(IOPATH B X (0.0666:0.0684:0.0702) (0.0592:0.0618:0.0643))" in text
    with pytest.raises(ReportError, match="typical"):
        decimator.sdf_for_icarus(SDF.replace("(0.0666:0.0684:0.0702)", "(0.0666::0.0702)"))
    with pytest.raises(ReportError, match="IOPATH"):
        decimator.sdf_for_icarus(SDF.replace("IOPATH", "PATH"))


def test_count():
    assert decimator.count("words_received = 60\nfailures = 0\n", "failures") == 0
    for text in ("", "failures = 0\nfailures = 1\n", "failures = x\n"):
        with pytest.raises(ReportError):
            decimator.count(text, "failures")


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


def load_power():
    spec = importlib.util.spec_from_file_location("power", Path(__file__).parents[1] / "flow/decimator/power.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_power_without_routed_result_fails(tmp_path):
    done = subprocess.run([sys.executable, str(Path(__file__).parents[1] / "flow/decimator/power.py"), "--build",
                           str(tmp_path)], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "6_final.odb" in done.stderr
    assert not (tmp_path / "power.txt").exists()


def stub_simulation(folder, lines, waves):
    source = folder / "stub.v"
    dump = f'$dumpfile("{folder / "bitstream.vcd"}"); $dumpvars(0, stub); #1;' if waves else ""
    shown = " ".join(f'$display("{line}");' for line in lines)
    source.write_text(f"module stub; reg x = 0; initial begin {dump} {shown} $finish; end endmodule\n")
    subprocess.run(["iverilog", "-o", str(folder / "stub.vvp"), str(source)], check=True, timeout=60)
    return folder / "stub.vvp"


def test_power_simulation_needs_its_words_and_its_vcd(tmp_path):
    power = load_power()
    # 160 samples make ten comb words, of which the first two are the combs' zeros
    rows = [0b000000001111111] * 160
    program = stub_simulation(tmp_path, ["words_received = 8", "failures = 0"], waves=True)
    waves, words = power.simulate(program, tmp_path, "bitstream", rows, tmp_path / "typical.sdf")
    assert words == 8 and waves.is_file()
    program = stub_simulation(tmp_path, ["words_received = 8", "failures = 0"], waves=False)
    with pytest.raises(ReportError, match="no VCD"):
        power.simulate(program, tmp_path, "bitstream", rows, tmp_path / "typical.sdf")
    for lines in (["words_received = 7", "failures = 0"], ["words_received = 8", "failures = 2"], ["failures = 0"]):
        program = stub_simulation(tmp_path, lines, waves=True)
        with pytest.raises(ReportError):
            power.simulate(program, tmp_path, "bitstream", rows, tmp_path / "typical.sdf")
