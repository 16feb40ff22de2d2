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
spec``. The figures below come from that run on 2026-12-22, after the supply-current averaging of
the noise, stability and ota benches, except the stability, ota, noise, start-up and MDAC-core
rows. Those were rerun on 2026-12-23 after the load of the OTA was split for the common-mode
loop, one bench at one crossing at a time through ``signoff sim sweeps/crossings.toml BENCH
--corner CROSSING``, each in 6 to 38 s. The switch, comparator and logic-cell rows were not
rerun, because none of their blocks changed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_hot_lowv
     - ss_cold_lowpass
     - ff_hot_highpass
   * - differential loop phase margin, next-stage and test-mode load (deg)
     - at least 60
     - 87.5, 96.9
     - 87.8, 111.7
     - 88.1, 93.4
   * - common-mode loop phase margin, next-stage and test-mode load (deg)
     - at least 60
     - 93.8, 93.7
     - 95.1, 99.5
     - 92.4, 92.2
   * - output common mode at the end of the 2 us test-mode hold (mV)
     - 890 to 910
     - 894.0
     - 898.1
     - 893.7
   * - common-mode loop gain at 10 kHz, test-mode load (dB)
     - printed
     - 37.1
     - 38.0
     - 39.2
   * - bias start-up (us)
     - at most 2
     - 0.445
     - 0.445
     - 0.545
   * - input-referred noise, estimate (uV)
     - at most 150
     - 134.1
     - 115.9
     - 115.6
   * - MDAC core alone, residue error (mV)
     - at most 1.5
     - 1.195
     - 0.646
     - 1.164
   * - OTA secant gain over +-0.28 V a side (dB)
     - at least 68
     - 68.2
     - 75.4
     - 81.5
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
     - 1042
     - 1260
     - 689
   * - VCMI (mV)
     - at most 800
     - 732
     - 781
     - 699
   * - largest comparator threshold error (mV)
     - at most 10
     - 1.04
     - 4.76
     - 5.26
   * - comparator decision at 20 mV overdrive (ns)
     - at most 1.5
     - 0.65
     - 0.93
     - 0.56
   * - non-overlap of sampling and amplify phases (ns)
     - at least 1
     - 2.74
     - 2.63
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
ends the hold at 893.7 mV there, and the bench now holds the output common mode and compares
CMFB, so the case gives 93.4 and 92.2 degrees.

The split load costs OTA gain at the fast, hot crossing at 1.7 V, which has 68.2 dB against the
68 dB floor (71.2 dB before), and it raises the residue error of the MDAC core alone at both
fast crossings by about 0.2 mV.

The slow, cold crossing with low passives is the hardest for VCMI (781 mV against 800 mV).
