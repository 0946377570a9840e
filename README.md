# bode-biquad

bode-biquad is a second-order gm-C filter section on IHP SG13G2 for the front end of a wearable
heart-sound sensor. It runs from one 1.2 V supply (1.08 to 1.32 V, 0 to 70 C) on about 2.3 uA,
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
| dda | unity-gain difference buffer w = z - n + p, two NMOS pairs into a folded cascode, 195 nA, fb port for loop benches |
| vddda | one ota and one dda |
| vddda23 | VDDDA2 and VDDDA3 as one flat leaf, written by `tools/make_vddda23.py` from ota and dda |
| f0dac | 5-bit binary current-steering DAC, (16 + code) units of 5 nA, four matched outputs |
| qdac | k/15 of its input, k from the thermometer t1..t3, working at 4x the tail current |
| qdec | kit standard cells, Q code to thermometer |
| bias | copies of the reference, DAC unit bias, cascode gates set by Rx in rhigh |
| biquad | the top cell, with C1 = C2 = 24 pF cap_cmim, 0.5 pF at Z and estimated wire loads |

## Results

Every figure is from the schematic (no layout is drawn yet) with estimated wire loads, from the
whole run `signoff run signoff/biquad.toml` of 2026-12-24 on this tree, at the typical corner
(tt, 1.2 V, 27 C) unless the row says otherwise. Mismatch rows use 20 fixed seeds at tt.

RESULTS_TABLE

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
