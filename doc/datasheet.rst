armstage datasheet
==================

armstage is the first stage of a 10-bit, 10 MS/s pipelined ADC for the column readout of an
image sensor, on SKY130 at 1.7 to 1.9 V and 0 to 85 C. It samples a 1 Vpp differential input on
a flip-around MDAC, resolves 2.5 bits with six StrongARM comparators and passes on a residue
amplified by four to the next stage. The amplifier is a gain-boosted telescopic cascode OTA with
a switched-capacitor CMFB. The top plates of the sampling array are reset to VCMI, which a
replica of the OTA input device and its tail makes, so the summing node follows the input pair's
Vgs over process and temperature and the telescopic OTA keeps its headroom at 1.7 V and 0 C. A
follower of about 5 kohm with 1 pF drives VCMI from the replica, so the summing nodes, which
return from amplify a few tens of millivolts off VCMI, can't pump it.

.. figure:: img/blocks.png

   Blocks of the stage. The MDAC core is drawn in Magic and simulated from its extracted
   layout, every other block from its schematic. Made by ``make diagrams``
   (``scripts/plot_diagrams.tcl``).

.. figure:: img/clocks.png

   Bench clocks of one conversion and the next. The comparators decide and the top plates
   sample on the fall of PH1E, and the residue is judged at 96 ns. Made by ``make diagrams``.

Key figures
-----------

Each figure is the worst over the corners that its row is judged at. The Run column names the
run that made it, as listed in ``doc/design_notes.rst`` (Runs of the whole stage). "Stage" is the whole stage on transistors with the
extracted MDAC core and every other block as its schematic, "core" the extracted core in its
own bench, and "model" the stage model with parameters that its decks measured in the same run.
tt is 1.8 V and 27 C, ss_cold 1.7 V and 0 C, ss_hot 1.7 V and 85 C, ff_hot 1.9 V and 85 C, with
resistors and capacitors at their high corner for ss and low for ff.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Corner
     - From
     - Run
   * - residue error against 4 x - k Vref, 128-step full-scale ramp (mV)
     - 1.5 at tt
     - 0.490
     - tt
     - stage
     - N
   * - residue error at every corner (mV)
     - 2.0
     - 1.291
     - ss_hot
     - stage
     - N
   * - wrong sub-ADC decisions more than 20 mV from a threshold
     - 0
     - 0
     - every corner
     - stage
     - N
   * - judged span (mV) and conversions
     - 1000, 128
     - 1004, 128
     - every corner
     - stage
     - N
   * - VCMI at the sampling instant, worst conversion (mV)
     - 800
     - 756.4
     - ss_hot
     - stage
     - N
   * - output common mode against 0.9 V at the judged residues (mV)
     - 10
     - 4.33
     - tt
     - stage
     - N
   * - output common mode at the end of the 2 us test-mode hold (mV)
     - 890 to 910
     - 894.6
     - ff_hot
     - core
     - N
   * - input-referred noise at 85 C, estimate (uV)
     - 150
     - 130.8
     - ff_hot
     - ``.noise`` in amplify plus sampled kT/C, core
     - R
   * - summing-node Cp of each side at 85 C (fF)
     - 230
     - 224.4
     - ff_hot
     - core
     - N
   * - feedback factor Cf / (C_side + Cp)
     - 0.205
     - 0.2096
     - ff_hot
     - core
     - N
   * - closed-loop time constant from a step of the core (ns)
     - 5.5
     - 6.556, not met (5.109 at tt)
     - ss_hot
     - core
     - N
   * - differential loop phase margin, next-stage and test-mode load (deg)
     - 60
     - 87.4
     - ff_hot
     - core
     - N
   * - common-mode loop phase margin, next-stage and test-mode load (deg)
     - 60
     - 92.4
     - ff_hot
     - core
     - N
   * - VCMI buffer loop phase margin, top-plate switches open and closed (deg)
     - 60
     - 84.6
     - ff_hot
     - schematic
     - N
   * - bias start-up from enable or supply (us)
     - 2.0
     - 0.445
     - every corner
     - schematic
     - N
   * - core supply power, references excluded (uW)
     - 500 at tt
     - 381.1
     - tt
     - stage
     - N
   * - test pin against internal residue, seven forced codes (mV)
     - 0.5 at tt
     - 0.00017
     - tt
     - stage with test_seq as kit cells
     - N
   * - forced codes held and judged
     - 7 at tt
     - 7
     - tt
     - stage with test_seq as kit cells
     - N
   * - internal residue against the model, seven forced codes (mV)
     - 0.5 at tt
     - 0.165
     - tt
     - stage against the model
     - N
   * - model against transistors, 32-step ramp (mV)
     - 0.5
     - 0.319
     - ss_hot
     - stage against the model
     - N
   * - converter DNL and INL, 8 mismatch samples, no trim (LSB)
     - 0.5 and 1.0 at tt
     - 0.203 and 0.196
     - tt
     - model with each sample's parameters
     - N
   * - model SNDR near 1 MHz with thermal noise (dB)
     - 59 at tt (stretch)
     - 60.81
     - tt
     - model, 109.5 uV rms input noise from the noise deck
     - N
   * - OTA secant gain over +-0.28 V a side (dB)
     - 68, and 72 at ss_cold (stretch)
     - 72.6 (78.2 at ss_cold)
     - ss_hot
     - schematic
     - N
   * - OTA input gm (mS)
     - 0.85
     - 0.98
     - ss_hot
     - schematic
     - N
   * - largest comparator threshold error, ladder and kickback (mV)
     - 10
     - 3.71
     - ss_cold
     - schematic
     - N
   * - comparator threshold error with offset, 8 samples (mV)
     - 40
     - 17.2
     - tt
     - schematic
     - N
   * - half-unit capacitance, sigma over mean, 32 samples
     - 0.2 %
     - 0.059 %
     - tt
     - kit capacitor model
     - N
   * - MDAC core alone, residue error (mV)
     - 1.5
     - 1.071
     - ss_hot
     - core
     - N
   * - DAC step error at the residue, 8 samples (mV)
     - 1.5
     - 1.281
     - tt
     - core
     - N

