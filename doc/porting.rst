Porting from the 0.9 V design
=============================

The mixer follows the current-bleeding active mixer of *Study and design of RF mixers in
CMOS technology for improved linearity* (doctoral thesis, Ecole Nationale Polytechnique,
2016, Sections 4.2 to 4.6). That design runs from 0.9 V in a 0.18 um process at 2 GHz, with
a 75/0.18 um main device near 2 mA, a 53/0.18 um aux device, 21 um switches, a 520 um
bleeding device and 1.5 kohm loads (its Table 4.2). About 95 % of the transconductor current
is bled, so only about 100 uA reaches the switches. Here the mixer runs from 1.62 to 1.98 V on
nfet_01v8 and pfet_01v8 at 2.45 GHz, and three things change.

Stack headroom
--------------

At 0.9 V the thesis gives 0.6 V to the transconductor and about 150 mV each to the switch and
the load (Section 4.4). Here the quad gates swing to vdd, so the transconductor drains sit at
vdd less the on switch's Vgs (0.61 V at ss_cold, 0.82 V at tt, 1.02 V at ff_cold). The switch
threshold with its source that high is 0.75 to 0.89 V, and the on switch stays saturated only
while the load drop plus the IF swing stays below it. We use 640 ohm loads at 0.67 mA, and a
loop in the bias holds the drop near half the switch's gate-source voltage: 0.44 V at tt and
0.47 V at most, which leaves at least 0.34 V for the IF swing (``runs/optable.txt``).

The test level also sets a floor on the switched current. Two -25 dBm tones put a peak RF
current of about 0.5 mA into each side (``runs/level.txt``, schematic at tt), so the quad
needs well over that. Bleeding therefore
takes about 74 % of the 2.2 mA main current (1.63 mA at tt), not 95 %.

Aux bias over temperature
-------------------------

The thesis shifts the aux gate a fixed 200 mV below the main gate. A fixed shift puts a
weak-inversion device at a current that moves by a decade over -40 to 85 C, and its g3 with
it. Here the aux gate comes from its own diode replica fed by a trimmed multiple of the
reference current, so the aux runs at a set current at every temperature and its g3 scales
with it. The main device has its own replica under a replica switch. The 3-bit trim adds
1, 2 and 4 units, and code 0 turns the aux off through a NOR of the trim pins.

Bleeding source
---------------

The thesis uses a large cascoded pfet source (Section 4.2.4). We keep the cascode but split
the roles: a long bottom device (192/0.35 um) sets the current and its matching, and a short
cascode (192/0.15 um) shields the transconductor drain. At 1.62 V the stack from vdd down to
tp has only 1.0 V when slow and cold, and a pfet cascode at 1.56 mA needs 1.2 V or more of
gate-source voltage with its body on vdd. Each cascode therefore sits in an n-well tied to its
own source, and its gate comes from a replica of it at 1/16 of its width that hangs a
resistor's drop below vdd, so the bottom device keeps that drop as its headroom. The bleed
current itself is set by the load-drop loop, which compares a 1/5 replica of one whole side
with its reference and trims the current into the bleed diode. The wider
cascode puts more capacitance on the transconductor drain, which matters more here than at
2 GHz with 100 uA switched, because the quad side of this mixer is limited by the RF charge
swung through it (see the design notes).
