"""The trimmed ring, the real sampler and the DAC into the routed decimator's bank flops on transistors: every word a
bank takes against the bits that the DAC was fed for that sample, in open-loop test mode and at a high tuning input."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from noovar import capture, capture_check, spice, trim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build" / "decimator" / "results" / "ihp-sg13g2" / "decimator" / "base"
KIT_CELLS = spice.KIT / "libs.ref" / "sg13g2_stdcell"
LIBERTY = KIT_CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
LIBRARY = KIT_CELLS / "spice" / "sg13g2_stdcell.spice"

TS = 2e-9
STAGES = 15
VREFP = 1.2
VCM = 0.6
# one run with the tuning input at vmid in test mode, one at a high input with the loop's test mode off
RUNS = (("open", 0.6, True), ("tuned", 0.74, False))
SETTLE_SAMPLES = 4
CYCLES = 57
INPUT_WIRE = "5f"
# clk starts two edges before rst_n rises, and rst_n rises 1 ns after an edge, away from the edges of both ranks
# and of the banks
FIRST_EDGE = trim.RELEASE_NS * 1e-9 - 3e-9
# Bank 3 alone runs on transistors, and the other banks stay as Liberty pin loads. It captures within 3 ps of the
# earliest bank at slow_cold (2.14 ns after the rising edge of clk, bank 1 2.23 ns). With all four the deck took
# 5.7 cpu s a simulated ns at slow_cold against 3.5 with bank 3 alone, so two runs would pass 25 cpu minutes.
BANKS = (3,)
LONGEST_MINUTES = 25


def vector(node):
    """The deck's name of a probe node of the capture slice."""
    if node == "clk" or node.startswith("q"):
        return node
    if node.startswith("bits"):
        return f"b{node[4:]}"
    return f"xcapture.{node}"


def saved(probes, banks=BANKS):
    """clk, the xor outputs, then each simulated bank's flop outputs and flop clocks."""
    names = ["clk"] + [f"x{k}" for k in range(STAGES)]
    for bank in banks:
        names += [f"q{bank}_{k}" for k in range(STAGES)]
        names += [vector(probes[(bank, k)][1]) for k in range(STAGES)]
    return " ".join(f"v({name})" for name in names)


def first_compared():
    """The instant from which the first rising edge of clk launches a compared sample."""
    return trim.RELEASE_NS * 1e-9 + SETTLE_SAMPLES * TS


def stop_time():
    """The end of a run: the last compared sample's bits read, its capture and the next one that ends its hold."""
    first = FIRST_EDGE + TS * math.ceil((first_compared() - FIRST_EDGE) / TS)
    return first + (CYCLES + 1) * TS + 0.5e-9


def deck(prefix, vdd, trim_code, vtune, test_open, slice_text, probes, banks=BANKS):
    """The ring trimmed to trim_code at tuning input vtune, with the sampler, the dac and the capture slice."""
    text = trim.deck(prefix, vdd, temperature=None, trim_code=trim_code, vtune=vtune, test_open=test_open,
                     flop_loads=False)
    text = "\n".join(line for line in text.split("\n") if not line.startswith("cload"))
    phases = " ".join(f"p{k}" for k in range(STAGES))
    bits = " ".join(f"x{k}" for k in range(STAGES))
    buffered = " ".join(f"b{k}" for k in range(STAGES))
    outputs = " ".join(f"q{bank}_{k}" for bank in banks for k in range(STAGES))
    wires = "\n".join(f"cwire{k} b{k} 0 {INPUT_WIRE}" for k in range(STAGES))
    vectors = saved(probes, banks)
    body = text + f"""
* sampler, dac into a held summing node, and the decimator's capture path
vreference vrefp 0 {VREFP}
vreferencen vrefn 0 0
vcommon sum 0 {VCM}
vclocksource clocksource 0 pulse(0 {vdd} {FIRST_EDGE - 25e-12:.6g} 50p 50p {TS / 2 - 50e-12:.6g} {TS:.6g})
rclock clocksource clk 50
xsampler clk rst_n {phases} {bits} {buffered} run vrefp vrefn vdd 0 noovar_sampler
xdac {bits} sum vrefp 0 noovar_dac
{wires}
{slice_text}
xcapture clk {buffered} rst_n vdd {outputs} vdd 0 decimator_capture
"""
    return body + capture_check.missing_cells(body, LIBRARY.read_text()) + f"""
.save {vectors}
.tran 20p {stop_time():.6g} uic
.option klu
.control
* reltol 1e-3 takes half the cpu of 1e-4. A phase edge swept through rank 1's sampling instant at slow_cold gave
* about the same clock to q at both, up to 1.4 to 1.6 ns within 1 ps of it, and the banks' clock edges moved by 10 ps.
option reltol=1e-3 method=gear
set wr_singlescale
run
wrdata capture.txt {vectors}
.endc
"""


