"""Trim search of the ring VCO in open-loop test mode at 27 C."""

import os
import re
import subprocess
from pathlib import Path

from noovar import measure, spice

TARGET_CODE = 7.5
BASE_UNITS = 30
MID_TRIM = 16
CODES = range(32)
MOST_RUNS = 6
RELEASE_NS = 16
RUN_NS = RELEASE_NS + 24
SETTLE_NS = RELEASE_NS + 2
LEAST_PHASES = 5
TEMPERATURE = 27


class TrimError(RuntimeError):
    pass


def select(mean_codes, target=TARGET_CODE):
    """The trim code whose mean code is nearest target; a tie goes to the lower trim code."""
    if not mean_codes:
        raise TrimError("no measured trim code to choose from")
    for code, value in mean_codes.items():
        if value is None or value != value:
            raise TrimError(f"trim code {code} has no measurement")
    return min(sorted(mean_codes), key=lambda code: abs(mean_codes[code] - target))


def next_code(mean_codes, target=TARGET_CODE):
    """The next code to measure, or None once the nearest code is bracketed."""
    if not mean_codes:
        return MID_TRIM
    below = [c for c, m in mean_codes.items() if m <= target]
    above = [c for c, m in mean_codes.items() if m >= target]
    if below and above and min(above) - max(below) <= 1:
        return None
    if len(mean_codes) == 1:
        (code, value), = mean_codes.items()
        guess = round((BASE_UNITS + code) * target / value - BASE_UNITS) if value > 0 else max(CODES)
        guess = min(max(guess, min(CODES)), max(CODES))
        if guess == code:
            guess = code + 1 if value < target else code - 1
        return guess if guess in CODES else None
    if not above:
        top = max(mean_codes)
        return top + 1 if top < max(CODES) else None
    if not below:
        bottom = min(mean_codes)
        return bottom - 1 if bottom > min(CODES) else None
    low, high = max(below), min(above)
    return (low + high) // 2


def deck(prefix, vdd, temperature=TEMPERATURE, trim_code=0, vtune=0.6, test_open=True):
    phases = " ".join(f"p{k}" for k in range(15))
    trims = " ".join(f"trim{k}" for k in range(5))
    flops = "\n".join(f"xflop{k} q{k} clock p{k} vdd vdd 0 sg13g2_dfrbpq_1" for k in range(15))
    levels = "\n".join(f".param trim_level{k} = {vdd * ((trim_code >> k) & 1)}" for k in range(5))
    sources = "\n".join(f"vtrim{k} trim{k} 0 dc {{trim_level{k}}}" for k in range(5))
    return f"""* ring vco trim search
{prefix}
{f".temp {temperature}" if temperature is not None else ""}
.option method=gear reltol=1e-4 itl1=400
vsupply vdd 0 pwl(0 0 1n {vdd})
.param vtune_level = {vtune}
.param test_level = {vdd if test_open else 0}
{levels}
vmid_source vmid_ideal 0 0.6
rmid vmid_ideal vmid 200
vtune_source vtune_ideal 0 {{vtune_level}}
rtune vtune_ideal vint 50
vtest test_open 0 {{test_level}}
vclock clock 0 0
vreset rst_n 0 pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.05}n {vdd})
{sources}
ibench ibias 0 pwl(0 0 1n 20u)
xbias ibias iota ivi vdd 0 noovar_bias
xota_bias iota iota 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xvi vint vmid test_open {trims} ictl ivi vdd 0 noovar_vi
xvco ictl rst_n {phases} vdd 0 noovar_vco
{flops}
"""


class Simulator:
    """One ngspice process in pipe mode, fed one trim code at a time."""

    def __init__(self, text, folder, vdd, temperature=TEMPERATURE, name="trim"):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        self.temperature = temperature
        self.count = 0
        path = self.folder / f"{name}.sp"
        path.write_text(text + ".end\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=spice._userinit(self.folder), OMP_NUM_THREADS="1")
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(path)], cwd=self.folder, env=environment, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("set num_threads=1\nset wr_singlescale")

    def command(self, text):
        self.count += 1
        mark = f"end_of_command_{self.count}"
        self.process.stdin.write(f"{text}\necho {mark}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            raise TrimError(f"ngspice stopped in {self.folder}: {''.join(lines[-5:])}")
        text = "".join(lines)
        found = spice.ERROR.search(text)
        if found:
            raise TrimError(f"ngspice failed in {self.folder}: {found.group(0).strip()}")
        return text

    def period(self, levels, name, run_ns, settle_ns=SETTLE_NS):
        """Ring period with the deck's parameters set to levels, from a run of run_ns."""
        vectors = " ".join(f"v(p{k})" for k in range(15))
        alters = "\n".join(f"alterparam {key} = {value}" for key, value in levels.items())
        # the runs start from a supply ramp, since the operating point of the V-to-I with the flops often fails
        text = self.command(f"{alters}\nreset\ntran 5p {run_ns:.4g}n 0 20p uic\nwrdata {name} {vectors}")
        temperatures = re.findall(r"Doing analysis at TEMP = ([-\d.]+)", text)
        if not temperatures:
            raise TrimError(f"{name}: no transient ran")
        if self.temperature is not None and any(abs(float(t) - self.temperature) > 1e-6 for t in temperatures):
            raise TrimError(f"{name} did not run at {self.temperature} C: {temperatures}")
        return phase_period(self.folder / name, self.vdd / 2, settle_ns)

    def frequency(self, code):
        levels = {f"trim_level{k}": self.vdd * ((code >> k) & 1) for k in range(5)}
        return 1 / self.period(levels, f"code_{code}.txt", RUN_NS)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=30)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.process.kill()
        self.log.close()


def phase_period(path, threshold, settle_ns=SETTLE_NS):
    """Mean ring period over all 15 phases, rising crossings after the start-up."""
    columns = measure.read_columns(path, 16)
    times = columns[0]
    periods = []
    for k in range(15):
        try:
            periods.append(measure.period(times, columns[k + 1], threshold, start=settle_ns * 1e-9, minimum_periods=1))
        except measure.MeasureError:
            continue
    if len(periods) < LEAST_PHASES:
        raise TrimError(f"{path}: {len(periods)} of 15 phases hold a whole period after {settle_ns} ns")
    return sum(periods) / len(periods)


def procedure(prefix, folder, vdd, codes_only=False, extra=()):
    """Search the trim code nearest mean code 7.5. codes_only, a list of codes, measures those without a search."""
    begun = os.times()
    simulator = Simulator(deck(prefix, vdd), folder, vdd)
    measured = {}
    searched = list(codes_only or [])
    try:
        for code in searched:
            measured[code] = simulator.frequency(code)
        codes = {}
        for _ in range(0 if codes_only else MOST_RUNS):
            code = next_code(codes)
            if code is None or code in codes:
                break
            measured[code] = simulator.frequency(code)
            codes[code] = measure.mean_code(1 / measured[code])
            searched.append(code)
        for code in extra:
            if code not in measured:
                measured[code] = simulator.frequency(code)
    finally:
        simulator.close()
    ended = os.times()
    mean_codes = {code: measure.mean_code(1 / measured[code]) for code in measured}
    chosen = select({code: mean_codes[code] for code in searched})
    return {"code": chosen, "frequency_hz": measured[chosen], "mean_code": mean_codes[chosen], "measured": measured,
            "cpu_s": (ended.children_user - begun.children_user) + (ended.children_system - begun.children_system)}
