# bode-biquad

bode-biquad is a second-order gm-C filter section on IHP SG13G2 for the front end of a wearable
heart-sound sensor. It runs from one 1.2 V supply (1.08 to 1.32 V, 0 to 70 C) on about 2.3 uA,
takes a 50 nA reference and a 0.6 V analog ground (AGND) from the chip, and gives low-pass,
band-pass, high-pass and notch outputs at 1 kHz. A 5-bit code tunes f0 in proportion to 16 plus the
code, and a 2-bit code sets Q to 0.7, 1.0, 1.5 or 2.5 without moving f0.

The filter is an Akerberg-Mossberg biquad of three VDDDAs (an OTA with a current output and a
unity-gain difference buffer each), so every loop holds exactly two active elements and closes
through a capacitor node. A fourth OTA, biased as the input OTA, loads node Z with 1/gm and forms the
exact high-pass output from current copies. Every cell is a SPICE subcircuit of kit devices in
`cells/`, hand-written except where a generator says so in the file's first line, and every figure
below comes from ngspice on the transistors unless it is marked as the model's. The core of the two
integrators (OTA2, OTA3 and their buffers) is drawn, and every whole-circuit figure is also given
with that core extracted. The codes are loaded by a write strobe into a small control logic in
SystemVerilog, which the kit's stock OpenROAD flow places and routes, and a real-number model of the
section runs in Icarus Verilog and Verilator for system simulation.

## Block diagram

```
    wr, rst_n, f0_code[4:0], q_code[1:0]
          |
     [biquad_ctrl] --- f[4:0] ------------------+------------------ t[3:1] ---+
                                                |                              |
      iref 50 nA --> [bias] -- vcn, vcp, vbn -> [f0dac] ------- iq --------> [qdac]
                        | ib1..ib4              | itail2, itail3, itail4       | itail1
                        v                       v                              v
    in --(100 k)--> IN ->[OTA2 +IN -Y]--> X (C1 24 pF) --[DDA2]--> BP
                           | copy            |
                           v                 +-->[OTA3 +X -AGND]--> Y (C2 24 pF) --[DDA3]--> LP
                           Z <--[OTA1 +AGND -X] (damping, copy into X)              |
                           Z <--[OTA4 +AGND -Z] (1/gm load), 0.26 pF                |
                           +--[DDA1]--> HP                                          |
                           +--[DDA4: Z + Y - AGND]<---------------------------------+--> NOTCH
```

With C1 = C2 and gm2 = gm3 = gm4 from one DAC, f0 = gm2 / (2 pi C) and Q = gm2 / gm1 = 15/k for
k = 6, 10, 15 or 21, so Q is a current ratio that holds across the f0 codes.

## Ports

The analog section (biquad) and its control logic (biquad_ctrl) are placed side by side, with f and
t of the logic wired to the section. The datasheet (doc/datasheet.rst) gives the timing of the
control interface.

| port | view | direction | function |
|---|---|---|---|
| vdd, vss | both | supply | 1.2 V supply and ground |
| agnd | biquad | input | 0.6 V analog ground, the reference of every signal and the bottom plate of C1, C2 and the Z capacitor (about 48.3 pF) |
| iref | biquad | input | 50 nA reference, sunk by the chip's bias |
| in | biquad | input | signal, driven through 100 kOhm |
| lp, bp, hp, notch | biquad | output | buffered outputs about AGND, each loaded by a 2 pF sampler |
| f4 .. f0, t1 .. t3 | biquad | input | f0 code and Q thermometer, from biquad_ctrl |
| wr | biquad_ctrl | input | write strobe, the only clock (20 ns minimum period) |
| rst_n | biquad_ctrl | input | asynchronous reset to code 16 and Q = 1 |
| f0_code[4:0] | biquad_ctrl | input | f0 code, f0 = f0(16) (16 + code) / 32 |
| q_code[1:0] | biquad_ctrl | input | Q code 0 to 3 for Q = 0.7, 1.0, 1.5 and 2.5 |
| f[4:0], t[3:1] | biquad_ctrl | output | registered f0 code and Q thermometer |

