Design notes
============

Each entry is a failure met while the mixer was brought up at the typical corner and then
closed over the corners and crossings, with its cause and the fix. The notes end with the
operating point at which the sizes froze. Figures are from the schematic at tt unless an entry
says otherwise.

Trim gain far below 5 dB
------------------------

The row ``iip3_over_trim_off`` asks for 5 dB between the chosen code and code 0. The first
cut gave the opposite sign: code 4 was 0.7 dB below code 0 (``runs/attempts/attempt1_first_cut.txt``).

Cause: the transconductor is not what limits IIP3. The DC sweep shows the aux cancelling the
main g3 between codes 3 and 4 (``runs/gm.txt``), and with the transconductor drains held by
ideal sources the tp current reaches +11 dBm at code 0 and +19 dBm at code 4. In the whole
mixer the quad's commutation sets an intercept referred to the output, so IIP3 plus gain stays
near 18 dB whatever drives tp. We show this with an analysis bench at tt on the schematic
(``bench/trim_bound.sp`` and ``bench/trim_bound_ideal.sp``, recorded in
``runs/trim_bound.txt``). The second deck puts an ideal linear transconductor in place of each
side's main and aux devices, with the DC current, gm, capacitances and output conductance of
the code-0 operating point that the first deck prints, so only the transconductor's
nonlinearity is gone. The first deck forces the aux current from the bench over 0 to 370 uA a
side. The record was made with the bias as it was before the load-drop loop moved onto the
core's IF outputs (main current 2.22 mA, quad current 0.67 mA at tt). The present design gives
code 4 0.12 dB below code 0 on the schematic (``runs/trim_sweep.txt``), so the picture has not
changed.

.. include:: generated/trim_bound.rst

The ideal transconductor gives no more IIP3 than code 0, and at half its gm it buys IIP3 only
by losing the same gain. Forcing the aux current moves IIP3 by a few hundredths of a dB at
best, and at -35 dBm a tone code 4 is still below code 0. Reaching 5 dB over code 0 would need
the quad side near +16 dBm, which at this gain and headroom means much less capacitance per
milliampere at tp than any quad that keeps the gain row at ff_hot.

Fix: none. Three attempts are recorded under ``runs/attempts/`` (first cut, more headroom,
less tp capacitance), each with its own sweep, and a wider trim range is in the third record.
At the chosen code 4 the best is 0.56 dB (attempt 2). The best of any code in any record is
0.65 dB, code 2 with the aux replica cut to w = 2.25 um (the follow-up in attempt 3), and
attempt 2 reached 0.64 dB at code 7. The present design's sweep over every code is in
``runs/trim_sweep.txt`` (schematic), and the sign-off run's trim bench gives the extracted
figure. The lock marks the row out of reach with the three attempt records, so it stays
printed as unmet in ``signoff/pending`` with its best figure and the bound. The trim stays in
the design: it costs nothing at code 4 and keeps the specification's pins.

Quad gates pass through a gap at each LO crossing
--------------------------------------------------

With the gates crossing at 1.08 V (tt), both switches of a pair are briefly off: their sources
sit near 0.78 V and the body effect puts the threshold at 0.83 V, so a switch needs its gate
above about 1.6 V to carry the quad current. tp sags to 0.69 V at each crossing
(``runs/lo.txt``).

Cause: the 1.0 V crossing of the architecture's LO budget assumed tp near 1.0 V and a 0.7 V threshold.

Fix: tried and not taken. Skewing the last inverters (nfet 4 um, first stage pfet 8 um) lifts
the crossing to 1.8 V and removes the sag, but both switches then share the current for 40 ps
each half cycle, which cost 1.2 dB of gain and 1.3 dB of IIP3 at tt. The core keeps the
ratioed inverters (pfet 48 um, nfet 10 um).

Bleed cascode in triode after the rebalance
-------------------------------------------

