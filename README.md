# bode-biquad

bode-biquad is a second-order gm-C filter section on IHP SG13G2 for the front end of a wearable
heart-sound sensor. It runs from one 1.2 V supply (1.08 to 1.32 V, 0 to 70 C) on about 2.5 uA,
takes a 50 nA reference and a 0.6 V analog ground (AGND) from the chip, and gives low-pass,
band-pass, high-pass and notch outputs at 1 kHz, and an all-pass output on request. A 5-bit code
tunes f0 in proportion to 16 plus the code, and a 2-bit code sets Q to 0.7, 1.0, 1.5 or 2.5 without
moving f0. A power-down bit stops every current taken from the reference and holds the outputs at
AGND, and the section wakes up in about 0.2 ms.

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
    wr, rst_n, f0_code[4:0], q_code[1:0], power_down, all_pass
          |
     [biquad_ctrl] --- f[4:0] ------------------+------------------ t[3:1] ---+      pd, ap_on
                                                |                              |      to bias, park
      iref 50 nA --> [bias] -- vcn, vcp, vbn -> [f0dac] ------- iq --------> [qdac]
                        | ib1..ib5              | itail2, 3, 4, 6              | itail1, itail5
                        v                       v                              v
    in --(100 k)--> IN ->[OTA2 +IN -Y]--> X (C1 24 pF) --[DDA2]--> BP
                           | copy            |
                           v                 +-->[OTA3 +X -AGND]--> Y (C2 24 pF) --[DDA3]--> LP
                           Z <--[OTA1 +AGND -X] (damping, copy into X)              |
                           Z <--[OTA4 +AGND -Z] (1/gm load), 0.26 pF                |
                           +--[DDA1]--> HP                                          |
                           +--[DDA4: Z + Y - AGND]<---------------------------------+--> NOTCH
                                                                                          |
    BP ->[OTA5 +AGND -BP]--> Z3 <--[OTA6 +AGND -Z3] (1/gm load), 0.41 pF                  |
                             +--[DDA5: Z3 + NOTCH - AGND]<--------------------------------+--> AP
