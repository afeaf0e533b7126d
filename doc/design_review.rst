Design review
=============

The architecture (*gunradar mixer: architecture*) was reviewed before design work by working concrete cases through it. This table
keeps each fault that was shown, how the design answers it, and the run or test that covers
it. Runs named ``runs/*.txt`` are make targets (``make recorded``) whose text output is
committed. A second review of the architecture added cases C1 and C2.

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
     - The figure is referred to the gates, with the LO pins held at vdd and vss. From the
       pins the same AC reads +14.8 to +18.8 dB, from the gates -0.04 to +0.09 dB.
     - ``flatness`` bench; ``runs/flatness.txt``
   * - R2
     - tp is set by the LO high level, not by the budget, so the quad current and the
       IF common mode come out wrong.
     - eats gain and IIP3 margin
     - Budget from tp = vdd - Vgs of the on switch. The main replica sits under a replica
       switch with its gate at vdd, and its loop node is shifted above vbm so that the
       replica drain can follow tp when tp is above vbm (design notes). DC table over the
       corners and crossings: tp 0.61 to 1.02 V, quad current 0.67 to 0.85 mA, main
       vds - vdsat at least 0.47 V.
     - ``runs/optable.txt``, ``runs/crossings.txt``
   * - R3
     - An unratioed LO crossing lets tp sag at ss_cold.
     - eats IIP3 margin
     - Last inverters ratioed (pfet 48 um, nfet 10 um). The crossing is 1.14 V at ss_cold but
       0.92 V at ss_hot, and tp still sags to 0.54 V at the ss corners, because the switches
       need their gates about 0.8 V above tp. A crossing at vdd removes the sag but costs
       1.2 dB of gain and IIP3 (design notes), so it was not taken.
     - ``runs/lo.txt``
   * - R4
     - Quad current below the peak RF current at the test level.
     - breaks iip3 at cold corners
     - Quad current 0.72 mA at tt and at least 0.67 mA at every corner. The least current fed
       to a pair over the -25 dBm window is 0.20 mA at tt, 0.17 mA at ss_cold and 0.18 mA at
       ff_cold, and it reaches zero only at -20 dBm.
     - ``runs/level.txt`` (tt, ss_cold, ff_cold, schematic)
   * - R5
     - Aux current and trim step mis-sized, and the quad caps the trim effect.
     - breaks iip3_over_trim_off
     - Main at its most negative g3 (-56 mA/V3), trim unit sized so the DC g3 cancels
       between codes 3 and 4. The quad side still caps the trim effect below 1 dB (0.38 dB
       with the sizes closed over the corners). The row is unmet after three recorded
       attempts.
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
     - reltol 1e-5, 1 ps step, 30 ns settling. IIP3 moves 0.09 dB at tt and 0.09 dB at
       ss_cold between 20 and 30 ns of settling. The IM3 slope between -35 and -25 dBm at tt
       is 3.1:1 and IIP3 falls from +4.9 to +3.8 dBm, which points at fifth-order distortion
       rather than a numerical floor (the floor would raise low-level IM3).
     - ``runs/settle.txt``, ``runs/level.txt``
   * - R8
     - Gain at ss, 85 C, 1.62 V with low resistance.
     - breaks conversion_gain at a crossing
     - Loads 640 ohm and a 24 um quad (design notes). That crossing and three more
       (res low at ss cold, res high at ff cold and 1.98 V, res high at ff hot) were run with
       the extracted core. The fast and cold crossing with high-resistance loads missed the
       IIP3 row (-4.4 dBm on the schematic) before the main replica was mended.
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
       core simulated from its extraction (292 single-finger devices against 22 instances) a
       two-tone run takes about five minutes instead of 40 s. A whole CI run on eight cores
       took 8.8 minutes and 53 CPU-minutes, so it needs at least 27 minutes on two cores. It
       was not run on two cores again after the core was drawn.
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
