Design notes
============

Each entry is a design failure met while the first transistor cut of the stage was built, with
its cause and its fix. Unless a note says otherwise, the figures come from schematic runs of the
block's own bench through ``signoff sim`` at the corner named.

MDAC core
---------

Plain telescopic gain too low
   The first OTA gave about 72 dB of secant gain, and its 96/1 input pair put 0.45 pF on the
   summing node (beta about 0.18), so the ``mdac_step`` residue error was 1.6 mV at tt. One-transistor
   gain boosters on the NMOS cascodes and a 48/0.5 input pair brought it to 0.34 mV.

Regular-Vt PMOS cascode out of headroom
   With 1.3 to 1.4 V of Vsg the cascode gate VCP sat near 0 V at ss_cold. The PMOS cascode is now
   low-Vt. Low-Vt PMOS loads lost too much output resistance, so the loads stay regular-Vt with
   L = 2 um.

Model bin with negative Pclm
   A start-up pull-up of W = 0.42 um, L = 20 um landed in a bin with a negative Pclm at ss, which
   stops ngspice. L = 8 um fixed it. Low-Vt PMOS has a 0.35 um minimum length, so the trim
   switches use L = 0.35 um.

Floating summing nodes at the operating point
   With all phases low at t = 0 the summing nodes floated and the OTA was off. The benches now
   start inside PH1 and PH1E.

Tail close to triode
   At 0.15 V of Vds against 0.12 V of Vdsat the tail current followed VCMI. The tail is now
   96/1 with its bias diode at 1/24.

Replica error moved the output common mode
   The VBP replica sink ran at 0.6 V of Vds while the tail sits at 0.15 V, a 7 % current error,
   which the switched-capacitor CMFB amplified by about 20 into a 64 mV shift of the output CM.
   A tail-plus-input replica in the VBP branch cut this to 28 mV.

Second zero-current state
   That replica made VCMI and VBP feed each other, and the supply-ramp copy in the ``startup``
   bench stayed off. The VCMI branch is now fed from the core mirror, which removes the loop. As
   a result VCMI no longer follows the trim code.

Hold inductors carry their operating-point current
   In the noise and stability benches the DC-hold inductors keep their operating-point current
   through the transient. Holds started at 0.73 V instead of VCMI pushed 16 nA into the summing
   node, and an ``.ic`` on the held CMFB node left 0.55 uA in its inductor at ss_cold, which
   railed the outputs. The holds now start at V(VCMI) and V(VBP) from a first ``.op``, with no
   ``.ic`` on held nodes.

CMFB node undefined at the operating point
   The CMFB control node is reached only by capacitors, so ``.op`` leaves it at an arbitrary
   voltage. In the first whole-stage ``function`` run at tt the outputs sat near 0 V and took
   about 2 us to recover. The transient benches that start from the operating point now set that
   node, through ``.ic``, to the load replica's gate voltage VBP from a first ``.op``. The
   ``testmode`` bench does not, because there EN rises from 0 and the CMFB must start by itself.

Sub-ADC
-------