def check(path, vdd, banks=BANKS, cycles=CYCLES):
    """The comparison of one run's record, its columns in the order that saved() gives."""
    time, signals = capture_check.read_record(path, 1 + STAGES + 2 * STAGES * len(banks))
    flops = {}
    for index, bank in enumerate(banks):
        start = 1 + STAGES + 2 * STAGES * index
        flops[bank] = (signals[start:start + STAGES], signals[start + STAGES:start + 2 * STAGES])
    return capture_check.compare(time, signals[0], signals[1:1 + STAGES], flops, first_compared(), cycles, vdd, VREFP)


def word_text(word):
    return "".join(str(bit) for bit in reversed(word))


def main():
    begun = os.times()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/capture")).resolve()
    corner = spice.corner_from_environment()
    vdd = corner["vdd"]
    prefix = spice.prefix(**corner)
    if not RESULTS.is_dir():
        raise capture_check.CaptureError(f"{RESULTS} is missing; make decimator builds the routed decimator")
    slice_text, probes = capture.build(RESULTS, LIBERTY, LIBRARY, flop_banks=BANKS)

    trimmed = trim.procedure(prefix, folder / "trim", vdd, confirm=False)
    print(f"trim_code = {trimmed['code']}")
    print(f"trim_cpu_s = {trimmed['cpu_s']:.1f}")

    results = {}
    for name, vtune, test_open in RUNS:
        text = deck(prefix, vdd, trimmed["code"], vtune, test_open, slice_text, probes)
        _, seconds = spice.run(text, folder / name, "capture", minutes=LONGEST_MINUTES)
        print(f"cpu_s_{name} = {seconds:.1f}")
        results[name] = check(folder / name / "capture.txt", vdd)

    for name, result in results.items():
        for wrong in result["mismatches"]:
            print(f"{name}: bank {wrong['bank']} took {word_text(wrong['taken'])} for the sample launched at "
                  f"{wrong['launch'] * 1e9:.3f} ns, fed {word_text(wrong['fed'])}, bits {wrong['bits']}")
        print(f"mismatches_{name} = {len(result['mismatches'])}")
    print(f"capture_mismatches = {sum(len(result['mismatches']) for result in results.values())}")
    print(f"captures = {sum(result['captures'] for result in results.values())}")
    print(f"mean_code_open = {results['open']['mean_code']:.4f}")
    print(f"mean_code_tuned = {results['tuned']['mean_code']:.4f}")
    print(f"latest_bit_ns = {max(result['latest_bit_s'] for result in results.values()) * 1e9:.4f}")
    print(f"capture_earliest_ns = {min(result['capture_earliest_s'] for result in results.values()) * 1e9:.4f}")
    ended = os.times()
    cpu = sum(ended[k] - begun[k] for k in range(4))
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, trim.TrimError, capture.SliceError, capture_check.CaptureError, ValueError) as error:
        print(f"capture failed: {error}", file=sys.stderr)
        sys.exit(1)
