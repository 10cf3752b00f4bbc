"""Delays of the sampler's kit cells at the three corners, written to build/tables/sampler_delay.txt."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from noovar import spice  # noqa: E402

CORNERS = {
    "typical": {"process": "tt", "res": "typ", "cap": "typ", "temp": 27, "vdd": 1.2},
    "slow_cold": {"process": "ss", "res": "wcs", "cap": "wcs", "temp": -40, "vdd": 1.14},
    "fast_hot": {"process": "ff", "res": "bcs", "cap": "bcs", "temp": 105, "vdd": 1.26},
}

# a 5 ps limit moved the delays by at most 0.6 ps against 2 ps and runs in less than half the time
LARGEST_STEP = "5p"

FIGURES = [
    ("leaf_buf2_rise", "sg13g2_buf_2 driving 8 flop clocks and 12 fF, delay"),
    ("leaf_buf2_slew", "its 10 to 90 % rise"),
    ("leaf_buf4_rise", "sg13g2_buf_4 in the same place, delay"),
    ("leaf_buf4_slew", "its 10 to 90 % rise"),
    ("run_buf1_rise", "sg13g2_buf_1 driving 2 flop clocks and 4 fF, delay"),
    ("skew_dlygate_rise", "sg13g2_dlygate4sd1_1 driving two sg13g2_buf_2, delay"),
    ("skew_dlygate_slew", "its 10 to 90 % rise"),
    ("flop_q_rise", "sg13g2_dfrbpq_1 clock to q rising, loaded by a flop, an xor and 3 fF"),
    ("flop_q_fall", "sg13g2_dfrbpq_1 clock to q falling"),
    ("xor_rise", "sg13g2_xor2_1 a to x rising, into a dac element, a bit buffer and 3 fF"),
    ("xor_fall", "sg13g2_xor2_1 a to x falling"),
    ("xor_rise_slew", "xor output 10 to 90 % of vrefp rising"),
    ("xor_fall_slew", "xor output 90 to 10 % of vrefp falling"),
    ("xor_r_high", "xor output resistance high, kohm"),
    ("xor_r_low", "xor output resistance low, kohm"),
]


def element(name, a, b):
    nodes = [a] + [f"{name}_{j}" for j in range(1, 4)] + [b]
    return "\n".join(f"x{name}{j} {nodes[j]} {nodes[j + 1]} 0 rppd w=0.5u l=51u" for j in range(4))


def deck(corner):
    vdd = corner["vdd"]
    half = vdd / 2
    loads = "\n".join(f"xload{j} q_load{j} leaf2 0 reset vdd 0 sg13g2_dfrbpq_1" for j in range(7))
    loads4 = "\n".join(f"xload4_{j} q4_load{j} leaf4 0 reset vdd 0 sg13g2_dfrbpq_1" for j in range(8))
    return f"""* sampler cell delays
{spice.kit_header(**corner)}
.include {spice.STDCELLS}
vdd vdd 0 {vdd}
vrefp vrefp 0 1.2
vgnd ground 0 0.6
vreset reset 0 pwl(0 0 0.4n 0 0.45n {vdd})
vsource source 0 pulse(0 {vdd} 1n 40p 40p 0.96n 2n)
rsource source clock_in 100
xdriver clk clock_in vdd 0 sg13g2_buf_4

* leaves
xleaf2 leaf2 clk vdd 0 sg13g2_buf_2
xwire2 leaf2 0 cparasitic c=12f
xflop q leaf2 d reset vdd 0 sg13g2_dfrbpq_1
xtoggle d q vdd 0 sg13g2_inv_1
{loads}
xleaf4 leaf4 clk vdd 0 sg13g2_buf_4
xwire4 leaf4 0 cparasitic c=12f
{loads4}
xrunleaf leafrun clk vdd 0 sg13g2_buf_1
xwirerun leafrun 0 cparasitic c=4f
xrun0 qrun0 leafrun 0 reset vdd 0 sg13g2_dfrbpq_1
xrun1 qrun1 leafrun 0 reset vdd 0 sg13g2_dfrbpq_1

* skew gate
xskew skew clk vdd 0 sg13g2_dlygate4sd1_1
xskewload0 skew_out0 skew vdd 0 sg13g2_buf_2
xskewload1 skew_out1 skew vdd 0 sg13g2_buf_2
xwireskew skew 0 cparasitic c=4f

