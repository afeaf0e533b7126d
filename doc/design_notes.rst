Design notes
============

Each entry is a failure met while the mixer was brought up at the typical corner and then
closed over the corners and crossings, with its cause and the fix. Figures are from the
schematic at tt unless an entry says otherwise.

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
less tp capacitance), and a wider trim range is in the third record. The best is 0.56 dB at
code 4, and the row stays in ``signoff/pending``. The row needs the quad side near +16 dBm,
which at this gain and headroom means much less capacitance per milliampere at tp.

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
0.26 V saturation voltage and the bleed current fell 10 % short.

Cause: the cascode bias came from a fixed weak diode, so the narrow cascode's larger overdrive
pushed its source up into the bottom device's headroom.

Fix: the cascode bias diode now runs at five times the cascode's current density from its own
106 uA, the bottom and cascode devices were widened by half, and the bleed replica has its own
cascode, so the replica sees the real drop.

Quad current spread with mismatch
---------------------------------

The first offset run showed the IF common mode spreading with a sigma of 61 mV over 30 samples.

Cause: the quad current is the small difference of the main and bleed currents (0.77 mA out of
2.35 mA), so a 3 % error in the main replica moves it by 9 %. The main replica was 4 um wide.

Fix: the main replica was made 16 um wide (now 15 um, five 3 um fingers). The sigma fell to
39 mV, and 45 mV after the loads went to 640 ohm. The differential offset sigma is 3.7 mV on
the schematic and 4.5 mV with the extracted core. The remaining common-mode spread comes from
the mirror devices of the bias block and has not been worked on, because the offset row has a
wide margin. It does eat into the switch margin: three sigma is 0.14 V of extra load drop.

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
crossing, and the quad current stays between 0.67 and 0.85 mA on the schematic
(``runs/optable.txt``, ``runs/crossings.txt``). The ``bias_loop`` bench injects a current step
and an AC current into d, and the response into vbm shows no peaking at any corner.

Gain close to its limit at ff_hot
---------------------------------

The first run of the twotone bench at ff_hot (ff, 85 C, 1.62 V, low-resistance loads, schematic)
gave 10.55 dB of conversion gain against the 10 dB row, 3 dB below tt.

Cause: of the 3 dB, the loads account for 1.1 dB (res low and hot), the main gm for 0.8 dB, and
the rest is RF current lost into the main device's output conductance, which doubles to
1.7 mS there while the switch source takes about 9 mS.

Fix: once the quad current stopped rising at the fast corners, the loads went from 575 to
640 ohm (l = 6.6 um) and the quad from 16 to 24 um, which gives the switches more gm against the
main device's output conductance. On the schematic ff_hot now gives 11.7 dB and tt 14.6 dB
(11.3 and 14.1 dB with the extracted core). The wider quad adds capacitance on tp, and the
schematic IIP3 at ss_hot fell from +2.5 to +1.6 dBm.

Measures that printed nothing
-----------------------------

The first offset and power decks failed: ngspice's ``meas tran ... avg`` does not take
``v(if_p,if_n)``, and ``{vdd}`` is not expanded in a control block. Both decks now measure
each node and the supply voltage on their own and combine the numbers.

LO gates overshoot the rails
----------------------------

Standalone runs of the LO chain, loaded by four quad devices, show the quad gates reaching 2.09 V at ff_cold (1.98 V supply)
and about 0.1 V below ground, from charge coupled through the last inverters. This is within
the short-term rating of the 1.8 V devices. It has not been checked on the extracted core yet,
because the LO bench probes devices by name and runs on the schematic only.

tp wiring three times its estimate
----------------------------------

The first extraction of the core gave 66 fF of wiring on tp against the 15 fF estimate that
the schematic carried.

Cause: every drain strip on tp ran its met1 over the full finger height, and the li1 fringe of
a finger layout adds about 14 fF to the substrate on its own.

Fix: the drain met1 of the tp and tn strips now stops at the met2 bus, which gives 47 fF. The
extracted core loses 0.56 dB of gain against the schematic at tt (14.1 against 14.6 dB), while
its IIP3 reads +4.3 dBm against +3.8 dBm (twotone bench at tt).

Less quad current at the slow corners after extraction
------------------------------------------------------

In the headroom bench the extracted core gives a load drop of 0.45 V at ss_hot and 0.42 V at
ss_cold, against 0.50 and 0.48 V on the schematic (``runs/optable.txt``), while tt and the ff corners agree within 1 %. The quad current at
ss_cold is then about 0.60 mA, at the floor that the two-tone level sets.

Cause: not established. Magic extracts each finger as its own device, while the schematic main
device (25 fingers) and its replica (5 fingers) are multi-finger instances. A check with the
kit's models at a fixed gate voltage gives 2 to 5 % less current for 25 single fingers than for
one 25-finger device, so the main device no longer scales exactly with its schematic replica.
The rows keep their margins at ss_cold (gain 15.5 dB, IIP3 +2.1 dBm), so nothing was changed.

Offset of the extracted core
----------------------------

The doppler bench of the sign-off run, with the extracted core, shows the same 3.9 mV added to
all four phases at tt, which the schematic does not have. This is a systematic offset. Its cause has not been
traced. One asymmetry the layout still has is that the two LO phases reach the quad on
different gate bars (ga on the upper bars, gb on the lower ones). The offset row judges the
spread over 30 samples (4.5 mV), not this mean.