## Cells

| cell | contents |
|---|---|
| ota | weak-inversion NMOS input triplet (a unit pair between two 10:1 pairs, tails 2:3:3) of 5 um by 5 um units, PMOS mirrors halved at the outputs and a 2:1 HV NMOS mirror of 140 um2 units, cascoded outputs z and copy zc, 40 nA tail in HV half units of 200 um2 (w 20 um, l 10 um, two fingers), gm 150 nS |
| dda | unity-gain difference buffer w = z - n + p, two NMOS pairs into a folded cascode, 245 nA with its bias, bias and tail in HV units of 80 um2, 0.5 pF cmim at w, fb port for loop benches |
| vddda | one ota and one dda |
| vddda23 | VDDDA2 and VDDDA3 as one flat leaf with the dummies and ties of its drawing, written by `tools/make_vddda23.py` from ota and dda; the drawn core |
| f0dac | 5-bit binary current-steering DAC, (16 + code) units of 5 nA (160 nA at code 16), a quarter of the sum at each of four matched outputs; written by `tools/make_dacs.py` |
| qdac | k/15 of its input, k from the thermometer t1..t3, working at 4x the tail current; written by `tools/make_dacs.py` |
| qdec | kit standard cells, the static Q decode of the small-signal benches (the same map as biquad_ctrl's t outputs) |
| bias | copies of the reference, DAC unit bias of ten 5 nA units, cascode gates set by Rx in rhigh |
| biquad | the analog section, with C1 = C2 = 24 pF cap_cmim and the Z load, every bottom plate on AGND, and estimated wire loads (x and y routed inside an AGND shield) |
| zload | the Z capacitor (0.26 pF cap_cmim on AGND) and the estimated wire load of z, used by the biquad and by the stab bench |
| biquad_ctrl | rtl/biquad_ctrl.sv, two registers on wr with asynchronous reset; `tools/make_ctrl_netlist.py` synthesises it with Yosys onto the kit's standard cells and writes its SPICE subcircuit into build/ctrl/ for the func and supply benches |

The f0 DAC sums 32 units at code 16, since the code sets bit 4 on top of the sixteen units that are
always on; a quarter of the 160 nA, 40 nA, is the tail of each OTA. The bias bench prints the unit
current, 5.01 nA at tt in the schematic run named under Results.

## Layout

`layout/vddda23.py` draws vddda23 with the kit's PCells into `build/gds/vddda23.gds` (`make layout`),
in a box of 212.4 by 280.7 um. Each matched group is placed point-symmetric about the centre of its
array, so its units share one centroid with the other groups of its family and with the same group
of the other OTA. OTA2 and OTA3 share one tail array of eight rows of eight half units, checkered by
OTA, one triplet array of two rows of 24 units, and one NMOS and one PMOS mirror row. Each buffer's
pairs stand in the order z fb p n n p fb z, and its tail and bias units form three rows about its
fifth bias diode, with the arrays of the two buffers stacked. Every row ends in a named dummy (50 in all), which the schematic lists so that
both LVS decks see them. All PMOS sit in one NWell. The substrate and well ties are PCell strips
under each row, and the schematic lists each of them with its size, since the kit's KLayout LVS deck
compares their area and perimeter; the drawing script stops if its ties and the schematic's differ.
The nets x, y, zc2, itail2, itail3, bp, lp, fb2 and fb3 run between AGND wires on Metal2 and
Metal3, which takes the coupling from x to y from 19.0 fF to 0.3 fF.

`make layout` prints the centroid offset of every matched group, computed from the script's own
placement, and fails above 0.1 um for groups of two or more units; it reads 0.000 um over 32
comparisons. The ten single devices (the triplets' centre and cross units, the mirrors' z and copy
outputs and the cascodes) can't be halved without changing their current density, so each sits in
the place next to its OTA2 or OTA3 twin, at most 15.42 um away (limit one unit pitch).

![vddda23 as drawn](doc/vddda23_layout.png)

## Results

Every figure comes from ngspice on the transistors at the corners tt (1.2 V, 27 C), slow (ss,
1.08 V, 0 C, worst-case passives) and fast (ff, 1.32 V, 70 C, best-case passives). Mismatch rows run
the same 20 fixed seeds at each corner named, and give the range over the seeds. Rows with a tt
figure alone are held at tt. Every binding row of the specification that runs on the transistors,
and every row of the design review, is met in the extracted run; the schematic run misses two (see
its table). The model's agreement with the
transistors and the rows of the control logic are met in the extracted run. The crossings of the
ranges, the 200-seed mismatch record and the large-signal range are recorded apart (Crossings of
the ranges, Mismatch record and Large-signal range, in doc/), each on a commit that it names, before
the core was redrawn, the capacitors moved to AGND and the DDA and OTA sink units made larger. Over
200 seeds at each corner of that record every seed with a figure meets the specification's rows for
f0 and Q, while the project's own notch rows miss in a few seeds (notch depth -19.8 and -20.0 dB in
two seeds at slow, NOTCH at 10 kHz -1.03 to -1.07 dB in one seed at every corner), and one seed at
slow gave no figure at Q code 3. The datasheet (doc/datasheet.rst)
gives the figures of the extracted run with their limits, the error budget of f0 and Q, and the
f0 code to choose over temperature.