* q loads and the xor
xqload q_next leaf2 q reset vdd 0 sg13g2_dfrbpq_1
xwireq q 0 cparasitic c=3f
xbit x q 0 vrefp 0 sg13g2_xor2_1
xbuffer b x vdd 0 sg13g2_buf_1
xwirex x 0 cparasitic c=3f
{element("element", "x", "sense")}
vsense sense ground 0

.control
set num_threads=1
option reltol=1e-4 method=gear
tran 2p 10n 0 {LARGEST_STEP}
meas tran leaf_buf2_rise trig v(clk) val={half} rise=3 targ v(leaf2) val={half} rise=3
meas tran leaf_buf2_slew trig v(leaf2) val={0.1 * vdd} rise=3 targ v(leaf2) val={0.9 * vdd} rise=3
meas tran leaf_buf4_rise trig v(clk) val={half} rise=3 targ v(leaf4) val={half} rise=3
meas tran leaf_buf4_slew trig v(leaf4) val={0.1 * vdd} rise=3 targ v(leaf4) val={0.9 * vdd} rise=3
meas tran run_buf1_rise trig v(clk) val={half} rise=3 targ v(leafrun) val={half} rise=3
meas tran skew_dlygate_rise trig v(clk) val={half} rise=3 targ v(skew) val={half} rise=3
meas tran skew_dlygate_slew trig v(skew) val={0.1 * vdd} rise=3 targ v(skew) val={0.9 * vdd} rise=3
meas tran flop_q_rise trig v(leaf2) val={half} rise=3 targ v(q) val={half} rise=2
meas tran flop_q_fall trig v(leaf2) val={half} rise=4 targ v(q) val={half} fall=2
meas tran xor_rise trig v(q) val={half} rise=2 targ v(x) val=0.6 rise=2
meas tran xor_fall trig v(q) val={half} fall=2 targ v(x) val=0.6 fall=2
meas tran xor_rise_slew trig v(x) val=0.12 rise=2 targ v(x) val=1.08 rise=2
meas tran xor_fall_slew trig v(x) val=1.08 fall=2 targ v(x) val=0.12 fall=2
meas tran x_high avg v(x) from=6.5n to=6.9n
meas tran i_high avg i(vsense) from=6.5n to=6.9n
meas tran x_low avg v(x) from=8.5n to=8.9n
meas tran i_low avg i(vsense) from=8.5n to=8.9n
let r_high = (1.2 - x_high) / i_high / 1000
let r_low = x_low / (-i_low) / 1000
echo "leaf_buf2_rise = $&leaf_buf2_rise"
echo "leaf_buf2_slew = $&leaf_buf2_slew"
echo "leaf_buf4_rise = $&leaf_buf4_rise"
echo "leaf_buf4_slew = $&leaf_buf4_slew"
echo "run_buf1_rise = $&run_buf1_rise"
echo "skew_dlygate_rise = $&skew_dlygate_rise"
echo "skew_dlygate_slew = $&skew_dlygate_slew"
echo "flop_q_rise = $&flop_q_rise"
echo "flop_q_fall = $&flop_q_fall"
echo "xor_rise = $&xor_rise"
echo "xor_fall = $&xor_fall"
echo "xor_rise_slew = $&xor_rise_slew"
echo "xor_fall_slew = $&xor_fall_slew"
echo "xor_r_high = $&r_high"
echo "xor_r_low = $&r_low"
.endc
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corners", default=",".join(CORNERS))
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    results = {}
    names = arguments.corners.split(",")
    for name in names:
        corner = CORNERS[name]
        log, cpu = spice.run(deck(corner), out / "work" / f"sampler_{name}", "delay")
        found = spice.values(log)
        missing = [figure for figure, _ in FIGURES if figure not in found]
        if missing:
            raise spice.SimulationError(f"sampler delays at {name}: no value for {', '.join(missing)}")
        results[name] = found
        print(f"{name} cpu_s = {cpu:.1f}")
    lines = ["# sampler cells, delays and transitions in ps at 50 % of vdd, resistances in kohm",
             "# figure " + " ".join(names) + " description"]
    for figure, description in FIGURES:
        scale = 1 if figure.startswith("xor_r_") else 1e12
        row = " ".join(f"{results[name][figure] * scale:.1f}" for name in names)
        lines.append(f"{figure} {row} {description}")
    (out / "sampler_delay.txt").write_text("\n".join(lines) + "\n")
    print(f"wrote {out / 'sampler_delay.txt'}")


if __name__ == "__main__":
    main()
