# armstage

armstage is the first stage of a 10-bit, 10 MS/s pipelined ADC for the column readout of an
image sensor, drawn at transistor level on SKY130 for a 1.7 to 1.9 V supply and 0 to 85 C. It
samples a 1 Vpp differential input on a flip-around MDAC, resolves 2.5 bits with six StrongARM
comparators at +-1/8, +-3/8 and +-5/8 of the reference, and passes a residue amplified by four to
the next stage (0.5 pF per side). The amplifier is a gain-boosted telescopic cascode OTA with a
switched-capacitor CMFB. The top plates of the sampling array are reset to VCMI, a voltage made
by a replica of the OTA input device and its tail, so the summing node follows the input pair's
Vgs over process and temperature and the telescopic OTA keeps its tail headroom and swing at
1.7 V and 0 C. A test mode holds the amplify phase for 2 us on each of the seven sub-DAC codes
in turn and brings the residue out to a test pin.

```
             +----------------------- mdac_core ------------------------+
 VINP/VINN --+-> input TGs -> 8+8 half-unit MIM array -> telescopic OTA -+-> RESP/RESN --> testmux --> TESTP/TESTN
             |   (PH1)        top plates to VCMI (PH1E)   SC CMFB        |                 (TEST)      10 pF per side
             |                bottom plates to VREFP/N (PH2, code)       |
             +-> subadc: 16-unit ladder, 6 dual-pair StrongARMs -> C[6:1] -> dac_logic -> D[2:0]
 PH1 PH1E PH2 -> clkgen (HOLD gating, non-overlap, drivers)                  ^ F[6:1], HOLD
 EN TRIM[1:0] -> bias (constant gm, start-up, VCMI replica)     TEST -> test_seq (SystemVerilog)
```

## Results

The MDAC core (OTA, CMFB, capacitor array and switches) is drawn in Magic and signed off in
`signoff/mdac_core.toml`: zero DRC errors in KLayout's and Magic's decks, an LVS match against
`netlist/mdac_core.spice` with its leaves, and the core's own rows on its extracted netlist
(capacitance only). Every other block is still a schematic. The stage rows come from the whole
stage on transistors, with the extracted core inside it and the logic that acts during the run.
The model rows come from the real-number stage model in `model/`, whose parameters each model
bench measures with its own short decks on the extracted core and the sub-ADC at the same corner
and sample. Noise is an estimate from `.noise` in the amplify phase plus the sampled kT/C,
because ngspice has no periodic noise analysis. Each column is a corner of
`signoff/armstage.limits.toml`: tt is 1.8 V and 27 C, ss_cold 1.7 V and 0 C, ss_hot 1.7 V and
85 C, ff_hot 1.9 V and 85 C, with resistors and capacitors at their high corner for ss and low for
ff. The datasheet, `doc/datasheet.rst`, gives the same figures with its plots.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | from |
|---|---|---|---|---|---|---|
| residue error, 128-step full-scale ramp (mV) | 1.5 at tt, 2.0 | 0.662 | 1.117 | 1.459 | 0.497 | stage |
| wrong sub-ADC decisions | 0 | 0 | 0 | 0 | 0 | stage |
| judged span (mV), conversions | 1000, 128 | 1004, 128 | 1004, 128 | 1004, 128 | 1004, 128 | stage |
| input-referred noise at 85 C, estimate (uV) | 150 | 123.9 | 115.9 | 115.9 | 133.5 | core |
| summing-node Cp in the noise estimate (fF) | | 325 | 321 | 321 | 328 | core |
| differential loop phase margin, normal and test-mode load (deg) | 60 | 88.6, 95.5 | 88.5, 103.7 | 88.7, 100.0 | 88.1, 94.0 | core |
| common-mode loop phase margin, normal and test-mode load (deg) | 60 | 98.5, 92.7 | 98.4, 94.2 | 97.6, 93.5 | 98.7, 92.5 | core |
| bias start-up (us) | 2.0 | 0.645 | 0.745 | 0.645 | 0.745 | schematic |
| core supply power (uW) | 500 at tt | 341.9 | | | | stage |
| test pin against residue, seven codes (mV) | 0.5 at tt | 0.0006 | | | | stage |
| forced codes held and judged | 7 at tt | 7 | | | | stage |
| residue against the model, seven forced codes (mV) | 0.5 at tt | 0.269 | | | | stage and model |
| model against transistors, 32-step ramp (mV) | 0.5 | 0.080 | 0.054 | 0.056 | 0.045 | stage and model |
| model SNDR near 1 MHz with thermal noise (dB) | 59 at tt (stretch) | 60.68 | | | | model |
| OTA secant gain over +-0.28 V a side (dB) | 72 at ss_cold (stretch), 68 (plan) | 81.1 | 79.4 | 75.5 | 80.9 | schematic |
| OTA input gm (mS) | 0.85 (plan) | 1.11 | 0.99 | 0.98 | 1.28 | schematic |
| VCMI (mV) | 800 (plan) | 737 | 747 | 752 | 738 | schematic |
| largest comparator threshold error (mV) | 10 (plan) | 1.24 | 4.24 | 3.28 | 2.04 | schematic |
| MDAC core alone, residue error (mV) | 1.5 (plan) | 0.543 | 0.859 | 1.167 | 0.449 | core |