### Schematic

Run: every bench of `signoff/biquad.toml` but the model, the logic's testbench and its flow, by
`signoff sim signoff/biquad.toml ... --schematic -j 8` on a clean clone of commit 2a1d1c6,
2026-12-25, 555 s on 8 cores. Every cell is its schematic, with junction areas and the estimated
wire loads of the top cell, and the func bench runs the synthesised control logic with a reset and
two writes through wr. Two rows are not met on this netlist, while the extracted run meets both.
The OTA4 loop's phase margin reads 54.9 degrees at fast (60.9 with the extracted core): the larger
OTA sink mirror lowered the output mirror pole to 107 kHz, and the schematic lacks the wiring that
the drawn core adds at z. The supply and startup benches stopped at tt (and startup at slow) near
64 us with the time step collapsing at node iref, the failure of the power-up at the reference pin
whose cause is not yet found (Design failures, Power-up stopped again at the reference pin). Both
stand in the pending list.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| main_tt, main_all: LP and HP selectivity, two tones (func) | >= 20 dB | 27.3 | 26.9 | 27.0 |
| f0_trimmed: f0 at the best code (trim) | 960 to 1040 Hz | 1001.8 | 1014.1 | 989.2 |
| f0_trimmed_mismatch(_corners): 20 seeds (trim) | 960 to 1040 Hz | 991.0 to 1013.8 | 987.1 to 1013.0 | 985.8 to 1014.9 |
| q_nominal: Q at Q = 1, code 16 (ac) | 0.75 to 1.25 | 1.018 | 1.020 | 1.015 |
| q_nominal_mismatch(_corners): 20 seeds (ac) | 0.75 to 1.25 | 0.963 to 1.079 | 0.959 to 1.084 | 0.966 to 1.070 |
| q_vs_code: Q change over 32 codes (qsweep) | < 10% | 0.57 | 0.58 | 0.91 |
| lp_gain_100hz (ac) | 0 +-0.5 dB | 0.045 | 0.047 | 0.034 |
| thd_lp: 50 mV at 200 Hz (thd) | <= 2% | 0.015 | 0.015 | 0.019 |
| noise_tt, noise_stretch: LP, 100 Hz to 10 kHz (noise) | <= 300 (150) uVrms | 94.6 |  |  |
| supply_tt: code 16, Q = 1, from power-up (supply) | <= 3.3 uA | not measured (stopped at iref) |  |  |
| stability: worst of four buffers and the OTA4 loop (stab) | >= 55 deg | 56.5 | 58.0 | 54.9 (missed) |
| startup: outputs within 30 mV, supply within 5% (startup) | <= 5 ms | not measured (stopped at iref) | not measured (stopped at iref) | 0.127 |
| f0_code16: before the code is chosen (ac, stretch) | 800 to 1200 Hz | 971.7 | 955.0 | 959.5 |
| noise_all_outputs: worst of LP, BP, HP, NOTCH (noise) | <= 300 uVrms | 186.1 |  |  |
| notch_null (ac) | <= -20 dB | -31.5 | -35.7 | -32.9 |
| notch_null_mismatch: 20 seeds (ac) | <= -20 dB | -38.7 to -23.7 | -38.7 to -22.9 | -38.1 to -24.5 |
| notch_pass_low, notch_pass_high: NOTCH at 100 Hz and 10 kHz (ac) | +-1 dB | -0.05, -0.28 | -0.05, -0.28 | -0.06, -0.32 |
| notch_pass_low_mismatch, notch_pass_high_mismatch: 20 seeds (ac) | +-1 dB | -0.22 to 0.15; -0.65 to 0.02 | -0.23 to 0.19; -0.69 to 0.05 | -0.22 to 0.10; -0.65 to -0.06 |
| bp_peak: BP peak gain over Q (ac) | 0.9 to 1.1 | 0.995 | 0.996 | 0.994 |
| q_ratios: Q codes against 21:15:10:6 (ac) | <= 5% | 2.08 | 1.82 | 1.89 |
| lp_gain_1khz_large: 50 mV at 1 kHz below small signal (lp1k) | <= 0.5 dB | -0.06 | -0.03 | -0.07 |
| thd_lp_1khz: 50 mV at 1 kHz (lp1k) | <= 2% | 0.104 | 0.102 | 0.111 |
| ota_gmro: gm ro at z and zc (ota) | >= 100 | 40166 | 50803 | 14092 |
| ota_copy_match: copy against main gm, 20 seeds (ota) | <= 5% | 0.01 to 3.10 | 0.00 to 3.34 | 0.02 to 2.75 |
| dda_error: +-150 mV on z and on p (dda) | <= 1% | 0.25 | 0.47 | 0.23 |
| f0dac_dnl (f0dac) | <= 0.5 LSB | 0.001 | 0.001 | 0.001 |
| qdac_ratio (qdac) | <= 2% | 0.34 | 0.12 | 0.62 |
| qdac_diode_vds: smallest VDS/UT of a nA diode (qdac) | >= 4.6 | 8.5 | 11.8 | 5.5 |
| bias_rx_span: worst VDS/UT margin, Rx at 0.68x and 1.33x (bias) | >= 0 | 8.74 | 8.88 | 4.24 |
| agnd_rejection_100hz: AGND to the worst output, Q = 1 (reject) | <= -30 dB | -42.7 | -43.3 | -41.1 |
| agnd_rejection_1khz: AGND to the worst output, Q = 1 (reject) | <= -20 dB | -23.9 | -24.7 | -23.1 |
| vdd_rejection_1khz: vdd to the worst output, Q = 1 (reject) | <= -35 dB | -45.1 | -46.0 | -43.4 |
| vdd_rejection_10khz: vdd to the worst output, Q = 1 (reject) | <= -25 dB | -32.5 | -33.2 | -31.3 |

