gunradar mixer datasheet
========================

The gunradar mixer is a double-balanced Gilbert-type downconversion mixer for a 2.45 GHz
Doppler radar sensor on SKY130. It runs from 1.62 to 1.98 V over -40 to 85 C and is built from
nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 devices. A pseudo-differential
common-source transconductor is linearized by derivative superposition: beside each main
device in moderate inversion sits an aux device in weak inversion, on its own gate bias, whose
third-order term cancels part of the main device's. The aux bias is trimmed by three static
pins. Cascoded pfet bleeding sources carry most of the transconductor current, so the quad and
its res_high_po loads carry less of it and the loads can be larger. The IF output is
DC-coupled, because the Doppler band reaches down to DC.

The core (transconductor, aux devices, bleeding sources, quad, loads and the last LO
inverters) is drawn, and every sign-off bench simulates it from its extraction. The input
network, the bias and the first LO stage stay schematic.

Block diagram
-------------

::

                  input_network                     mixer_core (drawn)
                                                            vdd
                                                             │
                                                bleeding pfet + cascode ◄── vbp, vbpc
                                                             │
    rf_p ──┐  100 ohm termination                            │
    rf_n ──┴─ MIM coupling ─── gp/gn ── main nfet ──┬──── tp/tn
              gate bias ────── ap/an ── aux nfet ───┘        │
                 ▲     ▲                              quad (4 nfet) ◄── last LO inverters ◄──┐
                vbm   vba                                    │                               │
                 │     │                                 if_p/if_n ── RL res_high_po to vdd  │
    iref ────── bias                                         │        (2 pF load each)       │
    trim0..2 ── main replica loop (vbm)                      │                               │
                trimmed aux replica (vba)                    │                               │
                bleed bias (vbp, vbpc)                       │                               │
                load-drop loop ◄── IF common mode ───────────┘                               │
    lo_p/lo_n ── lo_buffer ── lo_a/lo_b ─────────────────────────────────────────────────────┘

The bias holds two loops. The main replica loop sets vbm from a replica of the main device
that sits under a replica switch, so the replica sees the drain voltage of the real device.
The load-drop loop senses the core's own IF common mode through high-value res_high_po strings
and sets vbp, the bleed bias. It holds the drop across the loads at about half the on switch's
gate-source voltage plus a small term that keeps a floor under the quad current. The aux gate
bias comes from a diode replica fed by 1, 2 and 4 units of the reference current, selected by
trim0, trim1 and trim2. Code 0 pulls vba to vss and turns the aux devices off.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - Supply.
   * - vss
     - supply
     - Ground and substrate.
   * - rf_p, rf_n
     - input
     - RF input. It is terminated on chip by a differential res_high_po resistor and
       AC-coupled to the main and aux gates.
   * - lo_p, lo_n
     - input
     - LO, a complementary rail-to-rail square wave. Each pin drives the first inverter of
       its phase in lo_buffer.
   * - if_p, if_n
     - output
     - IF output, DC-coupled, taken from the loads to vdd.
   * - iref
     - input
     - Bias reference. The current flows into the pin and is sunk by a diode-connected nfet.
   * - trim0, trim1, trim2
     - input
     - Static aux-bias trim at CMOS levels, trim0 the least significant bit. Code 0 turns the
       aux devices off.

Operating conditions
--------------------

The benches drive the mixer as listed below, and every figure of this datasheet was taken
under these conditions.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 8 32

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Notes
   * - Supply, vdd
     - 1.62
     - 1.8
     - 1.98
     - V
     -
   * - Temperature
     - -40
     - 27
     - 85
     - C
     -
   * - Reference current into iref
     -
     - 20
     -
     - uA
     - from a current source to vdd
   * - Trim code
     -
     - 4
     -
     -
     - one code at every corner
   * - LO frequency
     -
     - 2.45
     -
     - GHz
     - square wave, 50 ohm source on each pin, 50 ps edges
   * - RF source impedance
     -
     - 100
     -
     - ohm
     - differential
   * - IF load
     -
     - 2
     -
     - pF
     - each output to ground