"stage" is the whole stage on transistors with the extracted core, "core" the extracted core in
its own bench with the other blocks as schematics, "model" the stage model with parameters from
the same run's decks.

Rows with fixed-seed mismatch, at tt:

| figure | limit | result | from |
|---|---|---|---|
| converter DNL, 8 samples, no trim (LSB) | 0.5 | 0.125 to 0.297 | model |
| converter INL, 8 samples, no trim (LSB) | 1.0 | 0.135 to 0.222 | model |
| half-unit capacitance, sigma over mean, 32 samples | 0.2 % | 0.059 % | kit capacitor model |
| comparator threshold error with offset, worst of 8 samples (mV) | 40 | 16.6 | schematic |
| DAC step error at the residue, worst of 8 samples (mV) | 1.5 | 1.08 | core alone |
| stage offset at the residue, 8 samples (mV) | none, a converter offset | -13.0 to +7.7, standard deviation 7.0 | core alone |

The logic rows: the self-checking test-mode bench around the model gives 0 failures, the reset
test 0 unknown outputs, and test_seq through the kit's OpenROAD flow on sky130hd gives 0 routing
and antenna violations, 78.09 ns of setup slack and 0.141 ns of hold slack at the slow and fast
corners with a 5 % derate.

All figures come from run D: the clean-clone CI run (`.ci/run`) of commit 08d97a4 on
2026-12-22, both configurations side by side on 8 cores. In run D the stage configuration met all
34 rows of its `spec` check and caught three of its four planted faults, but ended
`SIGNOFF FAIL`, because the patch of its start-up fault no longer applied to the redrawn bias
schematic. Run E, the clean-clone CI run of commit f88617b on 2026-12-22 with that patch
redrawn, wrote the same `values.csv` as run D for both configurations, line for line. In run E
`signoff run signoff/armstage.toml` ended `SIGNOFF PASS`, with all four of its planted faults
caught (the start-up device cut off, a feedback half-unit drawn 3 % small, a comparator's ladder
taps unswapped, test_seq holding 19 periods), and `signoff run signoff/mdac_core.toml` ended
`SIGNOFF PASS`, with its planted layout fault (the via of one half-unit's top plate left out)
caught by LVS. Run E took 80 minutes with 243 of 243 Tcl tests passed; the 197.7 minutes of
summed bench time that it printed left out the model benches and the fault reruns (see
`doc/design_notes.rst`). Run F, `signoff run signoff/armstage.toml --release` in the same clone
after run E, met all 34 rows with the same `values.csv`, caught all four faults and ended
`SIGNOFF PASS`. Run H, the clean-clone CI run of commit e859356 on 2026-12-22 with an empty
HOME (the parameter decks on KLU from their first operating point, their error output kept
apart from their figures), wrote the same `values.csv` as run D for both configurations, ended
`SIGNOFF PASS` for both with every planted fault caught, passed 244 of 244 Tcl tests and exited
0 in 69 minutes 31 s, with 401.7 minutes of bench time counted whole (293.7 in the `spec`
checks, 108.1 in the fault reruns). The model's mismatch sweep ran at the lowest priority
beside run H's faults check, which may have stretched that check.

Open items, in `signoff/pending` (project keys, which the sign-off verdict does not cover):

- At the crossing of fast process, 1.9 V and 85 C with passives high, the stability bench gives
  no test-mode margin, because the output common mode drifts by 2.6 % during the 2 us hold (its
  check is 2 %). The crossings are run by `make crossings`, not by
  `signoff run signoff/armstage.toml`.
- CI is over its budget of 30 minutes on 8 cores and 200 minutes of summed bench time: 69 to 80
  minutes on this machine (runs H and E) and 401.7 to 575.3 minutes of bench time counted
  whole (runs H and D). The test-mode bench (1581 to 2585 s) and each corner of the function bench (about
  1100 to 1700 s) are the longest runs.
- The model's 200-sample mismatch sweep (`make model-sweep`, commit e859356, model with the
  extracted core in its parameter deck) gave DNL and INL within their limits in 198 of 200
  samples (worst 0.391 and 0.339 LSB). Samples 66 and 155 gave no figure, because the parameter
  deck's first operating point did not converge at its tight tolerances; the fix, found by hand,
  is not made yet (`doc/model_sweep.rst`).

