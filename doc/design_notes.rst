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

Cause: the DC sweep shows the aux cancelling the main g3 between codes 3 and 4
(``runs/gm.txt``), and with the transconductor drains held by ideal sources the tp current
reaches +11 dBm at code 0 and +19 dBm at code 4. The full mixer is limited elsewhere. With a
linear transconductor in place of the main devices, the quad, loads and bleeding sources alone
give +4 dBm, compressive and about 30 degrees out of phase with the main device's own
distortion. Taking capacitance off tp raises that figure (46 fF less gives +1.4 dB, a bare
tp with a narrow quad +4.6 dB), so the charge that tp swings through at RF is the main term.
The in-phase, expansive aux can only take the in-phase part out, which is worth about 0.6 dB.

Fix: none yet. Three attempts are recorded under ``runs/attempts/`` (first cut, more headroom,
less tp capacitance), each with its own sweep, and a wider trim range is in the third record.
At the chosen code 4 the best is 0.56 dB (attempt 2). The best of any code in any record is
0.65 dB, code 2 with the aux replica cut to w = 2.25 um (the follow-up in attempt 3), and
attempt 2 reached 0.64 dB at code 7. Before the load-drop loop and the layout rework the
design gave 0.39 dB on the schematic and 0.44 dB with the extracted core. The present design
gives -0.19 dB on the schematic (``runs/trim_sweep.txt``, where code 1 is the best at 0.04 dB)
and -0.16 dB with the extracted core (trim bench, sign-off run), and the row stays in
``signoff/pending``. The row needs the quad side near +16 dBm, which at this
gain and headroom means much less capacitance per milliampere at tp.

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
0.18 V above vdsat at ss_cold. Over the five corners the bottom
device keeps 0.18 to 0.29 V above vdsat and the cascode 0.16 to 0.41 V, and the bleed current
is 1.55 to 1.58 mA (``runs/optable.txt``). At the crossings the resistor's drop moves against
the transistors: with high-resistance parts at ff, 85 C and 1.62 V the cascode keeps only
0.05 V above vdsat (``runs/crossings.txt``), while gain, IIP3, flatness and the zero-Doppler
gain there stay met. The wider cascode adds capacitance on tp, and the schematic two-tone
figures moved by less than 0.2 dB.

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
the 0.6 V row (``load_drop_mismatch``, sign-off run). With the load-drop loop that came later
the worst is 0.508 V (tt, sample 19, present sign-off run). At ff_cold, before the longer mirrors, the
same samples gave a sigma of 48 mV and a worst sample of 0.594 V. By a hand estimate from the
gate areas, most of what remains comes from the main replica (2.7 um\ :sup:`2` of gate at 1/5
of the main current), which could only be made larger with more replica current.
The differential offset sigma is 3.5 mV with the extracted core (present sign-off run).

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
high frequency and the loop keeps one pole. rs is now within 0.06 V of tp at every corner and
crossing, and the quad current stays between 0.66 and 0.84 mA on the schematic
(``runs/optable.txt``, ``runs/crossings.txt``). The ``bias_loop`` bench injects a current step
and an AC current into d, and the response into vbm shows no peaking at any corner.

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

Fix: a second loop in the bias block sets vbp. A replica of one core side at 1/5 of its width
(main device on vbm, aux device on vba, bleed device and cascode with 4 um fingers and the
cascode in its own well, one quad finger with its gate at vdd, and three of the load's 2.85 um
segments in series) carries about 0.12 mA of quad current. Its switch runs at the quad's
current density, so the replica's tp sits 6 to 15 mV below the core's and the main replica sees
the main device's drain voltage. An error amplifier (a pfet pair at 10 uA with an nfet mirror)
compares a quarter of the replica's IF node with (vdd + replica tp)/8, both taken from
dividers of like res_high_po segments. The loop thus holds the replica's drop at half of the
on switch's gate-source voltage. Like any ratio of like resistors this ignores the resistor
corner and temperature, and because it follows the switch threshold rather than the supply, the
replica's drop stays between 0.45 and 0.53 V over the corners and crossings, where a fixed share
of the supply alone would move by 0.1 V between 1.62 and 1.98 V. The amplifier drives the controlled part of the sink under the vbp diode, a 4 kohm
degenerated nfet on bpr beside a fixed 75 uA mirror, so vbp stays a low-impedance diode node
and the vbpc generator is unchanged. A 0.4 pF MIM at the amplifier output is the dominant pole.
The divider in front of the amplifier adds a pole of its own, so the input pair is kept small
(16/1 um). The bleed scales by 4.8 (48 fingers against 10) where the main device scales by 5,
so the core's quad current is 4.8 times the replica's plus about 90 uA, and the replica's drop
reads 0.03 to 0.06 V above the core's (optable on the schematic).