After the main current went to 2.35 mA, the bleed bottom device sat at 0.2 V of drop against a
0.26 V saturation voltage and the bleed current fell 10 % short. The first repair (a cascode
bias diode at five times the cascode's current density, wider devices and a cascoded bleed
replica) did not hold at the slow corners. The diode (0.6/0.15 um at 100 uA) needs about
1.6 V of gate-source voltage, so its current sink went into triode and vbpc sat between 0.05
and 0.37 V. At ss_cold the bottom device then had 0.02 V less drop than its vdsat and the
bleed current was 6 % low.

Cause: a 48 um cascode at 1.56 mA with its body on vdd needs 1.2 to 1.3 V of gate-source
voltage (threshold 0.8 to 0.95 V with the body effect), and the stack from 1.62 V down to tp
(0.61 V at ss_cold) has only 1.0 V. No vbpc above ground leaves the bottom device its
vdsat plus 0.1 V there.

Fix: each cascode is 192 um (48 fingers of 4 um, as the bottom device) in an n-well of its own
tied to its source, which removes the body effect and takes about 0.2 V off its gate-source
voltage. vbpc comes from a replica of the cascode at 1/16 of its width and at 100 uA, whose
source hangs 0.64 V below vdd on a 6.4 kohm res_high_po. vbpc thus tracks the cascode's own
gate-source voltage, and the bottom device takes the resistor's drop as its own (0.64 V at tt,
its vdsat plus 0.29 V). The bleed replica's cascode has the same density and its own well.
The sink of the vbpc generator enters triode at the slow corners, where vbpc falls to 0.08 V.
Its current then drops, and the resistor's drop with it, which still leaves the bottom device
0.18 V above vdsat at ss_cold. The margins of both devices at every corner and crossing are in
the operating-point table at the end of these notes. At the crossings the resistor's drop
moves against the transistors: with high-resistance parts at ff, 85 C and 1.62 V the cascode
keeps only a few tens of mV above vdsat, while gain, IIP3, flatness and the zero-Doppler gain
there stay met (``runs/crossings.txt``). The wider cascode adds capacitance on tp, and the
schematic two-tone figures moved by less than 0.2 dB.

Quad current spread with mismatch
---------------------------------

The first offset run showed the IF common mode spreading with a sigma of 61 mV over 30 samples.

Cause: the quad current is the small difference of the main and bleed currents (0.72 mA out of
2.2 mA), so a 3 % error in the main replica moves it by 9 %. The main replica was 4 um wide,
and the reference mirrors (4/1 um at 20 uA) added 3 to 4 % of current error each.

Fix: the main replica was made 15 um wide (five 3 um fingers), and every nfet mirrored from the
reference diode is now four times as long and as wide (16/4 um for 20 uA). With the extracted
core, the load drop at the more loaded output spreads with a sigma of 26 to 43 mV over 30
samples at each of the five corners, and the worst of the 150 samples was 0.573 V (tt) against
the 0.6 V row (``load_drop_mismatch``, sign-off run of that design). At ff_cold, before the
longer mirrors, the same samples gave a sigma of 48 mV and a worst sample of 0.594 V. Most of
what remained came from the main replica (2.7 um\ :sup:`2` of gate at 1/5 of the main
current). The load-drop loop that senses the core's own IF outputs took that out, and the
sigma is now 14 to 17 mV (load-drop table above).

Main current rises at the fast corner
-------------------------------------

At ff_cold the main current was 2.74 mA against 2.35 mA at tt, and the quad current 1.22 mA
against 0.77 mA (optable on the schematic). At the crossing of ff, -40 C and 1.98 V with high-resistance loads this put
the load drop at 0.75 V, 0.10 V below the switch threshold.