The crossings of the ranges are recorded in `doc/crossings.rst`, and a
picture of the drawn core, made from the built GDS by `make layout-png`, is in
`doc/mdac_core_layout.png`.

## Use

You need the machine's tools on PATH: xschem, ngspice, Yosys, Magic, netgen, KLayout, Icarus
Verilog (iverilog, vvp), OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, tclsh with
tcllib, gnuplot, make, and `signoff`, the sign-off command that this project is judged by. The
PDK is sky130A under `PDK_ROOT` (default `/opt/pdk`). `.ci/run` installs the Debian packages it
needs (make, tcl, tcllib, gnuplot-nox) and checks that the other tools are there.

Build the netlists, the logic and the layout of the MDAC core (build/layout/mdac_core.gds), and
run the stage at the typical corner on transistors:

    make stage

Build everything from source, run the Tcl tests and `signoff run` on every configuration in
`signoff/`, and print the list of open items:

    make test

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means every
failure is on the list in `signoff/pending`, which CI prints. The configurations run side by
side on shares of the machine's cores, each output line tagged with the configuration's name, and
each bench's run time and their sum are printed at the end, with the wall time of the whole run.

Targets that run outside CI:

| target | what it does |
|---|---|
| `make crossings` | each block's shortest bench at the crossings of the ranges (`sweeps/crossings.toml`) |
| `make model-sweep` | the model's DNL and INL over 200 mismatch samples (`SWEEP_SAMPLES`), with their yield; its runs are recorded in `doc/model_sweep.rst` |
| `make logic-bench` | the test_seq benches in Icarus around the model, in `build/logic_bench` |
| `make flow` | test_seq through the kit's OpenROAD flow, in `build/flow` |
| `make plots` | the datasheet's residue, linearity and spectrum plots from a sign-off run's folders (`RUN`, `RUN_NAME`) |
| `make schematic-png` | pictures of the OTA, CMFB, bias and comparator schematics |
| `make layout-png` | `doc/mdac_core_layout.png` from the built layout |

## Top ports

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V core supply |
| VINP, VINN | in | input, common mode 0.9 V, +-0.25 V per side |
| VREFP, VREFN | in | 1.15 V and 0.65 V from the board, excluded from the stage's power |
| RESP, RESN | out | residue, common mode 0.9 V, +-0.25 V per side at full scale, 0.5 pF per side |
| TESTP, TESTN | out | residue in test mode through a transmission-gate mux, 10 pF per side |
| PH1, PH1E, PH2 | in | two-phase clocks with the early phase PH1E, 100 ns period |
| D2, D1, D0 | out | code k + 3 in binary, valid from 4 ns after PH1E falls to its next fall |
| EN | in | 1 runs the stage, 0 powers the bias down and clears test_seq |
| TEST | in | 1 selects test mode. Hold it low for a few PH2 periods after power-up |
| TRIM1, TRIM0 | in | OTA bias 80, 100, 120 or 140 % for codes 0 to 3, default 01 |

The residue is RESP - RESN = 4 (VINP - VINN) - k (VREFP - VREFN), where k, from -3 to +3, is the
number of comparators above their thresholds less three.

## Clocks

| signal | high within each 100 ns period | use |
|---|---|---|
| PH1 | 0 to 47 ns | sampling, input switches |
| PH1E | 0 to 46 ns | top-plate switches, comparators decide on its fall |
| PH2 | 50 to 97 ns | amplify, the residue is valid at 96 ns |

## Layout of the tree

| folder | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `netlist/` | hand-written SPICE above the leaves: mdac_core, subadc, armstage_core, armstage |
| `layout/` | Magic scripts of the MDAC core: the array with its switches, the OTA with its CMFB, the joined core |
| `rtl/` | test_seq in SystemVerilog |
| `model/` | the real-number stage model with its ideal 8-bit backend, and its runner, for Icarus |
| `logic/` | the self-checking test_seq bench around the model and its reset test |
| `flow/` | the OpenROAD-flow-scripts configuration and constraints of test_seq |
| `benches/` | ngspice testbenches |
| `scripts/` | Tcl measurements, the model's runs and benches, the gate-to-SPICE converter, the Yosys script, the flow script, the plots |
| `tests/` | tcltest files, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the stage, and the drawn core), the locked limits and the pending list |
| `sweeps/` | the configuration of the crossings, run outside CI |
| `doc/` | the datasheet, design review, design notes, the crossings, the model sweep, the plots and the layout picture |
