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

Every figure below is from schematic netlists (no layout is drawn yet), simulated in ngspice
through `signoff` on the kit's models. The stage rows come from the whole stage on transistors,
with the logic that acts during the run. Noise is an estimate from `.noise` in the amplify phase
plus the sampled kT/C, because ngspice has no periodic noise analysis. Each column is a corner of
`signoff/armstage.limits.toml`: tt is 1.8 V and 27 C, ss_cold 1.7 V and 0 C, ss_hot 1.7 V and
85 C, ff_hot 1.9 V and 85 C, with resistors and capacitors at their high corner for ss and low
for ff.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | run |
|---|---|---|---|---|---|---|
| residue error, full-scale ramp (mV) | 1.5 at tt, 2.0 | 0.414 | 0.579 | 0.771 | 0.338 | A |
| wrong sub-ADC decisions | 0 | 0 | 0 | 0 | 0 | A |
| judged span (mV), conversions | 1000, 128 | 1004, 128 | 1004, 128 | 1004, 128 | 1004, 128 | A |
| input-referred noise at 85 C, estimate (uV) | 150 | 123.0 | 115.4 | 115.4 | 132.4 | B |
| differential loop phase margin (deg) | 60 | 88.7 | 88.7 | 88.8 | 88.0 | B |
| common-mode loop phase margin (deg) | 60 | 97.5 | 97.4 | 96.6 | 97.9 | B |
| bias start-up (us) | 2.0 | 0.645 | 0.745 | 0.645 | 0.745 | B |
| core supply power (uW) | 500 at tt | 329.5 | | | | C |
| test pin against residue, seven codes (mV) | 0.5 at tt | 0.0008 | | | | B |
| forced codes held and judged | 7 at tt | 7 | | | | B |
| OTA secant gain over +-0.28 V a side (dB) | 72 at ss_cold (stretch) | 80.9 | 79.0 | 74.9 | 80.7 | B |
| OTA input gm (mS) | 0.85 (plan) | 1.11 | 1.00 | 0.99 | 1.27 | B |
| VCMI (mV) | 800 (plan) | 737 | 747 | 752 | 738 | B |
| largest comparator threshold error (mV) | 10 (plan) | 1.24 | 4.24 | 3.28 | 2.04 | B |

The model rows (agreement, DNL, INL, the model side of test mode, SNDR), the logic bench and
flow, and the drawn and extracted MDAC core are not built yet. They are listed in
`signoff/pending`, so `signoff run` ends `SIGNOFF OPEN`, not `SIGNOFF PASS`.

Runs, all on 2026-12-21 on schematic netlists:
- A: `signoff sim signoff/armstage.toml function`, four corners.
- B: `signoff run signoff/armstage.toml`, the whole configuration. Its stage benches (function,
  power, testmode) then used Gear integration, since replaced by a damped trapezoidal rule; the
  other benches are unchanged since.
- C: `signoff sim signoff/armstage.toml power --corner tt`.

## Use

You need the machine's tools on PATH: xschem, ngspice, Yosys, tclsh with tcllib, make, and
`signoff`, the sign-off command that this project is judged by. The PDK is sky130A under
`PDK_ROOT` (default `/opt/pdk`). `.ci/run` installs the Debian packages it needs (make, tcl,
tcllib) and checks that the other tools are there.

Build the netlists and run the stage at the typical corner on transistors:

    make stage

Build everything from source, run the Tcl tests and `signoff run` on every configuration in
`signoff/`, and print the list of open items:

    make test

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means every
failure is on the list in `signoff/pending`, which CI prints.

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
| `rtl/` | test_seq in SystemVerilog |
| `benches/` | ngspice testbenches |
| `scripts/` | Tcl measurements, the gate-to-SPICE converter, the Yosys script |
| `tests/` | tcltest files, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