Cause: two errors, both in the main replica. The replica and the pfet mirror that feeds it used
other finger widths than the devices they copy (2 um against the main device's 3 um, and
4 um against the diode's 2 um). The kit's models give another current per um for another
finger width, and the difference moves with process. The mirror gave 452 uA where 540 uA was
meant, and 7 % of the rise at ff_cold came from the replica's finger alone. The replica switch
also ran in triode, which kept the replica drain (rs) 0.19 V below tp at every corner, and the
short main device turns that into 0.38 mA at ff_cold, where its output conductance is 2 mS.

Fix: the replica (15/0.18 um, five 3 um fingers) and the mirror (138 fingers of 2 um) now use
their devices' fingers, and the replica switch is four times wider. A wider switch alone cannot
reach tp when fast and cold, because tp (1.02 V) is then above vbm (0.85 V) and rs can never rise
above the node that drives the gate. The loop node d is therefore shifted 0.3 V above vbm by a
30 kohm res_high_po that carries 10 uA, with a 0.45 pF MIM across it so that vbm follows d at
high frequency and the loop keeps one pole. rs now follows tp within the few tens of mV that
the operating-point table gives (main replica drain less tp) at every corner and crossing. The
``bias_loop`` bench injects a current step and an AC current into d, and the response into vbm
shows no peaking at any corner. The shift is now 15 kohm at 20 uA, for a faster power-up.

IF common mode followed the resistor corner
-------------------------------------------

Over the crossings the load drop (vdd less the IF common mode, quad held in one state) spanned
0.36 to 0.565 V on the schematic. With the extracted core at ff, -40 C, 1.98 V and
high-resistance loads, 10 of the 30 mismatch samples of ``load_drop_mismatch`` went past 0.6 V
(worst 0.711 V, sigma 44 mV), and 2 of 30 did at ff, 85 C, 1.62 V with high-resistance loads
(worst 0.628 V, 0.12 V from that corner's 0.752 V switch threshold).

Cause: the quad current was the open-loop difference of the mirrored main and bleed currents,
so it carried every mirror error, and the res_high_po loads turned it into a drop that moved
with their own corner (534 to 745 ohm over the locked corners).

Fix: a second loop in the bias block sets vbp, so the drop no longer depends on the mirrors or
the resistor corner. Its first form held a 1/5 replica of one core side and is described with
its failure in the next entry. The amplifier drives the controlled part of the sink under the
vbp diode, a 4 kohm degenerated nfet on bpr beside a fixed mirror, so vbp stays a low-impedance
diode node and the vbpc generator is unchanged.

Load-drop loop copied its replica's mismatch
--------------------------------------------

The first load-drop loop held a replica of one core side at 1/5 of its width (main, aux,
cascoded bleed, an on switch and three load segments) at half the switch's gate-source
voltage, and set the core's bleed open-loop from it. At ff, -40 C, 1.98 V with high-resistance
loads the 30-sample sigma of the load drop grew from 43.7 mV without any loop to 49.8 mV with
it.

Cause: the replica's own mismatch went onto the core. The 1/5 main replica has a fifth of the
main device's gate area, and because the quad current is the difference of the main and bleed
currents, a main-current error reaches the drop about 3.3 times larger.

Fix: the loop now senses the core's own IF common mode. Six 0.5 by 100 um res_high_po segments
from each of if_p and if_n and one to vss give a quarter of the IF common mode (about 0.4 Mohm on
each 640 ohm output, a few uA). The reference is (vdd + replica tp)/8 from a divider of the same
segments, where the replica tp is the source of one quad finger (4/0.15 um) with its gate at vdd,
three load segments above it and about 115 uA sunk from the reference below it. The loop
therefore holds the core's drop at half the on switch's gate-source voltage, and a ratio of like
resistors leaves out the resistor corner. The main, aux and bleed replicas of the old loop are
gone, which saves about 0.9 mW (power bench at tt). The bias block has two more ports, sense_p
and sense_n, wired to if_p and if_n in the top level.

The loop passes the core's bleed devices, tp, the quad and the 2 pF IF loads, so it is shown
stable by its loop gain. The ``drop_loop_gain`` bench builds the top level with its wire
loads, breaks the loop at the bias block's sense inputs (1 GH for DC, the test signal through
1 F) with the main loop closed and the LO held, and reads the common mode that comes back.
The break loads neither side, because the sense inputs are 0.4 Mohm strings on 640 ohm outputs.
A 0.3 pF MIM on the amplifier output is the dominant pole, and the input pair (two 4/1 um
fingers a side) is small so that the strings' pole stays well above crossover. Rows hold the
phase margin to at least 45 degrees and the gain margin to at least 10 dB at every corner.

While the main bias comes up, the IF drop is zero and the amplifier output winds down to vss,
and its climb back through the controlled sink's threshold on a small error outlasted the
power-up bench's window at two crossings. A follower from a two-diode stack on one reference
unit now holds the output just below the sink's working range. The fixed part of the sink is
three fingers (about 55 uA), so the controlled part stays well above its threshold at every
corner and the follower carries only nA in operation (``clamp_ua`` in the operating point). The
main loop's level shift is now 15 kohm at 20 uA, the same 0.3 V, so that vbm charges faster.
The ``startup`` bench ramps the supply, the reference and the LO from zero in 20 ns, starting
from the operating point of the unpowered circuit, and finds when the means over whole LO
cycles of the quad current and the IF common mode stay within 2 % of their final values. The
row ``startup_settling`` holds this to 1 us. The ``bias_loop`` bench still injects a step and
an AC current into each loop's high-impedance node and reads the peaking of vbm and vbp.

.. include:: generated/loops.rst

The load drop now follows the core alone. Its spread over 30 samples is 14 to 17 mV at every
corner and at both high-resistance crossings, and the extracted and schematic figures agree
(next entry).

.. include:: generated/load_drop.rst

Quad current under its floor at the high-resistance crossings
-------------------------------------------------------------

With the drop held at half the switch's gate-source voltage, the quad current fell to 0.533 mA
at ff, 85 C, 1.62 V with high-resistance loads and to 0.585 mA at ff, -40 C, 1.98 V, under the
0.6 mA that the two-tone test needs. IIP3 at the cold one fell from +1.1 to -0.47 dBm.

Cause: half the gate-source voltage does not depend on RL, so the quad current scales as 1/RL
and is least where the loads are high.

Fix: a long nfet (0.5/16 um) sinks about 0.13 uA from the reference out of the reference
divider. The divider's Thevenin resistance is 0.75 of a segment and the sense divides by 4, so
the target drop rises by 3 R_segment I. Both the segments and the loads are res_high_po, so
this term is a fixed quad current of about 0.045 mA at any resistor corner. The nominal quad
current is now at least 0.65 mA at every corner and crossing (operating point below).

The cost is a higher drop where the loads are high and the switch's gate-source voltage is
large, at the slow corners. There the worst of 30 samples comes within 8 mV of the 0.6 V row
(ss_cold), still with 0.26 V or more between the nominal drop and the switch threshold. A
longer sink would trade some of the floor for that margin.

Gain close to its limit at ff_hot
---------------------------------

The first run of the twotone bench at ff_hot (ff, 85 C, 1.62 V, low-resistance loads, schematic)
gave 10.55 dB of conversion gain against the 10 dB row, 3 dB below tt.

Cause: of the 3 dB, the loads account for 1.1 dB (res low and hot), the main gm for 0.8 dB, and
the rest is RF current lost into the main device's output conductance, which doubles to
1.7 mS there while the switch source takes about 9 mS.

Fix: once the quad current stopped rising at the fast corners, the loads went from 575 to
640 ohm (l = 6.6 um) and the quad from 16 to 24 um, which gives the switches more gm against the
main device's output conductance. With the extracted core ff_hot then gave 11.35 dB and tt
14.2 dB (sign-off run of that layout). The wider quad adds capacitance on tp, and the schematic IIP3 at ss_hot
fell from +2.5 to +1.6 dBm.

Model IIP3 below the transistors'
---------------------------------

The model_iip3 bench at tt (extracted core) gave the model an IIP3 of +3.58 dBm against
+4.91 dBm for the transistors' two-tone, 1.32 dB low against the project's 1 dB row, while the
model's gain was within 0.04 dB.

Cause: the blocks do not add up. Normalised as IM3 x F2 / F1^2, which removes the tones' phases
and the conversion to the IF, two tones of current injected into tp and tn at the test's level
give -1.21e-3 - 0.35e-3j (the quad side alone), the transconductor with tp and tn held gives
-0.08e-3 at RF as its DC sweep predicts, and the whole mixer gives -1.01e-3 - 0.03e-3j. The
whole mixer carries +0.20e-3 + 0.32e-3j that neither block shows alone. The main device's
current depends on its gate and on tp together, and in the injection the gate is still, so
the interaction of the two swings is missing from every block run. A model of separate blocks
with real coefficients cannot hold it.

Fix: none found in three recorded attempts (runs/attempts/model_iip3_attempt*.txt). The bench
fits the quad side's K3 to the in-phase part of the injection's IM3 ratio, because a real K3
can carry only that part, which brings the error to about -1.1 dB. The row stays in
signoff/pending with that figure. The gain, the model's main figure, is not affected, and the
level record states the model's IIP3 as it comes.

Model level sweep ran away past the quad current
------------------------------------------------

The first level record of the model at tt (runs/model_level.txt, the fit of the model bench)
gave a wanted tone of +18.7 dBV at -5 dBm per tone, and a fundamental that fell between -12.5
and -10 dBm and then rose again.

Cause: the quad side's j = i + K3 i^3 + K5 i^5 is fitted from injections up to the quad current
(K3 -3.3e4, K5 -1.8e10 at tt). Past its turning point near 1.7 mA the polynomial turns over and
then diverges, and nothing stopped a side's current from going negative.

Fix: the model holds the signal current at the polynomial's turning point, and a side whose
total current would reverse carries none, as a switch that turns off does. The sweep now
compresses smoothly (model P1dB -9.6 dBm against -7.9 dBm for the transistors' one-tone points,
runs/model_level_transistors.txt), and tests/test_model.py checks that a drive far past the
turn gives a bounded IF tone.

Model LO fault that never ended while the LO ran
------------------------------------------------

The model's first check of lo_n set the LO fault as it should, but cleared it only after the
pins had held one state for a whole LO period. A running LO changes both pins every half
period, so after a fault the outputs stayed NaN until the LO stopped, though the README and
the datasheet say that conversion returns one LO period after the pins are right again.

Cause: the recovery timer restarted at every pin change, as the skew timer must, instead of
counting from the end of the last fault.

Fix: the model keeps the time at which the pins were last seen known and not equal past the
skew allowance, and ends the fault one LO period after it. tests/test_model.py mends lo_n high,
lo_n at X and lo_p at X at 40 ns and checks finite outputs after one period and the fitted gain
over 100 to 150 ns.

Fit decks that lost their numbers
---------------------------------

The first block deck of the model fit stopped on its own variables: ``let`` does not take
``10u``, a vector made after one ``op`` is gone after the next, because each analysis makes a
new plot, and ``inject_$name.dat`` wrote a file named ``inject_``. The decks now keep operating
points in ``set`` variables, write numbers as ``10e-6``, and use ``{$name}`` in file names. The
first parameter file also held ``np.float64(...)`` text, which the records could not read. The
fit now writes plain floats, and the records reader fails on any line it cannot parse.

Measures that printed nothing
-----------------------------

The first offset and power decks failed: ngspice's ``meas tran ... avg`` does not take
``v(if_p,if_n)``, and ``{vdd}`` is not expanded in a control block. Both decks now measure
each node and the supply voltage on their own and combine the numbers.

LO gates overshoot the rails
----------------------------

Standalone runs of the LO chain, loaded by four quad devices, showed the quad gates reaching
2.09 V at ff_cold (1.98 V supply) and about 0.1 V below ground.

Cause: when the input of a last inverter rises, its pfet turns off before the weak nfet of the
ratioed inverter pulls the gate down, so the charge coupled through both devices' gate-drain
capacitance lifts the gate above the supply. The falling input pushes it below ground the same
way. A slower first stage (12 um pfet) or a stronger pull-down (16 um) moved the peak by less
than 20 mV.

Fix: none to the circuit. The ``gate_peak`` bench measures the gates on the extracted core at
every corner. The gates go at most 0.14 V past a rail (below ground at ss_cold), the peak at
ff_cold is 2.08 V, and a gate stays more than 50 mV above the supply for 24 to 52 ps of each
LO period (``signoff sim signoff/gunradar_mixer.toml gate_peak``, extracted, present design).
The quad switches see at most 1.54 V across their gate oxide (ff_cold), because
their sources and drains sit at 0.6 to 1.5 V. The inverters' own nfets see the 2.08 V from
drain to source while their gates rise. Two project rows hold the excursion to 0.2 V, which
keeps the drain junctions of the inverters well off, and the quad oxide voltage to 1.98 V,
the top of the supply range.

tp wiring three times its estimate
----------------------------------

The first extraction of the core gave 66 fF of wiring on tp against the 15 fF estimate that
the schematic carried.

Cause: every drain strip on tp ran its met1 over the full finger height, and the li1 fringe of
a finger layout adds about 14 fF to the substrate on its own.

Fix: the drain met1 of the tp and tn strips stops at the met2 bus, which gave 47 fF. The
cascodes, made four times wider and taller for the bleed headroom, brought it to 62 fF, and
the layout with the LO inverters on the axis has 65 fF. With the present bias the extracted core
gives 14.3 dB of gain and +4.9 dBm of IIP3 at tt (``signoff sim signoff/gunradar_mixer.toml
twotone --corner tt``) against 14.9 dB and +4.4 dBm on the schematic (``runs/trim_sweep.txt``,
code 4).

Quad and resistors off their matching rules
-------------------------------------------

The quad pairs were drawn in the order ABBABA, whose switch centroids lie 0.66 of a finger
apart, and the two pairs were mirror images, so a gradient across the core gave offsets of the
same sign in both. The loads were drawn as 2 um segments and the termination was 10 um wide,
and neither is among the widths for which the kit characterises res_high_po (0.35, 0.69, 1.41,
2.85 and 5.73 um).

Cause: three pairs of fingers a switch cannot share one centroid in a row of six places, and
the resistor widths had been chosen for the head resistance alone.

Fix: each pair now leaves the middle of seven places empty (ABB, gap, AAB), so both switches
centre on the pair and neither takes both ends of the row. Each load is two parallel segments of
2.85 by 10.225 um in the order dummy, A, B, B, A, dummy, and the termination is two parallel
devices of 5.73 by 2.305 um. A DC run of the devices alone with the kit's models at tt gives
640 ohm and 100.0 ohm with the heads, where the old loads gave 623 ohm drawn and 626 ohm in the
schematic. The load drop was therefore 0.01 V more than before at tt (headroom bench of that design).

Less quad current at the slow corners after extraction
------------------------------------------------------

In the headroom bench the extracted core gave a load drop of 0.412 V at ss_hot and 0.416 V at
ss_cold, against 0.457 and 0.472 V on the schematic, while tt agreed at 0.441 V. The quad
current at ss_cold was about 12 % lower than on the schematic.

Cause: finger geometry. Magic extracts each finger as a device of its own, while the schematic
core and the bias replicas were multi-finger instances. The kit's models evaluate their
geometry terms on the instance's whole width (the threshold shift, for one, has terms in 1/W
and 1/(W L)), so they give a multi-finger instance another current than the same fingers drawn
singly: a 75/0.18 um nfet with nf=25 carries 3.70 mA where 25 single 3 um fingers carry
3.49 mA (tt, Vgs 0.95 V, Vds 0.8 V), and 2.88 against 2.25 mA at ss_cold. The loop then held
the drawn core 10 to 12 % off its replica at the slow corners. At tt and this bias the two
forms happen to agree, which hid the difference there.

