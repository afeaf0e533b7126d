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
          load-drop loop ◄── if_p/if_n common mode, through 0.4 Mohm strings
 lo_p/lo_n ── lo_buffer ── lo_a/lo_b ── last inverters (in the core) ── quad gates
```

Every block is a hand-written SPICE subcircuit in `netlist/`, and the benches in `bench/`
are plain ngspice decks that include the top level `netlist/gunradar_mixer.spice`.

## Results

The figures below are from an earlier whole sign-off run of CI on a clean clone (`runs/ci.txt`),
with the trim at code 4, and the datasheet (`doc/datasheet.rst`) holds the tables of the run at
1a0618b; neither was generated again from the latest clean-clone run. The
core (`mixer_core`) is drawn and simulated from its C-only extraction, while the input network,
bias and LO buffer are schematic. signoff's own table calls every such figure "on the
schematic" because three blocks are, but each run's deck holds the core as extracted by Magic.
The model rows are figures of the model fitted by the `model` and `model_iip3` benches from
block runs with the extracted core.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Conversion gain at 20 MHz IF | at least 10 dB | 14.3 dB | 11.3 dB (ff_hot) | met |
| IIP3 | at least -4 dBm | +4.9 dBm | +1.5 dBm (ss_hot) | met |
| IIP3 over trim code 0 | at least 5 dB | -0.02 dB | tt only | unmet, out of reach, pending |
| IF flatness, 30 MHz against 1 MHz | within 3 dB | -0.72 dB | -0.74 dB (ss_hot) | met |
| Core IF flatness (signoff/mixer_core.toml) | within 3 dB | -0.72 dB | -0.74 dB (ss_hot) | met |
| IF offset sigma, 30 samples | at most 20 mV | 3.44 mV | tt only | met |
| Total power | at most 17 mW | 12.8 mW | tt only | met |
| Zero-Doppler conversion gain (function) | at least 10 dB | 14.4 dB | 11.4 dB (ff_hot) | met |
| Model gain error (model less transistors) | within 0.5 dB | -0.04 dB | +0.08 dB (ff_hot) | met |
| DSB noise figure, estimate (stretch) | at most 14 dB | 12.8 dB | 14.6 dB (ff_hot) | missed at ff_hot (stretch) |
| IIP2 of the model, lowest of 30 mismatch draws (stretch) | at least +40 dBm | +45.8 dBm | +42.5 dBm (ff_cold) | met |
| Model conversion gain (project row) | at least 10 dB | ff_hot only | 11.4 dB (ff_hot) | met |
| Model IIP3 error at tt (project row) | within 1 dB | -1.09 dB | tt only | unmet after three recorded attempts, pending |
| Load drop (project row) | at most 0.6 V | 0.517 V | 0.534 V (ss_cold) | met |
| Load drop, 30 mismatch samples at each corner (project row) | at most 0.6 V | 0.571 V | 0.592 V (ss_cold, sample 22) | met |
| Main bias loop peaking (project row) | at most 1 dB | 0 dB | 0 dB | met |
| Load-drop loop peaking (project row) | at most 1 dB | 0.32 dB | 0.57 dB (ss_cold) | met |
| Load-drop loop phase margin (project row) | at least 45 degrees | 63 degrees | 61 degrees (ss_cold) | met |
| Load-drop loop gain margin (project row) | at least 10 dB | 14.2 dB | 13.5 dB (ss_cold) | met |
| Power-up settling within 2 % (project row) | at most 1000 ns | 301 ns | 352 ns (ss_hot) | met |
| Nominal IF offset (project row) | within 1 mV | 0.08 mV | 0.10 mV (ff_cold) | met |
| Quad gate excursion past a rail (project row) | at most 0.2 V | 0.11 V | 0.14 V (ss_cold) | met |
| Quad gate oxide voltage (project row) | at most 1.98 V | 1.34 V | 1.54 V (ff_cold) | met |

The load drop, loop and power-up figures are in `runs/headroom_extracted_schematic.txt` and
`runs/loops.txt`. Against the typical budgets of *gunradar mixer: architecture* (Budgets):
gain 14.3 dB (about 15 dB), IIP3 +4.9 dBm (+4 dBm), power 12.8 mW (11 mW). The noise figure is
an estimate from `.noise` at a static LO state, scaled for switching and referred to a 290 K
source, as the noise bench explains. The extracted core gives 0.6 dB less gain than the
schematic at tt (14.9 dB, `runs/trim_sweep.txt` at code 4). Its extraction carries 65 fF of
wiring on each of tp and tn, where the schematic had estimated 15 fF.

The bias holds two loops. The main replica loop sets vbm: a pfet mirror feeds a 1/5 replica of
the main device under a replica switch, through a level-shift resistor. The load-drop loop sets
vbp from the core's own IF common mode, taken through res_high_po strings of about 0.4 Mohm from
if_p and if_n. A pfet error amplifier holds it at half the on switch's gate-source voltage
(from a one-finger replica switch and a divider of like resistors) plus a small term that keeps
the quad current at least 0.65 mA where the loads are high, and it trims the current into the
bleed diode. Every replica is written as the single fingers that the layout draws, so the
schematic and the extracted core give the same operating point. The load-drop loop is shown
stable by its loop gain, broken at the sense inputs with the main loop closed (rows
drop_loop_phase_margin and drop_loop_gain_margin). Neither loop needs a start-up circuit: every
current is mirrored from the reference, and while the main bias comes up a follower holds the
amplifier output just below the controlled sink's range, so the loop takes over without a slow
climb. The `startup` bench ramps the supply, the reference and the LO from zero together and
times the quad current and the IF common mode into 2 % of their final values.

The crossings of the ranges that the locked corners leave out (loads at the opposite
resistance corner to the transistors, at both temperatures) were run with the extracted core
(`runs/crossings.txt`). The least gain there is 12.0 dB (ss, 85 C, 1.62 V, low-resistance
loads) and the least IIP3 +1.6 dBm (ff, 85 C, 1.62 V, high-resistance loads). The quad current
stays at least 0.65 mA at every crossing (schematic), and all 30 mismatch samples keep the load
drop under 0.6 V at both high-resistance crossings (the load-drop table in the design notes).
The bleed cascode keeps only 0.04 V above its vdsat at ff, 85 C, 1.62 V with high-resistance
loads, against at least 0.17 V at the locked corners. The load-drop loop peaks by 1.055 dB at ff, -40 C, 1.98 V with
high-resistance loads, past the 1 dB of its row, which the locked corners meet; that crossing is
in `signoff/pending`.

`signoff/pending` lists every row and part that is not met or not built, and the design notes
explain the trim shortfall and the changes made to close the corners.

## Model

`model/gunradar_mixer.sv` is a real-number SystemVerilog model of the mixer for the sensor
chip's simulations. It runs in Icarus (`iverilog -g2012`, `vvp`) with real ports (rf_p, rf_n and
if_p, if_n as voltages, lo_p, lo_n and trim[2:0] as logic) and a time step DT, 25 ps by default,
at which a 130 ns record takes a fraction of a second and a 100 us record about 25 s. Each side
has a pins-to-gates transfer with the first-order high-pass of its coupling capacitor and gate
bias resistor, and a transconductor i = g1 (v + a2 v^2 + a3 v^3) held to the gate range it was
fitted over, so a common mode or a DC level on the pins reaches neither output. The quad side
adds its own third- and fifth-order terms and commutes both sides with a switching function
locked to the rising edges of lo_p. lo_n must be the complement of lo_p: lo_n equal to lo_p for
longer than 41 ps (a tenth of the LO period), as a held, in-phase or miswired lo_n gives, or an X
or Z on either LO pin, drives both outputs to NaN with one error message, until one LO period
has passed with both pins known and never equal for longer than 41 ps. After 1.5 LO periods
without an edge on lo_p the model treats the LO as stopped and holds the quad in the state that
lo_p's level gives (lo_n resting at its complement), fitted from a run with the LO held, so a
stopped LO converts nothing; the next edges restart the conversion. Each IF output is a first-order R-C to vdd.
Trim codes 0 (aux off) and 4 (the chosen code) are fitted. Another code prints a warning and
scales each transconductor term with the code between the two fitted sets (beyond code 4 by
extrapolation), so its figures are not fitted. An X or Z on the trim pins drives both outputs to
NaN with an error message.

The command bench `model` (`meas/model_fit.py`, decks in `bench/model/`) fits every parameter
at its corner from block runs of the four cells, with the core as its extraction:

| Step | Run | Parameters |
|---|---|---|
| 1 | AC at 2.45 GHz and at a low frequency, LO held in each state, tp and tn held by 1 F, at codes 4 and 0 | pins-to-gates transfer, its high-pass corner, short-circuit g1 of each side, the held quad state |
| 2 | DC sweep of each side's gates about the operating point, tp held, at codes 4 and 0 | g2/g1 and g3/g1 of each side, the fitted gate range |
| 3 | a tone of current sunk from tp and tn at the -25 dBm test's level and two larger levels up to the quad current, LO running | switching gain V_IF / (Z_IF I_tp) and the quad side's third- and fifth-order terms |
| 4 | a 10 uA, 20 MHz current between if_p and if_n, LO running | IF output R and C, load drop |
| 5 | the DC runs of step 2 with the loads, the quad pairs and the LO edges, over 30 fixed seeds with the kit's mismatch on | per-side g1 (as a ratio to nominal), g2, g3, load resistance, each pair's switching offset |
| 6 | the whole mixer, one -25 dBm tone at LO + 20 MHz (comparison only) | none |

Before it compares, the bench runs the fitted quad side and IF network on step 3's stimulus and
fails if they miss its V_IF / I_tp by more than 0.05 dB. It then runs the model on step 6's
stimulus and prints the gain error, and it runs each of the 30 drawn parameter sets on a two-tone
at LO + 20 and 25 MHz, whose second-order product at 5 MHz lies on no third-order product, for
IIP2 (the lowest of the 30) and the offset spread. The bench draws its own seeds because a row's
mismatch samples would rerun the whole fit 30 times, and it runs the draws in three
single-thread workers. A third command bench, `model_gain`, makes the same fit at the chosen code
without the draws or the whole-mixer run, for the model's gain row alone, so that the coupling
fault reruns only what that row needs. A second command bench, `model_iip3`,
refits the quad side's third-order term from a two-tone injection at the test's level and
compares the model's IIP3 with the transistors' two-tone. The fitted parameters are written to
`model_params.txt` in the bench's run folder, and `make records` runs the model for the records
that CI cannot hold (`runs/model_*.txt`).

## Layout

`layout/mixer_core.py` draws the core with klayout.db from layers, because the kit's PCells do
not load here. The core is 31.7 by 62.5 um. From the bottom up it holds a substrate tap, the aux
row, the main row, the quad with the halves of the last LO pull-downs either side, the last LO
pull-ups in an n-well of their own on the axis, the two cascodes in n-wells of their own (tied
to bp and bn), two rows of bleeding sources in the supply's n-well, and the loads. The main,
aux and bleed pairs interleave pairs of fingers in orders that map onto themselves when
mirrored with p and n exchanged, so their centroids coincide (bleed) or lie 0.04 (main) and
0.13 (aux) of a finger apart. Each quad pair leaves the middle of seven places empty (ABB, gap,
AAB), so both switches share the pair's centroid and neither takes both ends of the row. Each
load is two parallel 2.85 by 10.225 um segments in the order dummy, A, B, B, A, dummy, at one of
the kit's characterised res_high_po widths.

Each last LO inverter sits on the differential axis, so ga and gb each map onto themselves in
the mirror and couple alike to the tp and tn sides. On the extraction C(ga, x) - C(gb, x)
differs between the two sides by 0.0003 fF for tp and tn and 0.022 fF for gp and gn
(`runs/coupling.txt`), and the nominal IF offset is within 0.11 mV at every corner (offset
bench, extracted core; design notes, Offset of the extracted core).

`signoff run signoff/mixer_core.toml` checks DRC (the kit's KLayout deck and Magic), LVS
(Magic and netgen) and the core's flatness row on the extraction. The extraction holds 364
single-finger devices and gives 65 fF of wiring on each of tp and tn and 25 fF on each IF
output. tp, tn, bp, bn, ga and gb carry text labels, so the benches can probe them on the
extraction.

![two-tone IF spectrum at tt](doc/twotone_tt.png)
![IIP3 over trim code and tone level at tt, schematic](doc/iip3.png)
![mixer_core layout](doc/layout.png)

## Sign-off

`signoff run` judges each configuration in `signoff/`. Its last line decides: only
`SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure is on the pending
list. `signoff/gunradar_mixer.toml` (kind models) runs every bench at the five locked corners
with the core simulated from its extraction, and `signoff/mixer_core.toml` (kind analog) holds
the drawn core to DRC, LVS and its flatness row. Besides the specification's rows, the project
adds rows for the load drop (at every corner, and over 30 mismatch samples at each corner), the
peaking of both bias loops, the load-drop loop's phase and gain margins, the power-up settling time, the nominal IF offset, and the quad
gates' excursion past the rails and the largest voltage across a quad switch's gate oxide, and
for the model's gain at ff_hot and its IIP3 against the transistors' at tt.

