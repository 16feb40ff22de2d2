Design review
=============

The plan was reviewed before design work began. Reviewers who had no part in it were given
only the requirements and the plan, worked concrete cases through it, and reported the faults
they could show. A second reading of the plan later added two cases (S1 and S2). Each row
gives the failing case, its severity, the fix (or the reason for none) and the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With PH2 held on in ``.op``, the summing and CMFB nodes have no DC path, so the input
       pair is cut off, ``.noise`` reports kT/C alone and the loop gain never crosses 0 dB.
     - blocks noise and both phase margins
     - The noise and stability benches take the summing-node and CMFB voltages from a transient
       into PH2 and hold them through large inductors (open in AC). Each prints tail current and
       output CM from both and gives no figure when they differ by more than 2 %.
     - ``noise`` and ``stability`` benches, printed checks, every corner
   * - R2
     - A test input inside code k's own interval lets the comparators pick k anyway, so a code
       mux stuck in normal mode passes every test-mode row.
     - blocks the test-mode rows
     - The test-mode input for forced code k is 125 k + 100 mV (k <= 0) or 125 k - 100 mV
       (k > 0), so the comparators alone pick a neighbour code and the forced residue is
       +-0.4 V.
     - ``testmode`` bench. One recorded run at tt with ``tests/faults/mux_held_normal.patch``
       applied to a copy (mux select tied to VSS) gave neighbour codes in all seven holds,
       residues of +-0.1 V in place of +-0.4 V, and ``codes = 0``, so testmode_codes missed.
       testmode_pin still read 0.0002 mV, as the pins follow whatever residue there is; the
       model comparison, still to come, sees the 0.5 V error.
   * - R3
     - Test mode samples its first code while the bias and CMFB are still starting.
     - blocks testmode_model
     - test_seq waits 32 PH2 periods after reset and runs two normal conversions before each
       hold. The test-mode bench raises EN with TEST already high.
     - ``testmode`` bench (EN rises at 150 ns); the logic bench's 31-against-32 check is not
       built yet and is listed in ``signoff/pending``
   * - R4
     - An asynchronous reset can drop HOLD while PH1 is high, so PH2i falls and PH1i rises on
       one edge and the references touch the input switches.
     - cosmetic
     - HOLD changes only on a PH2 rise, reset included, with EN and TEST synchronised. clkgen
       keeps a non-overlap stage after the HOLD gating.
     - ``logic_cells`` bench (``phase_gap`` row, every corner); the logic bench check is not
       built yet
   * - R5
     - A 66 dB gain floor leaves 1.16 mV of static error and the ramp ends need +-254 mV per
       side.
     - margin of residue, decisions, DNL
     - A0 >= 74 dB at tt and >= 68 dB at every corner as secant gain over +-0.28 V per side at
       1.7 V. The OTA's NMOS cascodes are gain-boosted.
     - ``ota`` bench (``ota_gain_floor`` row), ``function`` bench ramp ends
   * - R6
     - At cap-high, gm of 0.7 mS gives a closed-loop time constant of 5.7 ns against 5.5 ns.
     - margin of residue
     - gm >= 0.85 mS per input device at every corner, C_L listed in full.
     - ``ota`` bench (``ota_gm`` row), ``mdac_step`` and ``function`` benches at ss_cold and
       ss_hot
   * - R7
     - At ff_hot an 8 x 8 um half-unit with Cp gives 110 uV of sampled noise, not 97 uV.
     - margin of noise
     - Half-unit of 8.8 x 8.8 um (160 fF). The noise bench uses 2 kT (C_side + Cp) / C_side^2
       with C_side and Cp from the simulated netlist.
     - ``noise`` bench at every corner, 85 C
   * - R8
     - Ladder taps of 2.4 to 3.9 kohm drop about 0.2 V under kickback, moving the outer
       thresholds by up to 25 mV.
     - may block decisions
     - Tap capacitors sized so that a tap dips as the input pins do (0.74 pF of MIM, not the
       planned 1 pF, which moved the outer thresholds out by 17.5 mV), and a 10 mV budget for
       systematic threshold error.
     - ``thresholds`` bench (``threshold_error`` row, every corner)
   * - R9
     - Regular-Vt switches at mid-rail conduct almost nothing at ss_cold and 1.7 V.
     - blocks residue at ss_cold
     - Low-Vt devices wherever a mid-rail node is passed, VREFN through an NMOS and VREFP
       through a PMOS, with on-resistance budgets.
     - ``switches`` bench (``ron_*`` rows, every corner)
   * - R10
     - The whole-stage transient benches crowd a 30-minute CI.
     - CI time
     - Transient benches start from the operating point with EN high, check the bias, and judge
       from the third conversion. CI prints each bench's run time.
     - CI log
   * - R11
     - VCMI near 0.875 V at ss_cold leaves the top-plate NMOS nearly off.
     - blocks residue at ss_cold
     - VCMI <= 0.80 V at every corner, top-plate switch a low-Vt NMOS with L >= 0.5 um,
       on-resistance at VCMI <= 2 kohm. VCMI is never raised to buy headroom.
     - ``switches`` bench (``ron_top`` and ``vcmi`` rows, every corner)
   * - S1
     - A constant-gm loop stuck at zero current is "within 1 % of its final value" almost at
       once, so the start-up figure reads near 0 us and passes, as would the planted start-up
       fault.
     - blocks startup
     - The start-up time is measured against the tail current of a copy of the stage that is
       started separately, and no figure is given when that current lies outside 60 to 180 uA.
     - ``startup`` bench; planted fault ``tests/faults/startup_device_cut.patch``, which the
       ``faults`` check of ``signoff run`` catches
   * - S2
     - With EN tied high from power-up, test_seq is never reset and can start with HOLD high or
       its code counter at the unused eighth value.
     - blocks normal conversion after power-up
     - test_seq clears all its state while synchronised TEST is low as well as while
       synchronised EN is low. TEST must be held low for a few PH2 periods after power-up.
     - RTL; the logic-bench case from random state with EN held high is not built yet and is
       listed in ``signoff/pending``