![LP, BP, HP and NOTCH at tt, schematic](doc/schematic/response_tt.png)

![BP at the four Q codes at tt, schematic](doc/schematic/q_codes_tt.png)

![LP and HP outputs with 200 Hz and 5 kHz at the input, tt, schematic](doc/schematic/tones_tt.png)

![LP output noise density at tt, schematic](doc/schematic/noise_lp_tt.png)

### Extracted core

Run: `.ci/run` on a clean clone of commit 2a1d1c6 with an empty HOME, 2026-12-25, 12 min 49 s on 8
cores. Its `signoff run signoff/biquad.toml` printed SIGNOFF PASS (43 of 43 items in 689 s of
simulation, and the three planted faults caught); the stretch row of the fixed-code drift is missed
as before and stands in the pending list.
vddda23 is its layout, extracted with capacitance by signoff from `build/gds/vddda23.gds`; the other
cells are schematics with the estimated wire loads of the top cell, and the control logic is its
synthesised netlist of kit standard cells. The model row compares the model with the whole
circuit's AC at the 32 codes, and the logic rows come from Icarus and from the stock flow, timed at
slow and fast. The redrawn core and its larger DDA and sink-mirror units change the order of the
devices, so the 20 mismatch seeds here are other draws than those of the schematic run.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| main_tt, main_all: LP and HP selectivity, two tones (func) | >= 20 dB | 27.1 | 26.8 | 26.8 |
| f0_trimmed: f0 at the best code (trim) | 960 to 1040 Hz | 992.5 | 1005.4 | 1008.4 |
| f0_trimmed_mismatch(_corners): 20 seeds (trim) | 960 to 1040 Hz | 986.2 to 1015.5 | 985.1 to 1015.5 | 986.4 to 1014.9 |
| q_nominal: Q at Q = 1, code 16 (ac) | 0.75 to 1.25 | 1.018 | 1.019 | 1.016 |
| q_nominal_mismatch(_corners): 20 seeds (ac) | 0.75 to 1.25 | 0.989 to 1.114 | 0.988 to 1.123 | 0.989 to 1.101 |
| q_vs_code: Q change over 32 codes (qsweep) | < 10% | 0.60 | 0.62 | 0.82 |
| lp_gain_100hz (ac) | 0 +-0.5 dB | 0.046 | 0.048 | 0.038 |
| thd_lp: 50 mV at 200 Hz (thd) | <= 2% | 0.017 | 0.017 | 0.019 |
| noise_tt, noise_stretch: LP, 100 Hz to 10 kHz (noise) | <= 300 (150) uVrms | 94.2 |  |  |
| supply_tt: code 16, Q = 1, from power-up (supply) | <= 3.3 uA | 2.267 |  |  |
| stability: worst of four buffers and the OTA4 loop (stab) | >= 55 deg | 62.1 | 63.2 | 60.9 |
| startup: outputs within 30 mV, supply within 5% (startup) | <= 5 ms | 0.155 | 0.184 | 0.122 |
| f0_code16: before the code is chosen (ac, stretch) | 800 to 1200 Hz | 962.6 | 946.8 | 949.6 |
| noise_all_outputs: worst of LP, BP, HP, NOTCH (noise) | <= 300 uVrms | 185.6 |  |  |
| notch_null (ac) | <= -20 dB | -31.5 | -30.4 | -29.9 |
| notch_null_mismatch: 20 seeds (ac) | <= -20 dB | -37.6 to -24.1 | -48.5 to -23.1 | -36.9 to -25.1 |
| notch_pass_low, notch_pass_high: NOTCH at 100 Hz and 10 kHz (ac) | +-1 dB | -0.05, -0.38 | -0.05, -0.37 | -0.06, -0.44 |
| notch_pass_low_mismatch, notch_pass_high_mismatch: 20 seeds (ac) | +-1 dB | -0.26 to 0.28; -0.67 to -0.11 | -0.28 to 0.32; -0.69 to -0.07 | -0.23 to 0.20; -0.69 to -0.22 |
| bp_peak: BP peak gain over Q (ac) | 0.9 to 1.1 | 0.996 | 0.996 | 0.994 |
| q_ratios: Q codes against 21:15:10:6 (ac) | <= 5% | 2.13 | 1.87 | 2.07 |
| lp_gain_1khz_large: 50 mV at 1 kHz below small signal (lp1k) | <= 0.5 dB | -0.07 | -0.04 | -0.08 |
| thd_lp_1khz: 50 mV at 1 kHz (lp1k) | <= 2% | 0.102 | 0.105 | 0.105 |
| ota_gmro: gm ro at z and zc (ota) | >= 100 | 40166 | 50803 | 14092 |
| ota_copy_match: copy against main gm, 20 seeds (ota) | <= 5% | 0.01 to 3.10 | 0.00 to 3.34 | 0.02 to 2.75 |
| dda_error: +-150 mV on z and on p (dda) | <= 1% | 0.25 | 0.47 | 0.23 |
| f0dac_dnl (f0dac) | <= 0.5 LSB | 0.001 | 0.001 | 0.001 |
| qdac_ratio (qdac) | <= 2% | 0.34 | 0.12 | 0.62 |
| qdac_diode_vds: smallest VDS/UT of a nA diode (qdac) | >= 4.6 | 8.5 | 11.8 | 5.5 |
| bias_rx_span: worst VDS/UT margin, Rx at 0.68x and 1.33x (bias) | >= 0 | 8.74 | 8.88 | 4.24 |
| agnd_rejection_100hz: AGND to the worst output, Q = 1 (reject) | <= -30 dB | -42.4 | -42.9 | -41.0 |
| agnd_rejection_1khz: AGND to the worst output, Q = 1 (reject) | <= -20 dB | -23.6 | -24.4 | -22.8 |
| vdd_rejection_1khz: vdd to the worst output, Q = 1 (reject) | <= -35 dB | -47.3 | -48.2 | -45.4 |
| vdd_rejection_10khz: vdd to the worst output, Q = 1 (reject) | <= -25 dB | -31.9 | -32.6 | -30.7 |
| model_f0: model f0 against the transistors, worst of 32 codes (model) | <= 5% | 0.22 | 0.37 | 0.74 |
| logic_bench: failures of the testbench around the model (ctrl_tb) | 0 | 0 |  |  |
| logic_reset: outputs unknown after reset (ctrl_tb) | 0 | 0 |  |  |
| logic_route: routing, antenna and electrical violations (ctrl_flow) | 0 | 0 |  |  |
| logic_setup: worst setup slack at slow and fast, 5% derate (ctrl_flow) | >= 0 ns | 4.597 |  |  |
| logic_hold: worst hold slack at slow and fast, 5% derate (ctrl_flow) | >= 0 ns | 0.843 |  |  |

