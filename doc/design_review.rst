Design review
=============

The plan was reviewed before design work began. Reviewers who had no part in it were given
only the requirements and the plan, worked concrete cases through it, and reported the faults
they could show. A second reading of the plan later added two cases (S1 and S2). The first
transistor cut was then reviewed by reading its netlists, benches, pending list and CI, and by
one clean-clone CI run (R12 to R18), and the plan's sections on the drawn core, the model and
the logic were read once more against it (R19 to R23). The landed stage, with its drawn core,
model and logic, was then read as a whole and run once more in CI (R24 to R35), and a last
reading of the amended plan added R36 to R40. Each row gives the failing case, its severity,
the fix (or the reason for none) and the test or run that covers it. A fix that is planned but
not made yet says so, and its item stands in ``signoff/pending``.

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
       testmode_pin still read 0.0002 mV, as the pins follow whatever residue there is. The
       model comparison (``testmode_model``) now judges every hold against the model for its
       forced code, which a 0.5 V error fails.
   * - R3
     - Test mode samples its first code while the bias and CMFB are still starting.
     - blocks testmode_model
     - test_seq waits 32 PH2 periods after reset and runs two normal conversions before each
       hold. The test-mode bench raises EN with TEST already high.
     - ``testmode`` bench (EN rises at 150 ns); ``logic`` bench, which checks the first hold
       at PH2 rise 36 and, since R25, the count of PH2 rises between holds, so that a
       sequencer that waits 31 periods fails it (``tests/logic.test``, bench-wait-31)
   * - R4
     - An asynchronous reset can drop HOLD while PH1 is high, so PH2i falls and PH1i rises on
       one edge and the references touch the input switches.
     - cosmetic
     - HOLD changes only on a PH2 rise, reset included, with EN and TEST synchronised. clkgen
       keeps a non-overlap stage after the HOLD gating.
     - ``logic_cells`` bench (``phase_gap`` row, every corner); ``logic`` bench, which fails
       any change of HOLD or F while PH2 is low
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
     - ``logic`` bench: eight starts from random register contents with EN held high and TEST
       low for four PH2 periods, each followed by the whole sequence
   * - R12
     - The half-units put the summing nodes on the MIM bottom plates (metal3, over the
       substrate), so a drawn core adds the bottom-plate parasitic to Cp and couples substrate
       noise into the summing nodes.
     - margin of noise and beta once drawn
     - The summing nodes are on the first terminal of every half-unit (the top plate, capm
       reached from metal4), in ``netlist/mdac_core.spice`` and in the drawn array.
     - LVS of the drawn core in ``signoff/mdac_core.toml``, where the extracted MIM devices have
       SP or SN first; the ``noise`` bench prints ``cp_ff`` from the extracted core
   * - R13
     - The noise and stability benches repeated the core's arrays, switches and wire loads, so
       neither a change of the core nor its extracted netlist reached them.
     - blocks noise and both phase margins on the drawn core
     - mdac_core has separate OTA-output (OUTP, OUTN) and feedback-side (RESP, RESN) ports,
       joined in ``armstage_core``, and SP, SN and CMFB as probe ports. Both benches instantiate
       the core itself, probe between the port pairs and hold the probe ports through
       inductors.
     - ``noise`` and ``stability`` benches at every corner of ``signoff/armstage.toml``, on the
       extracted core
   * - R14
     - The phase margins were shown only with the 0.5 pF load, while in test mode the residue
       also drives the test mux and 10 pF per side.
     - may block pm_dm in test mode
     - The stability bench runs the loop gain with both loads and prints both margins for each.
     - ``stability`` bench, both loads judged by ``pm_dm`` and ``pm_cm`` at every corner
   * - R15
     - CI took 28 minutes on 8 cores with 90 minutes of summed bench time, and the drawn core,
       the mismatch runs and the model would push a 2-core run past its 120-minute limit.
     - CI time
     - KLU and a maximum step on the transient stage benches, only measured vectors saved, and
       each bench's run time printed with their sum.
     - CI log (``make bench-times``, which counts the model benches and the fault reruns too);
       before and after in ``doc/design_notes.rst``. Run N's bench runs add up to 59.8 min
       against 130 (run K's, on the earlier machine, to 181.7 min) (R28, R39)
   * - R16
     - The OTA offset reaches the residue multiplied by about 4.4 and is measured nowhere.
     - margin of the residue range, model agreement
     - The ``mdac_step`` bench prints the stage offset, gain error and each DAC step error of
       every mismatch sample. The offset is a converter offset, so it has no row of its own.
     - ``mdac_step`` bench, eight samples in ``signoff/mdac_core.toml``; the model's parameter
       deck measures the offset of every corner and sample it runs, and the datasheet gives its
       sigma
   * - R17
     - A configuration named ``signoff/dev_*.toml`` was left out of CI by the Makefile.
     - sign-off gap
     - The Makefile runs every configuration in ``signoff/``. Runs outside CI keep their
       configurations elsewhere (``sweeps/crossings.toml``).
     - ``make signoff``
   * - R18
     - Once the core is drawn, a feedback half-unit made small in the netlist no longer reaches
       the extracted core that the model's block run sees.
     - the model fault can miss
     - The fault patches the Magic script of the array (one feedback half-unit drawn 3 %
       small).
     - ``tests/faults/feedback_unit_small.patch`` (XCP7 drawn 8.536 by 8.8 um), which must fail
       ``spec:dnl`` through the extracted core and the model; caught in run D of the datasheet
   * - R19
     - Device probes such as ``@m.xdut.xota.xm0...[id]`` fail on the flat, renumbered
       extracted core, so the runs that use them are void.
     - blocks noise, both phase margins, start-up and mdac_step
     - Benches that use the drawn core judge its operating point on port quantities (its own
       supply current through a separate source, the output common mode, gm from an AC run at
       the probe ports). Start-up is judged on the bias block, which stays schematic.
     - ``noise``, ``stability``, ``ota`` and ``mdac_step`` benches on the extracted core
   * - R20
     - A model with noise on every conversion can't agree with noiseless transistor runs, and
       differencing the sides of a differential input doubles or cancels the residue.
     - blocks the model's rows
     - Noise is a model input, on for the spectrum only. Each side takes +-x/2 and +-Vref/2.
     - ``model/armstage_model.sv`` and its tests (``tests/model.test``: equal capacitors and
       infinite gain give exactly 4x - k Vref, noise off without a seed)
   * - R21
     - A 0.5 mV step-error limit fails most seed sets although a 0.65 mV step is 0.17 LSB of
       DNL, and capacitor mismatch can't be read from netlist text.
     - a false failure, DNL blind to mismatch
     - The step-error row is 1.5 mV at the residue (0.38 LSB). Capacitances come from
       simulation.
     - ``dac_step`` row (eight samples) in ``signoff/mdac_core.toml``; ``half_unit`` bench by AC
       simulation (``unit_mismatch`` row, 32 samples)
   * - R22
     - A test_seq that holds 19 periods passes every check of the planned logic bench, and only
       one planted fault is in a circuit.
     - blocks the faults check
     - The logic bench counts PH2 rises with HOLD high for each code. A second circuit fault,
       a negative-threshold comparator with its ladder taps unswapped, must fail spec:dnl.
     - ``logic`` bench with ``tests/faults/hold_19.patch`` (must fail ``spec:logic_failures``);
       ``tests/faults/taps_unswapped.patch`` (must fail ``spec:dnl`` through the model's
       thresholds); both caught in run D of the datasheet
   * - R23
     - Rerunning the block benches for every corner and sample of the model's benches costs
       hours of CPU.
     - CI on 2 cores
     - Each model bench runs one short parameter deck. The mdac_step rows are judged in
       ``signoff/mdac_core.toml`` only.
     - ``benches/stage_params.sp`` and ``benches/stage_thresholds.sp``, run once by each model
       command bench; ``signoff/mdac_core.toml`` for the mdac_step rows; CI bench times, with
       the runs in ``doc/design_notes.rst`` (Runs of the whole stage). The cost is still over
       the budget (R15)
   * - R24
     - The model's OTA gain, its fall with the swing, the stage offset and a reference gain were
       fitted to conversions of the core, so the fit absorbed what the model lacked and
       model_agreement could not fail.
     - a binding row judges nothing
     - Every parameter is a block quantity from the parameter deck: capacitances by AC points,
       OTA gain at the held operating point, its fall from held operating points at +-0.25 V
       and +-0.5 V of residue, settling from one step of the core, the offset at the held
       operating point, thresholds by bisection. Nothing is fitted to a conversion.
     - ``agreement`` bench at every corner and ``testmode`` bench (model_agreement and
       testmode_model rows); ``tests/stage_params.test`` (settling and swing from known
       answers); run K (clean-clone CI of commit bea1c55): residue_delta_mv 0.168,
       0.086, 0.174 and 0.226 mV at the four corners, model_err_mv 0.158 mV
   * - R25
     - The logic bench passes a sequencer that waits 31 periods and runs three conversions.
     - a verification hole
     - The logic bench counts the PH2 rises from each HOLD fall to the next F change (one) and
       to the next HOLD rise (three), besides the first hold at rise 36.
     - ``tests/logic.test`` (bench-wait-31): a patch with a 31-period wait and three
       conversions between holds, applied to a copy, gives 54 failures over the bench's 9
       seeds, where the old bench gave 0 (run of 2026-12-23 in ``doc/design_notes.rst``,
       Logic and test path); ``logic`` bench in CI
   * - R26
     - The flow's output delay lets HOLD and F change 33 ns after PH2 falls.
     - slack overstated
     - The output delay of HOLD and F is 55.83 ns, the period less PH2's 46.8 ns window
       shortened by clkgen's smallest non-overlap gap of 2.63 ns, so STA requires them
       44.17 ns after the PH2 rise (43.97 ns with the clock's uncertainty).
     - ``flow`` bench (setup_slack_ns, 42.26 ns at the slow corner in ``make flow`` of
       2026-12-23, against 78.09 ns with the old delay); run K: 42.26 ns
   * - R27
     - The CMFB sense capacitors are a twentieth of the gate they drive, so the CM loop is weak
       and the test-mode crossing misses its check.
     - weak CM loop, crossing missed
     - Each load is a 64/2 device on VBP beside a 32/1 device on CMFB, drawn in the core, with
       6 x 6 um sense capacitors (0.47 of the controlled gate) and a VBP replica of both. The
       stability deck holds the output common mode in its operating point and servoes CMFB,
       and prints each load's margins. The CM loop gains 6.1 to 7.2 dB at 10 kHz at tt on the
       extracted core, short of the plan's 10 dB (``cmfb_sense_ratio`` in ``signoff/pending``).
     - ``ocm_hold`` row (stability bench, output common mode at the end of the 2 us hold within
       10 mV of 0.9 V, every corner and crossing; 894.6 to 899.5 mV in run N) and ``output_cm``
       row (function bench, every judged residue and corner; at most 4.33 mV in run N);
       ff_hot_highpass in ``doc/crossings.rst``
   * - R28
     - The summed bench time broke a 2-core CI.
     - CI on a 2-core machine fails
     - Bench time counted from each log's creation; thresholds by bisection; the MDAC step
       bench at a 1 ns step with its own inverters; the small feedback half-unit aimed at the
       drawn core's own residue row; the model's parameter decks of R24 with a shunt that spares
       their operating points gmin stepping; the clock and code drivers drawn as single
       devices; the configurations one after another on fewer than 8 cores.
     - CI log (``make bench-times`` and the wall time); before and after of each cut in
       ``doc/design_notes.rst``. Met in run N, 59.8 min of bench time and 13 min 38 s on
       8 cores, and run P, 33 min 18 s pinned to 2 cores; run K on the earlier machine had
       counted 181.7 min and 31 min 26 s (``doc/design_notes.rst``, Runs of the whole stage)
   * - R29
     - VCMI is undecoupled and pumped by the top-plate switches, and the vcmi row is judged at
       DC.
     - a row judged at the wrong time
     - The vcmi row is judged on the function bench at every corner: VCMI at the fall of PH1E
       in every conversion of the ramp, with its DC value printed beside it. The buffer of R36
       drives it.
     - ``vcmi`` row (``function.vcmi_mv``) and the tests of ``stage::common_mode_figures`` in
       ``tests/stage_figures.test``; run N: at most 756.4 mV (ss_hot), within 0.5 mV of DC,
       against 750.0 mV, 13.2 mV over DC, unbuffered at tt (run meas_tt)
   * - R30
     - Two summing-node stripes per array column couple SP to SN by 48 fF, so Cp is 325 fF and
       beta 0.19.
     - margin of noise and settling
     - P units in columns 1 and 4 and N units in 2 and 3, one stripe per column, each side's Cf
       pair on a diagonal. No VSS metal4 under the summing bars, the row shield in metal3
       between the bottom plates and narrower top contacts. SP-SN is 2.6 fF; in run N Cp is
       222.4 fF and beta 0.214 at tt, and Cp 224.4 fF and beta 0.2096 at ff_hot.
     - ``lvs`` and ``pex`` in ``signoff/mdac_core.toml``; rows ``beta_budget`` and
       ``cp_budget`` of the ``noise`` bench (both met in run N)
   * - R31
     - RESP and RESN run 0.4 um apart and load the CMFB unequally.
     - asymmetry, load
     - RESP and RESN 1.5 um apart between VSS shields, away from VINP (RESN-VINP 0.02 fF).
       The CMFB tracks inside the amplifier still load RESP by 6.0 fF and RESN by 3.6 fF.
     - ``pex`` in ``signoff/mdac_core.toml``; the amplifier's part not made yet
       (``residue_buses`` in ``signoff/pending``)
   * - R32
     - No fill blockage over the array, the input pair or the summing lines.
     - unit-dependent Cp after chip fill
     - Diffusion and poly blockage under the array. The metal blockage layers make Magic's
       extraction drop the wiring beside them (SP 63.6 against 127.3 fF), so they are left out.
     - ``scripts/fill_block_check.py`` in ``make layout``; metal not made
       (``fill_blockage`` in ``signoff/pending``)
   * - R33
     - The west dummy column sits 1.3 um from the array, the others 4.6 um.
     - unequal unit surroundings
     - One column pitch of 15.26 um everywhere, the dummy column included.
     - ``drc`` and ``lvs`` in ``signoff/mdac_core.toml``
   * - R34
     - The core is 211 x 139 um with a third of it empty.
     - area
     - The amplifier placed by its outline and pins 4 um right of the array, rails and clock
       lines along the blocks' edges: 202.96 x 130.3 um (26,446 um2). The space below the
       amplifier needs the amplifier's own floorplan.
     - ``mdac_core.area_um2`` of ``lvs`` in ``signoff/mdac_core.toml``; not met
       (``core_area`` in ``signoff/pending``)
   * - R35
     - The benches feed VDD from an ideal source.
     - supply disturbance untested
     - Planned: VDD through a bond wire and package with the stage's own decoupling.
     - not made yet (``package_supply`` in ``signoff/pending``)
   * - R36
     - A capacitor alone can't stop the summing nodes pumping VCMI through its 43 kohm source.
     - the R29 fix would not work
     - A low-Vt follower in the bias (about 5 kohm, 34 uW at tt) with 1 pF drives VCMI from the
       replica. The start-up bench puts each copy's OTA inputs on switched summing nodes of the
       array's size and measures the follower's loop with its switches open and closed.
     - ``vcmi`` and ``vcmi_buffer_pm`` rows and the ``startup`` row; runs startup_tt to
       startup_ff_hot: start-up 0.745 us and margin at least 84.6 deg at every corner
       (``doc/design_notes.rst``, VCMI buffer)
   * - R37
     - With EN low the clocks still run inside the stage, so its current can't reach
       microamps.
     - the power-down row unreachable
     - Planned: EN gates the phases and the comparator clock and parks the switches.
     - not made yet (``power_down`` in ``signoff/pending``)
   * - R38
     - Once the bias is drawn, the start-up fault patches a schematic that the benches no
       longer simulate.
     - faults check fails
     - Planned with the drawn bias: the patch cuts the drain in the schematic and the Magic
       script alike. The bias is still a schematic, so the patch still reaches it.
     - ``tests/faults/startup_device_cut.patch``, caught by the faults check of run K
   * - R39
     - The measured cuts of R28 alone leave about 140 to 163 min of bench time, and later steps
       add more.
     - the 130-min budget
     - The merged extraction was measured in the benches' own conditions and is not used (its
       parameter deck was five times slower, see ``doc/design_notes.rst``); the cuts of R28
       above. Every later addition is timed on a copy before it lands.
     - CI log: run K counted 181.7 min against 130, with the cuts of R28, the parameter
       decks without resets and the narrower threshold searches; run N, with the repairs of
       R27, R29 to R34 and R36 added, counted 59.8 min on the machine of 2026-12-24, which
       runs eight benches side by side with far less slowdown (``doc/design_notes.rst``)
   * - R40
     - Tau from the loop crossover is 5.7 to 6.8 ns at tt and ss, over the 5.5 ns budget, and
       underrates the settling error.
     - settling error, agreement
     - The model takes its settling from a step of the core at the stage's own PH2 timing,
       printed at every corner by the parameter deck. The lower Cp of R30 brought tau to
       5.109 ns at tt and 4.275 ns at ff_hot, but it is 6.203 and 6.556 ns at ss_cold and
       ss_hot (run N). 20 % more tail current took 5 % off at ss_hot on a copy.
     - ``settling_tau`` row on the ``agreement`` bench's tau_ns at every corner, not met at ss
       (``armstage:spec:settling_tau`` in ``signoff/pending``; attempts in
       ``doc/design_notes.rst``, Common-mode loop)