Fix: the schematic core is written as the single fingers that the layout draws, each device as
a small subcircuit of fingers with the extraction's per-finger junction areas and perimeters
(ad = as = 0.14 w, pd = ps = w + 0.28 um), and so is every replica and every mirror that sets a
replica's current in the bias block. Copies made with m share one mismatch draw, so each finger
is its own instance. LVS still matches, since netgen merges the parallel fingers. The headroom
bench now gives the same drop extracted and on the schematic at every corner (table above,
``runs/headroom_extracted_schematic.txt``).

Offset of the extracted core
----------------------------

With the LO running and no RF, the extracted core gave a systematic IF offset that the schematic
does not have: 3.5 mV at tt and 2.4 to 3.6 mV over the corners (offset bench, nominal runs, see
the table below). A first repair had already moved the cascode wells' taps away from the upper
quad gate bar, which took the offset down from 9.8 mV (doppler bench at tt).

Cause: the two LO phases coupled unequally to the two sides of the core. The last inverter of
ga sat on the tp side and that of gb on the tn side, each with a trunk beside its side's
cascode, and the mirror of that layout exchanged ga with gb as well as tp with tn. An LO edge
kicks tp and tn through the wiring capacitance of both phases. When C(ga, x) - C(gb, x) is
the same for x = tp and tn, the kick is common mode. Here it was -0.08 fF for tp and -0.39 fF
for tn, -0.12 fF for gp against nothing for gn (the gp bar faced the gb bar across the tap
below the quad), and +0.17 fF for bp against -0.10 fF for bn (coupling measurement on the
extraction of that layout). Because the quad exchanges the outputs at the same edges, the
kicks of both half periods add up in if_p, where mirror images would have cancelled. The
couplings to if_p and if_n do not matter, since the 2 pF loads hold the IF outputs.

