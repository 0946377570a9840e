# bode-biquad

bode-biquad is a second-order gm-C filter section on IHP SG13G2 for the front end of a wearable
heart-sound sensor. It runs from one 1.2 V supply (1.08 to 1.32 V, 0 to 70 C) on about 2.2 uA,
takes a 50 nA reference and a 0.6 V analog ground (AGND) from the chip, and gives low-pass,
band-pass, high-pass and notch outputs at 1 kHz. A 5-bit code tunes f0 in proportion to 16 plus the
code, and a 2-bit code sets Q to 0.7, 1.0, 1.5 or 2.5 without moving f0.

The filter is an Akerberg-Mossberg biquad of three VDDDAs (an OTA with a current output and a
unity-gain difference buffer each), so every loop holds exactly two active elements and closes
through a capacitor node. A fourth OTA, biased as the input OTA, loads node Z with 1/gm and forms the
exact high-pass output from current copies. Every cell is a hand-written SPICE subcircuit of kit
devices in `cells/`, and every figure below comes from ngspice on the transistors.

## Block diagram

```
              iref 50 nA                      f4..f0                   q1 q0
                  |                             |                        |
               [bias] -- vcn, vcp, vbn -----> [f0dac] ---- iq ----> [qdac] <-- t1..t3 -- [qdec]
                  |  ib1..ib4 (DDA bias)        | itail2, itail3, itail4     | itail1
                  v                             v                            v
in --(100 k)--> IN ->[OTA2 +IN -Y]--> X (C1 24 pF) --[DDA2]--> BP
                         |  copy           |
                         v                 +-->[OTA3 +X -AGND]--> Y (C2 24 pF) --[DDA3]--> LP
                         Z <--[OTA1 +AGND -X] (damping, copy into X)            |
                         Z <--[OTA4 +AGND -Z] (1/gm2 load), 0.5 pF              |
                         +--[DDA1]--> HP                                        |
                         +--[DDA4: Z + Y - AGND]<-------------------------------+--> NOTCH
```

With C1 = C2 and gm2 = gm3 = gm4 from one DAC, f0 = gm2 / (2 pi C) and Q = gm2 / gm1 = 15/k for
k = 6, 10, 15 or 21, so Q is a current ratio that holds across the f0 codes.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply and ground |
| agnd | input | 0.6 V analog ground |
| iref | input | 50 nA reference, sunk by the chip's bias |
| in | input | signal, driven through 100 kOhm |
| lp, bp, hp, notch | output | buffered outputs about AGND, each loaded by a 2 pF sampler |
| f4 .. f0 | input | f0 code, f0 = f0(16) (16 + code) / 32 |
| q1, q0 | input | Q code 0 to 3 for Q = 0.7, 1.0, 1.5 and 2.5 |

## Cells

| cell | contents |
|---|---|
| ota | degenerated weak-inversion NMOS input, cascoded mirror outputs z and copy zc, 40 nA tail, gm 150 nS |
| dda | unity-gain difference buffer w = z - n + p, two NMOS pairs into a folded cascode, 245 nA with its bias, 0.5 pF cmim at w, fb port for loop benches |
| vddda | one ota and one dda |
| vddda23 | VDDDA2 and VDDDA3 as one flat leaf, written by `tools/make_vddda23.py` from ota and dda |
| f0dac | 5-bit binary current-steering DAC, (16 + code) units of 5 nA, four matched outputs |
| qdac | k/15 of its input, k from the thermometer t1..t3, working at 4x the tail current |
| qdec | kit standard cells, Q code to thermometer |
| bias | copies of the reference, DAC unit bias, cascode gates set by Rx in rhigh |
| biquad | the top cell, with C1 = C2 = 24 pF cap_cmim, 0.5 pF at Z and estimated wire loads |

## Results

