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
 EN TRIM[1:0] -> bias (constant gm, start-up, VCMI replica and buffer)  TEST -> test_seq (SystemVerilog)
```

## Results

The MDAC core (OTA, CMFB, capacitor array and switches) is drawn in Magic and signed off in
`signoff/mdac_core.toml`: zero DRC errors in KLayout's and Magic's decks, an LVS match against
`netlist/mdac_core.spice` with its leaves, and the core's own rows on its extracted netlist
(capacitance only). Every other block is still a schematic. The stage rows come from the whole
stage on transistors, with the extracted core inside it. The model rows come from the
real-number stage model in `model/`, whose parameters each model bench measures on the
extracted core and the sub-ADC alone, at the same corner and sample, with no fit to stage
conversions. Noise is an estimate from `.noise` in the amplify phase plus the sampled kT/C,
because ngspice has no periodic noise analysis. tt is 1.8 V and 27 C, ss_cold 1.7 V and 0 C,
ss_hot 1.7 V and 85 C, ff_hot 1.9 V and 85 C, with resistors and capacitors at their high corner
for ss and low for ff.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | from |
|---|---|---|---|---|---|---|
| residue error, 128-step full-scale ramp (mV) | 1.5 at tt, 2.0 | 0.490 | 0.902 | 1.291 | 0.539 | stage |
| wrong sub-ADC decisions | 0 | 0 | 0 | 0 | 0 | stage |
| output common mode against 0.9 V at the judged residues (mV) | 10 | 4.33 | 3.34 | 2.23 | 2.42 | stage |
| VCMI at the sampling instant (mV) | 800 | 742.6 | 749.6 | 756.4 | 746.6 | stage |
| input-referred noise at 85 C, estimate, run R (uV) | 150 | 121.3 | 113.4 | 113.4 | 130.8 | core |
| summing-node Cp at 85 C (fF) | 230 | 222.4 | 208.4 | 208.4 | 224.4 | core |
| closed-loop time constant from a step (ns) | 5.5 | 5.109 | 6.203 (not met) | 6.556 (not met) | 4.275 | core |
| differential loop phase margin, normal and test-mode load (deg) | 60 | 88.4, 96.7 | 88.3, 108.2 | 88.4, 103.1 | 87.4, 94.5 | core |
| common-mode loop phase margin, normal and test-mode load (deg) | 60 | 93.3, 93.4 | 93.6, 99.1 | 92.8, 96.6 | 92.9, 92.4 | core |
| output common mode at the end of the 2 us test-mode hold (mV) | 890 to 910 | 899.1 | 899.5 | 899.1 | 894.6 | core |
| bias start-up (us) | 2.0 | 0.445 | 0.445 | 0.445 | 0.445 | schematic |
| core supply power (uW) | 500 at tt | 381.1 | | | | stage |
| test pin against residue, seven codes (mV) | 0.5 at tt | 0.00017 | | | | stage |
| residue against the model, seven forced codes (mV) | 0.5 at tt | 0.165 | | | | stage and model |
| model against transistors, 32-step ramp (mV) | 0.5 | 0.169 | 0.092 | 0.319 | 0.304 | stage and model |
| model SNDR near 1 MHz with thermal noise (dB) | 59 at tt (stretch) | 60.81 | | | | model |
| converter DNL and INL, 8 mismatch samples, no trim (LSB) | 0.5 and 1.0 at tt | 0.203 and 0.196 | | | | model |

"stage" is the whole stage on transistors with the extracted core, "core" the extracted core in
its own bench with the other blocks as schematics, "model" the stage model with parameters
from the same run's decks. The logic bench gives 0 failures and the reset test 0 unknown
outputs, and test_seq through the kit's OpenROAD flow gives 0 violations, 42.26 ns of setup
slack inside the PH2 window and 0.141 ns of hold slack.

These figures come from run N, the clean-clone CI run of commit eedb11f on 2026-12-24 with an
empty HOME. The drawn core's configuration ended `SIGNOFF PASS` and the stage's `SIGNOFF OPEN`,
with the time constant's row as its one open item, and every planted fault was caught in both.
The noise row comes from run R, the clean-clone CI run of commit c3b8435, whose noise estimate
takes Cp from both sides; every other figure of run R is the same as run N's.
The datasheet, `doc/datasheet.rst`, gives every row's worst corner with its source and run, the
block and clock diagrams and the plots; the earlier runs are listed in `doc/design_notes.rst` (Runs of
the whole stage).

Open items, in `signoff/pending`:

- The settling time constant from the parameter deck's step of the core is 5.109 ns at tt but
  6.203 ns at ss_cold and 6.556 ns at ss_hot against the plan's 5.5 ns. Its row, `settling_tau`, is pending, so
  the stage's configuration ends `SIGNOFF OPEN` until it is met. The other items below are
  project keys, which the sign-off verdict does not cover.
- Repairs of the last design review not made yet (`doc/design_review.rst`): the last 3 dB of the
  common-mode loop's gain, equal loads of the residue buses beside the amplifier's CMFB
  capacitors, metal fill blockage that the extraction can read, the space below the amplifier in
  the core, VDD through a package model, and the gm at ss that the settling time constant needs.
  The array is drawn by columns with equal dummy spacing, and the summing-node Cp is within its
  budget of 230 fF.
- The comparator, ladder and bias are not drawn yet, and there is no power-down mode.

A picture of the drawn core, made from the built GDS by `make layout-png`, is in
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
failure is on the list in `signoff/pending`, which CI prints. Each output line is tagged with
its configuration's name, and each bench's run time and their sum are printed at the end, with
the wall time of the whole run.

### One bench at one corner

While you design, run one bench at one corner rather than a whole configuration:

    signoff sim signoff/armstage.toml BENCH --corner CORNER --samples 0 --out build/signoff/NAME

BENCH is a bench name of `signoff/armstage.toml` (for example `function` or `startup`, or
`mdac_step` with `signoff/mdac_core.toml`) and CORNER one of tt, ss_cold, ss_hot and ff_hot.
`--samples 0` leaves out the mismatch samples that a bench with a mismatch row would add, and
`--schematic` simulates the MDAC core's schematic in place of its extracted layout. Give each
run its own NAME, because a run empties its folder first. Two runs side by side need distinct
folders, and each takes one core.

The run folder is `build/signoff/NAME/spec/BENCH/CORNER/`. It contains the deck as it was run
with the corner's models and parameters (`run.sp`), the ngspice output with every printed figure
(`run.log`), the post script's output (`post.log`) and the records that the bench writes. The
function bench writes `conversions.txt` (input, residue, reference and code of each conversion)
and `common_mode.txt` (VCMI at each sampling instant and the output common mode at each
residue). The ngspice settings of the run are in `build/signoff/NAME/spice/.spiceinit`, so you
can rerun a copy of the deck by hand from its folder:

    SPICE_USERINIT_DIR=$PWD/../../../spice ngspice -b run.sp

The benches save only the vectors that they measure and write no waveform file. To look at a
waveform, add the node to the `.save` line of your copy and a `write` command after the
analysis. Inner nets of a schematic block are reached by their instance path, for example
`xdut.vcmi`. The MDAC core is simulated from its extracted layout, where only its ports can be
reached by name (SP, SN and CMFB are probe ports for that reason).

| bench | nodes to look at |
|---|---|
| function | `resp`, `resn` at 96 ns of each period (residue), `vinp`, `vinn` at 46 ns (sampled input, fall of PH1E), `d2`, `d1`, `d0` (code), `xdut.vcmi` (summing-node reset level), `xdut.vbp` (load replica) |
| startup | the OTA tail currents `@m.xota_en.xm0.msky130_fd_pr__nfet_01v8[id]` (and `_ramp`, `_ref`), `vcmi_en`, `vcmi_ramp` and the summing nodes `sp_en`, `sn_en` |
| switches | `vcmi` at the operating point, and the on-resistance of each switch over the DC sweep of `a` |
| power | `vdd` and the current of the `vdd` source |

The configurations share the cores that `nproc` reports. On 8 cores or more they run side by
side, the drawn core's with a quarter of the cores and the stage's with the rest. On fewer they
run one after another, the stage first, each with every core, so that a 2-core machine gives
both cores to the stage's configuration. No run asks for more cores than the machine has. Run N took 13 min 38 s on 8 cores,
and run P, the same commit pinned to 2 cores, 33 min 18 s.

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
| VINP, VINN | in | input, common mode 0.9 V, +-0.25 V per side. Hold the common mode at 0.9 V: the comparator thresholds move with it, and at 0.85 V some decisions are wrong |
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
