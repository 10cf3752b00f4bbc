"""Input-referred noise shares of every device from the spectra that the noise deck writes."""

import re
from pathlib import Path

import numpy as np

from noovar import spice

# group of each device by the path of its instance, first match wins
GROUPS = [
    ("source", r"rsource$"),
    ("Rin", r"xrc\.xrin\."),
    ("DAC and XORs", r"(xdac|xbit\d+)\."),
    ("OTA, Rz, Cint, bias mirror and switches", r"(xota|xrc\.xrz|xrc\.xcint|xbias\.xota|xswitches)\."),
    ("V-to-I and its bias", r"(xvi|xbias\.xvi|xbias\.xmaster)\."),
    ("ring masters", r"xvco\."),
    ("ring starving pmos", r"xprobe_p\d+\."),
    ("ring starving nmos", r"xprobe_n\d+\."),
    ("dc servo", r"rservo$"),
]
INTEGRATOR_SIDE = ("source", "Rin", "DAC and XORs", "OTA, Rz, Cint, bias mirror and switches")
AFTER_INTEGRATOR = ("V-to-I and its bias", "ring masters", "ring starving pmos", "ring starving nmos")
FLICKER = re.compile(r"flicker|1/f|1overf")


def read_raw(path):
    """Names and values of an ngspice binary raw file of one real plot: (names, array of points by variables)."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing, so the deck wrote no spectra")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise spice.SimulationError(f"{path} has no binary section")
    header = blob[:marker].decode(errors="replace")
    if not re.search(r"(?m)^Flags: real", header):
        raise spice.SimulationError(f"{path} holds no real plot")
    count = re.search(r"(?m)^No\. Variables: (\d+)", header)
    points = re.search(r"(?m)^No\. Points: (\d+)", header)
    listed = header.split("Variables:\n", 1)
    if not count or not points or len(listed) != 2:
        raise spice.SimulationError(f"{path} has a garbled header")
    names = []
    for line in listed[1].split("\n"):
        fields = line.strip("\n").split("\t")
        if len(fields) >= 3 and fields[1].strip().isdigit():
            names.append(fields[2].strip())
    count, points = int(count.group(1)), int(points.group(1))
    data = blob[marker + len(b"Binary:\n"):]
    if len(names) != count or len(data) != 8 * count * points:
        raise spice.SimulationError(f"{path} lists {len(names)} of {count} variables and holds {len(data)} bytes "
                                    f"for {points} points")
    return names, np.frombuffer(data, dtype="<f8").reshape(points, count)


def device_spectra(names, values):
    """frequency, gain from vin to the output, and {device: (density at the output, its flicker part)}."""
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, []).append(index)
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in columns:
            raise spice.SimulationError(f"the spectra hold no {needed}")
    frequency = values[:, columns["frequency"][0]]
    inoise = values[:, columns["inoise_spectrum"][0]]
    onoise = values[:, columns["onoise_spectrum"][0]]
    if len(frequency) < 4 or np.any(np.diff(frequency) <= 0):
        raise spice.SimulationError("the spectra's frequencies do not rise")
    if not np.all(np.isfinite(values)) or np.any(inoise <= 0) or np.any(values[:, 1:] < 0):
        raise spice.SimulationError("the spectra hold a negative, zero or non-finite density")

    devices = [name[len("onoise_"):] for name in columns if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = set(devices)
    # a device's own terms are listed after it as DEVICE_TERM; a name that extends a listed device is such a term
    parts = {device: [] for device in devices}
    for device in devices:
        for cut in [match.start() for match in re.finditer("_", device)]:
            if device[:cut] in totals:
                parts[device[:cut]].append(device)
                totals.discard(device)
                break
    spectra = {}
    for device in sorted(totals):
        total = values[:, columns["onoise_" + device][0]]
        flicker_power = np.zeros_like(total)
        for term in parts[device]:
            if FLICKER.search(term[len(device):]):
                for index in columns["onoise_" + term]:
                    flicker_power = flicker_power + values[:, index] ** 2
        spectra[device] = (total, np.sqrt(flicker_power))
    if not spectra:
        raise spice.SimulationError("the spectra hold no device")
    return frequency, onoise / inoise, spectra


def in_band_uv(frequency, density):
    return 1e6 * float(np.sqrt(np.trapezoid(density ** 2, frequency)))


def shares(frequency, gain, spectra):
    """{device: (input-referred uVrms over the band, flicker part of its power)}."""
    found = {}
    for device, (total, flicker) in spectra.items():
        share = in_band_uv(frequency, total / gain)
        flicker_share = in_band_uv(frequency, np.minimum(flicker, total) / gain)
        found[device] = (share, (flicker_share / share) ** 2 if share > 0 else 0.0)
    return found


def check_sum(found, total_uv, tolerance=0.01):
    """The devices' shares must add, as powers, to the deck's own total."""
    summed = float(np.sqrt(sum(share ** 2 for share, _ in found.values())))
    if not total_uv > 0 or abs(summed / total_uv - 1) > tolerance:
        raise spice.SimulationError(f"the devices add to {summed:.2f} uV against the deck's {total_uv:.2f} uV")
    return summed


def group_of(device):
    for group, pattern in GROUPS:
        if re.search(pattern, device):
            return group
    return "other"


def groups(found):
    """{group: uVrms}, adding the shares of each group as powers."""
    power = {}
    for device, (share, _) in found.items():
        name = group_of(device)
        power[name] = power.get(name, 0.0) + share ** 2
    return {name: float(np.sqrt(value)) for name, value in power.items()}


def side_uv(grouped, names):
    return float(np.sqrt(sum(grouped.get(name, 0.0) ** 2 for name in names)))


def ranked(found, count=5):
    """The count largest (device, uV, flicker part), largest first."""
    order = sorted(found.items(), key=lambda item: item[1][0], reverse=True)
    return [(device, share, flicker) for device, (share, flicker) in order[:count]]


# names of the extracted ring's devices

def _devices(text, cell):
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)
    if not found:
        raise spice.SimulationError(f"the netlist holds no {cell}")
    devices = {}
    for line in found.group(0).split("\n"):
        words = line.split("$")[0].split(";")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        plain = [k for k, word in enumerate(words) if "=" not in word]
        if len(plain) < 3:
            continue
        model = words[plain[-1]].lower()
        nets = tuple(word.lower() for word in words[1:plain[-1]])
        devices[words[0].lower()] = (model, nets)
    return devices


def extracted_names(netlist_text, schematic_text, cell="noovar_vco"):
    """{extracted instance: schematic instance} for the devices whose model and nets match exactly one."""
    schematic = {}
    for name, key in _devices(schematic_text, cell).items():
        schematic.setdefault(key, []).append(name)
    names = {}
    for name, key in _devices(netlist_text, cell).items():
        if len(schematic.get(key, [])) == 1:
            names[name] = schematic[key][0]
    return names


def display_name(device, names, instance="xvco"):
    """The device's schematic path where its ring instance was extracted under another name."""
    found = re.match(rf"^(n\.{instance}\.)(x\w+)(\..*)$", device)
    if not found or found.group(2) not in names or names[found.group(2)] == found.group(2):
        return device
    return f"{found.group(1)}{names[found.group(2)]}{found.group(3)} (extracted {found.group(2)})"
