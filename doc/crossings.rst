Crossings of the ranges
=======================

The locked corners move every parameter together. The slow corner is the slow process at the low
supply and 0 C with worst-case passives, and the fast corner is the fast process at the high supply
and 70 C with best-case passives. The specification's ranges also allow the crossings below, where
a bias level or a headroom that tracks in the locked corners can part. Before the corners count as
closed, each block's shortest bench is run once at every crossing, outside CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - res, cap, hbt
   * - fast_hot_low
     - ff
     - 1.08
     - 70
     - bcs
   * - slow_cold_high
     - ss
     - 1.32
     - 0
     - wcs
   * - ss_bcs
     - ss
     - 1.08
     - 0
     - bcs
   * - ff_wcs
     - ff
     - 1.32
     - 70
     - wcs

Every corner keeps the locked parameters (AGND 0.6 V, reference 50 nA).

Running
-------

The corners are in ``tools/crossings.toml``, which includes ``signoff/biquad.toml`` with its rows
and adds the four corners. It is kept out of ``signoff/`` because CI runs every configuration there.
The benches ota, dda, bias, f0dac, qdac, ac, stab and trim are run at each corner by

::

    make crossings

which calls, for each corner NAME in turn,

::

    signoff sim tools/crossings.toml ota dda bias f0dac qdac ac stab trim --corner NAME --samples 0 --out build/crossings/NAME -j 3

and then rewrites the table below from ``build/crossings/NAME/spec/table.md``. The whole run takes a
few minutes. The bias bench runs twice at each corner, with Rx at 0.68x and 1.33x of that corner's
own sheet resistance. The ac bench also runs at 0 C and 70 C for the stretch row
f0_fixed_code_drift, which is missed at tt as well, because a code chosen once does not hold f0 over
temperature. For the same reason f0 at code 16 is lowest at ff_wcs, where the hot die and the largest
MIM capacitance both lower it, and highest at ss_bcs. The trimmed f0 is the binding row.

Because ``signoff/biquad.toml`` takes the layout of vddda23, the ac, stab and trim benches run the
extracted core at the crossings too, and the block benches run their own schematic cells.

A row that a block misses at a crossing is either mended in the cell, with the crossing kept as a
row of the configuration, or listed in ``signoff/pending``.

Results
-------

.. The table below is written by tools/crossings_table.py, which make crossings runs.

The run of 2026-12-25 (UTC) used the cells of commit df2ab9d (netlist fingerprint 2af25cedd07a).

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - fast_hot_low
     - slow_cold_high
     - ss_bcs
     - ff_wcs
   * - f0_trimmed (trim)
     - at least 960, at most 1040 Hz
     - 996
     - 993.91
     - 1003.1
     - 1006
   * - q_nominal (ac)
     - at least 0.75, at most 1.25
     - 1.0192
     - 1.0165
     - 1.0237
     - 1.0122
   * - lp_gain_100hz (ac)
     - at least -0.5, at most 0.5 dB
     - 0.043659
     - 0.046516
     - 0.032622
     - 0.061345
   * - f0_code16 (ac, stretch)
     - at least 800, at most 1200 Hz
     - 937.99
     - 964.03
     - 1144.8
     - 786.86 (missed)
   * - stability (stab)
     - at least 55 deg
     - 64.24
     - 66.53
     - 63.968
     - 66.835
   * - ota_gmro (ota)
     - at least 100
     - 10616
     - 40859
     - 38520
     - 12893
   * - dda_error (dda)
     - at most 1 %
     - 0.37059
     - 0.47536
     - 0.47766
     - 0.23532
   * - f0dac_dnl (f0dac)
     - at most 0.5 LSB
     - 0.0010781
     - 0.00094155
     - 0.0011235
     - 0.0010758
   * - qdac_ratio (qdac)
     - at most 2 %
     - 0.4134
     - 0.33266
     - 0.12156
     - 0.56676
   * - qdac_diode_vds (qdac)
     - at least 4.6
     - 5.5201
     - 11.849
     - 7.8905
     - 8.1636
   * - bias_rx_span (bias)
     - at least 0
     - 4.2365
     - 12.86
     - 12.852
     - 4.2419
   * - notch_null (ac)
     - at most -20 dB
     - -31.227
     - -30.914
     - -31.272
     - -29.702
   * - notch_pass_low (ac)
     - at least -1, at most 1 dB
     - -0.056213
     - -0.04798
     - -0.03435
     - -0.080771
   * - notch_pass_high (ac)
     - at least -1, at most 1 dB
     - -0.49554
     - -0.38162
     - -0.31868
     - -0.60517
   * - bp_peak (ac)
     - at least 0.9, at most 1.1
     - 0.99219
     - 0.99422
     - 0.99288
     - 0.99331
   * - q_ratios (ac)
     - at most 5 %
     - 1.9538
     - 1.7037
     - 2.0052
     - 1.3642
   * - f0_fixed_code_drift (ac, stretch)
     - at least 960, at most 1040 Hz
     - 1165.3 at temp=0 (missed)
     - 776.11 at temp=70 (missed)
     - 1144.8 at temp=0 (missed)
     - 786.86 at temp=70 (missed)

Every binding row is met at every crossing.
Stretch rows not met: f0_code16 at ff_wcs, f0_fixed_code_drift at every crossing.
