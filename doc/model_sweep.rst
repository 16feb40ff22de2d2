Mismatch sweep of the stage model
=================================

``make model-sweep`` runs the linearity bench, ``signoff sim signoff/armstage.toml linearity
--corner tt --samples 200``, and ``scripts/sweep_yield.tcl`` counts the samples within the DNL
and INL limits. Each sample runs the model's two parameter decks (the extracted MDAC core with
the stage's phase generator, code mux and test mux, and the schematic sub-ADC) with that
sample's fixed-seed mismatch, then the model over a ramp of 64 points per code. Every figure
below comes from the model with those parameters. The sweep is not part of CI.

Run of 2026-12-23 (commit bea1c55)
----------------------------------

The parameter deck alters its sources in place of resetting the circuit, passes its held
summing-node voltages at full precision, and the threshold deck bisects within 40 mV of each
ideal threshold (``doc/design_notes.rst``, Resets and searches of the parameter decks, and Held
point rounded to six digits). ``make model-sweep`` with ``CORES=6``, at ``nice -n 5`` in the
clone of run K after that CI run, with nothing else running, ran all 200 samples in 43 minutes.
Every sample gave a figure:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Samples with a figure
     - Within the limit
     - Worst
     - Mean
     - Sigma
   * - DNL (LSB)
     - 0.5
     - 200 of 200
     - 200
     - 0.360 (sample 190)
     - 0.210
     - 0.056
   * - INL (LSB)
     - 1.0
     - 200 of 200
     - 200
     - 0.375 (sample 190)
     - 0.193
     - 0.055

Run of 2026-12-23 (commit bd8190a)
----------------------------------

The model takes every parameter from block runs of the core, and the parameter deck shunts
each node by 1 Tohm so that its operating points converge without gmin stepping
(``doc/design_notes.rst``, Model on block parameters, and Operating points of the parameter
deck). ``make model-sweep`` with ``SWEEP_SAMPLES=200`` and ``CORES=6``, at ``nice -n 5``, with
two other bench runs beside it for part of the time, ran all 200 samples in 52 minutes. Every
sample gave a figure, and ``scripts/sweep_yield.tcl`` counted them from ``values.csv``:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Samples with a figure
     - Within the limit
     - Worst
     - Mean
     - Sigma
   * - DNL (LSB)
     - 0.5
     - 200 of 200
     - 200
     - 0.360 (sample 190)
     - 0.211
     - 0.055
   * - INL (LSB)
     - 1.0
     - 200 of 200
     - 200
     - 0.385 (sample 45)
     - 0.193
     - 0.056

Samples 66 and 155, whose first operating point failed in the run of commit e859356, gave DNL
0.250 and 0.219 LSB and INL 0.194 and 0.184 LSB. The runs below used the model of that time,
whose gain, offset and reference gain were fitted to conversions of the core.

Run of 2026-12-22 (commit e859356)
----------------------------------

``make model-sweep`` with ``SWEEP_SAMPLES=200`` and ``CORES=8``, started with ``nice -n 19``
while run H of the README (the clean-clone CI run of the same commit) was in its faults check,
then on the machine alone. All 200 samples ran, in 1 hour 59 minutes. Because two samples gave
no figure, ``signoff sim`` wrote no values to its ``values.csv`` (the rows read "not measured")
and the target stopped with an error, as it should. The figures were collected from each
sample's ``command.log`` (its ``dnl_lsb`` and ``inl_lsb`` lines) into a file of the same form
and counted by ``scripts/sweep_yield.tcl``:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Samples with a figure
     - Within the limit
     - Worst
     - Mean
     - Sigma
   * - DNL (LSB)
     - 0.5
     - 198 of 200
     - 198
     - 0.391 (sample 162)
     - 0.202
     - 0.059
   * - INL (LSB)
     - 1.0
     - 198 of 200
     - 198
     - 0.339 (sample 190)
     - 0.190
     - 0.058

Counted over all 200 samples, with a sample without a figure as a miss, the yield is 198 of 200
(99 %) for each row.

Samples without a figure, 2 of 200: 66 and 155. Each parameter deck stopped with "the first
operating point did not converge": on KLU at the deck's tight tolerances, gmin and source
stepping failed. Run by hand at the transient's tolerances, sample 66's first operating point
converged (``doc/design_notes.rst``, First operating point still lost at the tight
tolerances); that fix is not made yet, so these are failures of the parameter measurement,
not figures of the design, and they stand as misses of this run.

Samples 1 to 8 draw the same mismatch as the linearity bench of CI: they gave the same DNL and
INL as runs D and H, figure for figure, so they are not independent of CI.

Run of 2026-12-22 (commit f88617b), not completed
-------------------------------------------------

The run was started with ``nice -n 19`` beside run E and run F of the README (the clean-clone CI
run and the release run), and stopped by hand after 143 of its 200 samples had started, for lack
of time in the session. ``signoff sim`` writes its ``values.csv`` only at the end, so the
figures were collected from each sample's ``command.log`` (its ``dnl_lsb`` and ``inl_lsb``
lines) into a file of the same form and counted by ``scripts/sweep_yield.tcl``:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Samples with a figure
     - Within the limit
     - Worst
     - Mean
     - Sigma
   * - DNL (LSB)
     - 0.5
     - 126
     - 126
     - 0.360
     - 0.201
     - 0.059
   * - INL (LSB)
     - 1.0
     - 126
     - 126
     - 0.318
     - 0.190
     - 0.057

Samples without a figure, 17 of the 143 started:

- 1 to 8: stopped by the bench's 30-minute time-out. They started while the CI run held every
  core, and at the lowest priority they got almost no processor time. These are not design
  failures, but they were not rerun. The linearity bench of runs D and E ran samples 1 to 8
  with DNL 0.125 to 0.297 LSB and INL 0.135 to 0.222 LSB; whether the sweep draws the same
  mismatch for those sample numbers was not checked.
- 54: the parameter deck refused to give parameters, because the held operating point came out
  with an output common mode of 1356.9 mV against 945.6 mV at the end of the transient (its
  check is 2 %). Read from the sample's log afterwards: the deck's first operating point had
  failed to converge on the sparse solver, and the deck went on without its holds. The deck now
  solves on KLU from its first operating point and stops when that point fails
  (``doc/design_notes.rst``, First operating point lost in one mismatch sample); the sample
  counts as a miss of this run.
- 134 to 143: running when the sweep was stopped.

So of the 127 samples that finished, 126 met both limits and one gave no figure. The 200
samples that the target runs have not all been run; the sweep is to be run again whole, with
the machine to itself. It was, in the run of commit e859356 above.