The mixer has no clocked or synthesised logic. The trim is three static pins, decoded by
transistors inside the bias block and judged by the trim and two-tone benches, so no logic
bench, logic flow or logic fault applies. The planted faults are two in circuits (the main
gate bias taken from the aux bias, caught by the zero-Doppler row at tt, and the p-side main
coupling capacitor drawn at a tenth of its area, caught through the model's gain at ff_hot by
the model_gain row) and one in the layout (the n-side quad pair drawn with the p-side pair's
drains, caught by LVS).

## Getting started

The project needs the tools of this kind of machine on PATH: ngspice, KLayout (with its
Python module), Magic, netgen, Icarus Verilog 13 (`iverilog`, `vvp`) for the model, the SKY130
PDK at `$PDK_ROOT/sky130A`, Python 3 with numpy, matplotlib and pytest, and `signoff`, the
sign-off command.

On a fresh machine, the main job (the two-tone bench at tt) and the tests are:

```
python3 -m pip install -r requirements.txt && make gds && make sim BENCH=twotone CORNER=tt
python3 -m pip install -r requirements.txt && make test
```

`make test` is the test command that CI runs. CI (`.ci/run`) then builds the core's GDS, runs
`signoff run` on each configuration in `signoff/` and prints `signoff/pending`. Every bench
needs the GDS, because the models configuration simulates the extracted core.

