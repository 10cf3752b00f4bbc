# Noovar

Noovar is an IHP SG13G2 hard macro that digitizes the output-voltage error of a buck regulator's sense loop. It is a
second-order continuous-time delta-sigma modulator whose 4-bit quantizer is a 15-stage current-starved ring VCO,
sampled by standard-cell flip-flops at 500 MHz, converting an 8 MHz band. One active-RC integrator drives the VCO,
whose phase integration lifts the loop to second order. XORs of successive phase samples give 15 bits that drive a
15-element rppd resistor DAC directly, so the ring's rotation shapes element mismatch, and whose sum is the output
code (0 to 15, 7.5 at 125 MHz).

```
 vin ─1k(bench)─ Rin ──┬──────────────┐
                       │  Rz    Cint  │
       15 x Rdac, Rfix ┼──/\/───||────┤
              ▲        │    OTA       │ vint            vmid (test_open)
              │        └──(-)  ───────┴── TG ──┬────────┴── V-to-I ── trim[4:0]
              │    vcm ───(+)                  │                │ ictl
              │                                │   15-stage ring + buffers ── p[14:0]
   x[14:0]    └── 15 XOR (on vrefp) ◄── rank 2 (early clock) ◄── rank 1 flip-flops ◄── clk
                  └──► bits[14:0] to the decimator
```

The nominal transfer is inverting: the mean code is 7.5 − 20/V · (vin − 0.6 V) over the input range 0.35 to
0.85 V.

## Results

RESULTS_TABLE

## Running it

The project needs the `signoff` command (the project's sign-off tool), ngspice 45 with the kit's OSDI models, and
the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. Until every row is
met the verdict is SIGNOFF OPEN, and `signoff/pending` lists what is open and why.

On a fresh machine:

```
python3 -m pip install -r requirements.txt && make tables && make test    # kit tables and the tests
make typical                                                             # whole modulator at typical, vin = 0.55 V
```

`.ci/run` does the first line, then `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`.

CPU_TABLE

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level `noovar` |
| benches/ | ngspice decks and the command benches that signoff runs |
| noovar/ | measurement code, the trim procedure and block simulations |
| model/ | the modulator model |
| scripts/ | the kit sweeps that write the gm/ID and delay tables into build/tables |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and notes on design failures |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vin | analog in | 0.35 to 0.85 V | input, through a 1 kΩ source |
| vcm | reference | 0.60 V | integrator common mode |
| vmid | reference | 0.60 V | tuning voltage in open-loop test mode |
| vrefp, vrefn | reference | 1.20 V, 0 V | DAC references and the XORs' supply |
| ibias | analog in | 20 µA sunk | bias |
| clk | digital in | 500 MHz | sampler clock |
| rst_n | digital in | low active | holds the ring, clears the sampler and resets the integrator |
| test_open | digital in | high active | ties the tuning input to vmid and holds the integrator in reset |
| trim[4:0] | digital in | | VCO bias trim, mid code 16 |
| bits[14:0] | digital out | | XOR outputs, buffered, to the decimator |
| vdd, vddd | supply | 1.14 to 1.26 V | analog and sampler supplies, one rail outside the macro |
| vss | supply | 0 V | ground |