![LP, BP, HP and NOTCH at tt, extracted core](doc/extracted/response_tt.png)

![BP at the four Q codes at tt, extracted core](doc/extracted/q_codes_tt.png)

![LP and HP outputs with 200 Hz and 5 kHz at the input, tt, extracted core](doc/extracted/tones_tt.png)

![LP output noise density at tt, extracted core](doc/extracted/noise_lp_tt.png)

![LP THD against input amplitude at tt, extracted core (Large-signal range)](doc/extracted/thd_vs_amplitude.png)

`signoff run signoff/core.toml` in the same CI run passes (SIGNOFF PASS): DRC with no error in the
kit's KLayout deck, LVS match by netgen, 59,635 um2 of area and 6,145 fF of extracted wiring. Its own
row, the worst phase margin of DDA2 and DDA3 in the extracted core into 2.3 pF and into 0.3 pF
(bench core), reads 82.6 degrees at worst (limit 70), and the planted layout fault is caught by LVS
and by the kit's KLayout LVS deck. In the same run `make klvs` reads a match for vddda23 in the kit's
KLayout LVS deck, `make layout` reads 0.000 um as the worst centroid offset of a matched group, and
the project's own rule script reads 11.1 um as the farthest reach of N+ from a substrate tie (LU.b,
limit 20 um) and no short gap beside a wide line (`make rules`).

