Crossings of the operating ranges
=================================

The corners of the sign-off pair fast process with low resistors and capacitors and slow process
with high ones. The crossings below pair them the other way, or put the fast process at the low
supply, where the ranges of the specification allow it. Each block's shortest bench runs once at
each crossing with the same limits as in CI. The MDAC core is the extracted layout (capacitance
only), and every other block is its schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_hot_lowv
     - ff
     - 1.7 V
     - 85 C
     - low
   * - ss_cold_lowpass
     - ss
     - 1.7 V
     - 0 C
     - low
   * - ff_hot_highpass
     - ff
     - 1.9 V
     - 85 C
     - high

You run them with ``make crossings``, which calls ``signoff run sweeps/crossings.toml --only
spec``. The figures below come from that run on 2026-12-24, on the design of run N (commit
eedb11f, the array by columns, the split load of the common-mode loop and the VCMI buffer), in
81 s on six cores. Every row was run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_hot_lowv
     - ss_cold_lowpass
     - ff_hot_highpass
   * - differential loop phase margin, next-stage and test-mode load (deg)
     - at least 60
     - 87.4, 97.6
     - 87.8, 113.9
     - 88.0, 93.6
   * - common-mode loop phase margin, next-stage and test-mode load (deg)
     - at least 60
     - 93.4, 93.7
     - 94.8, 99.6
     - 91.9, 92.2
   * - output common mode at the end of the 2 us test-mode hold (mV)
     - 890 to 910
     - 895.7
     - 899.8
     - 894.6
   * - common-mode loop gain at 10 kHz, test-mode load (dB)
     - printed
     - 37.1
     - 38.1
     - 39.1
   * - bias start-up (us)
     - at most 2
     - 0.445
     - 0.445
     - 0.545
   * - input-referred noise, estimate (uV)
     - at most 150
     - 130.7
     - 112.9
     - 113.2
   * - MDAC core alone, residue error (mV)
     - at most 1.5
     - 1.092
     - 0.576
     - 0.831
   * - OTA secant gain over +-0.28 V a side (dB)
     - at least 68
     - 68.1
     - 75.4
     - 81.4
   * - OTA input gm (mS)
     - at least 0.85
     - 1.26
     - 1.35
     - 0.96
   * - input TG on-resistance, worst over 0.6 to 1.2 V (ohm)
     - at most 3000
     - 1015
     - 1978
     - 740
   * - feedback TG on-resistance (ohm)
     - at most 1000
     - 339
     - 645
     - 248
   * - output reset on-resistance (ohm)
     - at most 2000
     - 676
     - 1296
     - 493
   * - top-plate switch on-resistance at VCMI (ohm)
     - at most 2000
     - 1058
     - 1264
     - 700
   * - VCMI at DC (mV)
     - at most 800
     - 738
     - 782
     - 710
   * - largest comparator threshold error (mV)
     - at most 10
     - 0.64
     - 5.04
     - 4.98
   * - comparator decision at 20 mV overdrive (ns)
     - at most 1.5
     - 0.65
     - 0.93
     - 0.56
   * - non-overlap of sampling and amplify phases (ns)
     - at least 1
     - 2.75
     - 2.65
     - 2.77
   * - output code errors
     - 0
     - 0
     - 0
     - 0

Every block works at every crossing, and every figure meets its limit. The test-mode load at
ff_hot_highpass used to give no margin, because the stability bench held CMFB in its operating
point and compared the output common mode, which a slow drift in the 2 us hold had moved by
2.6 % (832.3 mV held against 854.3 mV in the transient). With the split load the common mode
ends the hold at 894.6 mV there, and the bench now holds the output common mode and compares
CMFB, so the case gives 93.6 and 92.2 degrees.

The split load costs OTA gain at the fast, hot crossing at 1.7 V, which has 68.1 dB against the
68 dB floor (71.2 dB before the split).

The slow, cold crossing with low passives is the hardest for VCMI, with 782 mV at DC against
800 mV. VCMI at the sampling instant is judged by the function bench, which does not run at the
crossings.
