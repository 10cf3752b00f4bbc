import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from noovar import capture  # noqa: E402
from noovar.capture import SliceError  # noqa: E402

ORDER = {
    "sg13g2_buf_1": ["X", "A", "VDD", "VSS"],
    "sg13g2_buf_4": ["X", "A", "VDD", "VSS"],
    "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
    "sg13g2_lgcp_1": ["GCLK", "CLK", "GATE", "VDD", "VSS"],
    "sg13g2_dlygate4sd3_1": ["X", "A", "VDD", "VSS"],
    "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
    "sg13g2_and2_1": ["X", "A", "B", "VDD", "VSS"],
}
PINS = {
    "sg13g2_buf_1": {"A": 2e-15}, "sg13g2_buf_4": {"A": 4e-15}, "sg13g2_inv_1": {"A": 3e-15},
    "sg13g2_lgcp_1": {"CLK": 5e-15, "GATE": 1e-15}, "sg13g2_dlygate4sd3_1": {"A": 1e-15},
    "sg13g2_dfrbpq_1": {"CLK": 3e-15, "D": 1.5e-15, "RESET_B": 5e-15}, "sg13g2_and2_1": {"A": 2e-15, "B": 2e-15},
}


def netlist(extra="", skip=None, gate_cell="sg13g2_lgcp_1"):
    """clk into a root buffer, a gate and delay cell a bank, an inverter a flop; each bit through a buffer into its four
    flops, and bit 0's buffered net also into a popcount gate outside the slice."""
    lines = ["module noovar_decimator (clk, bits);", "sg13g2_buf_4 root (.A(clk), .X(clock_root));"]
    for bank in range(4):
        if gate_cell == "sg13g2_lgcp_1":
            lines.append(f"sg13g2_lgcp_1 bank_gate_{bank} (.CLK(clock_root), .GATE(enable{bank}), "
                         f".GCLK(\\bank_gated[{bank}] ));")
        else:
            lines.append(f"{gate_cell} bank_gate_{bank} (.A(clock_root), .B(enable{bank}), .X(\\bank_gated[{bank}] ));")
        lines.append(f"sg13g2_dlygate4sd3_1 bank_delay_{bank} (.A(\\bank_gated[{bank}] ), .X(\\bank_clk[{bank}] ));")
    for bit in range(15):
        lines.append(f"sg13g2_buf_1 input{bit} (.A(bits[{bit}]), .X(net{bit}));")
        for bank in range(4):
            if (bank, bit) == skip:
                continue
            name = f"\\bank_{bank}[{bit}]$_DFF_NN0_ "
            lines.append(f"sg13g2_inv_1 clock_invert_{bank}_{bit} (.A(\\bank_clk[{bank}] ), .Y(flop_clock_{bank}_{bit}));")
            lines.append(f"sg13g2_dfrbpq_1 {name}(.CLK(flop_clock_{bank}_{bit}), .D(net{bit}), .RESET_B(reset), "
                         f".Q(bank_q_{bank}_{bit}));")
    lines.append("sg13g2_and2_1 popcount (.A(net0), .B(bank_q_0_0), .X(sum0));")
    lines.append(extra)
    lines.append("endmodule")
    return "\n".join(lines)


SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*NAME_MAP
*1 clock_root
*2 net0
*3 bank_clk\\[2\\]
*PORTS
*D_NET *1 0.004
*D_NET *2 0.002
*D_NET *3 0.010
*D_NET clk 0.001
"""


def build(text=None, spef=SPEF, banks=range(4)):
    return capture.subcircuit(capture.read_verilog(text or netlist()), capture.read_spef(spef), PINS, ORDER,
                              flop_banks=banks)


def cap(text, node):
    found = [float(line.split()[3]) for line in text.splitlines() if line.startswith("cload") and
             line.split()[1] == node]
    assert len(found) == 1, node
    return found[0]


def test_slice_holds_the_paths_and_flops():
    text, probes = build()
    cells = [line.split()[-1] for line in text.splitlines() if line.startswith("x")]
    assert cells.count("sg13g2_dfrbpq_1") == 60
    assert cells.count("sg13g2_inv_1") == 60
    assert cells.count("sg13g2_lgcp_1") == 4 and cells.count("sg13g2_dlygate4sd3_1") == 4
    assert cells.count("sg13g2_buf_1") == 15 and cells.count("sg13g2_buf_4") == 1
    assert "sg13g2_and2_1" not in cells
    assert probes[(2, 7)] == ("n_net7", "n_flop_clock_2_7")
    header = text.splitlines()[0].split()
    assert header[:3] == [".subckt", "decimator_capture", "clk"] and "q3_14" in header and header[-2:] == ["vdd", "vss"]


def test_pins_follow_the_cell_order():
    text, _ = build()
    flop = next(line for line in text.splitlines() if line.startswith("xbank_1_5_"))
    assert flop.split()[1:] == ["q1_5", "n_flop_clock_1_5", "n_net5", "reset_n", "vdd", "vss", "sg13g2_dfrbpq_1"]
    gate = next(line for line in text.splitlines() if line.startswith("xbank_gate_3"))
    assert gate.split()[1:] == ["n_bank_gated_3_", "n_clock_root", "gate", "vdd", "vss", "sg13g2_lgcp_1"]


def test_wire_and_outside_loads_in_farads():
    text, _ = build()
    # 2 fF of wire and the popcount gate's 2 fF pin outside the slice
    assert cap(text, "n_net0") == pytest.approx(4e-15, rel=1e-3)
    assert cap(text, "n_clock_root") == pytest.approx(4e-15, rel=1e-3)
    assert cap(text, "n_bank_clk_2_") == pytest.approx(10e-15, rel=1e-3)
    # bank 0 bit 0's output drives the popcount gate alone
    assert cap(text, "q0_0") == pytest.approx(2e-15, rel=1e-3)


def test_femtofarad_units():
    text, _ = build(spef=SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert cap(text, "n_bank_clk_2_") == pytest.approx(0.010e-15, rel=1e-3)


def test_banks_left_out_become_pin_loads():
    text, probes = build(banks=[1])
    cells = [line.split()[-1] for line in text.splitlines() if line.startswith("x")]
    assert cells.count("sg13g2_dfrbpq_1") == 15
    header = text.splitlines()[0].split()
    assert "q1_0" in header and "q0_0" not in header
    # three flops' D pins and the popcount gate on bit 0's net, flop 0_0's clock pin on its inverter
    assert cap(text, "n_net0") == pytest.approx(2e-15 + 3 * 1.5e-15 + 2e-15, rel=1e-3)
    assert cap(text, "n_flop_clock_0_0") == pytest.approx(3e-15, rel=1e-3)
    assert probes[(0, 0)] == ("n_net0", "n_flop_clock_0_0")
    with pytest.raises(SliceError):
        build(banks=[4])


def test_missing_flop_fails():
    with pytest.raises(SliceError, match="missing"):
        build(netlist(skip=(3, 9)))


def test_logic_in_the_clock_path_fails():
    with pytest.raises(SliceError, match="clock path"):
        build(netlist(gate_cell="sg13g2_and2_1"))


def test_logic_ahead_of_a_bank_fails():
    text = netlist().replace("sg13g2_buf_1 input4 (.A(bits[4]), .X(net4));",
                             "sg13g2_and2_1 input4 (.A(bits[4]), .B(clock_root), .X(net4));")
    with pytest.raises(SliceError, match="lies between"):
        build(text)


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(SliceError):
        capture.read_spef(SPEF.replace("*C_UNIT 1 PF\n", ""))
    with pytest.raises(SliceError):
        capture.read_spef("*SPEF\n*C_UNIT 1 PF\n")
    with pytest.raises(SliceError):
        capture.read_verilog("module m; endmodule")
    with pytest.raises(SliceError):
        capture.read_pin_capacitance("library (x) { }")
    with pytest.raises(SliceError):
        capture.read_subcircuit_pins("* nothing\n")
    with pytest.raises(SliceError, match="missing"):
        capture.build(tmp_path, tmp_path / "none.lib", tmp_path / "none.spice")


def test_liberty_and_cell_library_readers():
    liberty = """library (kit) {
  capacitive_load_unit (1,pf);
  cell (sg13g2_buf_1) {
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
    }
    pin (X) {
      direction : "output";
    }
  }
}"""
    assert capture.read_pin_capacitance(liberty) == {"sg13g2_buf_1": {"A": pytest.approx(2.5e-15)}}
    assert capture.read_subcircuit_pins(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n") == {
        "sg13g2_buf_1": ["X", "A", "VDD", "VSS"]}


def test_clock_input_loads_the_root_buffer():
    instances = capture.read_verilog(netlist())
    text = capture.clock_input(instances, capture.read_spef(SPEF), PINS, ORDER)
    lines = text.splitlines()
    assert lines[0] == ".subckt decimator_clock_input clk vdd vss"
    assert [line.split()[-1] for line in lines if line.startswith("x")] == ["sg13g2_buf_4"]
    # 4 fF of wire and four gates' 5 fF clock pins behind the root buffer, 1 fF of wire on clk itself
    assert cap(text, "n_clock_root") == pytest.approx(24e-15, rel=1e-3)
    assert cap(text, "clk") == pytest.approx(1e-15, rel=1e-3)


def test_clock_input_needs_a_load():
    instances = capture.read_verilog(netlist().replace(".A(clk)", ".A(clock_far)"))
    with pytest.raises(SliceError, match="drives no cell"):
        capture.clock_input(instances, capture.read_spef(SPEF), PINS, ORDER)