### Model and control logic

The model (model/biquad_model.sv) takes its parameters from block runs at the corner of each run:
the f0 DAC's base current and bit weights at each output, the OTA's gm per unit current and mirror
delay, gm ro, the Q DAC ratios, C1, C2 and the loads of nodes x and y. Its f0 agrees with the whole
circuit's AC within 0.22, 0.37 and 0.74% over the 32 codes at tt, slow and fast (row model_f0,
extracted run), and its Q at Q = 1 within 0.4%. `make model` runs its testbench in Icarus and in
Verilator, which print the same f0 and Q, measured from the time response, at codes 0, 16 and 31
and every Q code. It refuses a bad parameter file (a decimal comma, a repeated or missing name, a
zero or negative value, Q ratios out of order, a value that is not a number) and an unconnected
temperature with an error that names the parameter and its line, and `make model` checks that both
simulators refuse each case in tests/cases/ with the same lines. The model bench runs the 32 codes
in eight groups on up to four workers, with ngspice's stderr in a log of its own. With the parameter
files of the extracted run, `make codes` gives the f0 code to choose at 0, 27 and 70 C at each
corner (f0 code table, in doc/).

The control logic synthesises to eight flip-flops and seven gates of the kit's standard cells. The
testbench around the model (tb/ctrl_tb.sv) writes every code at every Q setting, 200 back-to-back
writes at the 20 ns minimum period, a write during reset and a reset, and checks the registers and
the model's f0 and Q after each, with no failure. The reset test finds no unknown output after
reset from unknown inputs. The stock flow routes the block (33 cells besides fill) with no
violation, and times it at slow (1.08 V, 125 C) and fast (1.32 V, -40 C) with a 5% derate: worst
setup slack 4.597 ns (recovery of rst_n at slow), worst hold slack 0.843 ns. The flow takes about
1.5 min.