The sign-off corners combine process, supply, temperature and the passive corners as follows.

.. include:: generated/datasheet_corners.rst

Electrical characteristics
--------------------------

Gain and IIP3 come from one two-tone run per corner, with two -25 dBm tones 20 and 30 MHz
above the LO and a coherent 100 ns window. IIP3 is referred to the available power of the
100 ohm differential source and taken from the lower IM3 product at 10 MHz. The IF response
is an AC analysis with the quad held in one state, and the zero-Doppler gain is the DC output
for an RF tone at the LO frequency. The offset sigma is taken over 30 fixed-seed mismatch
samples at tt, with the LO running and the output averaged over whole LO cycles.

Min and max are over the corners at which each row is measured, and typ is the tt figure. The
Source column says what was simulated. "Extracted core" means the drawn core from its C-only
extraction with the input network, bias and LO buffer as schematics. The sign-off command's own
values file labels these rows as schematic, because three of the four blocks are. "Extracted"
means the core alone in its own configuration, and "model" means the real-number model.

.. include:: generated/datasheet_characteristics.rst

.. figure:: datasheet_corners.png
   :width: 600

   Conversion gain and IIP3 at each corner from the sign-off run, with the model where the
   run or runs/model_iip3.txt has it.

The sign-off run also holds the project's own rows on headroom, loop stability, power-up,
the nominal offset and the LO drive at the quad gates. They are not part of the specification, and we list them because
they bound the operating point.

.. include:: generated/datasheet_checks.rst

IF response
-----------

The IF output is DC-coupled, so the response runs flat from the Doppler band at DC up to the
corner set by the loads and the 2 pF output load. The lower panel shows the response relative
to 1 MHz, where the model, the sign-off flatness figure and the IF network's AC response with
the quad held (runs/flatness.txt) can be compared. The flatness record's absolute levels are
a transimpedance from the transconductor drains, so only its relative points are drawn.

.. figure:: datasheet_response.png
   :width: 600

   Model conversion gain against IF frequency at tt (runs/model_response.txt), with the
   transistor points of the sign-off run (extracted core) and of runs/flatness.txt
   (schematic).

Linearity and trim
------------------

The level sweep runs the model at tt from small signal into compression, with the two-tone
of the iip3 row and with one tone at LO + 20 MHz. The model's lines are drawn with the slope-1
and slope-3 asymptotes that meet at its IIP3. The transistor points are one-tone runs of the
whole mixer with the extracted core, from which the transistors' compression point is read.
The model compresses at a lower input level than the transistors, and its IIP3 reads low at
tt and ff_cold (the model table below and runs/model_iip3.txt). We state both as they came,
because no model parameter is taken from a whole-mixer run.

.. figure:: datasheet_level.png
   :width: 600

   IF fundamental and IM3 amplitudes against input level per tone, tt. Model lines from
   runs/model_level.txt, one-tone transistor points (extracted core) from
   runs/model_level_transistors.txt.

.. include:: generated/datasheet_model_figures.rst

The trim row of the specification asks for IIP3 at the chosen code at least 5 dB above code 0
at tt. It is not met. Three recorded attempts and an analysis show it out of reach, so it is
printed as unmet and stays on the pending list. In this mixer the quad's commutation, rather
than the transconductor, sets IIP3. With an ideal linear transconductor in place of the main
and aux devices, IIP3 is no higher than at code 0 (*Design notes*, Trim gain far below 5 dB).
The trim stays in the design, because it costs nothing at code 4 and keeps the specified pins.

.. include:: generated/datasheet_trim.rst

.. figure:: datasheet_trim.png
   :width: 600

   Conversion gain and IIP3 against trim code at tt (runs/trim_sweep.txt). The dashed line is
   where the trim row would be met.

Stretch rows
------------