```

With C1 = C2 and gm2 = gm3 = gm4 from one DAC, f0 = gm2 / (2 pi C) and Q = gm2 / gm1 = 15/k for
k = 6, 10, 15 or 21, so Q is a current ratio that holds across the f0 codes.

The all-pass output is AP = NOTCH - BP/Q, an all-pass at every Q code. A second damping OTA (OTA5,
biased from a second output of the Q DAC as OTA1 is) drives BP into a second gm load (OTA6, biased
as OTA4), so their node z3 carries -BP/Q with the ratio that sets Q, and a fifth buffer (DDA5, the
AP buffer) adds z3 to NOTCH. Only the AP buffer follows the all-pass bit, and it keeps a twentieth
of its bias while the all-pass is off, so that the operating point has no floating node. In
power-down the copies
of the reference lose their gate line, the DAC unit bias and the buffer biases are held at vss, and
the outputs and the integrator states x and y are held at AGND by small switches (cell park).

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
| lp, bp, hp, notch | biquad | output | buffered outputs about AGND, each loaded by a 2 pF sampler; AGND in power-down |
| ap | biquad | output | buffered all-pass output about AGND, loaded by a 2 pF sampler; AGND while ap_on is low |
| f4 .. f0, t1 .. t3 | biquad | input | f0 code and Q thermometer, from biquad_ctrl |
| pd, ap_on | biquad | input | power-down and all-pass buffer on, from biquad_ctrl |
| wr | biquad_ctrl | input | write strobe, the only clock (20 ns minimum period) |
| rst_n | biquad_ctrl | input | asynchronous reset to code 16 and Q = 1 |
| f0_code[4:0] | biquad_ctrl | input | f0 code, f0 = f0(16) (16 + code) / 32 |
| q_code[1:0] | biquad_ctrl | input | Q code 0 to 3 for Q = 0.7, 1.0, 1.5 and 2.5 |
| power_down, all_pass | biquad_ctrl | input | power-down and all-pass bits, loaded with the codes; reset clears both |
| f[4:0], t[3:1] | biquad_ctrl | output | registered f0 code and Q thermometer |
| pd, ap_on | biquad_ctrl | output | registered power-down bit, and the all-pass bit forced low in power-down |

## Cells

| cell | contents |
|---|---|
| ota | weak-inversion NMOS input triplet (a unit pair between two 10:1 pairs, tails 2:3:3) of 5 um by 5 um units, PMOS mirrors halved at the outputs and a 2:1 HV NMOS mirror of 140 um2 units, cascoded outputs z and copy zc, 40 nA tail in HV half units of 200 um2 (w 20 um, l 10 um, two fingers), gm 150 nS |
| dda | unity-gain difference buffer w = z - n + p, two NMOS pairs into a folded cascode, 245 nA with its bias, bias and tail in HV units of 80 um2, 0.5 pF cmim at w, fb port for loop benches |
| vddda | one ota and one dda |
| vddda23 | VDDDA2 and VDDDA3 as one flat leaf with the dummies and ties of its drawing, written by `tools/make_vddda23.py` from ota and dda; the drawn core |
| f0dac | 5-bit binary current-steering DAC, (16 + code) units of 5 nA (160 nA at code 16), a quarter of the sum at each of five matched outputs (OTA2, OTA3, OTA4, OTA6 and the Q DAC); written by `tools/make_dacs.py` |
| qdac | k/15 of its input at two outputs (OTA1 and OTA5), k from the thermometer t1..t3, working at 4x the tail current, its legs sized against the integrators' excess phase at Q = 2.5; written by `tools/make_dacs.py` |
| qdec | kit standard cells, the static Q decode of the small-signal benches (the same map as biquad_ctrl's t outputs) |
| bias | copies of the reference on a gate line that power-down holds at vdd, DAC unit bias of ten 5 nA units, five buffer biases (the AP buffer's at full current only with ap_on, at a twentieth otherwise), cascode gates set by Rx in rhigh, thick-oxide switches that hold every bias line at its off rail in power-down |
| park | thick-oxide complements and small switches that hold LP, BP, HP, NOTCH, x and y at AGND in power-down and AP at AGND while ap_on is low |
| biquad | the analog section, with C1 = C2 = 24 pF cap_cmim, the Z load and the all-pass path (OTA5, OTA6 and the AP buffer, with the z3 load), every bottom plate on AGND, and estimated wire loads (x and y routed inside an AGND shield) |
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

Every figure comes from ngspice on the transistors at the corners tt (1.2 V, 27 C), slow (ss, 1.08
V, 0 C, worst-case passives) and fast (ff, 1.32 V, 70 C, best-case passives). Mismatch rows run the
same 20 fixed seeds at each corner named, and give the range over the seeds. Rows with a tt figure
alone are held at tt. Every binding row of the specification that runs on the transistors, every row
of the design review, the model's agreement with the transistors and the rows of the control logic
are met in the extracted run. The schematic run, made at tt alone this time, meets every row that it
measured and lost the operating point at one of the 32 codes of the Q sweep (see its table). The
crossings of the ranges, the 200-seed mismatch record and the large-signal range are recorded apart
(Crossings of the ranges, Mismatch record and Large-signal range, in doc/), each on a commit that it
names, before the core was redrawn, the capacitors moved to AGND, the copy outputs were trimmed for
the notch and the modes were added. The notch residue's rms over a held-out draw of 100 seeds at tt
reads -29.3 dB against the -34 dB asked (pending list, and Design failures, Notch residue short of
its target). The datasheet (doc/datasheet.rst) gives the figures of the extracted run with their
limits, the error budget of f0 and Q, the modes and the f0 code to choose over temperature.

### Schematic

Run: every bench of `signoff/biquad.toml` but the model, the logic's testbench and its flow, by
`signoff sim signoff/biquad.toml ... --schematic --corner tt --samples 0 -j 2` on commit f03f47a,
2026-12-25, 27 min 10 s on 2 cores beside the CI run. Every cell is its schematic, with junction
areas and the estimated wire loads of the top cell, and the func, supply and wake benches run the
synthesised control logic with a reset and two writes through wr. This run covers tt alone and
leaves the mismatch seeds out, for want of time in this change. One row is not measured on this
netlist: in the 32-code sweep the operating point at code 25 failed in gmin stepping and fell into
ngspice's 10 us transient fallback, while the extracted run converges at every code at every corner.
The pending list holds it, with the OTA4 loop's phase margin at fast on the schematic (54.9 degrees
on commit 2a1d1c6, not rerun).

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| main_tt, main_all: LP and HP selectivity, two tones (func) | >= 20 dB | 27.2 |  |  |
| f0_trimmed: f0 at the best code (trim) | 960 to 1040 Hz | 1001.2 |  |  |
| q_nominal: Q at Q = 1, code 16 (ac) | 0.75 to 1.25 | 1.043 |  |  |
| q_vs_code: Q change over 32 codes (qsweep) | < 10% | not measured (operating point lost at code 25) |  |  |
| lp_gain_100hz (ac) | 0 +-0.5 dB | 0.047 |  |  |
| thd_lp: 50 mV at 200 Hz (thd) | <= 2% | 0.015 |  |  |
| noise_tt, noise_stretch: LP, 100 Hz to 10 kHz (noise) | <= 300 (150) uVrms | 94.7 |  |  |
| supply_tt: code 16, Q = 1, from power-up (supply) | <= 3.3 uA | 2.511 |  |  |
| stability: worst of five buffers and the OTA4 and OTA6 loops (stab) | >= 55 deg | 56.7 |  |  |
| startup: outputs within 30 mV, supply within 5% (startup) | <= 5 ms | 0.153 |  |  |
| startup_late_reference: reference 200 us after the supply (startup) | <= 5 ms | 0.352 |  |  |
| startup_late_agnd: AGND 100 us and reference 200 us late (startup) | <= 5 ms | 0.355 |  |  |
| f0_code16: before the code is chosen (ac, stretch) | 800 to 1200 Hz | 971.2 |  |  |
| noise_all_outputs: worst of LP, BP, HP, NOTCH (noise) | <= 300 uVrms | 185.5 |  |  |
| notch_null (ac) | <= -20 dB | -44.6 |  |  |
| notch_pass_low, notch_pass_high: NOTCH at 100 Hz and 10 kHz (ac) | +-1 dB | -0.05, -0.37 |  |  |
| bp_peak: BP peak gain over Q (ac) | 0.9 to 1.1 | 0.995 |  |  |
| q_ratios: Q codes against 21:15:10:6 (ac) | <= 5% | 0.51 |  |  |
| lp_gain_1khz_large: 50 mV at 1 kHz below small signal (lp1k) | <= 0.5 dB | -0.06 |  |  |
| thd_lp_1khz: 50 mV at 1 kHz (lp1k) | <= 2% | 0.106 |  |  |
| ota_gmro: gm ro at z and zc (ota) | >= 100 | 40094 |  |  |
| dda_error: +-150 mV on z and on p (dda) | <= 1% | 0.25 |  |  |
| f0dac_dnl (f0dac) | <= 0.5 LSB | 0.001 |  |  |
| qdac_ratio (qdac) | <= 2% | 1.19 |  |  |
| qdac_diode_vds: smallest VDS/UT of a nA diode (qdac) | >= 4.6 | 8.5 |  |  |
| bias_rx_span: worst VDS/UT margin, Rx at 0.68x and 1.33x (bias) | >= 0 | 8.74 |  |  |
| agnd_rejection_100hz: AGND to the worst output, Q = 1 (reject) | <= -30 dB | -42.8 |  |  |
| agnd_rejection_1khz: AGND to the worst output, Q = 1 (reject) | <= -20 dB | -23.8 |  |  |
| vdd_rejection_1khz: vdd to the worst output, Q = 1 (reject) | <= -35 dB | -44.9 |  |  |
| vdd_rejection_10khz: vdd to the worst output, Q = 1 (reject) | <= -25 dB | -32.2 |  |  |
| power_down_supply: analog supply in power-down less the logic and the reference, power-down entered 40 us after reset (wake) | <= 20 nA | 1.46 |  |  |
| wake_up: from the write that clears power-down (wake) | <= 3 ms | 0.147 |  |  |
| main_after_wake: LP and HP selectivity after a wake-up (wake) | >= 20 dB | 27.2 |  |  |
| supply_all_pass: all-pass on, code 16, Q = 1 (wake) | <= 3.3 uA | 2.755 |  |  |
| all_pass_gain: AP from 100 Hz to 10 kHz, worst Q code (ac) | <= 1 dB off 0 dB | 0.40 |  |  |
| all_pass_phase: AP at f0, worst Q code (ac) | <= 10 deg off -180 | 5.2 |  |  |
| all_pass_noise: AP, 100 Hz to 10 kHz (noise) | <= 300 uVrms | 254.7 |  |  |

![LP, BP, HP and NOTCH at tt, schematic](doc/schematic/response_tt.png)

![BP at the four Q codes at tt, schematic](doc/schematic/q_codes_tt.png)

![AP gain and phase at the four Q codes at tt, schematic](doc/schematic/all_pass_tt.png)

![LP and HP outputs with 200 Hz and 5 kHz at the input, tt, schematic](doc/schematic/tones_tt.png)

![LP output noise density at tt, schematic](doc/schematic/noise_lp_tt.png)

### Extracted core

Run: `.ci/run` on a clean clone of commit f03f47a with an empty HOME, 2026-12-25, 33 min 16 s on 8
cores, with the wake-up record (datasheet, run I) and the schematic run on 3 and 2 of the cores for
most of it. Its `signoff run signoff/biquad.toml` printed SIGNOFF PASS (54 of 54 items in 1897 s of
simulation, and the three planted faults caught); the stretch row of the fixed-code drift is missed
as before and stands in the pending list. vddda23 is its layout, extracted with capacitance by
signoff from `build/gds/vddda23.gds`; the other cells are schematics with the estimated wire loads
of the top cell, and the control logic is its synthesised netlist of kit standard cells. The model
row compares the model with the whole circuit's AC at the 32 codes, and the logic rows come from
Icarus and from the stock flow, timed at slow and fast. The core was redrawn for the trimmed copy
outputs, and the new blocks change the order of the devices, so the 20 mismatch seeds here are other
draws than those of earlier runs.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| main_tt, main_all: LP and HP selectivity, two tones (func) | >= 20 dB | 27.0 | 26.7 | 26.7 |
| f0_trimmed: f0 at the best code (trim) | 960 to 1040 Hz | 991.9 | 1003.9 | 1007.4 |
| f0_trimmed_mismatch(_corners): 20 seeds (trim) | 960 to 1040 Hz | 984.8 to 1015.2 | 986.6 to 1013.6 | 987.4 to 1014.6 |
| q_nominal: Q at Q = 1, code 16 (ac) | 0.75 to 1.25 | 1.043 | 1.044 | 1.040 |
| q_nominal_mismatch(_corners): 20 seeds (ac) | 0.75 to 1.25 | 0.991 to 1.114 | 0.989 to 1.121 | 0.993 to 1.103 |
| q_vs_code: Q change over 32 codes (qsweep) | < 10% | 0.59 | 0.60 | 0.84 |
| lp_gain_100hz (ac) | 0 +-0.5 dB | 0.048 | 0.050 | 0.040 |
| thd_lp: 50 mV at 200 Hz (thd) | <= 2% | 0.016 | 0.017 | 0.019 |
| noise_tt, noise_stretch: LP, 100 Hz to 10 kHz (noise) | <= 300 (150) uVrms | 94.4 |  |  |
| supply_tt: code 16, Q = 1, from power-up (supply) | <= 3.3 uA | 2.511 |  |  |
| stability: worst of five buffers and the OTA4 and OTA6 loops (stab) | >= 55 deg | 62.3 | 63.3 | 61.1 |
| startup: outputs within 30 mV, supply within 5% (startup) | <= 5 ms | 0.153 | 0.185 | 0.112 |
| startup_late_reference: reference 200 us after the supply (startup) | <= 5 ms | 0.351 | 0.383 | 0.310 |
| startup_late_agnd: AGND 100 us and reference 200 us late (startup) | <= 5 ms | 0.354 | 0.386 | 0.314 |
| f0_code16: before the code is chosen (ac, stretch) | 800 to 1200 Hz | 962.1 | 945.4 | 948.7 |
| noise_all_outputs: worst of LP, BP, HP, NOTCH (noise) | <= 300 uVrms | 185.0 |  |  |
| notch_null (ac) | <= -20 dB | -58.0 | -51.0 | -49.6 |
| notch_null_mismatch: 20 seeds (ac) | <= -20 dB | -50.4 to -27.8 | -46.1 to -26.9 | -48.9 to -29.4 |
| notch_pass_low, notch_pass_high: NOTCH at 100 Hz and 10 kHz (ac) | +-1 dB | -0.05, -0.47 | -0.05, -0.46 | -0.06, -0.53 |
| notch_pass_low_mismatch, notch_pass_high_mismatch: 20 seeds (ac) | +-1 dB | -0.22 to 0.18; -0.74 to -0.14 | -0.24 to 0.19; -0.76 to -0.11 | -0.22 to 0.14; -0.77 to -0.22 |
| bp_peak: BP peak gain over Q (ac) | 0.9 to 1.1 | 0.995 | 0.996 | 0.994 |
| q_ratios: Q codes against 21:15:10:6 (ac) | <= 5% | 0.50 | 0.59 | 0.51 |
| q_ratios_mismatch: 20 seeds (ac) | <= 5% | 0.32 to 2.55 | 0.29 to 3.00 | 0.21 to 2.35 |
| lp_gain_1khz_large: 50 mV at 1 kHz below small signal (lp1k) | <= 0.5 dB | -0.07 | -0.04 | -0.08 |
| thd_lp_1khz: 50 mV at 1 kHz (lp1k) | <= 2% | 0.104 | 0.109 | 0.107 |
| ota_gmro: gm ro at z and zc (ota) | >= 100 | 40094 | 50802 | 14003 |
| ota_copy_match: copy against main gm, 20 seeds (ota) | <= 5% | 0.08 to 3.27 | 0.16 to 3.45 | 0.02 to 3.00 |
| dda_error: +-150 mV on z and on p (dda) | <= 1% | 0.25 | 0.47 | 0.23 |
| f0dac_dnl (f0dac) | <= 0.5 LSB | 0.001 | 0.001 | 0.001 |
| qdac_ratio (qdac) | <= 2% | 1.19 | 1.49 | 1.44 |
| qdac_diode_vds: smallest VDS/UT of a nA diode (qdac) | >= 4.6 | 8.5 | 11.8 | 5.5 |
| bias_rx_span: worst VDS/UT margin, Rx at 0.68x and 1.33x (bias) | >= 0 | 8.74 | 8.91 | 4.24 |
| agnd_rejection_100hz: AGND to the worst output, Q = 1 (reject) | <= -30 dB | -42.4 | -42.9 | -41.0 |
| agnd_rejection_1khz: AGND to the worst output, Q = 1 (reject) | <= -20 dB | -23.5 | -24.2 | -22.7 |
| vdd_rejection_1khz: vdd to the worst output, Q = 1 (reject) | <= -35 dB | -47.0 | -47.8 | -45.1 |
| vdd_rejection_10khz: vdd to the worst output, Q = 1 (reject) | <= -25 dB | -31.6 | -32.4 | -30.4 |
| power_down_supply: analog supply in power-down less the logic and the reference, power-down entered 40 us after reset (wake) | <= 20 nA | 1.50 | 0.51 | 10.52 |
| wake_up: from the write that clears power-down (wake) | <= 3 ms | 0.148 | 0.184 | 0.104 |
| main_after_wake: LP and HP selectivity after a wake-up (wake) | >= 20 dB | 27.0 | 26.7 | 26.7 |
| supply_all_pass: all-pass on, code 16, Q = 1 (wake) | <= 3.3 uA | 2.755 | 2.735 | 2.901 |
| all_pass_gain: AP from 100 Hz to 10 kHz, worst Q code (ac) | <= 1 dB off 0 dB | 0.51 | 0.51 | 0.57 |
| all_pass_gain_mismatch: AP at Q = 1, 20 seeds (ac) | <= 1.5 dB off 0 dB | 0.27 to 0.81 | 0.29 to 0.85 | 0.33 to 0.78 |
| all_pass_phase: AP at f0, worst Q code (ac) | <= 10 deg off -180 | 5.3 | 4.9 | 5.8 |
| all_pass_noise: AP, 100 Hz to 10 kHz (noise) | <= 300 uVrms | 254.0 |  |  |
| model_f0: model f0 against the transistors, worst of 32 codes (model) | <= 5% | 0.25 | 0.34 | 0.82 |
| logic_bench: failures of the testbench around the model (ctrl_tb) | 0 | 0 |  |  |
| logic_reset: outputs unknown after reset (ctrl_tb) | 0 | 0 |  |  |
| logic_route: routing, antenna and electrical violations (ctrl_flow) | 0 | 0 |  |  |
| logic_setup: worst setup slack at slow and fast, 5% derate (ctrl_flow) | >= 0 ns | 4.429 |  |  |
| logic_hold: worst hold slack at slow and fast, 5% derate (ctrl_flow) | >= 0 ns | 0.845 |  |  |

![LP, BP, HP and NOTCH at tt, extracted core](doc/extracted/response_tt.png)

![BP at the four Q codes at tt, extracted core](doc/extracted/q_codes_tt.png)

![AP gain and phase at the four Q codes at tt, extracted core](doc/extracted/all_pass_tt.png)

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

### Modes

In a power-down entered 40 us after reset, before the section has started (run of the Extracted core
table, bench wake), the analog section draws 1.50, 0.51 and 10.52 nA at tt, slow and fast beyond the
logic's own supply and the 50 nA reference, which keeps flowing into the iref pin at its running
level. Entered from the running state it draws more at first, above 20 nA, while the OTA tail mirror
gates discharge. The control logic, which holds the codes, leaks 4.2, 0.3 and 149.3 nA. A write that
clears power-down brings every output within 30 mV and the supply within 5% of final in 0.148, 0.184
and 0.104 ms, and the two-tone function then reads 27.0, 26.7 and 26.7 dB in the same transient.
With the all-pass on the section draws 2.755, 2.735 and 2.901 uA at code 16 and Q = 1.

The all-pass output was chosen among three formations. NOTCH - BP is an all-pass at Q = 1 only,
since BP peaks at Q (+8 dB at f0 at Q = 2.5). 2 NOTCH - IN holds at every Q, but it doubles NOTCH's
noise (354.5 uVrms against the 300 uVrms row) and reads 1 - 2r at f0 for a notch residue r. Over the
20 seeds at Q = 1 in the same run, 2 NOTCH - IN strays up to 1.46 / 1.48 / 1.46 dB from 0 dB at tt /
slow / fast and NOTCH - BP up to 1.14 / 1.23 / 0.99 dB, against 0.81 / 0.85 / 0.78 dB for the
formation built (figures formed from the ac bench's tables, with IN taken as the source). IN - 2X/Q
formed in current would need a second copy output of OTA2 in the drawn core. The section forms NOTCH
- BP/Q, with BP/Q in current through OTA5 and OTA6, which holds at every Q by the same current ratio
that sets Q: its gain stays within 0.51 / 0.51 / 0.57 dB of 0 dB from 100 Hz to 10 kHz at tt / slow
/ fast over the four Q codes, its phase at f0 within 5.3 / 4.9 / 5.8 degrees of -180, and its noise
is 254.0 uVrms at tt, for 154 nA of OTA5 and OTA6 whenever the section runs and about 0.25 uA more
with the all-pass on.

### Model and control logic

The model (model/biquad_model.sv) takes its parameters from block runs at the corner of each run:
the f0 DAC's base current and bit weights at each output, the OTA's gm per unit current and mirror
delay, gm ro, the Q DAC ratios, C1, C2 and the loads of nodes x and y. Its f0 agrees with the whole
circuit's AC within 0.25, 0.34, 0.82% over the 32 codes at tt, slow and fast (row model_f0, extracted
run). It has the section's modes: in power-down every output and both integrator states sit at
AGND and resume from there (the transistors' wake-up time is not modelled), and its all-pass output
is NOTCH - BP/Q with the model's own currents. `make model` runs its testbench in Icarus and in
Verilator, which print the same f0 and Q, measured from the time response, at codes 0, 16 and 31
and every Q code, the all-pass gain and phase at five frequencies at every Q code, and a wake-up
from power-down. Every parameter has a physical range (temperature -40 to 125 C, DAC currents 0.1
nA to 1 uA, C1 and C2 1 to 100 pF, gm ro 10 to 1e7 and the others), and a value outside it, a
decimal comma, a repeated or missing name, Q ratios out of order, a value that is not a number or
an unconnected temperature stops both simulators with an error that names the parameter and its
line; `make model` checks that both refuse each case in tests/cases/ with the same lines. A byte
order mark ahead of the file is read past. The model bench runs the 32 codes in eight groups on up
to four workers, with ngspice's stderr in a log of its own. With the parameter files of the
extracted run, `make codes` gives the f0 code to choose at 0, 27 and 70 C at each corner (f0 code
table, in doc/).

The control logic synthesises to ten flip-flops and seven gates of the kit's standard cells. The
testbench around the model (tb/ctrl_tb.sv) writes every code at every Q setting in each of the four
modes, a wake-up, 200 back-to-back writes at the 20 ns minimum period with random mode bits, unknown
data without a strobe and writes during reset, and checks the registers and the model after each,
with no failure. The reset test finds no unknown output after reset from unknown inputs. The stock
flow routes the block (41 cells besides fill) with no violation, and times it at slow (1.08 V, 125
C) and fast (1.32 V, -40 C) with a 5% derate: worst setup slack 4.429 ns (recovery of rst_n at
slow), worst hold slack 0.845 ns.

### Supply and noise by block

The supply bench also prints the current of each block, summed from the channel currents of its
transistors on vdd (tt, code 16, Q = 1, all-pass off, extracted run). The drawn core's devices are
renumbered in its extracted netlist, so its current (OTA2, OTA3, DDA2, DDA3) is the total less every
other block, together with the control logic. The control logic's supply is also metered on its own
(4.1 nA, leakage). The f0 DAC's share includes the tail currents that it delivers to the OTAs,
and the bias block's share includes the reference and the five DDA bias currents.

| block | bias | f0dac | qdac | ota1 | ota4 | ota5 | ota6 | dda1, dda4 each | dda5 (off) | park | core and logic | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nA | 404 | 555 | 301 | 77 | 77 | 77 | 77 | 195 | 11.4 | 0.02 | 540 | 2511 |

The noise bench prints each block's share of the output noise. With the extracted core (run of the
Extracted core table), the core gives 84.5 and OTA1 42.0 uVrms of the 94.4 uVrms at LP. The AP
output reads 254.0 uVrms with the all-pass on, against 177.2 at NOTCH.

The plots are drawn by `tools/plot_response.py` from the ac, func and noise runs at tt of the run
named above each table. The THD against amplitude is a record with the extracted core alone
(Large-signal range, in doc/).

The stretch row for the fixed-code drift is missed by design: with a fixed reference and weak-
inversion pairs, f0 follows 1/UT, so the f0 code must be chosen again when the temperature changes.
Code 16 chosen at 27 C gives 1051.5 Hz at 0 C and 846.8 Hz at 70 C with the extracted core, in the
run of the Extracted core table. Every unmet or unbuilt item is listed in `signoff/pending`, which
CI prints.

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
configurations print SIGNOFF PASS; the list still holds the unmet stretch rows, the notch residue's
rms, the schematic's phase margin and Q sweep, the power-down entered from the running state, the
own rule script and the kit's KLayout LVS deck, under keys of the project's own.

The main job, a whole-circuit simulation at the typical corner (two tones into the clocked
samplers, with the control logic reset and written through wr), is

    make main

It draws the core first if it is not drawn. The func bench took 4 min 10 s at tt on one core of a
shared machine (commit 6522ff4). It now runs with trtol = 1, as the power-up benches do, since the
writes through wr restart every tail current, and that doubled its time from 1 min 49 s.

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
| `make crossings` | the block benches and the power-up and wake benches at the crossings of the ranges, outside CI (Crossings of the ranges, in doc/) |
| `make mismatch` | 200 fixed seeds of the ac and trim benches at each corner, outside CI (Mismatch record, in doc/) |
| `make range` | LP THD and gain against input amplitude at 200 Hz and 1 kHz, with the noise, at tt, outside CI (Large-signal range, in doc/) |
| `make wakeup` | the wake bench at slow and Q code 3 over the 20 seeds, and seed 90, outside CI (the datasheet's Unmet and estimated items) |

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