### Supply and noise by block

The supply bench also prints the current of each block, summed from the channel currents of its
transistors on vdd (tt, code 16, Q = 1, extracted run). The drawn core's devices are renumbered in
its extracted netlist, so its current (OTA2, OTA3, DDA2, DDA3) is the total less every other block,
together with the control logic. The control logic's supply is also metered on its own (3.3 nA,
leakage). The f0 DAC's share includes the tail currents that it delivers to the OTAs, and the bias
block's share includes the reference and the four DDA bias currents.

| block | bias | f0dac | qdac | ota1 | ota4 | dda1, dda4 each | core and logic | total |
|---|---|---|---|---|---|---|---|---|
| nA | 402 | 515 | 265 | 78 | 78 | 195 | 540 | 2267 |

The noise bench prints each block's share of the output noise. At LP on the schematic (tt, run of the
Schematic table) OTA1 gives 42.4, OTA2 42.3, OTA3 57.6 and DDA3 45.2 uVrms of the 94.6 uVrms total.
With the extracted core (run of the Extracted core table), the core gives 84.3 and OTA1 42.2 uVrms
of 94.2 uVrms. DDA3's own noise is above its 40 uVrms share of the noise budget, while the LP total
stays under the stretch limit.

The plots are drawn by `tools/plot_response.py` from the ac, func and noise runs at tt of the run
named above each table. The THD against amplitude is a record with the extracted core alone
(Large-signal range, in doc/).

The stretch row for the fixed-code drift is missed by design: with a fixed reference and weak-
inversion pairs, f0 follows 1/UT, so the f0 code must be chosen again when the temperature changes.
Code 16 chosen at 27 C gives 1052.1 Hz at 0 C and 847.3 Hz at 70 C with the extracted core, in the
run of the Extracted core table. Every unmet or unbuilt item is listed in
`signoff/pending`, which CI prints.

## Sign-off and tests

