"""The words that the decimator's bank flops take, against the bits that the DAC was fed for the same sample, read
from a transient of the sampler into the routed capture path."""

import re
from pathlib import Path

import numpy as np

BITS = 15
# a level this close to its threshold, as a fraction of the threshold, is neither bit
MARGIN = 0.1
# a bank capture belongs to the latest rising edge of clk at least this long before it
LEAST_LEAD = 0.8e-9
# rising edges of clk whose spacing strays this far from the median mean a lost or extra edge
PERIOD_TOLERANCE = 0.1


class CaptureError(ValueError):
    pass


def read_record(path, signals):
    """Time and the signal columns of a wrdata file written with wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise CaptureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != signals + 1:
            raise CaptureError(f"{path} line {number} holds {len(words)} columns, not {signals + 1}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise CaptureError(f"{path} line {number} is not a row of numbers") from error
    if len(rows) < 2:
        raise CaptureError(f"{path} holds fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CaptureError(f"{path} holds a value that is not a number")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise CaptureError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1:].T


def crossings(time, wave, threshold, rising=True):
    """Times where wave crosses threshold in one direction, linearly interpolated."""
    before, after = wave[:-1], wave[1:]
    if rising:
        found = np.nonzero((before < threshold) & (after >= threshold))[0]
    else:
        found = np.nonzero((before > threshold) & (after <= threshold))[0]
    fraction = (threshold - before[found]) / (after[found] - before[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def level(time, wave, instant, threshold, name, margin=MARGIN):
    """The bit that wave holds at instant. A level within margin of the threshold raises."""
    if not time[0] <= instant <= time[-1]:
        raise CaptureError(f"{name} is read at {instant * 1e9:.3f} ns, outside the record")
    value = float(np.interp(instant, time, wave))
    if abs(value - threshold) <= margin * threshold:
        raise CaptureError(f"{name} reads {value:.3f} V at {instant * 1e9:.3f} ns, undecided against "
                           f"{threshold:.3f} V")
    return int(value > threshold)


def clock_edges(time, clock, threshold):
    """Rising edges of clk, checked for an even spacing."""
    edges = crossings(time, clock, threshold)
    if len(edges) < 3:
        raise CaptureError(f"clk holds {len(edges)} rising edges")
    spacing = np.diff(edges)
    period = float(np.median(spacing))
    stray = np.nonzero(np.abs(spacing - period) > PERIOD_TOLERANCE * period)[0]
    if len(stray):
        raise CaptureError(f"clk rises at {edges[stray[0]] * 1e9:.3f} ns and then {spacing[stray[0]] * 1e9:.3f} ns "
                           f"later, against a period of {period * 1e9:.3f} ns")
    return edges


def launch(launches, capture, least_lead=LEAST_LEAD):
    """Index of the rising edge of clk that launched the bits a capture takes."""
    index = int(np.searchsorted(launches, capture - least_lead, side="right")) - 1
    if index < 0:
        raise CaptureError(f"no rising edge of clk lies {least_lead * 1e9:.2f} ns before the capture at "
                           f"{capture * 1e9:.3f} ns")
    return index


def fed_words(time, bits, launches, samples, threshold):
    """{sample: word} of the bits that the DAC was fed, read at the next rising edge, before the early rank clears
    them."""
    return {n: tuple(level(time, bit, launches[n + 1], threshold, f"x{k} of sample {n}") for k, bit in enumerate(bits))
            for n in samples}


def flop_bits(time, output, clock, launches, samples, threshold, name):
    """{sample: (capture time, bit)} of one flop, each bit read halfway between its capture and the next."""
    captures = crossings(time, clock, threshold)
    taken = {}
    for this, following in zip(captures, captures[1:]):
        if this - LEAST_LEAD < launches[samples[0]]:
            continue
        sample = launch(launches, this)
        if sample not in samples:
            continue
        if sample in taken:
            raise CaptureError(f"{name} captures sample {sample} twice, at {taken[sample][0] * 1e9:.3f} and "
                               f"{this * 1e9:.3f} ns")
        taken[sample] = (this, level(time, output, (this + following) / 2, threshold, f"{name} after sample {sample}"))
    lost = [n for n in samples if n not in taken]
    if lost:
        raise CaptureError(f"{name} holds no capture of sample {lost[0]} that a later one follows")
    return taken


def compare(time, clock, bits, banks, first, count, vdd, vrefp):
    """Every simulated bank's word against the fed bits for count samples from the first rising edge of clk after
    first. banks maps a bank to its 15 flop outputs and the 15 flop clock nodes."""
    if len(bits) != BITS or any(len(outputs) != BITS or len(clocks) != BITS for outputs, clocks in banks.values()):
        raise CaptureError(f"a word needs {BITS} bits, flops and flop clocks")
    if not banks:
        raise CaptureError("no bank to compare")
    launches = clock_edges(time, clock, vdd / 2)
    start = int(np.searchsorted(launches, first))
    samples = range(start, start + count)
    if samples[-1] + 1 >= len(launches):
        raise CaptureError(f"the record holds {len(launches) - start} rising edges of clk after "
                           f"{first * 1e9:.3f} ns, not {count + 1}")
    fed = fed_words(time, bits, launches, samples, vrefp / 2)

    mismatches, leads = [], []
    for bank, (outputs, clocks) in sorted(banks.items()):
        taken = [flop_bits(time, output, flop_clock, launches, samples, vdd / 2, f"bank {bank} flop {k}")
                 for k, (output, flop_clock) in enumerate(zip(outputs, clocks))]
        for n in samples:
            word = tuple(flop[n][1] for flop in taken)
            leads += [flop[n][0] - launches[n] for flop in taken]
            if word != fed[n]:
                wrong = [k for k in range(BITS) if word[k] != fed[n][k]]
                mismatches.append({"bank": bank, "sample": n, "launch": launches[n], "fed": fed[n], "taken": word,
                                   "bits": wrong})

    # latest change of a fed bit after the edge that launched it
    window = (launches[start], launches[start + count])
    latest = 0.0
    for bit in bits:
        changes = np.concatenate([crossings(time, bit, vrefp / 2, rising) for rising in (True, False)])
        for change in changes[(changes >= window[0]) & (changes < window[1])]:
            latest = max(latest, change - launches[np.searchsorted(launches, change, side="right") - 1])

    return {"mismatches": mismatches, "captures": count * len(banks),
            "mean_code": float(np.mean([sum(fed[n]) for n in samples])), "latest_bit_s": latest,
            "capture_earliest_s": min(leads), "launches": launches[start:start + count]}


def defined_cells(text, folder=".", depth=4):
    """Names of the subcircuits that a deck defines, its included files followed. folder is where the deck lies."""
    names = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    if depth == 0:
        return names
    for included in re.findall(r"(?im)^\.include\s+\"?([^\"\s]+)\"?", text):
        path = Path(folder) / included
        if not path.is_file():
            raise CaptureError(f"{path}, included by the deck, is missing")
        names |= defined_cells(path.read_text(errors="replace"), path.parent, depth - 1)
    return names


def missing_cells(deck, library):
    """The kit library's subcircuits that the deck instantiates but neither defines nor includes, as text."""
    blocks = {name.lower(): body for body, name in
              re.findall(r"(?ims)^(\.subckt\s+(\S+).*?^\.ends\b[^\n]*)", library)}
    used = {line.split()[-1].lower() for line in deck.split("\n") if re.match(r"(?i)x\S*\s", line)}
    wanted = sorted(used & set(blocks) - defined_cells(deck))
    return "\n".join(blocks[name] for name in wanted) + ("\n" if wanted else "")