Fix: each LO phase is now symmetric about the axis on its own. The last inverters sit on the
axis between the quad and the cascodes, the pull-ups in an n-well of their own and the
pull-downs in two halves either side, and lo_a and lo_b run out to both sides of the core. gb
reaches the lower quad bars on the axis between the two pairs, and ga reaches the upper bars by
two trunks either side of it. Two details were needed on top of that. Both IF buses run over
both pairs, and both IF trunks start at the lower bus, because the if_p trunk reaching 1.2 um
further down over the tp pair alone left 0.05 fF between the sides. The quad also sits 2 um
above the tap below it, which takes the gb bar's coupling to gp from 0.10 to 0.04 fF. The
differences between the sides are now 0.0003 fF for tp and tn, nothing for bp and bn or ap and
an, and 0.022 fF for gp and gn (``runs/coupling.txt``).

.. list-table:: IF offset of the nominal circuit, extracted core (offset bench, no mismatch)
   :header-rows: 1

   * - Layout
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - LO phases on either side (mV)
     - 3.50
     - 3.44
     - 3.57
     - 3.37
     - 2.39
   * - LO phases on the axis (mV)
     - 0.08
     - 0.06
     - 0.09
     - 0.10
     - 0.05

The figures come from ``signoff sim signoff/gunradar_mixer.toml offset --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0``. The project row ``if_offset_nominal`` holds the
nominal offset within 1 mV at every corner. Over 30 mismatch samples at tt the sigma was
3.96 mV with this layout and the bias as it was (4.1 mV before), from ``signoff sim
signoff/gunradar_mixer.toml offset --corner tt``, and it was 3.5 mV with the replica load-drop
loop (sign-off run of that design). It has not been run outside CI since the loop moved onto the
core's IF outputs.

