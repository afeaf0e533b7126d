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
       pins the same AC reads +14.9 to +18.8 dB, from the gates +0.03 to +0.13 dB.
     - ``flatness`` bench; ``runs/flatness.txt``
   * - R2
     - tp is set by the LO high level, not by the budget, so the quad current and the
       IF common mode come out wrong.
     - eats gain and IIP3 margin
     - Budget from tp = vdd - Vgs of the on switch. The main replica sits under a replica
       switch with its gate at vdd. DC table: tp 0.55 to 0.92 V, quad current 0.73 to
       1.22 mA, main vds - vdsat at least 0.41 V.
     - ``runs/optable.txt``
   * - R3
     - An unratioed LO crossing lets tp sag at ss_cold.
     - eats IIP3 margin
     - Last inverters ratioed (pfet 48 um, nfet 10 um). The crossing is 1.13 V at ss_cold but
       0.92 V at ss_hot, and tp still sags to 0.48 V at the ss corners, because the switches
       need their gates about 0.8 V above tp. A crossing at vdd removes the sag but costs
       1.2 dB of gain and IIP3 (design notes), so it was not taken.
     - ``runs/lo.txt``
   * - R4
     - Quad current below the peak RF current at the test level.
     - breaks iip3 at cold corners
     - Quad current 0.77 mA at tt. The least current fed to a pair over the -25 dBm window is
       0.24 mA, and it reaches zero only at -15 dBm.
     - ``runs/level.txt`` (tt); ss_cold and ff_cold are not run yet
   * - R5
     - Aux current and trim step mis-sized, and the quad caps the trim effect.
     - breaks iip3_over_trim_off
     - Main at its most negative g3 (-56 mA/V3), trim unit sized so the DC g3 cancels
       between codes 3 and 4. The quad side still caps the trim effect at 0.56 dB. The row
       is unmet after three recorded attempts.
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
     - reltol 1e-5, 1 ps step, 30 ns settling. IIP3 moves 0.15 dB at tt and 0.02 dB at
       ss_cold between 20 and 30 ns of settling. The IM3 slope between -35 and -25 dBm is 3.23:1, 1.3 dB outside the
       1 dB check, with IIP3 falling from +5.7 to +4.6 dBm, which points at fifth-order
       distortion rather than a numerical floor (the floor would raise low-level IM3).
     - ``runs/settle.txt``, ``runs/level.txt``
   * - R8
     - Gain at ss, 85 C, 1.62 V with low resistance.
     - breaks conversion_gain at a crossing
     - Typical gain 13.6 dB. The crossing itself is not run yet.
     - crossing runs, later
   * - R9
     - Zero-Doppler figure from a stale or wrongly combined measure.
     - false pass or fail
     - Magnitude from (V0 - V180)/2 and (V90 - V270)/2, one file per phase, each file
       checked for its columns, its end time and duplicates.
     - ``tests/test_doppler.py``
   * - R10
     - CI time over budget.
     - CI fails to land
     - Benches have their own settings. One bench at tt takes 1 to 100 CPU seconds (the
       trim bench's command exits 1 there because its row is missed, and its time still
       counts). report.json gives no time per bench, so the times come from ``/usr/bin/time``
       around ``signoff sim``. A whole CI run on two cores took 3.5 minutes.
     - ``runs/cpu.txt``, ``runs/ci_2core.txt``
   * - R11
     - Corner closure and layout in one session.
     - schedule
     - The drawing of the core waits for frozen sizes, as planned.
     - later
   * - C1
     - With the on switch in triode, the tp capacitance carries charge from one output to
       the other each LO cycle, a conductance of 2 f_LO C_tp across the IF, and the gain
       row fails at slow corners.
     - breaks conversion_gain
     - Loads 575 ohm at 0.77 mA. The load drop is 0.44 to 0.58 V against a switch threshold
       of 0.79 to 0.88 V, at least 0.27 V of margin for the IF swing (about 0.12 V a side at
       the test level). The headroom bench holds the load drop to 0.6 V at every corner.
     - ``headroom`` bench and its goal; ``runs/optable.txt``
   * - C2
     - A model fitted from a static 2.45 GHz run cannot see the IF output loading (ro and
       C_tp in triode), so its gain reads more than 0.5 dB high.
     - breaks model_gain_error
     - Not built yet. The model is to fit its IF output impedance from a small 20 MHz
       current between if_p and if_n with the LO running, at each corner.
     - ``model_gain_error``, later