The project needs `signoff`, the machine's sign-off command, besides ngspice 45, KLayout's Python
module, Magic and Netgen, Icarus Verilog, Verilator, Yosys, OpenROAD with the stock OpenROAD flow
scripts in `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. signoff runs every bench of
`signoff/biquad.toml` at the typical, slow and fast corners and holds each figure to its limit, with
the extracted core in place of its schematic. `signoff/core.toml` holds the drawn core to the kit's
KLayout DRC, to LVS, and to one row of its own. The last line of each run is the verdict, and only
SIGNOFF PASS is signed off. signoff's LVS is Magic and netgen, and the specification also names the
kit's KLayout LVS deck, so `make klvs` runs that deck beside it and a 'tool:' row in
`signoff/pending` says so. A failing item whose key stands in `signoff/pending` (such as
biquad:spec:ROW) turns the verdict into SIGNOFF OPEN. No such key stands now, and both
configurations print SIGNOFF PASS; the list still holds the unmet stretch rows and the own rule
script and the kit's KLayout LVS deck, under keys of the project's own.

The main job, a whole-circuit simulation at the typical corner (two tones into the clocked
samplers, with the control logic reset and written through wr), is

    make main

It draws the core first if it is not drawn. The func bench took 1 min 49 s at tt on one core of a
shared machine (commit 4f03842 with the bench of commit 9f8ca1c) and 2 min 13 s with the cells and
the layout built first on a fresh clone.

The test command runs the tests of the scripts, the project's own measure of LU.b and the wide-metal
spacing on the drawn core, the kit's KLayout LVS deck on every drawn leaf, the model's testbench in
Icarus and in Verilator, and then `signoff run` on every configuration in `signoff/`:

    make check

`.ci/run` installs what the checks use and calls `make check`. Other targets:

| target | what it does |
|---|---|
| `make test` | the tests of the measurement and table scripts |
| `make layout` | draws the core into build/gds/ |
| `make klvs` | the kit's KLayout LVS deck on every drawn leaf, against a view that layout/klvs.py writes from the schematic (build/klvs/) |
| `make model` | the model's testbench in Icarus and in Verilator, which must print the same figures |
| `make flow` | the stock OpenROAD flow on biquad_ctrl, timed at slow and fast (build/ctrl_flow) |
| `make codes` | the f0 code to choose at 0, 27 and 70 C at each corner, from the model with the parameter files of a signoff run, or of a model bench run of its own where a corner has none (f0 code table, in doc/) |
| `make crossings` | the block benches at the crossings of the ranges, outside CI (Crossings of the ranges, in doc/) |
| `make mismatch` | 200 fixed seeds of the ac and trim benches at each corner, outside CI (Mismatch record, in doc/) |
| `make range` | LP THD and gain against input amplitude at 200 Hz and 1 kHz, with the noise, at tt, outside CI (Large-signal range, in doc/) |

## Tree

| folder | contents |
|---|---|
| cells/ | one subcircuit a file |
| rtl/ | the control logic, biquad_ctrl.sv |
| model/ | the real-number model, biquad_model.sv |
| tb/ | the control logic's testbench and reset test, the model's testbench, and tb/run.sh that runs the first two |
| flow/ | the stock-flow configuration, constraints and script of the control logic, with its timing at slow and fast |
| benches/ | ngspice decks, one a bench, and the shared bench parts (section.sp, dut.sp with the static Q decode, dut_logic.sp with the control logic, sampler.sp) |
| tools/ | measure.py (f0, Q, gain, THD, selectivity, settling), the generators make_dacs.py, make_vddda23.py, make_supply_branches.py and make_ctrl_netlist.py, model_bench.py, the table and plot scripts, crossings.toml and records.toml |
| layout/ | one drawing script a drawn leaf (vddda23.py), the own rule script rules.py, the runner of the kit's KLayout LVS deck klvs.py and the layout plot plot.py |
| tests/ | tests of the Python scripts, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | biquad.toml and core.toml, the locked limits they include, and the pending list |
| doc/ | datasheet, design review table, failure notes, crossings, code table, records, plots |