Flatness read the aux input's coupling
--------------------------------------

The flatness bench first referred the IF output to the main gates. The aux devices have their
own coupling high-pass (20 kohm with about 0.4 pF), so the figure moved with the trim code:
+0.09 dB at code 4 against -0.19 dB at code 0.

Cause: the specification's figure is the IF output network alone, and the aux path belongs to
the input.

Fix: the bench now drives a differential AC current into tp and tn with the RF input quiet and
reads the IF output. The response is 0.65 to 0.74 dB lower at 30 MHz than at 1 MHz over the
corners (extracted), from the 2 pF loads against the 640 ohm loads and the switch resistance.

Noise figure referred to the circuit temperature
------------------------------------------------

The noise bench divided the input-referred noise by the source resistors' own noise at the
circuit temperature. The noise factor refers the source to 290 K, so at 85 C the estimate read
0.9 dB low.

Fix: the bench rescales the added noise to a 290 K source, F = 1 + (F_bench - 1) T/290. The
estimate was 12.8 dB at tt and 14.6 dB at ff_hot with the extracted core (sign-off run of the
design before the load-drop loop moved onto the core's IF outputs), so the noise
stretch row (14 dB) is missed at ff_hot. Being a stretch row, it gates nothing and is printed
as missed.

IIP3 depends on the tones' side (open)
--------------------------------------

With the load-drop loop on the IF outputs, IIP3 at tt (extracted core, -25 dBm a tone) reads
+4.9 dBm for tones at LO + 20 and 30 MHz, +3.03 dBm below the LO and +3.69 dBm at LO + 5 and
7.5 MHz.

Cause: the tones' second-order beat rides on the IF common mode, and the loop, crossing over at
5 to 9 MHz, writes it onto vbp, so the quad current follows the envelope. With the amplifier
output held by 1 F at its operating point, a copy of the design read +3.69 dBm above and +3.68 dBm
below the LO.

Fix: none in these netlists yet. A loop that is fast only at power-up was tried in four forms.
A 9 pF capacitor joined after a start-up timer with a follower keeping it at the output's
voltage, a tail switched from fast to slow, and one small tail with the 9 pF joined later each
failed the power-up row, by the step at the join, by a 2.1 % offset between the two tails at
ff_hot, or by never settling. Amplifier cells of equal current density that leave through a gate
after the timer brought the sides within 0.08 dB at tt, 0.15 dB at ss_cold and 0.36 dB at ff_hot
(``signoff sim runs/side.toml``, extracted core, on forms of that amplifier) and powered up in
542 to 849 ns at tt, ss_hot and ff_hot, but its power-up at ss_cold and ff_cold was not shown,
so it is not in these netlists. The item is in ``signoff/pending`` (design_review_V18).

Frozen operating point
----------------------

The sizes froze again after the load-drop loop was moved onto the core's IF outputs. The core's devices are
these (the netlists hold the rest):

.. list-table::
   :header-rows: 1
   :widths: 30 20 14 36

   * - Device
     - W/L (um)
     - Fingers
     - Role
   * - Main, xm1 and xm2
     - 75/0.18
     - 25
     - 2.14 mA, gm 18.5 mS (tt)
   * - Aux, xa1 and xa2
     - 60/0.18
     - 30
     - weak inversion, about 80 uA at code 4
   * - Bleed bottom, xb1 and xb2
     - 192/0.35
     - 48
     - 1.44 mA (tt), set by the load-drop loop
   * - Bleed cascode, xc1 and xc2
     - 192/0.15
     - 48
     - own n-well on its source
   * - Quad, xq1 to xq4
     - 24/0.15
     - 6
     - 0.79 mA through the on switch (tt)
   * - Loads, xrl1a to xrl2b
     - 2.85/10.225 res_high_po
     - 2 in parallel
     - 640 ohm
   * - Last LO inverters
     - 48/0.15 p, 10/0.15 n
     - 12, 4
     - ratioed, crossing lifted

The next table gives the operating point on the schematic at the corners and crossings. The
bleed margins are the bottom device's drop and the cascode's drop, each less its vdsat. The
reference switch is the one-finger replica that sets the load-drop loop's reference.

.. include:: generated/operating_point.rst