Limits without "at" hold at every corner. The rows of VCMI, the output common mode, the
buffer's margin, Cp, the feedback factor, the time constant, the OTA, the thresholds, the
half-unit and the core alone are the project's own, from the plan's budgets, and the others are
the specification's. Run N is the clean-clone CI of commit eedb11f, in which the stage ended
``SIGNOFF OPEN`` with the time constant as its one open row and the drawn core ended
``SIGNOFF PASS``, with every planted fault caught in both. Run R, of commit c3b8435, gave the
same figures but the noise, whose estimate now takes Cp from both sides. The stage offset is not a row,
because the converter corrects it as an offset: in run K it was -4.05 to +3.87 mV over the
linearity bench's 8 samples in the model, and -7.5 to +8.3 mV (standard deviation 6.0 mV) at the
residue of the core alone. The logic rows are met as well in run N: the self-checking test-mode
bench around the model gives 0 failures, the reset test 0 unknown outputs, and test_seq through
the kit's OpenROAD flow on sky130hd gives 0 routing and antenna violations, 42.26 ns of setup
slack and 0.141 ns of hold slack at the slow and fast corners with a 5 % derate. Its outputs
are constrained to settle 44.17 ns after the PH2 rise, inside the PH2 window less clkgen's
smallest non-overlap gap.


Operation
---------

In sampling (PH1) all eight half-units of each side connect to the input, and their top plates
to VCMI. PH1E opens the top plates 1 ns before PH1 opens the input switches, so the charge is
fixed by bottom-plate sampling, and the six comparators decide on the fall of PH1E. In amplify
(PH2) two half-units of each side flip around to the OTA output, and each of the other six
connects to VREFP or VREFN as its own comparator says. The residue at the end of amplify is

    RESP - RESN = 4 (VINP - VINN) - k (VREFP - VREFN)

where k, from -3 to +3, is the number of comparators above their thresholds less three. The
thresholds lie at +-1/8, +-3/8 and +-5/8 of the reference, so a comparator error of up to
Vref / 8 keeps the residue within +-Vref, which the next stage accepts. D[2:0] gives k + 3.