Two stretch rows are printed and gate nothing. The noise figure is an estimate, because
ngspice has no periodic noise analysis and its devices are silent in transient. The noise bench
runs .noise of the transconductor and loads at a static LO state, scales the result by the
switching gain and refers it to a 290 K source. IIP2 is taken from the model with the mismatch
spread.

.. include:: generated/datasheet_stretch.rst

Area and power
--------------

The total power, LO buffers included, is given in the electrical characteristics. The core's
size is that of its drawn layout.

.. include:: generated/datasheet_area.rst

.. figure:: layout.png
   :width: 320

   mixer_core layout, drawn by layout/mixer_core.py and rendered by doc/layout_png.py.

Model
-----

The real-number SystemVerilog model stands in for the mixer in the sensor chip's simulations.
It is the module gunradar_mixer in model/gunradar_mixer.sv, with these ports:

.. list-table::
   :header-rows: 1
   :widths: 18 18 12 52

   * - Port
     - Type
     - Direction
     - Description
   * - rf_p, rf_n
     - real
     - input
     - RF pin voltages (V)
   * - lo_p, lo_n
     - logic
     - input
     - LO phases; the phase is taken from lo_p's rising edges, and lo_n must be its complement
   * - trim
     - logic [2:0]
     - input
     - trim code, trim[0] for the trim0 pin
   * - if_p, if_n
     - real
     - output
     - IF output voltages (V)

Its parameters are fitted at one corner, at trim codes 0 and 4. The command bench ``model`` fits
them from block runs at each corner of the sign-off run and writes them, one ``NAME = value``
line each, to ``model_params.txt`` in its run folder. A testbench that simulates a given
corner overrides the module's parameters with that corner's set (``iverilog -g2012
-Ptop.NAME=value``, as meas/model_sim.py does), and the time step DT (25 ps by default) can be
raised to 50 ps for long records. Trim codes 0 (aux off) and 4 (the chosen code) are fitted.
Another code prints a warning and scales each transconductor term with the code between the two
fitted sets (beyond code 4 by extrapolation), so its figures are not fitted. An X or Z on the
trim or LO pins drives both outputs to NaN with an error message. lo_n equal to lo_p for longer
than 41 ps (a tenth of the LO period), as a held, in-phase or miswired lo_n gives, does the same,
until one LO period has passed with both pins known and never equal for longer than 41 ps.
With the LO stopped (no edge on lo_p for 1.5 periods, lo_n resting at its complement) the quad
rests in the state of lo_p's level and converts nothing. For example:

.. code-block:: systemverilog

   real  rf_p, rf_n, if_p, if_n;
   logic lo_p, lo_n;

   gunradar_mixer mixer (
     .rf_p(rf_p), .rf_n(rf_n),
     .lo_p(lo_p), .lo_n(lo_n),
     .trim(3'd4),
     .if_p(if_p), .if_n(if_n)
   );

The model is held to the transistors at every corner on conversion gain, and its IIP3 is
compared as well. Both errors are the model's figure less the transistors'.

.. include:: generated/datasheet_model.rst

Records too long for the sign-off run (level sweeps, the IF response, long spectra) use the
model. Its speed against the transistors is timed on one record.

.. include:: generated/datasheet_speed.rst

Sources
-------

The generated tables in ``doc/generated/datasheet_*.rst`` and the plots ``doc/datasheet_*.png``
are written by doc/datasheet.py from the values of a whole sign-off run and the records in
runs/. The committed ones come from the sign-off run of CI on a clean clone at commit 1a0618b
(runs/ci.txt), copied into build/signoff. ``make datasheet`` reads build/signoff/gunradar_mixer/spec and
build/signoff/mixer_core/spec, and other runs can be given as ``make datasheet
SIGNOFF_RUN=... CORE_RUN=...``. An input that is missing reads "not recorded yet" where it is
needed. The generator stops with an error when the sign-off values are missing or cannot be
read.
