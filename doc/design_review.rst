Design review
=============

The architecture (*gunradar mixer: architecture*) was reviewed before design work by working concrete cases through it. This table
keeps each fault that was shown, how the design answers it, and the run or test that covers
it. Runs named ``runs/*.txt`` are make targets (``make recorded``) whose text output is
committed. A second review of the architecture added cases C1 and C2, and a review of the first
cut of the netlists, benches and measurement code added V1 to V7, and a review of the drawn and
extracted core added V8 to V12, and a review of the repaired core and its bias loop added V13 to
V17. A review of the model's plan added M1 to M5, and a review of the model, the sensing loop
and the records added V18 to V26, of which V18, V19, V22, V23 and V26 are still open, and V27
concerns the model's LO pins. Figures marked extracted come from the sign-off run or a recorded run with the drawn core,
the others from the schematic.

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
       corners and crossings: tp 0.57 to 1.03 V, quad current 0.69 to 0.96 mA, main
       vds - vdsat at least 0.43 V (schematic).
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
     - Quad current 0.79 mA at tt and 0.69 to 0.90 mA over the corners, and at least
       0.65 mA at every crossing since the load-drop target carries a quad-current floor (V15). The least current fed to a pair over
       the -25 dBm window is 0.28 mA at tt, and it nears zero only at -20 dBm (schematic; the
       record now holds tt alone).
     - ``runs/level.txt`` (tt, schematic)
   * - R5
     - Aux current and trim step mis-sized, and the quad caps the trim effect.
     - breaks iip3_over_trim_off
     - Main at its most negative g3 (-56 mA/V3), trim unit sized so the DC g3 cancels
       between codes 3 and 4. The quad side caps the trim effect below 1 dB (-0.12 dB on the
       schematic with the present sizes, and the sign-off run's trim bench gives the extracted
       figure). The row is unmet after three recorded attempts and out of reach (V17).
     - ``runs/gm.txt``, ``runs/trim_sweep.txt``, ``runs/attempts/``
   * - R6
     - A model gain fitted from DC sweeps misses the RF losses.
     - breaks model_gain_error
     - The model takes its transconductance from a 2.45 GHz AC run with tp and tn held (M1),
       its transconductor shape from a DC sweep about the operating point, and its switching
       gain and IF output impedance from transients with the LO running (C2).
     - ``model`` bench, ``model_gain_error`` at every corner
   * - R7
     - Numerical floor and start-up leakage in the two-tone window.
     - breaks iip3 and trim
     - reltol 1e-5, 2 ps step (1 ps before V20), 30 ns settling. IIP3 moved 0.05 dB at tt and
       0.11 dB at ss_cold between 20 and 30 ns of settling (``runs/settle.txt``, recorded at a
       1 ps step on the design before the load-drop loop moved onto the core's outputs, and not
       run again since). The IM3 slope between -35 and -25 dBm at tt is 3.5:1 and IIP3 falls
       from +7.0 to +4.4 dBm, which points at fifth-order distortion rather than a numerical
       floor (the floor would raise low-level IM3).
     - ``runs/settle.txt``, ``runs/level.txt``
   * - R8
     - Gain at ss, 85 C, 1.62 V with low resistance.
     - breaks conversion_gain at a crossing
     - Loads 640 ohm and a 24 um quad (design notes). That crossing and three more
       (res low at ss cold, res high at ff cold and 1.98 V, res high at ff hot) were run with
       the extracted core. The fast and cold crossing with high-resistance loads missed the
       IIP3 row (-4.4 dBm on the schematic) before the main replica was mended. Now the
       least gain is 12.0 dB and the least IIP3 +1.6 dBm over the four (extracted), since the
       quad current has its floor at high-resistance loads (V15).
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
     - Benches have their own settings, and faults aim at the zero-Doppler bench at tt. The core
       and the bias are simulated as single fingers (364 devices in the core's extraction), so a
       two-tone run takes several minutes. After the cuts of V20, a clean-clone CI run at c1aea43
       took 3648 s on 8 cores (20662 user CPU-s), part of it beside other runs, and its spec stage
       (3276 s) set the end; the specification's 30-minute aim is not met. ``runs/cpu.txt`` is from
       an earlier design and was not measured again.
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
     - Loads 640 ohm at 0.79 mA (tt). The load drop is 0.48 to 0.53 V at the corners against
       a switch threshold of 0.75 to 0.89 V, at least 0.26 V of margin for the IF swing (about
       0.15 V a side at the test level), and at least 0.24 V at the crossings. The headroom
       bench holds the load drop to 0.6 V at every corner, in every mismatch sample too.
     - ``headroom`` bench and its goal; ``runs/optable.txt``, ``runs/crossings.txt``
   * - C2
     - A model fitted from a static 2.45 GHz run cannot see the IF output loading (ro and
       C_tp in triode), so its gain reads more than 0.5 dB high.
     - breaks model_gain_error
     - The model fits its IF output impedance from a 10 uA, 20 MHz current between if_p and
       if_n with the LO running, at each corner, as a single-ended R and C.
     - ``model`` bench, ``model_gain_error`` at every corner
   * - V1
     - The bleed cascode's bias diode (0.6/0.15 um at 106 uA) needs about 1.6 V, so its sink
       goes into triode and vbpc sits at 0.05 to 0.34 V. At ss_cold the bottom bleed device
       has 0.23 V of drop against a 0.27 V vdsat and the bleed current is 6 % low.
     - eats margin, feeds IIP3 at ss
     - Cascodes 192 um in wells tied to their sources, vbpc from a cascode replica at the
       same density hanging 0.64 V below vdd on a res_high_po. Bottom device 0.20 to 0.31 V
       above vdsat, cascode 0.17 to 0.42 V, bleed current 1.36 to 1.48 mA over the corners.
     - ``runs/optable.txt`` (bleed_bottom_margin_v, bleed_cascode_margin_v)
   * - V2
     - The main replica's mirrors use other finger widths than the devices they copy, and the
       replica switch runs at 112 uA/um against 48 uA/um in the quad, so its drain sits
       0.19 V below tp. At ff_cold the main current is 2.74 mA and the load drop 0.585 V.
     - eats load-drop margin
     - Equal fingers within each mirror pair, the replica switch widened to 19.2 um (24 uA/um
       against 30 uA/um in an on quad switch), and the loop node shifted 0.3 V above vbm so
       the replica drain can follow tp. The replica drain is within 0.03 V of tp at the
       corners (operating-point table in the design notes).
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
       was 12.8 dB at tt and 14.6 dB at ff_hot (extracted, before V14), so the stretch row was
       missed there. The present design's figure is CI's.
     - ``noise`` bench
   * - V5
     - Flatness referred to the main gates keeps the aux path's own coupling high-pass
       (20 kohm with about 0.4 pF), +0.09 dB at code 4 against -0.19 dB at code 0.
     - wrong figure for if_flatness
     - The flatness bench drives a differential AC current into tp and tn with the RF input
       quiet, so only the quad, loads and IF load enter. -0.65 to -0.74 dB over the corners
       (extracted).
     - ``flatness`` bench; ``runs/flatness.txt`` (pins, gates and drains)
   * - V6
     - The gain margin at ff_hot is 0.55 dB on the schematic before layout capacitance.
     - breaks conversion_gain after extraction
     - Loads 640 ohm and a 24 um quad before the sizes froze. With the drawn core, whose tp
       carries 65 fF of wiring, ff_hot gives 11.34 dB of gain and 11.44 dB at zero Doppler
       with the present bias (extracted).
     - ``twotone`` and ``doppler`` benches
   * - V7
     - The quad gates overshoot the rails through the last inverters' gate-drain coupling:
       2.10 V at ff_cold on a 1.98 V supply, and about 0.1 V below ground.
     - device stress
     - Measured on the extracted core at every corner. The gates go at most 0.14 V past a rail
       (ss_cold), and more than 50 mV past it for 24 to 52 ps of each LO period. No quad switch sees more than
       1.54 V across its gate oxide. Rows hold the excursion to 0.2 V, below the point where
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
       against half the switch's gate-source voltage, taken from like res_high_po. That loop
       brought every sample of the 30 at both crossings under 0.6 V, and it was then moved onto
       the core's own IF outputs (V14).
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
       up without a start-up circuit. Since V14 a follower holds the load-drop amplifier's output
       just below its working range while the main bias comes up (design notes, Load-drop loop
       copied its replica's mismatch). Settling times are in the loops table of the design notes.
     - ``startup`` bench (row startup_settling, at most 1 us, every corner),
       ``runs/loops.txt``, ``runs/crossings.txt``
   * - V12
     - The quad order ABBABA is not common-centroid (centroids 5.83 and 5.17 finger pitches),
       and the two pairs are mirror images, so a gradient's offsets add. The loads (2 um
       segments) and the termination (10 um) are not at widths the kit characterises for
       res_high_po.
     - eats offset and model accuracy
     - Each quad pair is ABB, gap, AAB, so both switches share the pair's centroid. The loads
       are two parallel 2.85 by 10.225 um segments with dummies (640 ohm), the termination two
       parallel 5.73 by 2.305 um devices (100 ohm), both values from a DC run of the devices
       alone. LVS matches, and the offset sigma over 30 samples at tt was 3.5 mV (extracted, before V14).
     - ``signoff/mixer_core.toml`` (DRC, LVS), ``offset`` bench
   * - V13
     - The bias block's replicas were multi-finger instances while Magic extracts the core as
       single fingers, and the kit's models give the two another current (a 75/0.18 um nfet
       with nf=25 against 25 single 3 um fingers: 3.70 against 3.49 mA at tt, 2.88 against
       2.25 mA at ss_cold). The loop held the drawn core 10 to 12 % off its replica at the
       slow corners, and the headroom bench read 0.416 V extracted against 0.472 V on the
       schematic at ss_cold.
     - overstates slow-corner margins by 40 to 60 mV
     - Every replica and every mirror that sets a replica's current, and the schematic core,
       are written as the single fingers that the layout draws, with the extraction's
       per-finger junction areas and perimeters, and no m=. The headroom bench now gives the
       same load drop extracted and on the schematic at all five corners (design notes, Less
       quad current at the slow corners after extraction).
     - ``runs/headroom_extracted_schematic.txt``
   * - V14
     - The load-drop loop held a 1/5 replica of one core side and set the core open-loop, so
       the replica's mismatch, multiplied about 3.3 times by the difference of the main and
       bleed currents, went onto the core. The 30-sample sigma of the load drop at the fast,
       cold, high-resistance crossing grew from 43.7 mV without the loop to 49.8 mV with it.
     - eats the load-drop margin the loop was built for
     - The loop senses the core's own IF common mode through two strings of res_high_po from
       if_p and if_n (about 0.4 Mohm on each 640 ohm output), and only a one-finger replica
       switch remains, for the reference. The sigma at that crossing is now about 16 mV.
       The loop is shown stable by its loop gain, broken at the sense inputs with the main
       loop closed, and it comes up from zero supply at every corner and crossing.
     - ``drop_loop_gain`` bench (rows drop_loop_phase_margin, at least 45 degrees, and
       drop_loop_gain_margin, at least 10 dB), ``headroom`` and ``startup`` benches,
       ``runs/loops.txt``, ``runs/crossings.txt``
   * - V15
     - A drop held at half the switch's gate-source voltage does not depend on RL, so the
       quad current fell as 1/RL to 0.533 mA at the fast, hot, high-resistance crossing,
       under its 0.6 mA budget, and the IIP3 at the fast, cold, high-resistance crossing fell
       from +1.1 to -0.47 dBm.
     - eats IIP3 margin at crossings
     - A sink of about 0.13 uA out of the reference divider adds a drop term proportional to
       the divider's res_high_po, which is a fixed quad-current term of about 0.045 mA at any
       resistor corner. The nominal quad current is at least 0.65 mA at every corner and
       crossing. The cost is a higher drop at the slow corners, where the worst of the 150
       mismatch samples comes within 8 mV of the 0.6 V row (design notes).
     - ``runs/optable.txt``, ``runs/crossings.txt``, row load_drop_mismatch
   * - V16
     - The IIP3 picture still drew the design before the load-drop loop, several figures in
       the design notes and in this table no longer matched their records, and the power-up
       bench ran at trtol=20, which moved the cycle-mean drop by up to 2.6 %.
     - misleads a reader
     - ``make docs`` regenerates the pictures and the design notes' tables from the records,
       and every figure in the notes names its run. The power-up bench runs at the default
       truncation tolerance. At tt the final drop moved from 0.43299 to 0.43348 V and the
       settling time stayed at 273.5 ns against trtol=20, for 18 % more CPU time.
     - ``doc/plots.py``, ``doc/tables.py`` (``tests/test_tables.py``), ``startup`` bench
   * - V17
     - The trim row cannot be met. With an ideal linear transconductor in place of the main
       and aux devices IIP3 is no higher than at code 0, forcing the aux current from 0 to
       370 uA a side gains at most a few hundredths of a dB, and IIP3 plus gain stays near
       18 dB throughout. The budget of +15 dBm for the quad, loads and bleeding alone was
       wrong.
     - the trim row is out of reach
     - The bound is a recorded analysis bench of its own, which states that it is no
       product netlist. The lock marks the row out of reach with the three attempt records,
       and the row stays printed as unmet in ``signoff/pending`` with its best figure and
       the bound (design notes, Trim gain far below 5 dB).
     - ``bench/trim_bound.sp``, ``bench/trim_bound_ideal.sp``, ``runs/trim_bound.txt``
   * - M1
     - The tp loss counted twice: a transconductance taken with the quad held already carries
       the loss into tp's capacitance and the main device's output conductance, and a switching
       gain from a current injected into tp carries it again, so the model would read 0.6 to
       2.3 dB low.
     - breaks model_gain_error
     - The model's transconductance is the short-circuit one (tp and tn held by 1 F), and its
       switching gain is V_IF / (Z_IF I_tp) from the injection into tp and tn with the LO
       running, with Z_IF from a 20 MHz current between the IF outputs. The bench runs the
       fitted quad side and IF network on the injection's stimulus and fails if they miss
       its V_IF / I_tp by more than 0.05 dB.
     - ``model`` bench (``chain_error_db``), ``model_gain_error`` at every corner
   * - M2
     - IIP3 falls with level here, so a quad-side third-order term fitted at a small current
       reads up to 0.9 dB high, and a compression tuned to the transistors' P1dB takes a
       parameter from the figure it is compared with.
     - breaks model_iip3_error
     - The quad side's K3 and K5 come from one-tone injections at the test's tp current and at
       two larger levels up to the quad current, and the IIP3 bench refits K3 from a two-tone
       injection at the test's level. No parameter comes from a whole-mixer run, and the
       compression point is recorded beside the transistors' as it comes (-9.6 dBm for the
       model, -7.9 dBm for the transistors at tt). The model's IIP3 still reads low, by 1.1 to
       1.4 dB at tt over three recorded attempts, because the whole mixer carries an
       interaction of the gate and tp swings that no block run shows (design notes, Model
       IIP3 below the transistors'). The row is pending.
     - ``model_iip3_error`` at tt, ``runs/model_iip3.txt`` at every corner,
       ``runs/model_level.txt`` beside ``runs/model_level_transistors.txt``,
       ``runs/attempts/model_iip3_attempt*.txt``
   * - M3
     - A common-mode replica with no quad switch puts its drains at the IF level, where the
       main replica's output conductance gives a current error as large as the quad current.
     - breaks load_drop
     - Answered by V14: the load-drop loop senses the core's own IF outputs, and the only
       replica left is a one-finger switch with its gate at vdd for the reference.
     - as V14
   * - M4
     - Gain is referred to the pin voltage, so a short termination leaves it unchanged and
       cannot serve as the model's fault.
     - the fault would pass
     - The fault is the p-side main coupling capacitor drawn at a tenth of its area. At ff_hot
       (extracted core) the p-gate transfer falls from 0.862 to 0.387, and the hand estimate
       was a 2.6 dB loss. In the fault check of ``signoff run --only faults`` the model's gain
       at ff_hot came out 8.40 dB against 8.40 dB for the transistors (11.43 dB clean), so
       model_gain fails. The model has a pins-to-gates transfer and a transconductance for
       each side, so it follows a one-sided fault like this one.
     - ``[[fault]]`` ``coupling_cap_tenth`` on ``model_gain``
   * - M5
     - Two two-tone runs in the model bench at every corner, and a fault rerunning it at every
       corner, would take CI far past 30 minutes.
     - eats CI time
     - The model's gain comes from one tone with reltol 1e-4, IIP3 has its own bench held at
       tt in CI and run at every corner by ``make records``, and the fault reruns one row at
       ff_hot. The two-tone injection runs at reltol 1e-4. CI still took 54 to 58 minutes on 8 cores
       (1703 s before the model), because the model bench costs about 15 CPU-minutes a corner
       and the model_iip3 bench's own two-tone at reltol 1e-5 ends the spec stage. The
       specification's 30-minute aim is not met.
     - ``runs/ci.txt``
   * - V18
     - IIP3 depends on the tones' side and spacing. At tt (extracted core, -25 dBm a tone) it
       reads +4.9 dBm for tones at LO + 20 and 30 MHz (the specification's test), +3.03 dBm
       below the LO and +3.69 dBm at LO + 5 and 7.5 MHz. With the load-drop amplifier's
       output held by 1 F at its operating point, a copy of the design read +3.69 dBm above and
       +3.68 dBm below the LO, so the loop, crossing over at 5 to 9 MHz, writes the tones'
       second-order beat onto vbp.
     - serious: the sign-off figure rests on a cancellation
     - Open in this design. A loop that is fast at power-up and crosses over below 100 kHz in
       operation, which brings the sides within 0.4 dB at tt, ss_cold and ff_hot, is still
       being proved over the power-up at every corner, and is not in these netlists.
     - ``signoff/pending`` (design_review_V18)
   * - V19
     - With iref 10 % high (22 uA) the worst of 30 samples at ss_cold gives a load drop of
       0.603 V on the more loaded output (0.592 V at 20 uA), against the 0.6 V row; at
       ff_cold_reshigh 0.586 V.
     - serious: an on-chip reference varies that much
     - Open in this design: the target's floor term still comes from a sink mirrored from the
       reference.
     - ``signoff/pending`` (design_review_V19)
   * - V20
     - CI took 53.8 minutes alone and 66.8 beside other work (16908 CPU-s), against the
       specification's 30-minute aim, and ``runs/cpu.txt`` came from an earlier design.
     - serious for every landing
     - The transient benches use KLU (``.options klu``, in no deck with ``.noise``); the two-tone
       and trim benches run at a 2 ps step and the offset bench at 10 ps; the model fit's 30
       draws run in three single-thread workers; the coupling fault reruns the model's gain
       alone (``model_gain``); ``bias_loop`` keeps only its AC runs; the benches are listed
       longest first. When the cuts were made, KLU took 12 to 24 % off the transient benches'
       CPU time with their figures unchanged, the 2 ps step moved IIP3 by at most 0.005 dB and
       the 10 ps step the offset by at most 0.005 mV; those comparison runs were not kept as
       records. ``runs/ci.txt`` gives the clean-clone wall time of this design, and
       ``runs/cpu.txt`` was not measured again.
     - ``runs/ci.txt``
   * - V21
     - Records from earlier designs read as current: ``runs/settle.txt`` and ``runs/cpu.txt``,
       R7 and R10 of this table, the README's claim that the datasheet held the sign-off run's
       tables, the model's P1dB from 2.5 dB steps (-9.60 dBm against -9.45 dBm on a 0.25 dB
       grid), and a corner figure that drew the model at ff_hot only.
     - misleads a reader
     - The model's P1dB is searched on a 0.25 dB grid and the datasheet's corner figure draws
       the model at all five corners. R7 and R10 now say which records are from earlier designs.
       ``runs/settle.txt`` and ``runs/cpu.txt`` were not run again.
     - ``tests/test_model_fit.py`` (compression_search_finds_p1db_on_the_fine_grid),
       ``tests/test_datasheet.py``, R7, R10
   * - V22
     - The error amplifier's tail leaves saturation at 1.62 V: its pfet pair sits at 0.27 to
       0.37 V of input common mode with about 1.23 V of |Vgs| at ss_cold, so the tail's vds
       less its vdsat is -71 mV at ss_cold and -72 mV at ss_cold_reslow.
     - medium: the loop's gain rests on a triode device
     - Open in this design.
     - ``signoff/pending`` (design_review_V22)
   * - V23
     - ``runs/crossings.txt`` gives drop_peaking_db 1.055 dB at ff_cold_reshigh against the 1 dB
       drop_loop_peaking row, which the README marked met.
     - medium: a crossing misses a project row without a pending row
     - Open in this design; the crossing is a pending row, and the README no longer marks the
       row met at the crossings.
     - ``runs/crossings.txt``, ``signoff/pending`` (design_review_V23)
   * - V24
     - The model applied the transconductor to the pin voltage, while the pins reach the gates
       through the MIM capacitors and the bias resistors, a high-pass near 8 MHz: a 0.9 V
       common mode on the pins with a -25 dBm tone put both model outputs at -8.59 V.
     - serious for the sensor chip's simulations
     - Each side has the high-pass, its corner fitted from a low-frequency point of the AC
       block run, and the transconductor polynomial is held to the gate range it was fitted
       over.
     - ``tests/test_model.py`` (common_mode_on_the_pins_leaves_the_outputs,
       common_mode_step_decays_with_the_corner, gate_is_held_to_the_fitted_range,
       held_quad_passes_the_pins_through_the_high_pass); ``tests/test_model_fit.py``
       (high_pass_corner_from_one_low_point, gate_range_is_the_sweep_on_both_sides)
   * - V25
     - The model's control pins did not behave like the circuit's: with the LO held after
       150 ns the model kept converting (0.1058 V of IF tone from 200 to 300 ns), and any trim
       code but the fitted one, code 0 included, gave NaN.
     - serious for the LO, medium for the trim
     - The model treats the LO as stopped after 1.5 periods without an edge and holds the quad
       in a state fitted from an LO-held block run; codes 0 and 4 are fitted, another code is
       scaled between them with a warning, and NaN is left for X and Z.
     - ``tests/test_model.py`` (lo_held_converts_nothing, held_state_routes_each_side,
       lo_restart_resumes_conversion, unknown_lo_level_gives_nan_until_driven,
       gain_follows_the_trim_code, unknown_trim_code_gives_nan_and_the_known_codes_return);
       ``tests/test_model_fit.py`` (held_state_follows_the_output_that_carries_each_side,
       instance_takes_another_trim_code)
   * - V26
     - vdd stepped from 1.62 to 1.98 V in 10 ns at tt with the LO running takes the cycle-mean
       load drop to 0.655 V for 15 to 20 ns (0.571 V before the loop sensed the IF outputs).
     - medium
     - Open. Three recorded attempts on a slow form of the loop (the slow loop alone, the main
       gate-bias resistors at 5 kohm, 3 pF from vdd to the pfet mirrors' gate) left the peak at
       0.644, 0.633 and 0.636 V.
     - ``runs/attempts/supply_step_attempt1_slow_loop.txt``,
       ``runs/attempts/supply_step_attempt2_gate_bias.txt``,
       ``runs/attempts/supply_step_attempt3_bias_decoupling.txt``, ``signoff/pending``
       (supply_step_peak_drop)
   * - V27
     - The model read lo_p alone, so a held, in-phase or floating lo_n still converted fully.
     - serious
     - lo_n is checked: X, Z, or lo_n equal to lo_p past 41 ps, gives NaN and an error.
     - ``tests/test_model.py`` (lo_pin_fault_gives_nan_and_an_error,
       lo_pin_fault_ends_when_the_pins_are_mended, complementary_lo_keeps_the_gain)