In test mode (TEST high) the test_seq logic waits 32 PH2 periods, then for each code from -3 to
+3 runs two normal conversions and holds the amplify phase for 20 PH2 periods (2 us) with the
DAC forced to that code. For code k, hold the differential input x near k Vref / 4, so that the
held residue 4 x - k Vref stays within +-0.5 V, and change it for each code during the previous
code's hold, when no sample is taken; the test-mode bench applies (125 k + 100) mV for k <= 0
and (125 k - 100) mV for k > 0. The residue reaches TESTP and TESTN through a transmission-gate
mux loaded by 10 pF per side. Hold TEST low for a few PH2 periods after power-up, because
test_seq clears its state while the synchronised TEST or EN is low.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V core supply
   * - VINP, VINN
     - in
     - input, common mode 0.9 V, +-0.25 V per side. Hold the common mode at 0.9 V: the
       comparator thresholds move with it, and at 0.85 V some decisions are wrong
   * - VREFP, VREFN
     - in
     - 1.15 V and 0.65 V from the board, excluded from the stage's power
   * - RESP, RESN
     - out
     - residue, common mode 0.9 V, 0.5 pF per side from the next stage
   * - TESTP, TESTN
     - out
     - residue in test mode, 10 pF per side
   * - PH1, PH1E, PH2
     - in
     - two-phase clocks with the early phase PH1E
   * - D2, D1, D0
     - out
     - k + 3 in binary, valid from 4 ns after PH1E falls to its next fall
   * - EN
     - in
     - 1 runs the stage, 0 powers the bias down and clears test_seq
   * - TEST
     - in
     - 1 selects test mode
   * - TRIM1, TRIM0
     - in
     - OTA bias 80, 100, 120 or 140 % for codes 0 to 3, default 01

Clocks and operating conditions
-------------------------------

.. list-table::
   :header-rows: 1

   * - Signal or condition
     - Value
   * - PH1 high
     - 0 to 47 ns of each 100 ns period
   * - PH1E high
     - 0 to 46 ns
   * - PH2 high
     - 50 to 97 ns, the residue is valid at 96 ns
   * - clock edges
     - 0.2 ns from 50 ohm in the benches
   * - supply, temperature
     - 1.7 to 1.9 V, 0 to 85 C
   * - reference
     - VREFP - VREFN = 0.5 V about 0.9 V, through 20 ohm in the benches
   * - input
     - 1 Vpp differential full scale, through 100 ohm in the benches
   * - input common mode
     - held at 0.9 V, as the comparator thresholds move with it; at 0.85 V some decisions
       are wrong (a 32-step full-scale ramp at tt of the stage with the extracted core, run
       outside the project's benches, which drive the input at 0.9 V only)

Not met or not shown
--------------------

- The settling time constant that the parameter deck takes from a step of the extracted core
  is 5.109 ns at tt, 6.203 ns at ss_cold, 6.556 ns at ss_hot and 4.275 ns at ff_hot (run N),
  over the plan's 5.5 ns at ss_cold and ss_hot. The residue rows are met with it, and the row
  ``settling_tau`` stands in ``signoff/pending`` with three recorded attempts.
- The common-mode loop gains 6 to 7 dB more at 10 kHz than before its load was split, against
  the 10 dB that the plan asks, and the residue buses still couple unequally to the CMFB
  capacitors inside the amplifier (``signoff/pending``).
- The drawn core carries no metal fill blockage, because signoff's extraction drops the wire
  capacitance beside it, and the space below the amplifier is still empty (202.96 x 130.3 um).
- Only the MDAC core is drawn. The bias, sub-ADC, clock generator, code logic and test mux are
  simulated as schematics, with no wiring capacitance. VDD comes from an ideal source, and
  there is no power-down mode.
- The model's 200-sample mismatch sweep (``make model-sweep`` in the clone of run K, commit
  bea1c55, not part of CI) gave DNL and INL within their limits in all 200 samples (worst 0.360
  and 0.375 LSB, mean 0.210 and 0.193 LSB, from the model; ``doc/model_sweep.rst``).