The next table gives the load drop after the fix. The nominal figures and the 30 mismatch
samples come from the headroom bench with the extracted core (the sign-off run for the locked
corners, ``runs/crossings.txt`` for the crossings), and the start-up time from the ``startup``
bench with the extracted core in the same runs.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18

   * - Corner
     - Load drop (V)
     - Worst of 30 samples (V)
     - Start-up (ns)
   * - tt
     - 0.441
     - 0.508
     - 273
   * - ss_hot
     - 0.412
     - 0.484
     - 367
   * - ss_cold
     - 0.416
     - 0.499
     - 383
   * - ff_cold
     - 0.426
     - 0.494
     - 240
   * - ff_hot
     - 0.412
     - 0.466
     - 335
   * - ss, 85 C, 1.62 V, low-resistance loads
     - 0.415
     - not run
     - 347
   * - ss, -40 C, 1.62 V, low-resistance loads
     - 0.422
     - not run
     - 313
   * - ff, -40 C, 1.98 V, high-resistance loads
     - 0.431
     - 0.517
     - 342
   * - ff, 85 C, 1.62 V, high-resistance loads
     - 0.416
     - 0.482
     - 367

The nominal drop now spans 0.41 to 0.44 V. The sigma over 30 samples is 29 to 50 mV, and most
of it is still the main replica's mismatch: five 3 um fingers against the core's 25 give about
2.3 % sigma of the main current at ff_cold (a check of the two devices alone), while the
amplifier's offset and the dividers add about 5 mV. The replica and amplifier cost 0.83 mW
(13.7 mW in total at tt, power bench, against 12.8 mW before). With the drop held, the
high-resistance crossings get less quad current (0.53 mA at ff, 85 C, 1.62 V, schematic), so
the bleed cascode there keeps only 0.03 V above its vdsat (0.05 V before) and the IIP3 at
ff, -40 C, 1.98 V falls from +1.1 to -0.5 dBm (twotone bench on the crossings, extracted core).
With the layout rework as well, the two-tone gives 14.4 dB and +3.3 dBm at tt, and 16.1 dB and
+1.5 dBm at ss_cold (sign-off run, extracted core).

The ``bias_loop`` bench now also injects a 0.5 uA step and an AC current into the amplifier
output, with the main loop closed, and reads vbp. The response shows no peaking at any corner
or crossing, a closed-loop bandwidth of 6 to 14 MHz and at most 1.3 % overshoot. The main
loop's response is unchanged. The two loops meet only at vbm, which the load-drop loop reads
and never drives.

The bias has no start-up circuit. Every current is mirrored from the reference, the main
loop's node d is pulled up by its pfet mirror as soon as the reference conducts, and the
amplifier output starts at ground, where the controlled sink is off and the fixed sink gives
about three quarters of the bleed current. While vbm is still low the replica carries no quad
current and the amplifier holds its output low. Once the main devices conduct, the replica's
drop rises past the reference and the amplifier raises the sink. The ``startup`` bench ramps the
supply, the reference and the LO from zero in 20 ns, starting from the operating point of the
unpowered circuit, and finds when the means over whole LO cycles of the quad current and the
IF common mode stay within 2 % of their final values. The reference node and the main loop take
most of the time (vbm charges the main gates' coupling capacitors through the gate bias
resistors), and the load-drop loop settles within about 80 ns after them. The row
``startup_settling`` holds the result to 1 us, about 2.5 times the slowest corner.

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
every corner. The gates go at most 0.15 V past a rail (below ground at ss_cold), the peak at
ff_cold is 2.09 V, and a gate stays more than 50 mV above the supply for 24 to 51 ps of each
LO period. The quad switches see at most 1.58 V across their gate oxide (ff_cold), because
their sources and drains sit at 0.6 to 1.5 V. The inverters' own nfets see the 2.09 V from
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
the layout with the LO inverters on the axis has 65 fF. The extracted core gives 14.4 dB of
gain and +3.3 dBm of IIP3 at tt against 15.0 dB and +3.2 dBm on the schematic (twotone bench,
sign-off run, and the schematic run in ``runs/settle.txt``).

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
schematic. The load drop is therefore 0.47 V at tt, 0.01 V more than before (headroom bench).

Less quad current at the slow corners after extraction
------------------------------------------------------

In the headroom bench of the sign-off run the extracted core gives a load drop of 0.45 V at
ss_hot and 0.41 V at ss_cold, against 0.50 and 0.47 V on the schematic (``runs/optable.txt``),
while tt and the ff corners agree within 2 %. The quad current at ss_cold is then about 12 %
lower than on the schematic.

