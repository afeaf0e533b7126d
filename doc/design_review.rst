Design review
=============

The architecture (*gunradar mixer: architecture*) was reviewed before design work by working concrete cases through it. This table
keeps each fault that was shown, how the design answers it, and the run or test that covers
it. Runs named ``runs/*.txt`` are make targets (``make recorded``) whose text output is
committed. A second review of the architecture added cases C1 and C2, and a review of the first
cut of the netlists, benches and measurement code added V1 to V7, and a review of the drawn and
extracted core added V8 to V12. Figures marked extracted come
from the sign-off run with the drawn core, the others from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Flatness taken from the RF pins reads the coupling high-pass (about +15 dB between
       1 and 30 MHz) instead of the IF network.
     - breaks if_flatness
     - The figure is taken from an AC current into tp and tn (V5), with the LO pins held at vdd
       and vss. From the pins the same network reads +14.8 to +18.8 dB, from the gates -0.05 to
       +0.08 dB, from the drains -0.61 to -0.70 dB (schematic).
     - ``flatness`` bench; ``runs/flatness.txt``
   * - R2
     - tp is set by the LO high level, not by the budget, so the quad current and the
       IF common mode come out wrong.
     - eats gain and IIP3 margin
     - Budget from tp = vdd - Vgs of the on switch. The main replica sits under a replica
       switch with its gate at vdd, and its loop node is shifted above vbm so that the
       replica drain can follow tp when tp is above vbm (design notes). DC table over the
       corners and crossings: tp 0.59 to 1.05 V, quad current 0.53 to 0.86 mA, main
       vds - vdsat at least 0.46 V (schematic).
     - ``runs/optable.txt``, ``runs/crossings.txt``
   * - R3
     - An unratioed LO crossing lets tp sag at ss_cold.
     - eats IIP3 margin
     - Last inverters ratioed (pfet 48 um, nfet 10 um). The crossing is 1.15 V at ss_cold but
       0.92 V at ss_hot, and tp still sags to 0.57 V at the ss corners, because the switches
       need their gates about 0.8 V above tp. A crossing at vdd removes the sag but costs
       1.2 dB of gain and IIP3 (design notes), so it was not taken.
     - ``runs/lo.txt``
   * - R4
     - Quad current below the peak RF current at the test level.
     - breaks iip3 at cold corners
     - Quad current 0.67 mA at tt and 0.60 to 0.77 mA over the corners. With the load drop
       held by the bias loop (V8) it is 0.53 mA at the ff, 85 C, 1.62 V crossing with
       high-resistance loads, under the 0.6 mA budget. The least current fed to a pair over
       the -25 dBm window is 0.18 mA at tt, 0.18 mA at ss_cold and 0.13 mA at ff_cold, and it
       reaches zero only at -20 dBm (schematic).
     - ``runs/level.txt`` (tt, ss_cold, ff_cold, schematic)
   * - R5
     - Aux current and trim step mis-sized, and the quad caps the trim effect.
     - breaks iip3_over_trim_off
     - Main at its most negative g3 (-56 mA/V3), trim unit sized so the DC g3 cancels
       between codes 3 and 4. The quad side still caps the trim effect below 1 dB (-0.19 dB
       on the schematic and -0.16 dB extracted with the present sizes). The row is unmet
       after three recorded attempts.
     - ``runs/gm.txt``, ``runs/trim_sweep.txt``, ``runs/attempts/``
   * - R6
     - A model gain fitted from DC sweeps misses the RF losses.
     - breaks model_gain_error
     - Not built yet. The model is to take its RF transconductance from a 2.45 GHz AC run
       with the quad held, and its IF output impedance as in C2.
     - ``model_gain_error``, later
   * - R7
     - Numerical floor and start-up leakage in the two-tone window.
     - breaks iip3 and trim
     - reltol 1e-5, 1 ps step, 30 ns settling. IIP3 moves 0.05 dB at tt and 0.11 dB at
       ss_cold between 20 and 30 ns of settling. The IM3 slope between -35 and -25 dBm at tt
       is 3.2:1 and IIP3 falls from +4.1 to +3.2 dBm, which points at fifth-order distortion
       rather than a numerical floor (the floor would raise low-level IM3).
     - ``runs/settle.txt``, ``runs/level.txt``
   * - R8
     - Gain at ss, 85 C, 1.62 V with low resistance.
     - breaks conversion_gain at a crossing
     - Loads 640 ohm and a 24 um quad (design notes). That crossing and three more
       (res low at ss cold, res high at ff cold and 1.98 V, res high at ff hot) were run with
       the extracted core. The fast and cold crossing with high-resistance loads missed the
       IIP3 row (-4.4 dBm on the schematic) before the main replica was mended. Now the
       least gain is 12.1 dB and the least IIP3 -0.5 dBm over the four (extracted). The
       IIP3 there fell from +1.1 dBm when the load-drop loop (V8) took quad current away at
       high-resistance loads.
     - ``runs/crossings.txt``
   * - R9
     - Zero-Doppler figure from a stale or wrongly combined measure.
     - false pass or fail
     - Magnitude from (V0 - V180)/2 and (V90 - V270)/2, one file per phase, each file
       checked for its columns, its end time and duplicates.
     - ``tests/test_doppler.py``
   * - R10
     - CI time over budget.
     - CI fails to land
     - Benches have their own settings, and faults aim at the zero-Doppler bench at tt. With the
       core simulated from its extraction (364 single-finger devices against 22 instances) a
       two-tone run takes about six minutes instead of 40 s, and the trim bench, two two-tone
       runs in one deck, about nine. With the power-up bench at every corner, the nominal
       offset row and the second bias loop, a whole CI run on eight cores took 17 minutes and
       114 CPU-minutes, so it needs about an hour on two cores. It was not run on two cores after the
       core was drawn. The CPU times in ``runs/cpu.txt`` were taken beside other runs and read
       high (the offset bench 1390 s against 882 s on a quiet machine before).
     - ``runs/cpu.txt``, ``runs/ci.txt``
   * - R11
     - Corner closure and layout in one session.
     - schedule
     - The sizes froze once the corners and crossings closed on the schematic, and the core
       was then drawn by one klayout.db script, checked in DRC and LVS, and its extraction
       put into every bench.
     - ``signoff/mixer_core.toml``; the layout in ``signoff/gunradar_mixer.toml``
   * - C1
     - With the on switch in triode, the tp capacitance carries charge from one output to
       the other each LO cycle, a conductance of 2 f_LO C_tp across the IF, and the gain
       row fails at slow corners.
     - breaks conversion_gain
     - Loads 640 ohm at 0.72 mA. The load drop is 0.41 to 0.50 V at the corners against a
       switch threshold of 0.75 to 0.89 V, at least 0.30 V of margin for the IF swing (about
       0.15 V a side at the test level), and 0.23 V at the fast, hot crossing with
       high-resistance loads. The headroom bench holds the load drop to 0.6 V at every corner.
     - ``headroom`` bench and its goal; ``runs/optable.txt``, ``runs/crossings.txt``
   * - C2
     - A model fitted from a static 2.45 GHz run cannot see the IF output loading (ro and
       C_tp in triode), so its gain reads more than 0.5 dB high.
     - breaks model_gain_error
     - Not built yet. The model is to fit its IF output impedance from a small 20 MHz
       current between if_p and if_n with the LO running, at each corner.
     - ``model_gain_error``, later
   * - V1
     - The bleed cascode's bias diode (0.6/0.15 um at 106 uA) needs about 1.6 V, so its sink
       goes into triode and vbpc sits at 0.05 to 0.34 V. At ss_cold the bottom bleed device
       has 0.23 V of drop against a 0.27 V vdsat and the bleed current is 6 % low.
     - eats margin, feeds IIP3 at ss
     - Cascodes 192 um in wells tied to their sources, vbpc from a cascode replica at the
       same density hanging 0.64 V below vdd on a res_high_po. Bottom device 0.18 to 0.29 V
       above vdsat, cascode 0.16 to 0.41 V, bleed current 1.55 to 1.58 mA over the corners.
     - ``runs/optable.txt`` (bleed_bottom_margin_v, bleed_cascode_margin_v)
   * - V2
     - The main replica's mirrors use other finger widths than the devices they copy, and the
       replica switch runs at 112 uA/um against 48 uA/um in the quad, so its drain sits
       0.19 V below tp. At ff_cold the main current is 2.74 mA and the load drop 0.585 V.
     - eats load-drop margin
     - Equal fingers within each mirror pair, the replica switch widened to 19.2 um (24 uA/um
       against 30 uA/um in an on quad switch), and the loop node shifted 0.3 V above vbm so
       the replica drain can follow tp. The replica drain is within 0.06 V of tp and the
       quad current 0.66 to 0.84 mA over the corners.
     - ``runs/optable.txt`` (replica_drain_error_v), ``bias_loop`` bench, ``runs/crossings.txt``
   * - V3
     - The two-tone tests pass with the wanted tone taken at 30 MHz, the IM3 product at
       40 MHz, or both, because the synthetic dump has equal tone gains and a memoryless cubic.
     - false pass of gain and iip3
     - A second dump with 4.4 dB between the 20 and 30 MHz gains and the upper product 6 dB
       above the lower one, and the three mutations kept as patches that the tests must catch.
     - ``tests/test_twotone.py``, ``tests/test_mutations.py``, ``tests/cases/mutations/``
   * - V4
     - The noise bench refers the source noise to the circuit temperature, which reads the
       noise figure 0.9 dB low at 85 C.
     - false pass of the noise stretch row
     - The added noise is rescaled to a 290 K source, F = 1 + (F_bench - 1) T/290. The estimate
       is 12.8 dB at tt and 14.6 dB at ff_hot (extracted), so the stretch row is missed there.
     - ``noise`` bench
   * - V5
     - Flatness referred to the main gates keeps the aux path's own coupling high-pass
       (20 kohm with about 0.4 pF), +0.09 dB at code 4 against -0.19 dB at code 0.
     - wrong figure for if_flatness
     - The flatness bench drives a differential AC current into tp and tn with the RF input
       quiet, so only the quad, loads and IF load enter. -0.67 to -0.76 dB over the corners
       (extracted).
     - ``flatness`` bench; ``runs/flatness.txt`` (pins, gates and drains)
   * - V6
     - The gain margin at ff_hot is 0.55 dB on the schematic before layout capacitance.
     - breaks conversion_gain after extraction
     - Loads 640 ohm and a 24 um quad before the sizes froze. With the drawn core, whose tp
       carries 65 fF of wiring, ff_hot gives 11.53 dB of gain and 11.63 dB at zero Doppler
       (extracted).
     - ``twotone`` and ``doppler`` benches
   * - V7
     - The quad gates overshoot the rails through the last inverters' gate-drain coupling:
       2.10 V at ff_cold on a 1.98 V supply, and about 0.1 V below ground.
     - device stress
     - Measured on the extracted core at every corner. The gates go at most 0.15 V past a rail
       (ss_cold), and more than 50 mV past it for 24 to 51 ps of each LO period. No quad switch sees more than
       1.58 V across its gate oxide. Rows hold the excursion to 0.2 V, below the point where
       the inverters' drain junctions would conduct, and the oxide voltage to 1.98 V.
     - ``gate_peak`` bench, rows quad_gate_excursion and quad_gate_oxide
   * - V8
     - Over the crossings the nominal load drop spans 0.36 to 0.565 V, because the quad current
       is the open-loop difference of the mirrored main and bleed currents and the loads follow
       the resistor corner. At ff, -40 C, 1.98 V with high-resistance loads 10 of 30 mismatch
       samples exceed the 0.6 V row (worst 0.711 V), and at ff, 85 C, 1.62 V with
       high-resistance loads 2 of 30 (worst 0.628 V).
     - breaks a project row at crossings
     - A second loop in the bias sets vbp from a 1/5 replica of one whole side (main, aux,
       cascoded bleed in its own well, an on switch at the quad's density, three load segments)
       against half the switch's gate-source voltage, taken from like res_high_po. The nominal
       drop is 0.41 to 0.44 V at the corners (extracted), and every sample of the 30 at both
       crossings is under 0.6 V. Both loops show no peaking with the other closed.
     - ``headroom`` bench (rows load_drop, load_drop_mismatch), ``bias_loop`` bench (rows
       bias_loop_peaking, drop_loop_peaking), ``runs/optable.txt``, ``runs/crossings.txt``
   * - V9
     - The extracted core has a systematic IF offset of 3.5 mV at tt with no mismatch. Removing
       the extracted capacitors on ga and gb takes it to 0.36 mV. ga and gb couple unequally
       to the two sides (C(ga, x) - C(gb, x) is -0.08 fF for tp and -0.39 fF for tn), and the
       mirror of the layout exchanged ga with gb as well as tp with tn, so the kicks added in
       if_p.
     - eats offset budget
     - Each last LO inverter sits on the axis and each phase is its own mirror image. Both IF
       trunks start at the same bus, and the quad sits 2 um above the tap below it. The
       sides now differ by 0.0003 fF (tp, tn) and 0.022 fF (gp, gn), and the nominal offset is
       0.05 to 0.10 mV over the corners (extracted). A project row holds it within 1 mV at every
       corner.
     - ``runs/coupling.txt`` (``meas/coupling.py``, ``tests/test_coupling.py``), row
       if_offset_nominal
   * - V10
     - The trim row's pending reason gave a best of 0.56 dB, while attempt 2 reached 0.64 dB
       at code 7 and the follow-up of attempt 3 0.65 dB at code 2. Attempt 2 pointed at a sweep
       file that now holds the frozen design's sweep.
     - misleads a reader
     - Each attempt record holds its own sweep. The pending row gives the best figure at the
       chosen code (0.56 dB, attempt 2) and the best of any code (0.65 dB, attempt 3) with
       the record of each.
     - ``runs/attempts/``, ``signoff/pending``
   * - V11
     - Start-up is not shown. Every current is mirrored from the reference, but no run shows the
       bias coming up from zero supply, and V8 adds a second loop.
     - unshown start-up
     - The ``startup`` bench ramps the supply, the reference and the LO from zero in 20 ns,
       starting from the operating point of the unpowered circuit, and times the cycle means of
       the quad current and the IF common mode into 2 % of their final values. Both loops come
       up without a start-up circuit (design notes, IF common mode followed the resistor corner).
       Both figures settle in 240 to 383 ns at the five corners and 313 to 367 ns at the four
       crossings (extracted).
     - ``startup`` bench (row startup_settling, at most 1 us, every corner),
       ``runs/crossings.txt``
   * - V12
     - The quad order ABBABA is not common-centroid (centroids 5.83 and 5.17 finger pitches),
       and the two pairs are mirror images, so a gradient's offsets add. The loads (2 um
       segments) and the termination (10 um) are not at widths the kit characterises for
       res_high_po.
     - eats offset and model accuracy
     - Each quad pair is ABB, gap, AAB, so both switches share the pair's centroid. The loads
       are two parallel 2.85 by 10.225 um segments with dummies (640 ohm), the termination two
       parallel 5.73 by 2.305 um devices (100 ohm), both values from a DC run of the devices
       alone. LVS matches, and the offset sigma over 30 samples at tt is 3.5 mV (extracted).
     - ``signoff/mixer_core.toml`` (DRC, LVS), ``offset`` bench
