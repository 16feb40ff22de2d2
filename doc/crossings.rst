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
the noise, stability and ota benches.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_hot_lowv
     - ss_cold_lowpass
     - ff_hot_highpass
   * - differential loop phase margin, next-stage and test-mode load (deg)
     - at least 60
     - 88.1, 96.2
     - 88.1, 107.5
     - 88.6, no figure
   * - common-mode loop phase margin, next-stage and test-mode load (deg)
     - at least 60
     - 99.2, 93.2
     - 100.1, 94.8
     - 97.2, no figure
   * - bias start-up (us)
     - at most 2
     - 0.845
     - 1.045
     - 0.545
   * - input-referred noise, estimate (uV)
     - at most 150
     - 133.5
     - 115.7
     - 115.2
   * - MDAC core alone, residue error (mV)
     - at most 1.5
     - 0.956
     - 0.596
     - 0.982
   * - OTA secant gain over +-0.28 V a side (dB)
     - at least 68
     - 71.2
     - 76.9
     - 83.2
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

Every block works at every crossing, and every figure meets its limit except one case, which is
listed in ``signoff/pending`` as ``crossing_testmode_loop``. At ff_hot_highpass the stability
bench gives no margin for the test-mode load. Its held operating point puts the output common
mode at 832.3 mV, while the transient reads 854.3 mV at the end of the 2 us hold, 2.6 % apart
against the bench's 2 % check. The common mode of a switched-capacitor CMFB drifts during a long
amplify phase, so the end of the hold is not a DC state there. With the next-stage load the same
crossing gives 88.6 and 97.2 degrees. The bench prints neither load's margins when one of them
has none, so such a case fails its row in CI too.

The slow, cold crossing with low passives is the hardest for start-up (1.045 us) and for VCMI
(781 mV against 800 mV). The fast, hot crossing at 1.7 V has the lowest OTA gain (71.2 dB).