Every figure is from the schematic (no layout is drawn yet) with estimated wire loads, from the
whole run `signoff run signoff/biquad.toml` that `.ci/run` made on a clean clone on 2026-12-24.
The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, worst-case passives) and fast (ff,
1.32 V, 70 C, best-case passives). Mismatch rows use 20 fixed seeds at tt. Rows without a slow or
fast figure are held at tt alone.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| main_tt, main_all: LP and HP selectivity, two tones (func) | >= 20 dB | 27.3 | 27.0 | 27.2 |
| f0_trimmed: f0 at the best code (trim) | 960 to 1040 Hz | 1005.9 (code 17) | 986.4 (code 17) | 997.5 (code 17) |
| f0_trimmed_mismatch: 20 seeds at tt (trim) | 960 to 1040 Hz | 986.0 to 1014.5 | | |
| q_nominal: Q at Q = 1, code 16 (ac) | 0.75 to 1.25 | 1.006 | 1.009 | 1.003 |
| q_nominal_mismatch: 20 seeds at tt (ac) | 0.75 to 1.25 | 0.940 to 1.116 | | |
| q_vs_code: Q change over 32 codes (qsweep) | < 10% | 0.45% | 0.46% | 0.57% |
| lp_gain_100hz (ac) | 0 +-0.5 dB | +0.044 | +0.046 | +0.037 |
| thd_lp: 50 mV at 200 Hz (thd) | <= 2% | 0.012% | 0.012% | 0.014% |
| noise_tt: LP, 100 Hz to 10 kHz (noise) | <= 300 uVrms | 106 | | |
| noise_stretch (stretch) | <= 150 uVrms | 106 | | |
| supply_tt: code 16, Q = 1, from power-up (supply) | <= 3.3 uA | 2.23 | | |
| stability: worst of four buffers and the OTA4 loop (stab) | >= 55 deg | 75.0 | 76.0 | 73.9 |
| startup: outputs within 30 mV, supply within 5% (startup) | <= 5 ms | 1.78 | 1.92 | 1.65 |
| f0_code16: before the code is chosen (stretch, ac) | 800 to 1200 Hz | 975.8 | 956.9 | 967.5 |
| f0_fixed_code_drift: code 16 at 0 C and 70 C (stretch, ac) | 960 to 1040 Hz | 1064.9, 860.1 (missed) | | |
| noise_all_outputs: worst of LP, BP, HP, NOTCH (noise) | <= 300 uVrms | 205 (HP) | | |
| notch_null (ac) | <= -20 dB | -34.2 | -34.8 | -30.6 |
| notch_pass_low, notch_pass_high: NOTCH at 100 Hz and 10 kHz (ac) | +-1 dB | -0.05, -0.32 | -0.05, -0.33 | -0.06, -0.33 |
| bp_peak: BP peak gain over Q (ac) | 0.9 to 1.1 | 1.001 | 1.001 | 1.000 |
| q_ratios: Q codes against 21:15:10:6 (ac) | <= 5% | 0.99% | 0.74% | 0.98% |
| lp_gain_1khz_large: 50 mV at 1 kHz below small signal (lp1k) | <= 0.5 dB | -0.06 | -0.04 | -0.07 |
| thd_lp_1khz: 50 mV at 1 kHz (lp1k) | <= 2% | 0.079% | 0.070% | 0.084% |
| ota_gmro: gm ro at z and zc (ota) | >= 100 | 22247 | 24807 | 10958 |
| dda_error: +-150 mV on z and on p (dda) | <= 1% | 0.25% | 0.48% | 0.24% |
| f0dac_dnl (f0dac) | <= 0.5 LSB | 0.001 | 0.001 | 0.002 |
| qdac_ratio (qdac) | <= 2% | 0.34% | 0.12% | 0.62% |
| qdac_diode_vds: smallest VDS/UT of a nA diode (qdac) | >= 4.6 | 8.5 | 11.8 | 5.5 |
| bias_rx_span: worst VDS/UT margin, Rx at 0.68x and 1.33x (bias) | >= 0 | 8.74 | 11.85 | 4.24 |
| model_f0, logic_* | | not built (pending) | | |

![LP, BP, HP and NOTCH at tt](doc/response_tt.png)

![BP at the four Q codes, tt](doc/q_codes_tt.png)

![LP and HP outputs with 200 Hz and 5 kHz at the input, tt](doc/tones_tt.png)

The supply bench also prints the current of each block, summed from the channel currents of its
transistors on vdd (tt, code 16, Q = 1, same run). The f0 DAC's share includes the tail currents
that it delivers to the OTAs, and the bias block's share includes the reference and the four DDA
bias currents.

| block | bias | f0dac | qdac | ota1 | ota2 | ota3 | ota4 | dda1 to dda4, each | rest (logic, junctions) | total |
|---|---|---|---|---|---|---|---|---|---|---|
| nA | 402 | 515 | 265 | 68 | 68 | 58 | 68 | 196 | 0.4 | 2227 |

The noise bench prints each block's share of the output noise. At LP (tt, same run) OTA1 gives 49,
OTA2 49, OTA3 66 and DDA3 45 uVrms of the 106 uVrms total.

The plots are drawn by `tools/plot_response.py` from the ac and func runs at tt of the same whole
run. The dda's own noise is 45 uVrms at tt, above its 40 uVrms share of the noise budget, while the
LP total stays at 106 uVrms.

The stretch row for the fixed-code drift is missed by design: with a fixed reference and weak-
inversion pairs, f0 follows 1/UT, so the f0 code must be chosen again when the temperature changes.
Every unmet or unbuilt item is listed in `signoff/pending`, which CI prints.

## Sign-off and tests

The project needs `signoff`, the machine's sign-off command, besides ngspice 45 and the IHP SG13G2
kit under `$PDK_ROOT`. signoff runs every bench of `signoff/biquad.toml` at the typical, slow and
fast corners and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS
is signed off. While items stand in `signoff/pending` the verdict is SIGNOFF OPEN.

The main job, a whole-circuit simulation at the typical corner (two tones into the clocked
samplers), is

    make main

The test command runs the measurement tests and then `signoff run` on every configuration in
`signoff/`:

    make check

`.ci/run` installs what the checks use and calls `make check`. `make test` runs the measurement
tests alone.

## Tree

| folder | contents |
|---|---|
| cells/ | one subcircuit a file |
| benches/ | ngspice decks, one a bench, and the shared bench parts (dut.sp, sampler.sp) |
| tools/ | measure.py (f0, Q, gain, THD, selectivity, settling), make_vddda23.py, plot_response.py |
| tests/ | tests of measure.py, with the inputs that they use in tests/cases/ |
| signoff/ | biquad.toml, the locked limits it includes, and the pending list |
| doc/ | design review table, failure notes, plots |
