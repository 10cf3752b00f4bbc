import math

import numpy as np
import pytest

from noovar import noise, spice

FREQUENCY = np.geomspace(1e3, 8e6, 200)


def raw_file(path, columns, flags="real"):
    """An ngspice binary raw file of one plot with the given {name: values} in order."""
    names = list(columns)
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCY)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    data = np.column_stack([columns[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())
    return path


def plot(resistor=20e-9, device=10e-9, corner_hz=1e6, gain=4.0):
    """A flat resistor and a device with a flicker term, both at the output behind a flat gain."""
    flicker = device * np.sqrt(corner_hz / FREQUENCY)
    device_total = np.sqrt(device ** 2 + flicker ** 2)
    output = np.sqrt(resistor ** 2 + device_total ** 2)
    return {
        "frequency": FREQUENCY,
        "inoise_spectrum": output / gain,
        "onoise_n.xr.nr1": np.full_like(FREQUENCY, resistor),
        "onoise_n.xr.nr1_body thermal noise": np.full_like(FREQUENCY, resistor),
        "onoise_n.xm.nsg13_lv_nmos": device_total,
        "onoise_n.xm.nsg13_lv_nmos_flicker": flicker,
        "onoise_n.xm.nsg13_lv_nmos_idid": np.full_like(FREQUENCY, device),
        "onoise_spectrum": output,
    }


def shares(tmp_path, **given):
    names, values = noise.read_raw(raw_file(tmp_path / "spectra.raw", plot(**given)))
    return noise.shares(*noise.device_spectra(names, values))


def test_known_shares_and_flicker(tmp_path):
    found = shares(tmp_path)
    band = FREQUENCY[-1] - FREQUENCY[0]
    assert set(found) == {"n.xr.nr1", "n.xm.nsg13_lv_nmos"}
    assert found["n.xr.nr1"][0] == pytest.approx(1e6 * 20e-9 / 4 * math.sqrt(band), rel=1e-3)
    assert found["n.xr.nr1"][1] == 0
    # flicker power over the band is corner ln(f2/f1) against the white part's band
    flicker_power = 1e6 * math.log(FREQUENCY[-1] / FREQUENCY[0])
    expected = 1e6 * 10e-9 / 4 * math.sqrt(band + flicker_power)
    assert found["n.xm.nsg13_lv_nmos"][0] == pytest.approx(expected, rel=0.01)
    assert found["n.xm.nsg13_lv_nmos"][1] == pytest.approx(flicker_power / (band + flicker_power), rel=0.01)


def test_doubled_gain_halves_every_share(tmp_path):
    low = shares(tmp_path, gain=4.0)
    high = shares(tmp_path, gain=8.0)
    for device in low:
        assert high[device][0] == pytest.approx(low[device][0] / 2, rel=1e-6)


def test_groups_add_as_powers(tmp_path):
    found = {"rsource": (3.0, 0.0), "n.xrc.xrin.nr1": (4.0, 0.0), "n.xvi.xflip.nsg13_lv_pmos": (12.0, 0.3),
             "n.xprobe_p3.nsg13_lv_pmos": (5.0, 0.5)}
    grouped = noise.groups(found)
    assert noise.side_uv(grouped, noise.INTEGRATOR_SIDE) == pytest.approx(5.0)
    assert noise.side_uv(grouped, noise.AFTER_INTEGRATOR) == pytest.approx(13.0)


def test_garbled_spectra_fail(tmp_path):
    columns = plot()
    path = raw_file(tmp_path / "spectra.raw", columns)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(spice.SimulationError):
        noise.read_raw(path)
    with pytest.raises(spice.SimulationError):
        noise.read_raw(raw_file(tmp_path / "complex.raw", columns, flags="complex"))
    del columns["onoise_spectrum"]
    names, values = noise.read_raw(raw_file(tmp_path / "short.raw", columns))
    with pytest.raises(spice.SimulationError):
        noise.device_spectra(names, values)


def test_negative_density_fails(tmp_path):
    columns = plot()
    columns["onoise_n.xr.nr1"] = -columns["onoise_n.xr.nr1"]
    names, values = noise.read_raw(raw_file(tmp_path / "spectra.raw", columns))
    with pytest.raises(spice.SimulationError):
        noise.device_spectra(names, values)


SCHEMATIC = """.subckt noovar_vco ictl rst_n vdd vss
xmaster_n ictl ictl degeneration vss sg13_lv_nmos w=1u l=0.13u  $ master
xdegeneration degeneration vss vss rppd w=0.5u l=5.5u b=0
xmirror_n vbp ictl vss vss sg13_lv_nmos w=1u l=0.13u
xmaster_p vbp vbp vdd vdd sg13_lv_pmos w=3u l=0.13u
xstarve_p0 sp0 vbp vdd vdd sg13_lv_pmos w=3u l=0.13u
xstarve_p1 sp1 vbp vdd vdd sg13_lv_pmos w=3u l=0.13u
.ends noovar_vco
"""

EXTRACTED = """* noovar_vco, extracted
.subckt noovar_vco ictl rst_n vdd vss
X0 sp1 vbp vdd vdd sg13_lv_pmos ad=1p w=3u l=0.13u pre_layout=0
X1 vbp ictl vss vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
X2 vbp vbp vdd vdd sg13_lv_pmos w=3u l=0.13u pre_layout=0
X3 degeneration vss vss rppd l=5.5u w=0.5u b=0
X4 ictl ictl degeneration vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
X5 net7 vbp vdd vdd sg13_lv_pmos w=3u l=0.13u pre_layout=0
Cw0 degeneration ictl 1.6e-16
.ends
"""


def test_extracted_ring_devices_get_their_schematic_names():
    names = noise.extracted_names(EXTRACTED, SCHEMATIC)
    assert names == {"x0": "xstarve_p1", "x1": "xmirror_n", "x2": "xmaster_p", "x3": "xdegeneration",
                     "x4": "xmaster_n"}
    assert noise.display_name("n.xvco.x2.nsg13_lv_pmos", names) == "n.xvco.xmaster_p.nsg13_lv_pmos (extracted x2)"
    assert noise.display_name("n.xvco.x5.nsg13_lv_pmos", names) == "n.xvco.x5.nsg13_lv_pmos"
    assert noise.display_name("n.xvi.x2.nsg13_lv_pmos", names) == "n.xvi.x2.nsg13_lv_pmos"


def test_netlist_without_the_ring_fails():
    with pytest.raises(spice.SimulationError):
        noise.extracted_names(".subckt other a b\n.ends\n", SCHEMATIC)
