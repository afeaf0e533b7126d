Design notes
============

Each entry is a failure met while the first cut was brought up at the typical corner,
with its cause and the fix. Figures are from the schematic at tt unless an entry says otherwise.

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

Fix: the main replica is now 16 um and carries 540 uA. The sigma fell to 39 mV, and the
differential offset sigma is 4.3 mV. The remaining spread comes from the mirror devices of the
bias block, which are next in line for the corner work.

Main current rises at the fast corner
-------------------------------------

At ff_cold the main current is 2.74 mA against 2.35 mA at tt, and the quad current 1.22 mA
(``runs/optable.txt``).

Cause: the replica switch runs in triode, so the replica drain sits near vbm rather than at tp,
and the short main device has a low output resistance.

Fix: none yet. The load drop is still 0.27 V below the switch threshold there. A replica that
copies tp belongs to the corner work.

Measures that printed nothing
-----------------------------

The first offset and power decks failed: ngspice's ``meas tran ... avg`` does not take
``v(if_p,if_n)``, and ``{vdd}`` is not expanded in a control block. Both decks now measure
each node and the supply voltage on their own and combine the numbers.

LO gates overshoot the rails
----------------------------

Standalone runs of the LO chain, loaded by four quad devices, show the quad gates reaching 2.09 V at ff_cold (1.98 V supply)
and about 0.1 V below ground, from charge coupled through the last inverters. This is within
the short-term rating of the 1.8 V devices but is to be checked on the extracted core.