| Make target | What it does |
|---|---|
| `make sim BENCH=b CORNER=c` | one bench at one corner |
| `make gds` | the core's GDS, `build/gds/mixer_core.gds`, from `layout/mixer_core.py` |
| `make signoff` | the whole sign-off, as CI runs it |
| `make recorded` | the recorded runs in `runs/` (operating point, level, g3, trim, settling, flatness, LO, crossings, LO coupling, CPU time, load drop extracted beside the schematic, both bias loops, the trim bound) |
| `make records` | the model's long records in `runs/model_*.txt` (level sweep and compression point, IF response down to zero Doppler, speed) from a fit at tt, the transistor one-tone points beside them, and the `model_iip3` bench at the five corners |
| `make datasheet` | the datasheet's tables and plots from a whole sign-off run (`SIGNOFF_RUN`, `CORE_RUN`) and the records |
| `make docs` | the three pictures above and the design notes' tables in `doc/generated/`, after `make sim` and `make recorded` (the pictures need matplotlib) |

## Files

| Path | Contents |
|---|---|
| `netlist/` | input_network, bias, lo_buffer, mixer_core and the top level gunradar_mixer |
| `model/` | the real-number SystemVerilog model and its Icarus testbenches (pins, quad side) |
| `bench/` | sign-off benches, the model's fit decks (`bench/model/`), the recorded sweeps (`sweep_*.sp`) and the analysis benches of the trim bound (`trim_bound*.sp`), which are no product netlists |
| `meas/` | two-tone, trim, zero-Doppler, one-tone and g3 measurement code, run as bench post scripts, the LO coupling balance of the extracted core, and the model's fit (`model_fit.py`, `model_iip3.py`), runner (`model_sim.py`) and records (`model_records.py`) |
| `layout/` | the klayout.db script that draws mixer_core |
| `tests/` | pytest cases for `meas/`, inputs and the two-tone mutation patches in `tests/cases/`, the planted faults in `tests/faults/` |
| `signoff/` | the models configuration of the whole mixer, the core's analog configuration, the locked limits and the pending list |
| `runs/` | recorded results, their configurations (recorded, crossings, loops, analysis) and the trim attempt records |
| `doc/` | porting note, design review table, design notes, the picture and table generators, and the tables they wrote (`doc/generated/`) |