Bad model bin in the input pair
   A low-Vt input device of 2.5 um a finger with L = 1 um stopped ngspice at ss ("Pclm is not
   positive"). The input devices use 4 um single fingers, whose bin checks cleanly.

Latch hysteresis
   With the NAND latch driven straight from the StrongARM outputs, the latch state changed the
   Miller load on one side and gave over 20 mV of hysteresis. The +-5/8 comparators never flipped
   on the ramp. A buf_1 on each StrongARM output fixed it.

Kickback widened the outer thresholds
   With 1 pF on each tap the outer thresholds moved out by 5.6 % (+17.5 mV at +-5/8 with 6 x 1 um
   pairs). When the comparators fire, the input pins, with six comparators and 1.3 pF behind
   100 ohm, dip more than the taps do. Pairs of 4 x 1 um and 0.74 pF tap capacitors make the taps
   dip as the inputs do, and the systematic error fell to 1 to 4 mV in the ``thresholds`` bench.

Latch set the offset
   With a 1 x 0.3 um latch the offset sigma at the outer threshold was 8 to 9 mV in a scratch
   Monte Carlo run, and larger input pairs did not help. A 2 x 0.5 um latch brought it to 5.5 mV.

Logic and test path
-------------------

Port order changed by the reader
   read_slang reordered the ports of test_seq. The Yosys script uses ``read_verilog -sv``, which
   keeps the source order.

Unused states from FSM recoding
   Yosys recoded the mode register one-hot, which adds states to power up in. ``synth -nofsm``
   keeps the 2-bit encoding, in which every value is used.

Isolation cells chosen by abc
   abc picked ``lpflow_isobufsrc`` cells. dfflibmap and abc now run with ``-dont_use *lpflow*``.

Aliases dropped by the converter
   The union-find that merges assigned nets in ``gates_to_spice.tcl`` never recorded its root
   nets, so aliases were lost. The known-answer test caught it.

Slow sampling-phase edge
   One inv_16 on about 1 pF gave a 1.0 ns P1 rise. Three inv_16 now drive P1 and P1B, and two
   drive P2 and P2B.

UP and DN overlap
   UP and DN of a unit overlapped by 243 mV when a forced code changed on the PH2 rise, because
   the code flop raced P2. dac_logic now delays only the rising edge of P2, by about 0.9 ns.

Logic bench blind between holds
   The sequence bench counted PH2 rises only up to the first hold, which must start on rise 36
   (two synchroniser periods, the 32-period wait and two conversions). A test_seq that waited 31
   periods and ran three conversions before each hold also starts its first hold on rise 36, and
   the bench gave it 0 failures over its nine seeds. The bench now also counts the PH2 rises from
   every HOLD fall to the next change of F, which must be 1, and to the next HOLD rise, which
   must be 3, and it fails any change of F after the last hold. The planted bug is
   ``tests/cases/logic/wait_31_three_conversions.patch``, which the ``bench-wait-31`` test of
   ``tests/logic.test`` applies to a copy of the project before it runs the bench there. On
   2026-12-23, ``make logic-bench`` printed ``failures = 0`` on the clean RTL, and the same bench
   on the patched copy (``tclsh tests/logic.test -match bench-wait-31``) printed
   ``failures = 54``, six late holds for each of the nine seeds. With the old bench, the patched
   copy gave ``failures = 0``.

Output delay of test_seq too loose
   The flow's constraints set 20 ns of output delay on HOLD and F, so a HOLD that fell 80 ns
   after the PH2 rise would have met timing. That is 33 ns after PH2 falls, where a late HOLD
   keeps P2 high into the next PH1 and clkgen holds P1 off until it drops. HOLD and F must
   settle within the 46.8 ns of PH2 of the stage's bench clocks, less clkgen's smallest
   non-overlap gap, 2.631 ns at ss_cold (``signoff sim signoff/armstage.toml logic_cells --corner
   ss_cold --samples 0`` of 2026-12-23 on schematics, 2.651 ns at ss_hot). The output delay is
   now 100 - 46.8 + 2.63 = 55.83 ns, so the required time is 43.97 ns after the PH2 rise. Both
   runs below are ``make flow`` of 2026-12-23 on the routed test_seq at the slow and fast
   Liberty corners.

   .. list-table::
      :header-rows: 1

      * - Output delay
        - Violations
        - Setup slack
        - Hold slack
      * - 20 ns
        - 0
        - 78.0932 ns
        - 0.1406 ns
      * - 55.83 ns
        - 0
        - 42.2632 ns
        - 0.1406 ns

   The worst setup path is still the F[1] flop to its port, 1.71 ns at the slow corner.

Stage
-----

Trapezoidal ringing on the input pins
   The first whole-stage ``function`` run at tt read 3.6 mV of residue error, but the residue
   itself stepped evenly. The input pins behind their 100 ohm source resistors rang by +-0.4 mV
   from one time point to the next under the trapezoidal rule, and the sampled input was read on
   that ringing. Gear integration removed it (0.367 mV of residue error at tt) but took the run
   from 14 to 35 minutes. The stage benches now damp the trapezoidal rule with ``xmu=0.4``,
   which gave a flat input (-502.004 mV at every time point before the sampling edge in a
   0.3 us run) at the speed of the plain rule.

Hold inductors of the stability bench
   With 1 kH holds on SP, SN and CMFB, the held and transient output common modes differed by
   1.96 % in test mode at ss_hot, right at the 2 % check. The stability bench now holds those
   nodes through 1 MH, which gave at most 0.5 %. The noise bench keeps 1 kH.

Noise capacitance from a common-mode drive
   C_side and Cp of the noise estimate first came from an AC drive of VCMI, which moves both
   summing nodes together. The input pair's tail then follows its gates, so most of the gate
   capacitance was hidden (Cp of 126 fF against 167 fF on the schematic at tt). The bench now
   drives SP and SN in antiphase through their holds, as the differential noise sees them.

CI time
-------

The whole-stage transients took most of the CI time, so the function, power and test-mode
benches now run on the KLU solver with a 5 ns maximum step, and the logic-cells bench on KLU with
a 1 ns maximum step in place of 0.1 ns, saving only the nodes that it measures. Run one at a time
through ``signoff sim`` on schematic netlists on a shared 8-core machine, before and after:

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - After
   * - ``function`` at tt
     - 0.423 mV, 771 s
     - 0.364 mV, 654 s
   * - ``function`` at ss_cold
     - 0.61 mV, 795 s
     - 0.58 mV, 666 s
   * - ``testmode`` at tt
     - pin error 0.0007 mV, 7 codes, 2046 s
     - pin error 0.0007 mV, 7 codes, 1066 s
   * - ``logic_cells`` at tt
     - phase gap 2.727 ns, 310 s
     - phase gap 2.713 ns, 75 s

The forced test-mode residues moved by less than 0.01 mV. The function bench gained less than
the 1.8 times of a 1.5 us cut, because its time steps are set by the clock and comparator edges.
The UP and DN overlap of the logic-cells bench, which has no row, reads about 14 mV in place of
3 mV with any step above 0.1 ns. Device bypass brought the function bench to 506 s but spread its
residue error to 0.82 mV, so it is not used. In the first whole run with the extracted core
(a ``signoff run signoff/armstage.toml`` of 2026-12-22, called run A in an earlier README) the stage configuration took 23 minutes on 8 cores, with the test-mode bench
at 1162 s and each function corner near 800 s, and every bench run of both configurations added
up to 150 minutes. A clean-clone CI run of 2026-12-22 with both configurations side by side took
25 minutes on 8 cores and printed 197.8 minutes of summed bench time, 138 minutes of CPU. The sum
was stretched because each configuration asked for every core, so the Makefile now shares the
cores out, three quarters to the stage and a quarter to the drawn core.

The kit writes its standard cells finger by finger, so the 42 driver inverters of clkgen and
dac_logic (11 inv_16, 4 inv_8, 2 inv_6 and 25 inv_4) came to 640 transistors, against 98
merged transistors in the extracted core. Each of them is now one nfet_01v8 and one
pfet_01v8_hvt with L = 0.15 um and the fingers and total width of the kit cell it replaces
(an inv_16 becomes nf = 16 with 10.4 um N and 16 um P), drawn with the kit's device symbols so
that the junction areas come from the symbols. The logic gates, inv_1 and inv_2 stay kit
cells. The runs below are ``signoff sim signoff/armstage.toml BENCH --corner CORNER --samples 0
-j 1`` of 2026-12-23 on this machine, two at a time beside other work, the function bench with
the extracted core and the other blocks on their schematics, the logic-cells bench on
schematics. Before is commit 11f3363 and after is commit 65743d2, and the two function runs
ran side by side.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - After
   * - ``function`` at tt
     - 0.662 mV, 0 wrong decisions, 1004 mV, 128 conversions, 794 s
     - 0.649 mV, 0 wrong decisions, 1004 mV, 128 conversions, 454 s
   * - ``logic_cells`` at tt
     - phase gap 2.713 ns, 0 code errors, 99 s
     - phase gap 2.710 ns, 0 code errors, 39 s
   * - ``logic_cells`` at ss_cold
     - phase gap 2.608 ns, 0 code errors, 93 s
     - phase gap 2.616 ns, 0 code errors, 39 s
   * - ``logic_cells`` at ss_hot
     - phase gap 2.638 ns, 0 code errors, 71 s
     - phase gap 2.638 ns, 0 code errors, 43 s
   * - ``logic_cells`` at ff_hot
     - phase gap 2.776 ns, 0 code errors, 70 s
     - phase gap 2.775 ns, 0 code errors, 44 s

The 128 residues moved by at most 0.08 mV. In the logic-cells bench the 10-90 phase edges are
about 0.03 ns slower at every corner (0.375 ns in place of 0.344 ns at tt), the other timing
figures moved by less than 0.04 ns, the phase overlap stayed below 0.17 mV and the test mux
figures stayed the same. The edges are slower because the new NMOS takes the symbol's source
and drain resistance, which gave 5.5 % less current than 16 kit fingers at 1.8 V of gate drive
and 0.9 V of drain voltage (ngspice run by hand at tt in the sign-off's compatibility mode),
and because the new devices have drain junctions where the kit's cell netlists have none. The
UP and DN overlap, which depends on the time step (see above), reads 1.5 to 3.9 mV at the four
corners in place of 3.1 to 67.8 mV.

Block bench cuts
   The block benches and the drawn core's bench were cut one at a time, and each cut was run
   before and after through ``signoff sim`` on 2026-12-23 at the corner named with
   ``--samples 0`` (``--samples 2`` or ``8`` for the mismatch samples), the old and the new
   deck side by side on this machine, with the MDAC core extracted with its fingers merged
   (the form that was measured and dropped, see "Parallel fingers merged in the drawn core"
   below) and every other block on its schematic. The times are the lives of the run logs of
   those pairs, except for the thresholds bench's sample 1 and the stability bench at tt,
   ss_cold and ff_hot, whose runs were not side by side. Before the cut the stability bench at
   tt hit its 30-minute time-out, and its figures come from the same deck run by hand (1460 s).
   On the core as Magic extracts it, with eight runs side by side on the machine, the cut
   benches gave the same figures at tt (pm_dm_deg 88.643 and 95.516, pm_cm_deg 98.490 and
   92.721, in_noise_uv 123.858, dc_gain_db 81.135, thr_err_max_mv 1.494, t_start_us 0.645) in
   84 s (stability), 30 s (noise), 67 s (ota), 44 s (thresholds) and 11 s (startup).

   .. list-table::
      :header-rows: 1

      * - Bench, corner
        - Figures before
        - Figures after
        - Time before, after
      * - ``thresholds``, tt
        - thr_err_max_mv 1.238, decide_ns 0.6687
        - 1.494, 0.6687
        - 96 s, 40 s
      * - ``thresholds``, ss_cold
        - 4.241, 0.9158
        - 3.892, 0.9158
        - 99 s, 49 s
      * - ``thresholds``, tt sample 1
        - 12.761, 0.8009
        - 12.861, 0.8009
        - 108 s, 48 s
      * - ``mdac_step``, tt
        - residue_err_mv 0.543, step_err_max_mv 0.483, offset_mv -0.0109,
          gain_err_pct -0.0968
        - 0.533, 0.481, -0.0110, -0.0962
        - 84 s, 23 s
      * - ``mdac_step``, ss_hot
        - 1.167, 0.986, -0.0084, -0.2145
        - 1.159, 0.977, -0.0085, -0.2130
        - 88 s, 24 s
      * - ``ota``, tt
        - dc_gain_db 81.135, gain_cm_db 82.266, swing_mv 562.46, vocm_mv 863.03,
          gm_ms 1.1115
        - 81.136, 82.288, 562.46, 863.07, 1.1115
        - 38 s, 20 s
      * - ``ota``, ss_cold
        - 79.371, 80.698, 566.78, 859.07, 0.9898
        - 79.370, 80.691, 566.71, 859.07, 0.9898
        - 41 s, 20 s
      * - ``stability``, tt
        - pm_dm_deg 88.643 and 95.475, pm_cm_deg 98.490 and 92.713 (normal and test-mode load)
        - 88.643 and 95.517, 98.490 and 92.721
        - over 30 min, 24 s
      * - ``stability``, ss_cold
        - 88.551 and 103.448, 98.356 and 94.186
        - 88.541 and 103.426, 98.356 and 94.182
        - 986 s, 23 s
      * - ``stability``, ss_hot
        - 88.664 and 100.014, 97.557 and 93.499
        - 88.658 and 100.062, 97.562 and 93.509
        - 52 s, 23 s
      * - ``stability``, ff_hot
        - 88.124 and 94.013, 98.732 and 92.515
        - 88.124 and 94.010, 98.734 and 92.515
        - 44 s, 24 s
      * - ``noise``, tt at 85 C
        - in_noise_uv 123.853, c_par_ff 325.08
        - 123.853, 325.11
        - 11 s, 6 s
      * - ``startup``, ss_cold
        - t_start_us 0.745
        - 0.745
        - 12 s, 9 s

   The thresholds bench finds each threshold by bisection over +-0.7 V, as the stage model's
   threshold deck does: twelve runs of eight conversions leave a bracket of 0.34 mV in place of
   the staircase's 1 mV. The decision-time steps are the same 20 conversions as before, so
   decide_ns is unchanged to the last digit. At tt every threshold lies within the staircase's
   bracket, and at ss_cold every new bracket overlaps the old one. In sample 1 the outer
   threshold at -5/8 decided 1 at -321.64 mV where the staircase had decided 0 at -321.51 mV, a
   difference of about 0.13 mV between the two sequences, which did not go away with a longer
   settling run or a conversion 1 mV below the trial. With the ladder taps of the -5/8
   comparator swapped, the bench prints thr_err1_mv = 625.7 and decide_ns = 1500.7, both
   failing their rows, where the staircase had no threshold to give. A threshold that stays at
   an end of the bracket fails with a plain message from the post script.

   The bench drivers of ``mdac_step``, ``ota``, ``stability``, ``noise`` and ``startup`` are
   inverters of the kit's devices in place of kit inv_4 cells: one finger of each type with
   m=4 and mult=4, with the junction areas of the kit's layout. A first cut drew them as one
   2.6 um and one 4 um device with nf=4, which moved the test-mode pm_dm_deg at ss_hot by
   0.17 deg, because the kit scales the corner shift of a device's threshold by its whole
   width. ``mdac_step`` also runs with a 1 ns maximum step in place of 0.2 ns. That step
   alone gave 0.534, 0.481, -0.0109 and -0.0961 at tt, in 68 s against 99 s for the old deck
   in runs that were not side by side.

   The drive inverters draw two mismatch samples an inverter where the kit cells drew eight,
   so from the driver change on, every mismatch sample of ``mdac_step`` is another draw of the
   core. Over the eight samples of ``dac_step`` the largest step error was 0.478 to 0.904 mV
   with the 1 ns step and the kit cells, and is 0.536 to 0.984 mV with the drive inverters.
   The stage offset spans -7.5 to +7.2 mV and -5.0 to +15.2 mV. The 1 ns step alone keeps
   the draws (sample 1: 0.598, 0.597, 0.335, -0.089 against 0.605, 0.599, 0.334, -0.090).

   The test-mode margins of the stability bench are its most sensitive figures. With the old
   drivers, the sparse solver moved the test-mode pm_dm_deg at ss_cold by 0.13 deg against
   KLU (103.575 against 103.448), and two forms of the same inverter without junctions (m=4
   against four devices) differ by 0.07 deg there, so their numerical noise is about 0.1 deg.

   Measured and not used: holding the OTA bench's first three holds for 0.6 us in place of 2 us
   kept its figures within 0.01 dB and 0.02 % at tt and ss_cold, but saved only about a fifth
   of a run by hand and was not checked at the hot corners. In a profile of the old stability
   deck on the sparse solver at tt, its eight AC runs took 6.6 s of 61 s, so fewer frequency
   points were not tried. ``switches`` and ``half_unit`` take about 1 s a run. ``logic_cells``
   takes 77 s at tt and is left as it is, because its cells' drivers are being redrawn.

Threshold search and the step bench's solver
   The second round of cuts was run on 2026-12-23 with the MDAC core as Magic extracts it and
   every other block on its schematic. The new deck ran through ``signoff sim`` at the corner
   named with ``--samples 0`` (``--samples 2`` for sample 1), and the old deck was run by hand
   with ngspice on a copy of that run's deck. Each pair of times was taken side by side on a
   machine shared with other work: for ``thresholds`` both decks by hand, for ``mdac_step`` the
   new deck through ``signoff sim`` (the life of its run log) and the old one by hand.

   .. list-table::
      :header-rows: 1

      * - Bench, corner
        - Figures before
        - Figures after
        - Time before, after
      * - ``thresholds``, tt
        - thr_err_max_mv 1.494, decide_ns 0.6687
        - 1.517, 0.6687
        - 55 s, 30 s
      * - ``thresholds``, ss_cold
        - 3.892, 0.9158
        - 3.711, 0.9158
        - 42 s, 28 s
      * - ``thresholds``, tt sample 1
        - 12.861, 0.8009
        - 12.855, 0.8009
        - 55 s, 42 s
      * - ``mdac_step``, tt
        - residue_err_mv 0.533, step_err_max_mv 0.481, offset_mv -0.01103,
          gain_err_pct -0.0962
        - the same
        - 75 s, 68 s
      * - ``mdac_step``, ss_hot
        - 1.160, 0.977, -0.008454, -0.213
        - the same
        - 66 s, 59 s

   The decision steps of the thresholds bench already try each comparator 20 mV below and above
   its ideal level. When every comparator decides 0 below and 1 above, the bench now bisects
   inside those 40 mV brackets in seven runs, each with one settling conversion in place of two,
   and leaves a bracket of 0.31 mV. Otherwise it searches every comparator over +-0.7 V in twelve
   runs as before. At tt, ss_cold and sample 1 every new bracket overlaps the old one, and one
   settling conversion gave the same thresholds as two at tt. With the ladder taps of the -5/8
   comparator swapped (the planted fault ``taps_unswapped.patch`` applied to a copy), the bench
   fell back to the full search, with one settling conversion a run, and printed thr_err1_mv =
   625.71 and decide_ns = 1500.7, both failing their rows, in 38 s at tt.

   ``mdac_step`` now runs on KLU. Its time points, Newton iterations and figures were the same
   as on the sparse solver to the last digit, with less time in the matrix factor. With the
   planted fault ``feedback_unit_small.patch`` applied to a copy and ``make layout`` run there,
   the bench at tt read residue_err_mv = 2.824 against the 1.5 mV limit, in 62 s.

   Measured and not used, by hand on copies of the ``mdac_step`` deck (KLU where named). A run
   at reltol 2e-5 with a 0.5 ns maximum step served as the reference. The deck as it stands
   lies within 0.009 mV of it in every conversion at tt and 0.007 mV at ss_hot. The other
   settings moved single conversions further:

   .. list-table::
      :header-rows: 1

      * - Setting
        - Figures at tt
        - Largest move of one conversion against the reference
        - Time, runs not paired (the deck as it stands took 64 to 90 s)
      * - reference
        - 0.540, 0.482, -0.01113, -0.0965
        - 0
        - 109 s
      * - reltol 1e-3
        - 0.539, 0.488, -0.01007, -0.0984
        - 0.018 mV at tt, 0.032 mV at ss_hot (residue_err_mv 1.137 against 1.166)
        - 59 s
      * - reltol 3e-4, KLU
        - 0.557, 0.481, -0.00908, -0.0973
        - 0.024 mV
        - 56 s
      * - 2 ns maximum step
        - 0.529, 0.474, -0.01088, -0.0951
        - 0.016 mV
        - 82 s

   At ss_hot, where the residue row has the least margin, reltol 1e-3 lowered the residue error by
   0.029 mV, so no looser setting is used. Moving the code changes from 20 ns to 47 ns into each
   period, onto the breakpoints of the PH1 fall, does not change what the core sees, because the
   code acts only through the amplify window. Yet it moved the offset from -0.011 to +0.027 mV and
   single conversions by up to 0.075 mV. The cause was not traced further. Breakpoints that nearly
   coincide at the sampling edge are the likely one, so the code changes stay in the middle of the
   sampling phase. ``xmu=0.4`` was tried only together with that move. The ``logic_cells``,
   ``ota`` and ``stability`` benches were not cut in this round.

Drawn core
----------

These notes come from the drawn MDAC core. Their figures come from runs of 2026-12-22 on the
extracted core (capacitance only), with every other block on its schematic: ``signoff sim
signoff/mdac_core.toml mdac_step`` for the core alone, ``signoff sim signoff/armstage.toml BENCH``
or that first whole run for the others, at the corner named, and ``signoff extract`` for the wiring
capacitances.

Port labels from inside a namespace
   Called as ``::port make``, Magic's port command fails with an empty message, even at the
   global level. The top-level script calls it as ``port make``, and its own label procedure is
   named ``core_port`` so that it does not hide Magic's command.

Metal3 beside the CMFB capacitors
   Magic's full rules keep unrelated metal3 1.34 um from a capacitor's capm (capm.11), which
   KLayout's deck does not ask. The four CMFB capacitors of the amplifier are therefore placed
   9.6 um apart, with their top plates reached through metal4 tabs.

Unequal units in the first array wiring
   The first drawn array ran the summing-node stripes over the bottom-plate channels. Each unit
   then had 7.56 to 8.38 fF of wiring to its own summing node and 0.03 to 1.08 fF to the other
   one, which spread the differential units by about 1 %. The ``mdac_step`` bench at tt read a
   residue error of 1.03 mV, an offset of -0.55 mV and DAC step errors from -0.22 to +0.68 mV,
   and 1.48 mV of residue error at ss_hot against the 1.5 mV limit. The stripes now run over the
   plate interiors, a VSS metal4 shield fills the gaps between plates over the channels, the
   top-plate switches are exact mirror images and PH1E passes both of them alike. Each unit now
   nets 7.36 to 7.56 fF, the offset is -0.011 mV, the six steps agree within 0.04 mV and the
   residue error is 0.54 mV at tt and 1.17 mV at ss_hot. The shield raised each summing node's
   wiring from 130 to 180 fF, which shows as a common gain error of -0.10 % at tt.

Undrawn bias in the core's configuration
   ``signoff/mdac_core.toml`` first listed the bias block, which is not drawn, as a cell with no
   layout. The sign-off then judged both of its rows as met on the schematic, which fails. The
   ``mdac_step`` bench includes the bias schematic itself, as part of the testbench, and the
   configuration lists only the drawn core.

Settling transients stalled on the extracted core
   The noise and stability benches ran their settling transients at reltol 1e-6, vntol 1e-9 and
   abstol 1e-15. On the extracted core the time step collapsed at the first sampling edge
   (46 ns), so no figure came out. The transients now run at reltol 1e-4, vntol 1e-7 and abstol
   1e-13, and the reset before the held operating point returns to the tight tolerances.

KLU slowed the settling transients on the merged core
   With each transistor's fingers merged into one device, the stability bench at tt did not
   finish within its 30-minute time-out. Run by hand on the same deck, its first 600 ns
   transient took 192 s on KLU, with about 39 Newton iterations an accepted time point, and the
   whole deck took 1460 s. Through ``signoff sim`` the deck took 986 s at ss_cold and 45 s at
   ss_hot and ff_hot (85 C). On the sparse solver the first transient needed 3.5 iterations an
   accepted time point and the whole deck took 61 s at tt, but at ff_hot, with the drive
   inverters, the sparse solver stopped at 100.2 ns with "Timestep too small" at vntol 1e-7 and
   abstol 1e-13. The stability and noise benches now run their transients on the sparse solver
   at ngspice's default vntol and abstol, and keep the tight tolerances for the held operating
   point and the small-signal runs. With the old drivers, that change left every printed
   stability figure at ss_hot as it was, and moved the test-mode pm_dm_deg by 0.016 deg at tt
   and 0.13 deg at ss_cold. With the drive inverters, the noise bench took 153 s on KLU at tt
   (85 C) against 10 s on the sparse solver.

Summing-node parasitic above the plan
   The extracted core has a Cp of about 325 fF a side in the noise bench at tt (167 fF on the
   schematic, 150 fF in the plan's budget), mostly the array shield and the SP-SN coupling of the
   stripes, which the differential drive counts twice. Beta falls to about 0.19. The noise and
   residue rows still pass with it; the figures of run D are in the README and the datasheet.

Supply current read at one time point
   The noise bench at ff_hot gave no figure in the first whole run on the extracted core,
   because the core's supply current read 167.05 uA at 596 ns in the transient against
   163.11 uA at the held operating point (2.4 %). The current through a source rings from one
   time point to the next under the trapezoidal rule, so a single point is not the settled
   value. The noise, stability and ota benches now average it over the last 36 ns before the
   nodes are read, which gave 163.11 uA against 163.11 uA.

Array by columns and compact core
---------------------------------

These notes come from the drawn MDAC core as redrawn on 2026-12-23 (design review R30 to R34).
Wiring capacitances come from ``signoff run signoff/mdac_core.toml --only drc,lvs,pex``
(extracted netlist, capacitance only), Cp and beta from ``signoff sim signoff/armstage.toml
noise`` (extracted core, bias on its schematic, 85 C) and the residue figures from ``signoff sim
signoff/mdac_core.toml mdac_step``, all with ``--samples 0``. "Before" is the checkerboard array
of commit 0b35480, run on a copy beside the new one with the same benches.

SP and SN coupled through the checkerboard
   With P and N units alternating in every column, each column carried an SP and an SN stripe,
   which coupled the summing nodes by 48.2 fF. The P units now fill columns 1 and 4 and the N
   units columns 2 and 3, with one stripe a column, and each side keeps its Cf pair on a
   diagonal. SP-SN fell to 3.1 fF and the wiring on SP from 179.6 to 127.3 fF. Cp in the noise
   bench at tt fell from 340.6 to 241.1 fF (both sides, see below). Each DAC unit's coupling
   to its own summing node now spans 7.620 to 7.637 fF (was 7.563 to 7.605 fF), and to the
   other one 0.003 to 0.023 fF (was 0.11 to 0.22 fF).

Unequal dummy spacing
   Column 1 sat 1.3 um from the west dummy column, every other gap being the 4.6 um channel. Every
   column now sits at one pitch of 15.26 um, and the array starts 6.0 um right of the switch bank.

Residue buses beside each other and beside VINP
   RESP and RESN crossed the switch bank 0.4 um apart, and RESN ran beside VINP (3.08 fF). They
   now lie 1.5 um apart between two VSS shields, with the reference buses outside the shields
   and the input buses above. RESP-RESN fell from 25.3 to 19.8 fF, RESN-VINP to 0.02 fF and
   RESP-VINP is 0.13 fF. Of the 19.8 fF, 14.6 fF lie inside the amplifier. RESP-CMFB stays at
   6.0 fF against 3.6 fF for RESN, and a flat extraction of the amplifier alone gives the same
   6.01 and 3.59 fF, so the imbalance comes from the amplifier's track order, where the CMFB
   track lies beside RESP's. That part of R31 is not met.

RESP path and the residue error
   The first cut of the columns read a residue error of 0.578 mV and a step error of 0.507 mV at
   tt, against 0.533 and 0.481 mV for the checkerboard beside it, although Cp had fallen. Its
   RESP riser ended 9 um above the array centre and crossed the 12 um channel to the amplifier
   above the SP line, which raised RESP-SP from 0.46 to 0.61 fF. That capacitance adds to side P's Cf
   alone. With the amplifier pulled in (below), RESP-SP is 0.47 fF and ``mdac_step`` at tt gives
   a residue error of 0.478 mV, a step error of 0.406 mV and a gain error of -0.084 % (was
   -0.096 %). At ss_hot it gives 0.967 mV of residue error and 0.750 mV of step error.

Fill blockage read back as obstruction
   Painting the kit's fillblock and obsactive over the whole core failed Magic's DRC (via1 and
   tap-contact surrounds, about 7,500 markers) and LVS, because obsactive sits on the active
   plane and replaces device diffusion where the layout is flattened. With fillblock alone and
   every via1 of the array padded, DRC and LVS were clean, but the extracted wiring on SP fell
   from 127.3 to 63.6 fF, SP-VSS from 55.4 to 12.5 fF and RESP-RESN from 19.7 to 1.4 fF. Magic
   reads the metal blockage layers back as obstruction types on each metal plane and extracts
   no capacitance beside them, so that netlist would be optimistic. The metal blockage is
   therefore left out, and R32 is not met for metal. The diffusion and poly blockage is drawn
   under the 36 units of the array, where there is no device, and it leaves the extraction as
   it was (30.52 fF on bottom plate BP1 with and without it). ``make layout`` checks it in the
   GDS with ``scripts/fill_block_check.py``.

Core area
   The amplifier sat 12.5 um right of the array, the supply rails ran above both blocks and the
   bottom edge lay 4.7 um below the lowest clock line. The core script now places the amplifier
   4 um right of the array's outline, at the height where its SP and SN pins face the array's on
   average, and puts the bottom edge 1.2 um below the clock lines. That gave 202.96 x 133.05 um
   (27,004 um2) with the rails 1 um above the amplifier. The rails now run in metal4 along the
   amplifier's top edge, VDD over its supply pin and VSS 0.3 um below it, where the amplifier
   has no metal4, and the core is 202.96 x 127.05 um (25,786 um2, ``mdac_core.area_um2`` of the
   lvs check), against 211.0 x 139.0 um (29,329 um2) before. ``mdac_step`` and the noise bench
   at tt gave the same figures with the rails above and along the amplifier, and the stability
   bench at tt gave 88.7 and 92.7 deg. The 85 x 61 um below the amplifier is still empty: the
   amplifier is 85 x 66 um with its ports on its east edge, and its SP and SN pins fix its
   height. The remaining cut is in the amplifier's floorplan, so R34 stays open.

Cp and beta one side at a time
   The first Cp and beta rows read each side from its own port current, as the noise figure
   does for side P. On the extracted core they gave 232.0 fF on side P and 250.2 fF on side N at
   tt, against 167.6 and 167.4 fF on the schematic, although the devices on SP and SN are alike
   and the wiring on each node, weighted by the AC voltage at its other end, comes to 129.9 and
   130.3 fF. With the summing nodes' wiring removed from a copy of the netlist the sides agreed
   (168.6 and 168.8 fF), and with only their 55 fF to VSS kept they split the other way (230.1
   and 215.8 fF), so the split came from the measurement. The on top-plate switches join SP and
   SN through VCMI with a conductance 107 times the nodes' susceptance at 1 MHz, and the two
   sides of the extracted core differ in phase by 1.07e-4 rad, which moves each one-sided figure
   by about 9 fF. The rows now take both from the difference of the two sides (ngspice run by
   hand on a copy of the noise deck at tt).

Cp and beta rows
   The noise bench prints Cp and beta (Cf taken as two of the eight half-units) from the AC
   point it already ran, and the rows ``cp_budget`` (at most 230 fF) and ``beta_budget`` (at
   least 0.205) judge them at the noise row's 85 C, so they share its runs. Run side by side with
   the old bench at tt, twice, the bench took 12.1 s against 12.7 s and 12.0 s against 11.4 s,
   so it adds no measurable time. The checkerboard gives 340.6 fF
   and beta 0.1993 at tt with the same bench. The schematic gives 167.5 fF. Beta is met at
   every corner. Cp was first met nowhere (241.1 fF at tt, 232.1 fF at ss_cold and ss_hot,
   248.5 fF at ff_hot). With the summing wiring redrawn (below) both rows are met at every
   corner, with these figures of the extracted core.

   .. list-table::
      :header-rows: 1

      * - corner
        - Cp (fF)
        - beta
      * - tt
        - 221.3
        - 0.2143
      * - ss_cold, ss_hot
        - 212.4
        - 0.2191
      * - ff_hot
        - 228.6
        - 0.2089

Shield strips between units of one column
   Every unit of a column now sits on one summing node, so the 0.49 um VSS strips of the metal4
   shield between rows 1 to 4 of a column were opened on a copy. SP-VSS fell from 55.0 to
   47.2 fF and Cp at tt from 241.1 to 233.6 fF, but the coupling of the DAC units' bottom plates
   to SP spread from 7.620 to 7.637 fF to 7.649 to 7.677 fF, because the inner rows then see a
   neighbour on each side. ``mdac_step`` at tt gave a step error of 0.485 mV (was 0.406) and a
   gain error of -0.091 % (was -0.084 %), the feedback units sitting in the inner rows. The
   strips were kept, since the cut leaves Cp over its budget and costs linearity.

Summing wiring to VSS
   After the columns, each summing node still had 55.0 fF of wiring to VSS in the extracted
   netlist, and Cp at ff_hot was 248.5 fF. Magic folds the coupling to the VSS net into the
   node's capacitance to substrate. Taking parts out of copies of the layout located it. The SP
   line inside the amplifier carries 4.7 fF. With the metal4 shield removed, SP-VSS fell to
   19.2 fF, and with the bars and the stripes over the dummy rows removed, each column of four
   units kept 4.7 fF, so the bars and the shield beside the top plates held most of it. The
   changes below were kept in this order. SP-VSS is the extracted figure of side P (side N
   agrees within 0.3 fF), and Cp comes from the noise bench at ff_hot.

   .. list-table::
      :header-rows: 1

      * - change
        - SP-VSS (fF)
        - Cp at ff_hot (fF)
      * - columns, as before
        - 55.0
        - 248.5
      * - dummies under the bars contacted at their corners alone
        - 47.6
        - 241.2
      * - row shield in metal3 between the bottom plates, row pitch 11.8 um
        - 40.5
        -
      * - top plates contacted over 70 % of their width
        - 37.6
        - 231.3
      * - shield ended 0.3 um past the east dummies
        - 36.9
        -
      * - shield cleared under the bars west of the channel tracks
        - 36.3
        - 230.1
      * - stripes ended at the shield strip past their last unit
        - 35.5
        - 228.6

   The dummies of rows 0 and 5 are drawn by hand to the kit's 8.8 um unit, with the top plate
   contacted only at its four corners and the bottom plate tied at two points, so the bars and
   stripes lie over no VSS metal4. The metal4 strips between the rows of a column sat 0.8 um
   from the top plates. A metal3 strip between the bottom plates needs 1.34 um from every MiM
   top plate (capm.11) and 1.2 um from every bottom plate (capm.2b_a), which a 10.5 um row
   pitch does not leave, so the first attempt failed DRC. At 11.8 um the 0.3 um strip passes,
   and the core grows to 202.96 x 130.3 um (26,446 um2). The narrower top contact leaves the
   MiM plates as they were and moves the top plate's metal4 away from the channel shield. The
   stripes used to run 1.6 um short of the other side's bar and now stop at the metal3 strip
   past their last unit, which took SP-SN from 2.93 to 2.64 fF.

   Each DAC unit's coupling to its own summing node now spans 6.005 to 6.017 fF on side P and
   6.009 to 6.025 fF on side N (was 7.620 to 7.642 fF). The smaller figure is the narrower top
   metal4 over the bottom plate, which the noise bench counts in C_side. The coupling of a unit
   to the other node spans 0.003 to 0.027 fF (was 0.003 to 0.023 fF). ``mdac_step`` at tt gives
   a residue error of 0.468 mV, a step error of 0.422 mV and a gain error of -0.084 %, against
   0.478 mV, 0.406 mV and -0.084 % for the columns as before, both run side by side.

Summing wiring attempts not kept
   Several changes were tried on copies and left out. The figures are extracted (SP-VSS) and
   compare with the row they were tried on.

   * Contacting the top plates over 40 % or 55 % of their width took SP-VSS down by a further
     1 to 4 fF, but the units' couplings to the other node rose to 0.032 fF and more.
   * Clearing the channel shield 1.4 um from every top plate took 2.3 fF off SP-VSS, and the
     track of unit P5 then coupled to SN by 0.028 fF (was 0.017 fF).
   * Clearing the shield under the bars on both sides of the channel tracks took 1.1 fF off,
     and the tracks nearest the next column then coupled to SN by up to 0.034 fF.
   * Slotting the dummies' plates under the bars took 1.6 fF off, but the SN bar then reached
     the tracks in row 0, which coupled to it by up to 0.050 fF.

Bench time
   ``mdac_step`` at tt took 37.6 s against 40.3 s for the checkerboard, both run side by side,
   and the noise bench 12.0 against 11.4 s. No run was added. After the summing wiring was
   redrawn, ``mdac_step`` at tt took 30 s against 29 s for the layout before it, and the noise
   bench at ff_hot 9 s against 9 s, each pair run side by side.

Stage model
-----------

These notes come from the stage model's parameter decks (``benches/stage_params.sp`` and
``benches/stage_thresholds.sp``) and its command benches, run through ``signoff sim
signoff/armstage.toml BENCH`` on 2026-12-22 with the MDAC core extracted and every other block
on its schematic, at the corner named.

Floating units picked up the reference drive
   The first deck weighed each DAC half-unit by switching it alone to the references, with the
   other units floating, and driving the references in AC at 10 kHz. At tt, with no mismatch,
   the weights against the feedback pair came out from 0.480 to 0.514 where they should agree
   within 0.01 %. A floating bottom plate couples to the reference lines, so the other five
   units added charge of their own. Every unit now stays on a reference, and each unit is
   turned over from code 0 in turn, so only its own charge changes. The weights then agreed
   within 0.005 % between units.

A single-ended drive moved the summing-node common mode
   Driving one reference at a time moved both summing nodes by about 0.09 % of the drive in
   common mode, which the OTA does not hold at virtual ground, and the weights of the two sides
   came out 1.7 % apart. The references are now driven in antiphase, and each side's weight
   adds C_node / C_f times its summing-node change, with C_node from the sampling-phase AC point
   of the same deck. Both sides then read 0.4999 at tt.

Command decks outside the sign-off simulator settings
   The first agreement run at ss_hot stopped at the operating point with a fatal model check
   (``Dsub`` negative in a binned hvt PMOS of a delay cell in dac_logic). The command benches ran
   ngspice with its defaults, while the sign-off deck runs use the HSPICE compatibility mode and
   skip the model parameter check. The parameter and stage decks of the command benches now
   run with the same simulator settings, and their transistor residue errors then equal those
   of the function bench (0.662 mV at tt, 1.462 mV at ss_hot).

Small-signal gain against the stage's gain error
   With A0 from the held operating point (82 dB at tt), the model's residue error over the
   32-step ramp had a slope of -0.088 % against the transistors' -0.113 % at tt, and the
   agreement was 0.317 mV. The OTA gain falls with the output swing, and at the slow corners
   the settling after slewing adds to it. The deck now runs transistor conversions at code 0
   with residues near +-250 and +-500 mV, and the model takes the gain that fits both,
   A0 / (1 + (v / v_swing)^2), after the small-signal settling is taken out.

Parameter deck drivers faster than the stage
   The deck first drove the core's phases and reference switches from its own inverters. The
   stage's phase generator and code mux start the amplify phase later and its test mux loads
   the residue, so at ss_hot the transistor ramp showed 0.07 % more gain error than the deck's
   conversions at the same residue, and the agreement was 0.58 mV. The deck now drives the core
   through the stage's own clkgen and dac_logic, with the code forced in test mode, and loads
   the residue with the test mux and its pins as in the stage.

Input read after the comparators' kick
   The first test-mode comparison read each hold's input 4 ns before HOLD rose, which falls
   after the comparators decide and kick the input pins by about 0.9 mV. The model then took
   -274.12 mV for the -275.00 mV that was sampled, and the model error was 3.33 mV. The input is
   now read at 46 ns into the period, at the fall of PH1E as in the function bench, and the same
   run gave 0.28 mV.

Sign-off of the whole step
--------------------------

These notes come from run D of the datasheet (the clean-clone CI run of commit 08d97a4 on
2026-12-22) and the runs named in them.

Start-up fault lost with the redrawn bias schematic
   Run D met all 34 rows of the stage's ``spec`` check but ended ``SIGNOFF FAIL``: the patch of
   the start-up fault (``tests/faults/startup_device_cut.patch``) no longer applied, because the
   bias schematic had been redrawn with wires in place of net labels, and a fault whose patch
   fails is an error of the faults check. The patch now shortens the wire from PB to the
   start-up device's drain and labels the drain PB_CUT. On a copy with it applied, xschem's
   netlist differs from the clean one only in that drain (``net4``, the PB node, becomes
   PB_CUT), and ``signoff sim signoff/armstage.toml startup --corner tt`` gave no start-up time
   (the bias started only 3.8 us after enable, against the 2 us limit).

CI time with the model benches
   Run D took 94 minutes on this machine. The function bench took about 1650 s a corner,
   against about 800 s in the first whole run with the extracted core (see CI time above), and a
   20-million-step Tcl loop took 30 s alone and 28 to 38 s with eight copies side by side, so
   the cores were slow that day rather than oversubscribed. The two faults that must fail the DNL row ran the linearity bench
   on all 8 samples one after another (1724 s for the faults check). A profile of one linearity
   sample's parameter deck at tt gave 168 s in all, 109 s of it in the transient of eight
   conversions at the tight tolerances (ngspice run by hand on run D's deck of linearity
   sample 1, extracted core); the same deck at ngspice's default tolerances took 53 s
   for the transient and moved the seven transistor residues by at most 0.075 mV. The decks are
   left as they are, because that change would move the agreement row, which was not rerun with
   it. Run E, the next clean-clone CI run on the same machine, took 80 minutes, 2502 s for the
   stage's ``spec`` check and 2274 s for its faults check.

Summed bench time undercounted
   Runs D and E printed 197.7 minutes of summed bench time, but ``make bench-times`` counted only
   the ngspice deck benches of the ``spec`` checks: it skipped the command benches (the model's
   agreement, linearity, testmode and spectrum benches, the logic bench and the flow) and every
   rerun of the faults checks. It now counts a command bench from its command line to its log's
   last line, and the fault reruns under ``faults/*/run/spec``. Counted that way on run D's
   build, the bench runs add up to 575.3 minutes: 469.4 in the two ``spec`` checks and 105.9 in
   the fault reruns. The largest are the test-mode bench (2585 s), the agreement bench
   (743 to 1137 s a corner), the function bench (1608 to 1724 s a corner), each linearity
   sample (367 to 446 s) and each ``mdac_step`` run of the drawn core (386 to 465 s). The figures of
   the README and the earlier notes that quote 197.7 or 197.8 minutes are the undercount. The
   CI budget of 30 minutes and 200 minutes is not met, and ``ci_time`` in ``signoff/pending``
   says so. Run H, the clean-clone CI run of commit e859356 with the counting mended, took
   69 minutes 31 s and printed 401.7 minutes: 293.7 in the ``spec`` checks and 108.1 in the
   fault reruns, the test-mode bench 1581 s, the function bench 1111 to 1191 s a corner, the
   agreement bench 555 to 686 s a corner and each fault's linearity rerun up to 487 s. The
   model's mismatch sweep ran at the lowest priority beside run H's faults check.

Profiles towards the CI budget
   Run by hand on 2026-12-22 on this machine, extracted core, tt, two or three runs side by side.
   A 1.6 us cut of the function deck took 114 to 145 s: 2699 accepted and 583 rejected time
   points, 14313 Newton iterations, 79 % of the analysis in device evaluation (``rusage all``).
   The test-mode deck cut to the same 1.6 us took 214 s, 1.5 times the function cut, because it
   adds test_seq as 68 kit cells. The parameter deck of linearity sample 1 took 199 s, 123 s of
   it in its transient, 11 s in reading the deck and its first operating point, and the rest in
   the held operating point and ten AC runs, each with its own operating point, of 3 to 8 s each.
   Loosening only the transient's vntol and abstol to ngspice's defaults (reltol kept at 1e-4)
   moved the seven residues by at most 0.001 mV, but one half-unit's weight by 1.1e-4 of itself
   and its summing-node term by 1.4 %, and the run was not clearly faster, so it is not used.
   None of these is a cut that keeps the figures; the budget stays open.

   Run H's 401.7 minutes by bench: fault reruns 108.1 (16 linearity samples, about 400 s each
   against 204 s in the ``spec`` check, with the model's sweep running niced beside them),
   function 76.7 (4 corners), ``mdac_step`` 57.0 (12 runs), agreement 41.0 (4), linearity 27.2
   (8), test mode 26.4 (1), thresholds 23.9 (12), stability 17.1 (4), the rest 24.3. Cuts to
   measure next, each against the figures it feeds: the ``mdac_step`` transient's 0.2 ns
   maximum step, the thresholds bench by bisection as in the model's threshold deck (29 s in
   place of about 120 s), and fewer AC runs in the parameter deck, which every model bench and
   fault rerun repeats.

Notes inside printed figures
   Run G, the clean-clone CI run of commit ad80507 on 2026-12-22 (the KLU change below), was
   stopped after its stage ``spec`` check had failed: every model command bench but one
   (linearity sample 6) stopped with "ratio_p6 is not a number", its value cut short by
   "Note: vf6: dc value used for op instead of transient time=0 value." Cause: the parameter
   decks wrote their standard and error output into one log, and ngspice buffers the first
   but not the second, so a note lands wherever the buffer breaks; KLU's extra line moved the
   break into the printed figure. It had not failed before only by where the break fell. Fix:
   the standard output goes to the deck's ``.log`` and the error output to its ``.err``, both
   scanned for errors, and the figures are read from the first alone (``scripts/stage_params.tcl``,
   with a test in ``tests/stage_params.test``; ``scripts/leaf_op.tcl`` the same way). The number
   reader refused the garbled value, so no figure was taken from it.

First operating point lost in one mismatch sample
   In the model's mismatch sweep of 2026-12-22 (``doc/model_sweep.rst``, extracted core in the
   parameter deck), sample 54 gave no parameters: the held operating point came out at
   1356.9 mV of output common mode against 945.6 mV at the end of the transient, and the deck's
   2 % check refused it. Cause, read from that sample's log: the deck's first operating point,
   solved with the sparse solver at the tight tolerances, failed to converge (gmin and source
   stepping failed), the deck went on without its holds, so the CMFB node entered the transient
   at the default 0.6 V in place of VBP, and the common mode had not settled by the end of the
   transient. Fix: the deck solves from its first operating point on with KLU, and stops with
   "the first operating point did not converge" when that point fails, which ngspice showed on
   sample 54's deck with the sparse solver (exit 1). With KLU, sample 54's deck ran through:
   held output CM 915.2 mV against 905.2 mV in the transient, stage offset -14.5 mV. Linearity
   sample 1's deck printed the same transistor residues, weights, capacitances, gain and tau
   with KLU as with the sparse solver (ngspice run by hand, extracted core, tt).

First operating point still lost at the tight tolerances
   In the model's mismatch sweep of commit e859356 (``doc/model_sweep.rst``), samples 66 and
   155 gave no figure. Each sample's
   parameter deck stopped with "the first operating point did not converge": on KLU at the
   deck's tight tolerances (reltol 1e-6, vntol 1e-9, abstol 1e-15) gmin and source stepping
   failed, with a singular matrix reported at RESP and at DNB2 of the code mux. Run by hand on
   sample 66's deck, the same first operating point at the transient's tolerances (reltol 1e-4,
   vntol 1e-7, abstol 1e-13) converged, with VBP at 0.6145 V and VCMI at 0.7318 V; and
   linearity sample 1's whole deck with its first operating point at those tolerances printed
   the same residues, weights, capacitances, gain and tau as before. The fix that landed is
   the 1 Tohm shunt of "Operating points of the parameter deck" below, which lets every
   operating point converge at the tight tolerances without gmin stepping. With it, the sweep
   of commit bd8190a gave a figure in all 200 samples, samples 66 and 155 included
   (``doc/model_sweep.rst``).


Model on block parameters
-------------------------

These notes come from runs of 2026-12-23 on this machine: ``signoff sim signoff/armstage.toml
agreement`` at each corner with ``--samples 0`` (MDAC core extracted, every other block on its
schematic), and ngspice run by hand on copies of the parameter deck of those runs.

Model parameters fitted to the core's own conversions
   The parameter deck ran seven conversions of the core, and the model's OTA gain, its fall
   with the swing, the stage offset and a reference gain were fitted to them. The fit absorbed
   whatever the model lacked: at tt it gave an OTA gain of 7944 against 12540 at the held
   operating point, and the agreement row could not show a missing term. The deck now gives
   every parameter as a block quantity: the capacitances from AC points as before, the OTA
   gain from an AC point at the held operating point, its fall with the swing from four held
   operating points with the SN hold moved by 0.25 V and 0.5 V of residue over that gain, the
   settling from one step of the core (next note), and the offset from the residue at the held
   operating point, where the input is zero at code 0, less the model's own residue there. No
   parameter is fitted to a conversion. With the kit-cell drivers of that day the agreement was
   0.195 mV at tt, 0.055 mV at ss_cold, 0.217 mV at ss_hot and 0.220 mV at ff_hot.

What the model leaves out
   Read conversion by conversion, the difference of the transistor and model errors has a part
   that grows with the code, about 0.06 mV a code step at tt and at ff_hot, as if the
   transistors' reference were 0.012 % larger than at the pins. A conversion of the parameter
   deck at code +3 and a zero residue, held in amplify for 250 ns, settled within 0.003 mV of
   4 x - 3 Vref, while the model with the AC weights gives 0.12 mV more, so the AC weights put
   the feedback pair about 0.03 % above twice a unit. At ss_hot the transistors add more error
   than the model at the largest residues (1.42 mV against 1.27 mV at -510 mV). A held
   operating point taken at the end of a +500 mV step at tt gave an incremental OTA gain of
   8640 against 12890 at zero residue, a larger fall than the secant gains from zero show, but
   that point reproduced the transient's residue only within 5 mV, so the cause is not
   settled. Neither is mended, because the agreement row holds with 0.28 mV to spare at every
   corner.

Settling from one step of the core
   The time constant of the loop crossover (5.6 ns at tt) with 45.5 ns of amplify phase gives
   0.15 mV of settling error at 500 mV, but a 500 mV step of the core through the stage's own
   clkgen and dac_logic left 0.26 mV at the judging time, because the residue slews first.
   The deck now steps the residue to 500 mV at code 0 in a 250 ns amplify phase and reads its
   error against the settled value 10 ns before and at the judging time. The fall between the
   two gives the tail's time constant (5.80 ns at tt), and the error at the judging time gives
   the time over which linear settling with that constant would leave it (43.8 ns at tt, in
   place of 45.5 ns). The step also creeps by 0.02 mV between 110 ns and 300 ns after it
   starts, a slow doublet of the gain boosters, which the model leaves out.

Settling error on a held residue
   The model took its settling error off every residue, so in test mode, where amplify is held
   for 2 us, it would have put 0.21 mV of settling error on a 400 mV residue that the
   transistors settle completely. A held amplify phase now settles in the model at the next
   PH2 rise, and the model runner holds a conversion for 20 periods when asked (the test-mode
   bench and the offset's model run do).

Sweep of the summing-node hold
   The OTA's fall with the swing was first taken from a DC sweep of the SN hold at the held
   operating point. At the deck's tolerances every point of the sweep needed gmin stepping and
   the sweep took 357 s, so the deck takes four operating points instead.

CI time of the model and the stage
----------------------------------

These notes come from ``signoff sim`` runs of 2026-12-23 at tt with ``--samples 0``, two to
seven runs side by side on this machine, and from ngspice run by hand on copies of those runs'
decks.

Parallel fingers merged in the drawn core
   Magic writes each finger of the core's transistors as a device of its own (372 fingers).
   Merged into one device each with m and mult of the finger count and the fingers' mean
   junctions (98 devices, the kit's mismatch then drawn for the whole width), the core gave the
   same figures in the ``mdac_step`` bench (0.543 mV) and an 8-conversion cut of the function
   deck ran 14 % faster. But in the parameter deck, at its tolerances (reltol 1e-4, vntol
   1e-7, abstol 1e-13 on KLU), the step's transient took 279 s with 38827 Newton iterations
   against 54 s and 5150, and its settling error at the judging time moved by 6 % with the
   tolerances, where the finger-by-finger core moved by less than 0.1 %. ngspice tests each
   device's current against abstol, so a device that stands for 24 fingers is held 24 times
   tighter than the fingers it replaces. The noise, stability and parameter decks all run at
   those tolerances, so the merged core is not used, and the benches simulate Magic's
   extraction as it comes.

Driver inverters and the operating point
   With the driver inverters of clkgen and dac_logic drawn as single devices (see CI time
   above), the parameter deck's first operating point needed true gmin stepping and two of its
   unit-weight points failed with a singular matrix at DNB2 of the code mux. The xschem symbols
   give each device 0.29/W squares of source and drain, twice the kit's own 0.14/W that its
   standard cells take by default. With the kit's 0.14/W the points converge, the phase gap of
   the ``logic_cells`` bench is 2.723 ns at tt and 2.631 ns at ss_cold (2.713 and 2.608 ns
   with the kit cells) and the 10-90 edges 0.349 ns at tt (0.344 ns). One square, tried first,
   slowed the drivers so that the phase gap fell to 1.67 ns.

Operating points of the parameter deck
   Each of the parameter deck's fifteen operating points took 5 to 8 s, because Newton's method
   from the initial guess failed at the deck's tolerances (reltol 1e-6, vntol 1e-9, abstol
   1e-15) and gmin stepping took over. A 1 Tohm shunt on every node (``rshunt``) lets them
   converge directly in 2 to 4 s each, and the deck at tt took 49 s in place of 124 s. Its
   parameters moved within their numerical noise: the unit weights by less than 1e-5 of
   themselves, the OTA gain by 0.5 % with a 4 mV shift of the held output common mode, which
   the held operating point sets poorly, and the settling error at the judging time by 2.4 %
   (0.006 mV). The agreement at tt went from 0.170 mV to 0.168 mV. A later profile showed that
   the shunt did not spare them gmin stepping: each point still failed its plain Newton start
   and converged by dynamic gmin stepping, only faster (see Resets and searches of the
   parameter decks below).

A larger truncation-error factor
   A truncation-error factor (``trtol``) of 14 in place of ngspice's 7 ran an 8-conversion cut
   of the function deck 19 % faster with its residues within 0.024 mV, but the whole function
   bench at tt then moved three residues near x = +375 mV by 0.16 to 0.17 mV, and at ss_hot
   the residue error went from 1.469 to 1.511 mV. That is beyond the figures' numerical noise,
   so the stage benches keep the default.

Solver settings of the function deck
   An 8-conversion cut of the function deck (run J's deck at tt with 6 steps, extracted core,
   ngspice run by hand on 2026-12-23, two runs side by side) took 1477 accepted and 311 rejected
   time points, 7950 Newton iterations and 37.8 s, 78 % of it in device evaluation. About 160 of
   the 185 time points of each period fall within 2 ns of a clock or input edge. Gear
   integration took 1957 points and 46.9 s and moved the residues by up to 0.6 mV. ``itl4=30``
   and ``rshunt=1e12`` left the points within 0.4 % and the residues within 0.001 mV. A 2 ns
   edge on the input steps saved 2 % of the points, and 0.5 ns bench clock edges 7 %, but the
   latter moved the residues by up to 0.06 mV, because the phases move with the edges. None of
   them is used.

Staircase steps with the PH2 rise
   The staircase of the function and agreement benches stepped 60 ns into each period, an edge
   of its own that cost about 19 of each period's 188 time points. It now steps with the PH2
   rise at 50 ns, while the input switches are open and the comparators have decided, so its
   points fall among those of the clock edge. The whole function deck at tt (ngspice by hand on
   2026-12-23, extracted core, the two decks side by side) took 22297 accepted time points in
   place of 24077 and 255.5 s of transient in place of 260.0 s, 1.8 % less. The residues moved
   by at most 0.061 mV and residue_err_mv went from 0.641 to 0.653 mV.

Speed of this machine
   The same 8-conversion cut of the function deck at tt, run alone, took 37.5 s at 18:27 and
   15.3 s at 19:01 on 2026-12-23, and eight copies side by side took 48.5 s and 18.3 s each at
   those times. The machine's speed thus changed by 2.4 times within the hour, far more than
   the slowdown of eight runs side by side (1.2 to 1.3 times). The bench time that a CI run
   prints follows it, so sums of different runs compare only with that in mind.

Resets and searches of the parameter decks
   The core's parameter deck spent a third of its time re-reading the kit's models, because
   each of its fourteen ``alterparam`` and ``reset`` pairs took 1.0 to 1.9 s. Every operating
   point also ran 100 Newton iterations from the initial guess, which failed at the deck's
   tolerances, before the dynamic gmin stepping that found the point. The deck now alters its
   hold, code and phase sources in place and skips the plain Newton start (``noopiter``). By
   hand at tt sample 1 (ngspice alone on a copy of a linearity run's deck) the sources took it
   from 60 s to 35 s. With ``noopiter`` as well, beside one other run, its nine AC analyses
   took 5.2 s in place of 7.0 s. Every figure it prints came out the same to the last printed
   digit.

   The threshold deck bisected each threshold over +-0.7 V in twelve runs of eight conversions.
   It now bisects within 40 mV of each ideal threshold in eight runs of seven conversions,
   which leaves a bracket of 0.31 mV in place of 0.34 mV, and alters the trial sources without
   a reset. It took 14 s in place of 30 s. With two settling conversions in place of one, its
   eight runs gave the same six thresholds. A comparator whose bracket kept one of its ends is
   searched again over +-0.7 V, in twelve runs that stop after its trial. With the ladder taps
   of the -5/8 comparator unswapped, that comparator read +303.7 mV as it did in the old deck,
   and the threshold deck took 24 s in place of 28 s, the two run by hand side by side.

   The runs below are ``signoff sim signoff/armstage.toml BENCH --corner CORNER -j 1`` of
   2026-12-23 on the extracted core with the other blocks on their schematics, linearity with
   ``--samples 2`` and agreement with ``--samples 0``. Before is commit 03e6564 and after is
   this change without ``noopiter``, and each pair ran side by side. The deck times are those
   that the bench prints. The bench time runs from its log's birth to its last write.

   ======================= =============== =============== =============== ===============
   run                     parameter deck  threshold deck  bench           figure
   ======================= =============== =============== =============== ===============
   agreement, tt           53 s, 43 s      23 s, 14 s      219 s, 199 s    0.1683 mV, same
   agreement, ss_hot       56 s, 44 s      25 s, 15 s      228 s, 209 s    0.174 mV, same
   linearity, tt sample 1  56 s, 43 s      28 s, 16 s      88 s, 64 s      0.2501, 0.2264
   linearity, tt sample 2  53 s, 45 s      24 s, 17 s      82 s, 68 s      0.1564, 0.1273
   ======================= =============== =============== =============== ===============

   Each cell gives before, then after. The linearity figures are DNL and INL in LSB, the same
   before and after. Side by side the parameter deck gained 8 to 13 s, against 25 s alone. The
   unit weights and capacitances moved by less than 1e-5 of themselves, the held residue by
   less than 1e-5 mV, and the OTA gain, the secant gains and the step not at all. The
   thresholds moved by up to 0.25 mV, within the two brackets. In sample 1 that moved the DNL
   of codes 321, 322, 579 and 580 by up to 0.14 LSB, because a sub-ADC transition now falls at
   another place within those codes, and left the worst DNL and INL the same. With
   ``noopiter``, the two agreement corners, run side by side, took 34 s in the parameter deck,
   16 s and 14 s in the threshold deck and 195 s and 184 s in all, and the linearity samples
   took 72 s each beside the taps fault's run. Each wrote the same parameters as its run in the
   table. With the taps fault in samples 1 and 2 the model's DNL was 70.85 and 78.77 LSB, so
   ``spec:dnl`` still fails.

   A DC sweep of the SN hold through the held point and the four secant points took 7.5 s
   against 3.6 s for five points altered in place, because every point of the sweep still fell
   back to gmin stepping, so the deck keeps the separate points. At reltol 1e-4 an operating
   point took 1.51 s against 1.55 s at the deck's tolerances, so the AC analyses keep them. The
   flat ends of the two long amplify phases hold about 100 of the transient's 1417 time points,
   so the transient keeps its length. Ending the step's hold 100 ns earlier would save under a
   second and moves the settled step by 1.9 uV, 0.8 % of the settling error at the judging
   time.

Held point rounded to six digits
   The control section passed each held voltage through ``$&``, which prints six significant
   digits, so the holds of SP and SN were rounded to 1 uV. With an OTA gain near 15000 the held
   residue, and with it the stage offset, could move by up to about 15 mV in a mismatch sample.
   At tt sample 1 the held residue was 9.34 mV, while the transient's residue at the instant the
   holds are read was -1.09 mV. At sample 0 both sides round alike and the offset stayed near
   0.01 mV. The deck now keeps the two holds as vectors of the constant plot and hands each to
   ``alter`` as a vector of the current plot, which passes it at full precision (``alter``
   finds no vector of the constant plot, and ``let const.NAME`` makes none). A first fix that
   held SN on a source in series with SP's changed the matrix enough that the first operating
   point failed every stepping method at tt and in sample 2 and fell back to a transient
   operating point that had not ended after 8 minutes.

   ``signoff sim signoff/armstage.toml linearity --corner tt --samples 8 -j 4`` and agreement
   at tt, ss_cold and ff_hot with ``--samples 0``, all side by side on 2026-12-23 (extracted
   core, other blocks on their schematics), gave stage offsets of -4.05 to +3.87 mV in the 8
   samples (sample 1 -0.78 mV, where its transient reads -1.09 mV), against -7.73 to +9.53 mV
   in run J, and 0.012 to 0.014 mV at the three corners. DNL was 0.156 to 0.250 LSB and INL
   0.127 to 0.226 LSB over the samples, and residue_delta_mv 0.1683 at tt (the same as before),
   0.0858 at ss_cold and 0.2261 at ff_hot. Each linearity sample took 67 to 97 s and each
   agreement corner 245 to 248 s, with up to seven runs side by side.

VCMI buffer
-----------

The runs named in this section are single-bench runs of ``signoff sim`` with ``--samples 0``
on this machine, on 2026-12-23, with the extracted MDAC core and every other block as its
schematic. Each is named after its ``--out`` folder (``build/signoff/NAME``), and the old_*,
st3_tt and fault_* runs ran in copies of their commits. The old_* runs are of commit 3201d96,
before the buffer, and meas_tt is that commit with the ramp's new
records alone. The buf_*, startup_*, power_tt and st4_tt runs are of the buffered bias
(commit b232ab2 with the benches of 406f72a), and st3_tt and startup3_* of the 3 us start-up
transient. The fault_* runs are copies with the start-up fault applied. The bias-alone
figures come from ngspice run by hand with the same kit models.

VCMI pumped by the summing nodes
   VCMI came from the replica's drain through R4 and the replica's 1/gm, about 43 kohm, with
   5 fF of wiring on it. The summing nodes return from amplify a few tens of millivolts off
   VCMI and are switched onto it in every PH1E, so their 3.2 pF act as a switched-capacitor
   resistor into that source. In run meas_tt VCMI read 736.86 mV at DC and up to 750.04 mV at
   the fall of PH1E. The vcmi row was judged at DC on the switches bench, where this can't
   show. A decoupling capacitor alone would remove the ripple but not the shift of the average.
   The fix is a follower between the replica node (REPLICA) and VCMI, and the vcmi row is now
   judged on the function bench at every sampling instant of the ramp.

Follower load
   The first follower was a five-transistor amplifier with an NMOS low-Vt input pair (W 20,
   L 0.5, nf 4), a standard-Vt PMOS mirror (W 4, L 1) and a tail of four copies of the VBN diode.
   Run by hand on the bias alone at tt, its mirror node sat at 0.55 V, because the standard PMOS
   needed 1.25 V of Vsg at 9.4 uA, which left the input device 0.35 V of Vds and less at 1.7 V.
   A low-Vt mirror of the same size put the node at 1.06 V at tt and 0.87 V at ss_cold.

Loop gain and offset
   The follower's loop gain is only 35 dB, so VCMI sits above REPLICA by the mirror's Vds
   mismatch: 5.4 mV at tt, 2.1 mV at ss_cold and 8.7 mV at ff_hot. Longer devices were tried on
   the bias alone at tt: an L 1 input pair changed nothing, loads of L 2 and W 8 gave 4.2 mV and
   77 deg, and loads of L 4 gave 2.1 mV and 68 deg, while the gain stayed below 37 dB. The offset
   is a fixed shift of a few millivolts of the reset level, far inside the row, so the first
   sizes were kept for their margin.

Decoupling capacitor size
   The follower's output is its only pole when the top-plate switches are open, and its mirror
   pole lies near 160 MHz. On the bias alone at tt the loop had 67.9 deg at a 237 MHz crossover
   with 50 fF of MIM, 76.0 deg with 0.24 pF and 86.0 deg at 31.5 MHz with 1 pF (22 x 22 um),
   which was kept. The summing nodes add 3.2 pF while PH1E is high and lower the crossover to
   about 7 MHz.

Figures with the buffer
   The function bench gave the following figures (runs buf_tt, buf_ss_cold, buf_ss_hot and
   buf_ff_hot). VCMI at the sampling instant now stays within 0.5 mV of its DC value. Against
   the unbuffered bias on the same deck, the residue error moved from 0.653 to 0.651 mV at tt
   and from 1.476 to 1.518 mV at ss_hot (runs old_tt2 and old_ss_hot), where DC VCMI rose from
   752.2 to 755.8 mV with the follower's offset.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
      * - VCMI at the sampling instant, worst conversion (mV)
        - 742.6
        - 749.6
        - 756.3
        - 746.6
      * - VCMI at DC (mV)
        - 742.24
        - 749.11
        - 755.82
        - 746.39
      * - output common mode against 0.9 V, worst judged residue (mV)
        - 6.559
        - 8.989
        - 15.26
        - 8.93
      * - residue error (mV)
        - 0.651
        - 1.138
        - 1.518
        - 0.506

   The agreement bench, whose parameter decks and ramp use the buffered bias as well, gave
   0.1792 mV at tt and 0.1897 mV at ss_hot (runs agree_tt and agree_ss_hot), against 0.168 and
   0.174 mV in run K. At tt the stability bench gave 88.6 and 95.6 deg for the differential
   loop and 98.3 and 92.7 deg for the common-mode loop (run stability_tt), and the noise bench
   124.26 uV (run noise_tt), against 88.6, 95.5, 98.5, 92.7 deg and 123.9 uV in run K. The MDAC
   core's own step bench, which takes the bias schematic, gave 0.54 mV at tt and 1.193 mV at
   ss_hot (runs step_tt and step_ss_hot of ``signoff/mdac_core.toml``), against 0.533 and
   1.160 mV in run K. The test-mode bench gave 0.0006167 mV at the test pin and 0.1442 mV
   against the model for all 7 codes at tt (run testmode_tt), against 0.00065 and 0.158 mV in
   run K. These benches were not run at the other corners with the buffer.

   The output common mode misses its 10 mV row at ss_hot. Its repair belongs to the CMFB
   (``cmfb_sense_ratio``), so the row stands in ``signoff/pending``. Unbuffered at tt (run
   meas_tt) it was 6.07 mV, and the buffer does not move it by more than 0.5 mV there.

Start-up with switched summing nodes
   The start-up bench tied each copy's OTA inputs to VCMI with no array, so it could not see the
   load that the summing nodes put on VCMI. Each copy's inputs are now summing nodes of 1.6 pF
   a side (a 27 x 27 um MIM and the OTA's gate), put on VCMI by the stage's own top-plate
   switch in every PH1E. Start-up is 0.745 us at every corner (runs startup_tt to
   startup_ff_hot) against 0.645 us at tt before (run old_startup_tt), set by the supply ramp.
   The same bench now measures the follower's loop in an AC run, as H/(1 - H) from its
   closed-loop gain H, on the reference copy with its switches closed and on a fourth copy with
   them open. The worst margin is 84.6 deg at ff_hot (86.0 at tt, 87.1 at ss_cold and 86.8 at
   ss_hot), always with the switches open. The start-up fault still applies to the bias
   schematic and still leaves no start-up figure (runs fault_tt and fault3_tt).

   At the hardest crossing for VCMI and start-up (slow, 0 C, 1.7 V, passives low, in
   ``sweeps/crossings.toml``), the switches bench gave 782.03 mV of VCMI at DC against 781 mV
   before, and the start-up bench 1.045 us, as before, with 85.3 deg of margin (runs
   cross_switches and cross_startup). VCMI at the sampling instant is not judged at the
   crossings, because the function bench does not run there. The other crossings were not run.

Power and bench time of the buffer
   The follower takes 18.9 uA at tt and TRIM=01 (M40, four copies of the VBN diode), and the
   power bench gave 377.63 uW at tt (run power_tt) against 343.91 uW without it (run
   old_power_tt). Its current follows TRIM, as the OTA's tail does, and reaches 26.4 uA at
   ff_hot on the bias alone. The bias block as a whole then takes 79.7 uW at tt on its own
   (ngspice by hand), over the plan's 60 uW for the bias with its buffer, while the stage stays
   well inside the power row.

   Each change was timed on a copy, side by side with the old deck at tt. The function bench
   took 287 s against 297 s (runs buf_tt2 and old_tt2), so the new records and the buffer add
   no time, because the new figures are measured from the vectors that the deck already saved.
   The power bench took 52 s against 43 s (runs power_tt and old_power_tt). The start-up bench
   took 11 s against 6 s (runs startup_tt and old_startup_tt), for the summing nodes, their
   switches, the PH1E drivers, the fourth copy and the AC run. Its transient was cut from 4 us
   to 3 us to pay for part of that (8 s against 10 s for 4 us, runs st3_tt and st4_tt, with the
   same figures at every corner). A 3 us run still judges every sample up to 2.9 us, so a
   start-up that misses the 2 us row still fails, and the start-up fault still gives no figure
   (run fault3_tt). The remaining 2 s of each start-up run (16 s over its four corners and
   four fault reruns) and the power bench's 9 s add 25 s, against 10 s that the function bench
   took less at tt. All three differences are within the run-to-run spread of this machine, so
   the net cost is not shown to be zero. The sum stays over the 130 min budget (``ci_time``).

Common-mode loop
----------------

The CMFB sense capacitors (5 x 5 um, about 54 fF) drove the whole gate of each PMOS load
(96/2, about 0.94 pF by the model's Cgg at tt), so a change of the output common mode reached
CMFB attenuated about twentyfold. On the extracted core at tt the CM loop had 34.6 dB
(next-stage load) and 31.6 dB (test-mode load) at 10 kHz, and in the test-mode hold the
output common mode relaxed to 860 to 880 mV. Each load is now a 64/2 device on VBP (rows 0 to 2
of the drawn load) beside a 32/1 device on CMFB (row 3), and C1 to C4 are 6 x 6 um (about
78 fF), 0.47 of the controlled gate (164 fF). The VBP replica has a copy of both devices. The
figures below are from ``signoff sim`` of the stability bench, by hand on 2026-12-23, unless a
note names another bench. The baseline is commit 3201d96 built in a copy and run the same way.

Core netlist not rebuilt
   ``make netlists`` rebuilds the leaf netlists but not ``build/netlist/mdac_core_lvs.spice``,
   which ``--schematic`` simulates for the core. The first run of the split load simulated the
   old OTA beside the new replica (output CM 788 mV). You must run ``make layout`` (or make that
   file) after a leaf of the core changes.

Replica at 1/12 with narrower fingers
   The first split (72/2 on VBP, 24/1 on CMFB) kept the replica at 1/12 of a side, which gave
   its copies 3 um and 2 um fingers against the OTA's 4 um. The output CM sat at 854.8 mV
   (next-stage load) and 851.3 mV at the end of the hold (schematic, tt), with the CM loop at
   53.6 and 42.2 dB and 80.5 dB of OTA gain.

Tail replica on narrower fingers
   A replica at 1/6 of a side with 4 um fingers throughout, and the 6 x 6 um capacitors, gave
   889.2, 888.8, 883.8 and 882.2 mV at the end of the hold at tt, ss_cold, ss_hot and ff_hot
   (schematic), with CMFB 7 to 12 mV below VBP. The sink M24 had 4 um fingers against the tail's
   6 um, and the kit's model gives a 4 um finger 4.2 % less current per micron (an operating
   point of single devices at the tail's bias), which the loop can only correct through the
   controlled part of the load. The replica now runs at 1/8 of a side, with M24 one 6 um finger
   (1/16 of the tail), M25 a 1/8 copy of the VBP device and M41 one finger of the CMFB device.
   It draws 7.2 uA in place of 5.1 uA.

Operating-point check that held CMFB
   The stability deck held CMFB at its transient value and compared the output common mode,
   which moves tens of millivolts for a millivolt of CMFB, so the comparison was ill-conditioned
   and failed at ff_hot_highpass. The deck now holds the outputs at the transient's common mode
   and lets a servo set CMFB so that the hold carries no current. A servo of 1 V/uA with no
   bound failed in two ways: the AC runs, which it multiplied into the 1 MH holds, gave a
   singular matrix at tt, and at ss_cold the operating point lost gmin and source stepping and
   landed with the outputs at 54 mV. The servo now moves CMFB by at most 100 mV (a tanh) and is
   switched off, with CMFB held where it put it, for the AC runs. The held CMFB agrees with the
   transient within 0.03 mV at every corner.

Result on the extracted core
   With the drawn split load (DRC and LVS clean, outline unchanged), the output common mode at
   the end of the 2 us hold is 897.9, 898.4, 897.9 and 893.1 mV at tt, ss_cold, ss_hot and
   ff_hot, and 894.0, 898.1 and 893.7 mV at ff_hot_lowv, ss_cold_lowpass and ff_hot_highpass.
   The CM loop has 40.7 and 38.8 dB at 10 kHz at tt (next-stage and test-mode load), 41.4 and
   38.9 at ss_cold, 41.1 and 38.6 at ss_hot and 39.7 and 38.5 at ff_hot: 6.1 and 7.2 dB more
   than the baseline at tt, short of the 10 dB that the plan asks. On the schematic the same
   design gains 13.5 and 9.7 dB, so the drawn CMFB node or its wiring takes part of the gain.
   The extracted CMFB node carries about 67 fF of wiring (RESP 7.0 fF, RESN 4.7 fF), which
   accounts for a fraction of a decibel, and the crossover of the CM loop moves only from 16.3
   to 13.8 MHz, so the loss is at low frequency. It was not traced further. Every phase margin
   stays above 87 deg. The OTA's gain fell from
   12893 to 11803 at the held operating point (the 32/1 device has a lower output resistance),
   and the ``ota`` bench gives 79.8, 78.2 and 72.6 dB at tt, ss_cold and ss_hot (81.1, 79.4 and
   75.5 dB in run K) and 68.2 dB at ff_hot_lowv against the 68 dB floor. The VBP replica's
   current raises the bias power, and the ``power`` bench gives 347.1 uW at tt (run K 343.9 uW).
   The start-up fault of the bias still leaves the tail off (no figure at tt, on a patched
   copy). The ``testmode`` bench at tt gives 0.00016 mV at the test pins and 0.165 mV against the
   model for the seven codes (run K 0.00065 and 0.158 mV), and the ``startup`` bench 0.445 us
   at tt and ss_cold (run K 0.645 and 0.745 us).

Settling after the split
   The parameter deck's step (run through a scratch command bench on the extracted core at tt)
   gives tau 6.17 ns against 5.80 ns for the baseline, with 0.332 mV of error at the judging
   time against 0.268 mV. ``mdac_step`` gives 0.623 mV of residue error at tt and 1.347 mV at
   ss_hot (run K 0.533 and 1.160 mV), and the ``function`` bench gives 0.707, 1.68 and 0.563 mV at tt, ss_hot and ff_hot
   (run K 0.641, 1.469 and 0.490 mV) against 1.5 mV at tt and 2.0 mV, with no wrong decision,
   in 290 to 310 s a corner. ss_cold was not run.
   The same bench gives 7.02 ns at ss_cold, 7.26 ns at ss_hot and 5.71 ns at ff_hot (run K's
   design 6.72 and 7.00 ns at ss), and the ``agreement`` bench printed 6.167 ns at tt and 7.264 ns at
   ss_hot, with a model agreement of 0.148 and 0.228 mV (run K 0.168 and 0.174 mV). The plan's 5.5 ns is met at no corner. The tail current is
   unchanged, so the gm at ss that R40 asks for is not there yet, and the lower Cp of the
   redrawn array is not in this design. A higher tail current was not tried. The OTA gain at
   ff_hot_lowv is 0.2 dB above its floor, and more current through the same loads would lower
   their output resistance further, so that step needs wider loads and a redrawn tail.

Bench time of the stability deck
   Run side by side at tt on the extracted core, the stability deck took 38 s against 36 s for
   the baseline (each from its log's creation). The servo's two operating points add about 8 s
   over the four corners of CI. No cut pays for them yet, so ``ci_time`` stays as it was.

Booster current after the split
   The booster loads M10 and M12 share VBP, which the new replica puts 33 mV higher (0.643 V
   against 0.610 V at tt), so each booster runs at 1.0 uA in place of 1.4 uA. Widening them from
   2 to 2.7 um restored the current, but the parameter deck's tau on the extracted core at tt
   moved only from 6.167 to 6.166 ns, so the change was not kept.

Settling with the tail trimmed up
   To see what the tail current buys, the agreement bench was run at ss_hot with TRIM=10 in
   place of TRIM=01 (six bias units in place of five, 20 % more tail current) in both pin
   files of a copy, side by side with the unchanged design (runs t10_agree and j_agree_ss_hot,
   commit 9888f6e, the checkerboard array with the split load and the VCMI buffer). Tau fell from
   7.101 to 6.727 ns, 5.3 %, so the settling time constant goes as about the 0.3rd power of the
   current. Reaching 5.5 ns at ss_hot this way would take more than 60 % more current, which
   the OTA's gain at ff_hot_lowv (0.2 dB above its floor) cannot give with the same loads. The
   copy was not kept.

Settling with the array by columns
   With the array by columns and its lower Cp joined to the split load and the VCMI buffer
   (commit 36a5b96), the agreement bench gives tau 5.109 ns at tt and 6.556 ns at ss_hot (runs
   m_agree_tt and m_agree_ss_hot), against 6.17 and 7.10 ns on the checkerboard. The row is met
   at tt and missed at ss_hot. With the three attempts above (booster current, tail current,
   lower Cp), the remaining 16 % at the slow corners needs a smaller load or a faster amplifier,
   not more current, so the row stands in ``signoff/pending`` with the figures of the last
   whole run.

Stability deck's time step with the array by columns
   The first clean-clone CI of the joined design (run M, commit 0c86817) ended ``SIGNOFF FAIL``
   for the stage: the stability deck's transient lost its time step (``Timestep too small``,
   trouble at node ``low``) in the test-mode case at ss_cold, ss_hot and ff_hot, within the
   first picoseconds or at 246 ns, so pm_dm, pm_cm and ocm_hold gave no value there. Each branch
   had passed on its own. A first time step of 0.05 ns cured ss_hot and ff_hot but not
   ss_cold. With KLU for the transient and the 0.2 ns step unchanged, all four corners ran, and
   the figures agree with the sparse solver's where both ran (899.06 mV and 88.365 deg at tt,
   899.06 mV at ss_hot, 894.55 mV at ff_hot; ``signoff sim`` runs s05_*, k_ss_cold and
   k_ff_hot, and ngspice by hand with the run folder's ``.spiceinit``). Runs by hand without
   that file, which sets ngspice's compatibility mode (``ngbehavior=hsa``) among other
   settings, gave output CM figures 8 mV away from the same deck, so they were discarded.
   Run side by side at tt on copies of the same commit, the deck took 50.6 s with KLU against
   42.2 s with the sparse solver, where the sparse solver still runs (898.95 against 899.06 mV
   at the end of the hold), so KLU adds about 30 s over the four corners of CI. No cut pays
   for it; runs N and Q stay within the budget with over 60 min to spare.

Device name taken twice in the bias
   The VBP replica's new CMFB-load copy and the VCMI buffer's input device were both drawn as
   M36 in ``xschem/bias.sch`` on separate branches, and the merge kept both. The copy of the
   CMFB load is now M41, and ``scripts/leaf_op.tcl`` reads its current under that name.

Noise from a one-sided Cp
   The noise bench took Cp and beta for its rows from the difference of the two sides, but the
   sampled kT/C of the noise estimate still used side P alone, about 2 fF low at 85 C. The
   estimate now uses the same differential C_side and Cp as the rows: 130.77 uV at ff_hot
   and 121.33 uV at tt against 130.72 and 121.29 uV in run N (``signoff sim`` runs nz_ff_hot
   and nz_tt, 2026-12-24, extracted core).

Runs of the whole stage
-----------------------

Each run below is a whole CI run (``.ci/run``, which calls ``make test``) or a ``signoff run``
on this machine's 8 cores, named by letter as the datasheet and the notes above name them. The
figures of the README and the datasheet come from the newest run of this list. A run's bench
time is the sum of its bench runs, each counted from its log's creation to its last change
(``make bench-times``), except where a row says otherwise.

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
     - Verdicts
     - Time
   * - D
     - clean-clone CI of commit 08d97a4, 2026-12-22, configurations side by side
     - stage configuration met all 34 rows of its ``spec`` check and caught three of its four
       planted faults, but ended ``SIGNOFF FAIL``, because the patch of the start-up fault no
       longer applied to the redrawn bias schematic; drawn core ``SIGNOFF PASS``
     - 94 min; 575.3 min of bench time counted afterwards on its build
   * - E
     - clean-clone CI of commit f88617b, 2026-12-22, with that patch redrawn
     - the same ``values.csv`` as run D for both configurations, line for line; both
       ``SIGNOFF PASS`` with every planted fault caught; 243 of 243 Tcl tests
     - 80 min; the 197.7 min it printed left out the command benches and the fault reruns
   * - F
     - ``signoff run signoff/armstage.toml --release`` in the clone of run E
     - all 34 rows met with the same ``values.csv``, all four faults caught, ``SIGNOFF PASS``
     -
   * - G
     - clean-clone CI of commit ad80507, 2026-12-22
     - stopped after the stage's ``spec`` check failed (see Notes inside printed figures)
     -
   * - H
     - clean-clone CI of commit e859356, 2026-12-22, empty HOME
     - the same ``values.csv`` as run D; both ``SIGNOFF PASS`` with every planted fault caught;
       244 of 244 Tcl tests
     - 69 min 31 s; 401.7 min of bench time (293.7 in the ``spec`` checks, 108.1 in the fault
       reruns), with the model's sweep running niced beside its faults check
   * - J
     - clean-clone CI of commit 03e6564, 2026-12-23, empty HOME, the model on block
       parameters
     - both ``SIGNOFF PASS`` with every planted fault caught; 252 of 252 Tcl tests
     - 32 min 44 s; 190.0 min of bench time
   * - K
     - clean-clone CI of commit bea1c55, 2026-12-23, empty HOME, the parameter decks
       without resets, the narrower threshold searches and the holds at full precision
     - both ``SIGNOFF PASS`` with every planted fault caught; 254 of 254 Tcl tests
     - 31 min 26 s; 181.7 min of bench time
   * - L
     - clean-clone CI of commit 177c708, 2026-12-23, empty HOME, run K's design with the logic
       bench's hold count judged once and documents changed
     - both ``SIGNOFF PASS`` with every planted fault caught; 254 of 254 Tcl tests
     - 28 min 23 s; 156.8 min of bench time
   * - M
     - clean-clone CI of commit 0c86817, 2026-12-24, empty HOME, on the machine of this day's
       runs: the array by columns, the split load of the common-mode loop and the VCMI buffer
       joined
     - drawn core ``SIGNOFF PASS``; the stage ``SIGNOFF FAIL``, because the stability deck lost
       its time step at three corners (Stability deck's time step with the array by columns);
       every planted fault caught; 289 of 289 Tcl tests
     - 12 min 50 s; 62.7 min of bench time
   * - N
     - clean-clone CI of commit eedb11f, 2026-12-24, empty HOME, run M's design with the
       stability deck's transient on KLU
     - drawn core ``SIGNOFF PASS``; the stage ``SIGNOFF OPEN``, with ``settling_tau`` as its one
       open row (6.556 ns at ss_hot against 5.5 ns); every planted fault caught; 289 of 289 Tcl
       tests
     - 13 min 38 s; 59.8 min of bench time
   * - P
     - clean-clone CI of commit eedb11f, 2026-12-24, empty HOME, pinned to two cores
       (``taskset -c 0,1``, so ``nproc`` gives 2 and the configurations run one after another)
     - the same verdicts as run N; 289 of 289 Tcl tests
     - 33 min 18 s against CI's 120 min; 59.2 min of bench time
   * - Q
     - clean-clone CI of commit 5fa963d, 2026-12-24, empty HOME, run N's design with its
       records and documents
     - the same ``values.csv`` as run N for both configurations, line for line; drawn core
       ``SIGNOFF PASS``, the stage ``SIGNOFF OPEN`` on ``settling_tau`` alone; every planted
       fault caught; 289 of 289 Tcl tests
     - 12 min 57 s; 63.1 min of bench time
   * - R
     - clean-clone CI of commit c3b8435, 2026-12-24, empty HOME, with the noise estimate's Cp
       taken from both sides
     - the same ``values.csv`` as run N but the noise rows (130.77 uV at ff_hot against
       130.72); drawn core ``SIGNOFF PASS``, the stage ``SIGNOFF OPEN`` on ``settling_tau``
       alone; every planted fault caught; 289 of 289 Tcl tests
     - 13 min 8 s; 58.9 min of bench time

Run J's bench time by bench, in minutes (runs in brackets): function 50.0 (4), ``mdac_step``
23.1 (12), agreement 21.5 (4), test mode 20.9 (1), linearity 16.7 (8), thresholds 12.8 (12),
the comparator-taps fault's linearity reruns 12.5 (8), the small feedback half-unit's
``mdac_step`` reruns 7.3 (4), stability 6.7 (4), ota 4.8 (4), logic_cells 3.1 (4), power 2.7,
flow 2.0, spectrum 1.9, noise 1.7 (4), start-up 1.2 (4) and its fault's reruns 0.8 (4). The
stage's ``spec`` check ran for 26 min, most of it behind the test-mode bench, which started
5 min into the run and took 21 min, and its faults check for 6.4 min after it. The drawn
core's configuration ended after 19 min, and its two cores sat idle from then on.

Run alone, each bench run is shorter: an 8-conversion cut of the function deck took 29.2 s of
transient alone, 1.29 times that with four copies side by side and 1.56 times with eight
(ngspice run by hand on 2026-12-23, extracted core, tt). Run J's 190.0 min are about 119 min of
runs alone.

Run K's bench time by bench, in minutes (runs in brackets): function 55.4 (4), ``mdac_step`` 22.5 (12), test mode 21.1 (1), agreement 19.4 (4), linearity 11.7 (8), thresholds 10.5 (12), the comparator-taps fault's linearity reruns 8.1 (8), stability 7.3 (4), the small feedback half-unit's ``mdac_step`` reruns 6.5 (4), ota 5.5 (4), logic_cells 3.8 (4), power 2.5, flow 1.9, noise 1.9 (4), spectrum 1.7, start-up 1.0 (4) and its fault's reruns 0.6 (4). The stage's ``spec`` check took 1583 s and its faults check 257 s; the drawn core's configuration took 18 min (687 s in its ``spec`` check, 408 s in its faults check). Beside the faster model benches, the function bench's corners ran slower than in run J (55.4 against 50.0 min), with more of the other runs beside them. Against run J, the
parameter and threshold decks of the model benches, the thresholds bench and the ``mdac_step``
bench on KLU saved 8.3 min of the summed bench time. The budget of 130 min is not met. The
levers measured and not taken are in the notes above: the merged extraction of the core
(Parallel fingers merged in the drawn core), a larger truncation-error factor, looser
tolerances and a coarser step in ``mdac_step`` (Threshold search and the step bench's
solver), and a DC sweep and looser operating points in the parameter deck (Resets and
searches of the parameter decks). The function bench's four corners, each 130 conversions
of the whole stage at about 3.5 s a conversion alone, and the test-mode bench stay the
largest runs. Fewer runs side by side would lower each run's time, but by the slowdowns
measured above the wall time would then pass 30 min (about 116 min of runs alone over four
cores at 1.29 times is 37 min, with no idle core). That was not run, and the configurations
keep six and two cores.

Run N ran on the machine of 2026-12-24, an 8-core AMD EPYC, where the same benches take far
less time side by side than on the machine of runs J to L. Its bench time by bench, in minutes
(runs in brackets): function 14.9 (4), test mode 8.9 (1), the fault reruns of both
configurations 7.1 (17), agreement 6.2 (4), ``mdac_step`` 5.8 (12), linearity 4.2 (8),
thresholds 3.3 (12), stability 2.6 (4), ota 2.0 (4), logic_cells 1.1 (4), flow 1.0, spectrum
0.7, power 0.7, noise 0.6 (4), start-up 0.5 (4), and under 0.2 for the rest. The function
bench's corners took 217 to 230 s each, against 13.9 min a corner in run K, while one corner
alone took 251 to 310 s on either machine. Run N meets the budget, 59.8 min of bench time
against 130 and 13 min 38 s of wall time against 30, so ``ci_time`` leaves
``signoff/pending``. The design added bench time since run L (the VCMI buffer's start-up and
power runs, the stability deck's servo), and none was cut, so the drop comes from this
machine running eight benches side by side with little slowdown. On the machine of run L the
same design would most likely be over the budget again. Run P, the same commit pinned to two
cores, took 33 min 18 s of wall time (the stage's ``spec`` check 1394 s and its faults check
255 s, with both cores) and 59.2 min of bench time, inside CI's 120 minutes.
