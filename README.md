# gunradar mixer

A double-balanced Gilbert-type downconversion mixer for a 2.45 GHz Doppler radar sensor on
SKY130, from 1.62 to 1.98 V over -40 to 85 C. A pseudo-differential common-source
transconductor, linearized by derivative superposition (DS), drives a four-device nfet
switching quad with res_high_po loads. Cascoded pfet bleeding sources carry most of the
transconductor current, so the quad and the loads carry less of it. The IF output is
DC-coupled, because the Doppler band reaches down to DC.

```
 rf_p ─┐  input_network            mixer_core
 rf_n ─┴─ 100R term, MIM coupling ─ gp/gn ─ main nfet ─┐      ┌ bleed pfet + cascode ─ vdd
          gate bias resistors   ── ap/an ─ aux nfet  ─┴ tp/tn ┤
                                                              └ quad (4 nfet) ─ if_p/if_n ─ 2 pF
 iref ── bias: main, aux (trim0..2), bleed biases                RL res_high_po ─ vdd
 lo_p/lo_n ── lo_buffer ── lo_a/lo_b ── last inverters (in the core) ── quad gates
```

Every block is a hand-written SPICE subcircuit in `netlist/`, and the benches in `bench/`
are plain ngspice decks that include the top level `netlist/gunradar_mixer.spice`.

## Results

Schematic figures from the sign-off run `signoff run signoff/gunradar_mixer.toml` (worst over
the four locked corners tt, ss_hot, ss_cold, ff_cold, except where the row holds at tt only),
with the trim at code 4. Nothing here is from an extracted layout or from a model yet.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Conversion gain at 20 MHz IF | at least 10 dB | 13.6 dB | 13.6 dB (tt) | met |
| IIP3 | at least -4 dBm | +4.6 dBm | +2.5 dBm (ss_hot) | met |
| IIP3 over trim code 0 | at least 5 dB | 0.56 dB | tt only | unmet, pending |
| IF flatness, 30 MHz against 1 MHz | within 3 dB | +0.09 dB | +0.13 dB (ff_cold) | met |
| IF offset sigma, 30 samples | at most 20 mV | 3.8 mV | tt only | met |
| Total power | at most 17 mW | 12.7 mW | tt only | met |
| Zero-Doppler conversion gain (function) | at least 10 dB | 13.7 dB | 13.7 dB (tt) | met |
| Model gain error | within 0.5 dB | | | no model yet, pending |
| DSB noise figure, estimate (stretch) | at most 14 dB | 12.3 dB | 12.3 dB (ss_hot) | met |
| IIP2 of the model (stretch) | at least +40 dBm | | | no model yet |
| Load drop (project row) | at most 0.6 V | 0.44 V | 0.58 V (ff_cold) | met |

Against the typical budgets of *gunradar mixer: architecture* (Budgets): gain 13.6 dB (about 15 dB), IIP3 +4.6 dBm
(+4 dBm), trim effect 0.56 dB (5 dB), power 12.7 mW (11 mW). The
noise figure is an estimate from `.noise` at a static LO state, scaled for switching, as the
noise bench explains. `signoff/pending` lists every row and part that is not met or not built,
and `doc/design_notes.rst` explains the trim shortfall.

![two-tone IF spectrum at tt](doc/twotone_tt.png)
![IIP3 over trim code and tone level at tt](doc/iip3.png)

## Getting started

The project needs the tools of this kind of machine on PATH: ngspice, the SKY130 PDK at
`$PDK_ROOT/sky130A`, Python 3 with numpy and pytest, and `signoff`, the sign-off command.
The last line of `signoff run` decides: only `SIGNOFF PASS` is signed off, and
`SIGNOFF OPEN` means every failure is on the pending list.

On a fresh machine, the main job (the two-tone bench at tt) and the tests are:

```
python3 -m pip install -r requirements.txt && make sim BENCH=twotone CORNER=tt
python3 -m pip install -r requirements.txt && make test
```

`make test` is the test command that CI runs. CI (`.ci/run`) then runs `signoff run` on each
configuration in `signoff/` and prints `signoff/pending`.

| Make target | What it does |
|---|---|
| `make sim BENCH=b CORNER=c` | one bench at one corner |
| `make signoff` | the whole sign-off, as CI runs it |
| `make recorded` | the recorded sweeps in `runs/` (operating point, level, g3, trim, settling, flatness, LO, CPU time) |
| `make plots` | the two plots above, after `make sim` and `make recorded` (needs matplotlib) |

## Files

| Path | Contents |
|---|---|
| `netlist/` | input_network, bias, lo_buffer, mixer_core and the top level gunradar_mixer |
| `bench/` | sign-off benches and the recorded sweeps (`sweep_*.sp`) |
| `meas/` | two-tone, trim, zero-Doppler and g3 measurement code, run as bench post scripts |
| `tests/` | pytest cases for `meas/`, inputs in `tests/cases/`, the planted fault in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `runs/` | recorded sweep results and the trim attempt records |
| `doc/` | porting note, design review table, design notes, plot generator |