Cause: not established. Magic extracts each finger as its own device, while the schematic main
device (25 fingers) and its replica (5 fingers) are multi-finger instances. A check with the
kit's models at a fixed gate voltage gives 2 to 5 % less current for 25 single fingers than for
one 25-finger device, so the main device no longer scales exactly with its schematic replica.
The rows keep their margins at ss_cold (gain 15.9 dB, IIP3 +1.8 dBm), so nothing was changed.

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
signoff/gunradar_mixer.toml offset --corner tt``, and it is 3.5 mV with the load-drop loop as
well (sign-off run).

Flatness read the aux input's coupling
--------------------------------------

The flatness bench first referred the IF output to the main gates. The aux devices have their
own coupling high-pass (20 kohm with about 0.4 pF), so the figure moved with the trim code:
+0.09 dB at code 4 against -0.19 dB at code 0.

Cause: the specification's figure is the IF output network alone, and the aux path belongs to
the input.

Fix: the bench now drives a differential AC current into tp and tn with the RF input quiet and
reads the IF output. The response is 0.67 to 0.76 dB lower at 30 MHz than at 1 MHz over the
corners (extracted), from the 2 pF loads against the 640 ohm loads and the switch resistance.

Noise figure referred to the circuit temperature
------------------------------------------------

The noise bench divided the input-referred noise by the source resistors' own noise at the
circuit temperature. The noise factor refers the source to 290 K, so at 85 C the estimate read
0.9 dB low.

Fix: the bench rescales the added noise to a 290 K source, F = 1 + (F_bench - 1) T/290. The
estimate is now 12.8 dB at tt and 14.6 dB at ff_hot with the extracted core, so the noise
stretch row (14 dB) is missed at ff_hot. Being a stretch row, it gates nothing and is printed
as missed.

Frozen operating point
----------------------

The sizes froze again after the load-drop loop and the layout rework. The core's devices are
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
     - 2.2 mA, gm 18.4 mS
   * - Aux, xa1 and xa2
     - 60/0.18
     - 30
     - weak inversion, about 80 uA at code 4
   * - Bleed bottom, xb1 and xb2
     - 192/0.35
     - 48
     - 1.6 mA, set by the load-drop loop
   * - Bleed cascode, xc1 and xc2
     - 192/0.15
     - 48
     - own n-well on its source
   * - Quad, xq1 to xq4
     - 24/0.15
     - 6
     - 0.67 mA through the on switch
   * - Loads, xrl1a to xrl2b
     - 2.85/10.225 res_high_po
     - 2 in parallel
     - 640 ohm
   * - Last LO inverters
     - 48/0.15 p, 10/0.15 n
     - 12, 4
     - ratioed, crossing lifted

The next table gives the operating point on the schematic (``runs/optable.txt``). The bleed
margins are the bottom device's drop and the cascode's drop, each less its vdsat. The replica
rows compare the load-drop loop's replica with the core.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 9 9 9

   * - Quantity
     - Unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Main current
     - mA
     - 2.22
     - 2.18
     - 2.14
     - 2.32
     - 2.21
   * - Bleed current
     - mA
     - 1.63
     - 1.66
     - 1.55
     - 1.66
     - 1.59
   * - Quad current, one switch
     - mA
     - 0.67
     - 0.60
     - 0.65
     - 0.77
     - 0.70
   * - tp
     - V
     - 0.83
     - 0.66
     - 0.61
     - 1.03
     - 0.72
   * - Replica drain less tp
     - V
     - -0.024
     - -0.011
     - -0.003
     - -0.069
     - -0.024
   * - Main vds less vdsat
     - V
     - 0.70
     - 0.48
     - 0.49
     - 0.95
     - 0.58
   * - vbpc
     - V
     - 0.29
     - 0.16
     - 0.08
     - 0.51
     - 0.34
   * - Bleed bottom margin
     - V
     - 0.28
     - 0.24
     - 0.17
     - 0.21
     - 0.21
   * - Bleed cascode margin
     - V
     - 0.20
     - 0.18
     - 0.41
     - 0.32
     - 0.16
   * - Load drop
     - V
     - 0.44
     - 0.46
     - 0.47
     - 0.42
     - 0.41
   * - Replica tp less tp
     - V
     - -0.010
     - -0.008
     - -0.009
     - -0.012
     - -0.011
   * - Replica drop less load drop
     - V
     - 0.051
     - 0.034
     - 0.041
     - 0.063
     - 0.051
   * - Switch threshold less load drop
     - V
     - 0.39
     - 0.34
     - 0.42
     - 0.44
     - 0.35