- Noise is an estimate: ngspice has no periodic noise analysis, so the figure adds ``.noise`` in
  the amplify phase to the sampled kT/C.

Stage model
-----------

``model/armstage_model.sv`` is a real-number SystemVerilog model of the stage with an ideal
8-bit backend, run by Icarus. For each conversion it samples x = VINP - VINN on the fall of
PH1E, lets comparator j decide x > t_j, and gives each side the residue (C_tot x / 2 - sum of
C_i s_i Vref / 2) / C_f with its own capacitances, s_i being +-1 as unit i's comparator (or the
forced code) says. The sides are differenced and multiplied by the closed-loop gain
1 / (1 + 1 / (A beta)), with the OTA gain A = A0 / (1 + (v / v_swing)^2) falling with the
residue v, and by the settling factor 1 - exp(-t_amp / tau), and the stage offset is added.
Nothing in the model is fitted to conversions of the stage. The backend
takes B = floor((residue + Vref) 256 / (2 Vref)) clipped to 0 to 255, and the output is
128 (k + 3) + B clipped to 0 to 1023. Input-referred noise, as a seeded Gaussian, is on for the
spectrum only, because the transistor runs that the model is compared with are noiseless.

Every parameter comes from two short decks that each model bench runs at its own corner and
sample (``benches/stage_params.sp`` on the extracted core, ``benches/stage_thresholds.sp`` on
the schematic sub-ADC):

.. list-table::
   :header-rows: 1

   * - Parameter
     - How it is measured
   * - C_f, C_i and Cp of each side
     - sampling capacitance and summing-node capacitance from one AC point in sampling, and each
       DAC half-unit's weight against the feedback pair from one AC point in amplify, the unit
       turned over from code 0 and the references driven in antiphase
   * - A0
     - OTA gain at the held operating point of amplify, from one AC point that drives the OTA
       outputs through the loop probe (OUTP - OUTN over SN - SP)
   * - v_swing
     - held operating points with SN moved from its hold by 0.25 V and 0.5 V of residue over
       A0, each way, for the secant gain over the swing
   * - tau, t_amp
     - one +500 mV step of the core alone through the stage's own phase generator, its error
       10 ns before and at the judging time against its settled value
   * - stage offset
     - the held residue at zero input and code 0, less the model's residue for the same held
       point
   * - t_j
     - each comparator's threshold by bisection within 40 mV of its ideal level, in eight runs
       of seven conversions, and over +-0.7 V for a threshold outside that bracket

The CMFB node is reached only by capacitors, so the deck settles the core in a transient of
three conversions before it holds the summing and CMFB nodes at their values for the operating
points.

Plots
-----

.. figure:: img/residue.png

   Residue against sampled input on the extracted core at tt, from the function bench of
   run N. Made by ``make plots`` (``scripts/plot_residue.tcl``).

.. figure:: img/residue_error.png

   Residue error against 4 x - k Vref over the ramp at the four corners, extracted core, from
   the function bench of run N. Made by ``make plots``
   (``scripts/plot_residue_error.tcl``).

.. figure:: img/linearity.png

   DNL and INL of the converter from the model, with the parameters of mismatch sample 1 of the
   linearity bench of run N. Made by ``make plots`` (``scripts/plot_linearity.tcl``).

.. figure:: img/spectrum.png

   Output spectrum of the model with thermal noise, 4096 conversions of a sine near 1 MHz at
   -0.5 dBFS, tt, from the spectrum bench of run N. Made by ``make plots``
   (``scripts/plot_spectrum.tcl``).

.. figure:: mdac_core_layout.png

   The drawn MDAC core, made from the built GDS by ``make layout-png``.

.. figure:: img/ota.png

   The telescopic OTA, with its operating point at tt from a run of ``benches/ota.sp`` on the
   schematic. The CMFB, bias and comparator are in ``img/cmfb.png``, ``img/bias.png`` and
   ``img/comparator.png``. Made by ``make schematic-png`` (``scripts/schematic_png.tcl``).
