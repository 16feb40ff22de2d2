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
