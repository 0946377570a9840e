bode-biquad datasheet
=====================

bode-biquad is a second-order gm-C filter section for the front end of a wearable heart-sound and
bio-acoustic sensor on IHP SG13G2. It runs from one 1.2 V supply on 2.51 uA, takes a 50 nA
reference and a 0.6 V analog ground (AGND) from the chip, and gives low-pass (LP), band-pass (BP),
high-pass (HP) and notch (NOTCH) outputs about AGND, and an all-pass output (AP) when it is asked
for. A 5-bit code sets the pole frequency f0 in proportion to 16 plus the code, about 1 kHz at the
chosen code, and a 2-bit code sets Q to 0.7, 1.0, 1.5 or 2.5 without moving f0. In power-down the
section draws no current from the reference beyond the reference itself, holds its outputs at AGND
and keeps its codes.

The filter is an Akerberg-Mossberg loop of three voltage differencing differential difference
amplifiers (VDDDA). Each VDDDA is a weak-inversion OTA with a current output and a unity-gain
difference buffer. OTA2 and OTA3 integrate onto C1 and C2 (24 pF cap_cmim each) and OTA1 damps the
loop at node Z. A fourth VDDDA loads Z with 1/gm, so that Z carries the exact high-pass signal, and
sums Z and Y into the notch output. A second damping OTA and a second gm load form -BP/Q, which a
fifth buffer adds to NOTCH for the all-pass output. The OTAs take their tail currents from one f0
DAC, the two damping OTAs through the Q DAC, so f0 = gm / (2 pi C) and
Q = gm2 / gm1 = 15 / k for k = 21, 15, 10 and 6. Q is a current ratio and holds across the f0
codes. The codes are written into the control logic (biquad_ctrl) by a write strobe, which is the
only clock of the section.

The section comes as the views below. The chip instantiates the first two side by side, with f,
t, pd and ap_on of the logic wired to the section.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - view
     - contents
   * - biquad
     - analog section, a SPICE subcircuit of kit devices (cells/biquad.sp and its blocks), with the
       core of OTA2, OTA3 and their buffers drawn as vddda23
   * - biquad_ctrl
     - control logic, synthesisable SystemVerilog (rtl/biquad_ctrl.sv), ten flip-flops on kit
       standard cells, placed and routed by the kit's stock OpenROAD flow
   * - biquad_model
     - real-number SystemVerilog model of the analog section (model/biquad_model.sv) for system
       simulation in Icarus Verilog and Verilator

Block diagram
-------------

::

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

Pins
----

.. list-table:: Analog section (biquad)
   :header-rows: 1
   :widths: 18 12 70

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.2 V supply and ground
   * - agnd
     - input
     - 0.6 V analog ground, reference of every signal and bottom plate of C1, C2 and the Z
       capacitor (about 48.3 pF), which the chip's AGND driver must hold
   * - iref
     - input
     - 50 nA reference current, sunk by the chip's bias
   * - in
     - input
     - signal input, driven through 100 kOhm
   * - lp, bp, hp, notch
     - output
     - buffered outputs about AGND, for a 2 pF sampler each; held at AGND in power-down
   * - ap
     - output
     - buffered all-pass output about AGND, for a 2 pF sampler; held at AGND while ap_on is low
   * - f4 .. f0
     - input
     - f0 code from biquad_ctrl
   * - t1, t2, t3
     - input
     - Q thermometer from biquad_ctrl
   * - pd
     - input
     - power-down from biquad_ctrl, active high
   * - ap_on
     - input
     - all-pass buffer on, from biquad_ctrl (low in power-down)

.. list-table:: Control logic (biquad_ctrl)
   :header-rows: 1
   :widths: 18 12 70

   * - pin
     - direction
     - function
   * - wr
     - input
     - write strobe, the only clock; the codes are loaded on its rising edge
   * - rst_n
     - input
     - asynchronous reset, active low; returns code 16 and Q = 1
   * - f0_code[4:0]
     - input
     - f0 code, f0 = f0(16) (16 + code) / 32
   * - q_code[1:0]
     - input
     - Q code 0 to 3 for Q = 0.7, 1.0, 1.5 and 2.5
   * - f[4:0]
     - output
     - registered f0 code, to f4 .. f0 of biquad
   * - t[3:1]
     - output
     - registered Q thermometer, to t3 .. t1 of biquad
   * - power_down
     - input
     - power-down bit, loaded with the codes
   * - all_pass
     - input
     - all-pass bit, loaded with the codes
   * - pd
     - output
     - registered power-down bit, to pd of biquad
   * - ap_on
     - output
     - registered all-pass bit, forced low while pd is high, to ap_on of biquad

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - condition
     - min
     - typ
     - max
   * - supply vdd (V)
     - 1.08
     - 1.2
     - 1.32
   * - temperature (C)
     - 0
     - 27
     - 70
   * - AGND (V)
     -
     - 0.6
     -
   * - reference current iref (nA)
     -
     - 50
     -
   * - input source resistance (kOhm)
     -
     - 100
     -
   * - load on each output (pF, sampler)
     -
     - 2
     -

The corners named below are tt (typical process, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, worst-case
resistors, capacitors and bipolars) and fast (ff, 1.32 V, 70 C, best-case passives).

Electrical characteristics
--------------------------

Every figure is marked with its source: extracted (ngspice on the transistors, with the core
vddda23 as its extracted layout and the other blocks as schematics with estimated wire loads),
schematic (every block as its schematic) or model (biquad_model with the parameters of the same
corner's block runs). The runs are listed under Runs. Mismatch figures give the range over the
fixed seeds.

.. list-table:: Extracted, run A (the model row compares the model with the extracted circuit)
   :header-rows: 1
   :widths: 24 22 16 10 10 10 8

   * - parameter
     - conditions
     - limit
     - tt
     - slow
     - fast
     - unit
   * - Supply current
     - code 16, Q = 1, from power-up
     - at most 3.3 uA
     - 2.511
     -
     -
     - uA
   * - Supply current, all-pass on
     - code 16, Q = 1
     - at most 3.3 uA
     - 2.755
     - 2.735
     - 2.901
     - uA
   * - Analog supply in power-down
     - less the logic and the reference, power-down entered 40 us after reset
     - at most 20 nA
     - 1.50
     - 0.51
     - 10.52
     - nA
   * - Wake-up time
     - from the write that clears power-down
     - at most 3 ms
     - 0.148
     - 0.184
     - 0.104
     - ms
   * - f0 before the code is chosen (stretch)
     - code 16
     - 800 to 1200 Hz
     - 962.1
     - 945.4
     - 948.7
     - Hz
   * - f0 at the best code
     - Q = 1
     - 960 to 1040 Hz
     - 991.9
     - 1003.9
     - 1007.4
     - Hz
   * - f0 at the best code, 20 seeds
     - Q = 1
     - 960 to 1040 Hz
     - 984.8 to 1015.2
     - 986.6 to 1013.6
     - 987.4 to 1014.6
     - Hz
   * - Q at the Q = 1 setting
     - code 16, untrimmed
     - 0.75 to 1.25
     - 1.043
     - 1.044
     - 1.040
     -
   * - Q at the Q = 1 setting, 20 seeds
     - code 16, untrimmed
     - 0.75 to 1.25
     - 0.991 to 1.114
     - 0.989 to 1.121
     - 0.993 to 1.103
     -
   * - Q change over the 32 codes
     - Q = 1
     - under 10 %
     - 0.59
     - 0.60
     - 0.84
     - %
   * - Q settings against 21:15:10:6
     - code 16, worst of four
     - at most 5 %
     - 0.50
     - 0.59
     - 0.51
     - %
   * - Q settings against 21:15:10:6, 20 seeds
     - code 16, worst of four
     - at most 5 %
     - 0.32 to 2.55
     - 0.29 to 3.00
     - 0.21 to 2.35
     - %
   * - LP gain at 100 Hz
     -
     - 0 +-0.5 dB
     - 0.048
     - 0.050
     - 0.040
     - dB
   * - LP THD, 50 mV peak at 200 Hz
     -
     - at most 2 %
     - 0.016
     - 0.017
     - 0.019
     - %
   * - LP THD, 50 mV peak at 1 kHz
     -
     - at most 2 %
     - 0.104
     - 0.109
     - 0.107
     - %
   * - LP compression, 50 mV peak at 1 kHz
     - below the small-signal gain
     - at most 0.5 dB
     - -0.07
     - -0.04
     - -0.08
     - dB
   * - LP output noise
     - 100 Hz to 10 kHz
     - at most 300 (150 stretch) uVrms
     - 94.4
     -
     -
     - uVrms
   * - Worst output noise of LP, BP, HP, NOTCH
     - 100 Hz to 10 kHz
     - at most 300 uVrms
     - 185.0
     -
     -
     - uVrms
   * - AP output noise
     - 100 Hz to 10 kHz, all-pass on
     - at most 300 uVrms
     - 254.0
     -
     -
     - uVrms
   * - Selectivity of LP and HP
     - 200 Hz and 5 kHz, 25 mV each
     - at least 20 dB
     - 27.0
     - 26.7
     - 26.7
     - dB
   * - Selectivity after a power-down and wake-up
     - same transient, all-pass on
     - at least 20 dB
     - 27.0
     - 26.7
     - 26.7
     - dB
   * - Notch depth at f0
     -
     - at most -20 dB
     - -58.0
     - -51.0
     - -49.6
     - dB
   * - Notch depth at f0, 20 seeds
     -
     - at most -20 dB
     - -50.4 to -27.8
     - -46.1 to -26.9
     - -48.9 to -29.4
     - dB
   * - NOTCH gain at 100 Hz
     -
     - +-1 dB
     - -0.05
     - -0.05
     - -0.06
     - dB
   * - NOTCH gain at 10 kHz
     -
     - +-1 dB
     - -0.47
     - -0.46
     - -0.53
     - dB
   * - BP peak gain over Q
     -
     - 0.9 to 1.1
     - 0.995
     - 0.996
     - 0.994
     -
   * - AP gain, 100 Hz to 10 kHz
     - distance from 0 dB, worst Q code
     - at most 1 dB
     - 0.51
     - 0.51
     - 0.57
     - dB
   * - AP gain at Q = 1, 20 seeds
     - distance from 0 dB
     - at most 1.5 dB
     - 0.27 to 0.81
     - 0.29 to 0.85
     - 0.33 to 0.78
     - dB
   * - AP phase at f0
     - distance from -180 deg, worst Q code
     - at most 10 deg
     - 5.3
     - 4.9
     - 5.8
     - deg
   * - Phase margin, worst loop
     - five buffers, OTA4 and OTA6 loops
     - at least 55 deg
     - 62.3
     - 63.3
     - 61.1
     - deg
   * - Start-up time
     - 10 us supply ramp
     - at most 5 ms
     - 0.153
     - 0.185
     - 0.112
     - ms
   * - Start-up time, late reference
     - reference 200 us after the supply
     - at most 5 ms
     - 0.351
     - 0.383
     - 0.310
     - ms
   * - Start-up time, late AGND
     - AGND 100 us, reference 200 us late
     - at most 5 ms
     - 0.354
     - 0.386
     - 0.314
     - ms
   * - Model f0 against the transistors
     - worst of 32 codes
     - at most 5 %
     - 0.25
     - 0.34
     - 0.82
     - %

.. list-table:: Schematic, run G
   :header-rows: 1
   :widths: 24 22 16 10 10 10 8

   * - parameter
     - conditions
     - limit
     - tt
     - slow
     - fast
     - unit
   * - Supply current
     - code 16, Q = 1, from power-up
     - at most 3.3 uA
     - 2.511
     -
     -
     - uA
   * - Supply current, all-pass on
     - code 16, Q = 1
     - at most 3.3 uA
     - 2.755
     -
     -
     - uA
   * - Analog supply in power-down
     - less the logic and the reference, power-down entered 40 us after reset
     - at most 20 nA
     - 1.46
     -
     -
     - nA
   * - Wake-up time
     - from the write that clears power-down
     - at most 3 ms
     - 0.147
     -
     -
     - ms
   * - f0 before the code is chosen (stretch)
     - code 16
     - 800 to 1200 Hz
     - 971.2
     -
     -
     - Hz
   * - f0 at the best code
     - Q = 1
     - 960 to 1040 Hz
     - 1001.2
     -
     -
     - Hz
   * - Q at the Q = 1 setting
     - code 16, untrimmed
     - 0.75 to 1.25
     - 1.043
     -
     -
     -
   * - Q settings against 21:15:10:6
     - code 16, worst of four
     - at most 5 %
     - 0.51
     -
     -
     - %
   * - LP gain at 100 Hz
     -
     - 0 +-0.5 dB
     - 0.047
     -
     -
     - dB
   * - LP THD, 50 mV peak at 200 Hz
     -
     - at most 2 %
     - 0.015
     -
     -
     - %
   * - LP THD, 50 mV peak at 1 kHz
     -
     - at most 2 %
     - 0.106
     -
     -
     - %
   * - LP compression, 50 mV peak at 1 kHz
     - below the small-signal gain
     - at most 0.5 dB
     - -0.06
     -
     -
     - dB
   * - LP output noise
     - 100 Hz to 10 kHz
     - at most 300 (150 stretch) uVrms
     - 94.7
     -
     -
     - uVrms
   * - Worst output noise of LP, BP, HP, NOTCH
     - 100 Hz to 10 kHz
     - at most 300 uVrms
     - 185.5
     -
     -
     - uVrms
   * - AP output noise
     - 100 Hz to 10 kHz, all-pass on
     - at most 300 uVrms
     - 254.7
     -
     -
     - uVrms
   * - Selectivity of LP and HP
     - 200 Hz and 5 kHz, 25 mV each
     - at least 20 dB
     - 27.2
     -
     -
     - dB
   * - Selectivity after a power-down and wake-up
     - same transient, all-pass on
     - at least 20 dB
     - 27.2
     -
     -
     - dB
   * - Notch depth at f0
     -
     - at most -20 dB
     - -44.6
     -
     -
     - dB
   * - NOTCH gain at 100 Hz
     -
     - +-1 dB
     - -0.05
     -
     -
     - dB
   * - NOTCH gain at 10 kHz
     -
     - +-1 dB
     - -0.37
     -
     -
     - dB
   * - BP peak gain over Q
     -
     - 0.9 to 1.1
     - 0.995
     -
     -
     -
   * - AP gain, 100 Hz to 10 kHz
     - distance from 0 dB, worst Q code
     - at most 1 dB
     - 0.40
     -
     -
     - dB
   * - AP phase at f0
     - distance from -180 deg, worst Q code
     - at most 10 deg
     - 5.2
     -
     -
     - deg
   * - Phase margin, worst loop
     - five buffers, OTA4 and OTA6 loops
     - at least 55 deg
     - 56.7
     -
     -
     - deg
   * - Start-up time
     - 10 us supply ramp
     - at most 5 ms
     - 0.153
     -
     -
     - ms
   * - Start-up time, late reference
     - reference 200 us after the supply
     - at most 5 ms
     - 0.352
     -
     -
     - ms
   * - Start-up time, late AGND
     - AGND 100 us, reference 200 us late
     - at most 5 ms
     - 0.355
     -
     -
     - ms

Run G covers tt alone. Its 32-code sweep lost the operating point at code 25, so the Q change over the codes is not measured on the schematic, while the extracted run converges at every code. The pending list holds it, with the OTA4 loop's phase margin on the schematic at fast (54.9 degrees on commit 2a1d1c6, not rerun).

The logic's own supply is 4.1 nA at tt (leakage, metered in the supply bench of run A). Code 16
chosen at 27 C gives 1051.5 Hz at 0 C and 846.8 Hz at 70 C at tt (stretch row of the fixed-code
drift, unmet, run A).

.. list-table:: Further figures, tt
   :header-rows: 1
   :widths: 46 34 20

   * - parameter
     - value
     - source
   * - Q at the four Q codes, code 16
     - 0.744, 1.043, 1.556 and 2.604
     - extracted, run A
   * - Input at 1 % LP THD
     - 435 mV peak at 200 Hz, 91 mV peak at 1 kHz
     - extracted, run C
   * - Dynamic range (LP at 1 % THD over the LP noise)
     - 70.4 dB at 200 Hz, 55.6 dB at 1 kHz
     - extracted, run C
   * - f0 of the model at code 16
     - 960.3 Hz (transistors 962.1 Hz)
     - model, run A

AGND and supply rejection
~~~~~~~~~~~~~~~~~~~~~~~~~

C1, C2 and the Z capacitor take AGND as their bottom plate, so a common move of AGND moves every
output with it. The tables give the gain from a ripple source to each output taken about AGND, with
the input source riding on AGND for the AGND figures, at code 16 (bench reject). The rows hold the
worst output at Q = 1.

.. list-table:: Ripple to each output at Q = 1, dB, tt / slow / fast (extracted, run A)
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - source, frequency
     - LP
     - BP
     - HP
     - NOTCH
     - limit (worst)
   * - AGND, 100 Hz
     - -42.4 / -42.9 / -41.0
     - -64.5 / -64.6 / -58.7
     - -64.8 / -63.0 / -69.3
     - -44.3 / -44.7 / -42.8
     - at most -30
   * - AGND, 1 kHz
     - -23.5 / -24.2 / -22.7
     - -23.9 / -24.4 / -23.0
     - -27.3 / -28.0 / -26.0
     - -35.9 / -37.2 / -36.0
     - at most -20
   * - AGND, 10 kHz
     - -14.4 / -14.4 / -14.1
     - -13.0 / -13.1 / -12.5
     - -7.9 / -8.3 / -7.2
     - -7.9 / -8.3 / -7.3
     - none
   * - vdd, 100 Hz
     - -66.8 / -67.9 / -52.4
     - -78.7 / -76.8 / -64.6
     - -83.3 / -82.7 / -69.2
     - -68.0 / -69.2 / -54.1
     - none
   * - vdd, 1 kHz
     - -47.0 / -47.8 / -45.1
     - -49.0 / -49.5 / -47.1
     - -48.5 / -48.9 / -46.6
     - -58.4 / -60.2 / -57.1
     - at most -35
   * - vdd, 10 kHz
     - -57.2 / -58.4 / -55.9
     - -47.7 / -48.7 / -46.6
     - -31.6 / -32.4 / -30.4
     - -31.6 / -32.4 / -30.4
     - at most -25

.. list-table:: Ripple at 1 kHz against the Q code, dB, tt (extracted, run F)
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Q code (Q)
     - AGND to LP
     - AGND to BP
     - AGND to HP
     - AGND to NOTCH
     - vdd, worst
   * - 0 (0.7)
     - -25.2
     - -26.3
     - -30.4
     - -35.6
     - -49.3
   * - 1 (1.0)
     - -23.6
     - -24.4
     - -27.4
     - -36.2
     - -47.3
   * - 2 (1.5)
     - -21.3
     - -21.8
     - -23.8
     - -37.3
     - -44.6
   * - 3 (2.5)
     - -18.1
     - -18.2
     - -19.3
     - -39.8
     - -40.9

Around f0 the AGND figures are set by the load that x and y still carry to vss, about 1.0 and
0.6 pF of gate and junction capacitance. Each injects -sC times the AGND move, so AGND reaches LP
at f0 as about Q Cx/C1 + (1 + jQ) Cy/C2, which grows with Q: -18.1 dB at Q = 2.5 (run F), against
the 20 dB that the row holds at Q = 1 alone. At 10 kHz LP and BP are limited by each buffer's
output impedance (about 1.1 Mohm) into its 2 pF sampler on vss, and HP and NOTCH by the gate load
of OTA4 at z on vss. The supply ripple enters at the filter nodes, not at the buffers, and HP and
NOTCH follow z at 10 kHz. The AGND pin carries about 48.3 pF to the filter nodes, which the chip's
AGND driver must hold. Its own noise reaches every output about vss at about unity gain. For a
converter that samples about AGND it cancels in the low band only: at code 16 and Q = 1 AGND reaches
HP above -20 dB from 2.3 kHz, HP and NOTCH at -5 to -9 dB at 10 kHz, and every output at -3 to 0 dB
from 20 to 100 kHz. From 100 Hz to 10 kHz the AGND driver may have 3.03 to 3.90 uV/rtHz of white
noise before the section's output noise grows by 10%, but only 182 to 305 nV/rtHz if a 16 kHz
sampler folds the band up to 100 kHz into the signal. These figures come from the probes of the
design review on commit 7dda505, before the modes were added (Design review, case 32), and stand
until the assembled section is measured. The bench's AGND is an ideal source behind
1 kOhm, so the AGND driver's noise is not in the noise rows.

.. list-table:: Over 200 seeds (extracted, run D)
   :header-rows: 1
   :widths: 34 22 22 22

   * - parameter
     - tt
     - slow
     - fast
   * - f0 at the best code (960 to 1040 Hz)
     - 980.0 to 1017.6 Hz
     - 983.0 to 1016.0 Hz
     - 983.3 to 1015.5 Hz
   * - Q at the Q = 1 setting (0.75 to 1.25)
     - 0.952 to 1.107
     - 0.948 to 1.115 (199 seeds)
     - 0.957 to 1.095
   * - worst notch depth at f0 (at most -20 dB)
     - -20.2 dB
     - -19.8 dB (two seeds miss)
     - -20.7 dB
   * - seeds within every row of the specification
     - 200
     - 199
     - 200

Typical curves
--------------

The curves are from the tt runs of run A, with the core extracted, unless the caption says
otherwise.

.. figure:: extracted/response_tt.png

   LP, BP, HP and NOTCH at code 16, Q = 1 (extracted, run A).

.. figure:: extracted/q_codes_tt.png

   BP at the four Q codes, code 16 (extracted, run A).

.. figure:: extracted/thd_vs_amplitude.png

   LP THD against input amplitude at 200 Hz and at 1 kHz (extracted, run C).

.. figure:: extracted/noise_lp_tt.png

   LP output noise density at code 16, Q = 1 (extracted, run A). The shaded band is the 100 Hz to
   10 kHz integral.

.. figure:: extracted/tones_tt.png

   LP and HP with 200 Hz and 5 kHz at the input, through the samplers (extracted, run A).

The same curves on the schematic netlist (run G):

.. figure:: schematic/response_tt.png

   LP, BP, HP and NOTCH at code 16, Q = 1 (schematic, run G).

.. figure:: schematic/q_codes_tt.png

   BP at the four Q codes, code 16 (schematic, run G).

.. figure:: schematic/noise_lp_tt.png

   LP output noise density at code 16, Q = 1 (schematic, run G).

.. figure:: schematic/tones_tt.png

   LP and HP with 200 Hz and 5 kHz at the input, through the samplers (schematic, run G).

.. figure:: vddda23_layout.png

   The drawn core vddda23 (OTA2, OTA3, DDA2 and DDA3), 212.4 by 280.7 um (59,635 um2), every matched
   group about one centroid.

Control interface
-----------------

biquad_ctrl holds four registers, written together on the rising edge of wr. Its outputs change only
on that edge, so the DACs never see a half-written code. Reset leaves the section running at code 16
and Q = 1 with the all-pass off, so a chip that never writes gets a working filter.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 50

   * - register
     - bits
     - reset
     - function
   * - f
     - 5
     - 16
     - f0 code; f0 = f0(16) (16 + code) / 32
   * - t
     - 3
     - 3'b011
     - Q thermometer t[3:1]: q code 0 gives 3'b111, 1 gives 3'b011, 2 gives 3'b001 and 3 gives 3'b000
   * - pd
     - 1
     - 0
     - power-down: every current taken from the reference stops, and the outputs and the integrator
       states are held at AGND
   * - ap_on
     - 1
     - 0
     - all-pass buffer on; registered as all_pass and not power_down, so it is low in power-down

.. list-table:: Timing at the pins of biquad_ctrl
   :header-rows: 1
   :widths: 50 15 35

   * - parameter
     - min
     - note
   * - wr period (ns)
     - 20
     - timing constraint of the flow
   * - f0_code, q_code, power_down, all_pass set-up before the rising edge of wr (ns)
     - 5
     -
   * - f0_code, q_code, power_down, all_pass hold after the rising edge of wr (ns)
     - 1
     -
   * - rst_n release before the rising edge of wr (ns)
     - 5
     - recovery
   * - rst_n release after the rising edge of wr (ns)
     - 1
     - removal

rst_n is asserted asynchronously and can be held low while the supply ramps. The routed block
meets these constraints at the slow corner (1.08 V, 125 C Liberty) and at the fast corner (1.32 V,
-40 C) with a 5% derate on every cell and net delay. The worst setup slack is 4.429 ns
(recovery of rst_n at slow), the worst hold slack 0.845 ns (slow), and the routed block of 41 cells
besides fill (ten flip-flops) has no routing, antenna, slew, capacitance or fanout violation (run A).

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

A write with power_down set stops every current that the section takes from the reference: the
copies of the reference lose their gate line, which is held at vdd, and the DAC unit bias and the
five buffer biases are held at vss, so the f0 DAC, the Q DAC and every buffer stop with them, and
every OTA tail stops as its mirror gate discharges. The reference diode stays on the iref pin, so
the chip's 50 nA keeps flowing into iref at its running level (about 0.6 V at slow) and the pin
needs no recharge at wake-up. LP, BP, HP, NOTCH and AP are held at AGND through small switches,
which suits a converter shared with other channels, and the integrator states x and y are held at
AGND too, so a wake-up starts from the state that a power-up starts from. The registers keep their
codes.

.. list-table:: Power-down and wake-up (bench wake, run A)
   :header-rows: 1
   :widths: 52 12 12 12 12

   * - figure
     - limit
     - tt
     - slow
     - fast
   * - Analog supply in power-down (nA)
     - at most 20
     - 1.50
     - 0.51
     - 10.52
   * - Logic supply in power-down, holding the codes (nA)
     - none
     - 4.2
     - 0.3
     - 149.3
   * - Wake-up time (ms)
     - at most 3
     - 0.148
     - 0.184
     - 0.104
   * - Selectivity after the wake-up (dB)
     - at least 20
     - 27.0
     - 26.7
     - 26.7
   * - Supply current, all-pass on (uA)
     - at most 3.3
     - 2.755
     - 2.735
     - 2.901

The analog figure is the supply current less the logic's own supply and the reference, taken over
0.8 to 0.95 ms of a power-down that starts 40 us after reset, before the section has started. A
power-down entered from the running state draws more at first and exceeds the 20 nA limit, because
power-down does not hold the gates of the OTA tail mirrors, which discharge through their own
diodes, so the current falls with time. The logic's standard cells leak while they hold the codes,
and that leakage is given apart. The wake-up is counted from the write that clears power-down until
every output is within 30 mV and the supply current within 5% of its value 3 ms later, and the
two-tone function is then read as in the func bench, in the same transient. The bench wakes the
section with the all-pass on, so its supply figure is the one of that mode.

All-pass output
~~~~~~~~~~~~~~~

A write with all_pass set powers the AP buffer and releases AP from AGND. The output is

    AP = NOTCH - BP / Q = (s^2 - s w0 / Q + w0^2) / (s^2 + s w0 / Q + w0^2)

about AGND, an all-pass at every Q code. BP / Q is formed in current: OTA5 is a second damping OTA,
biased from a second output of the Q DAC as OTA1 is, and it drives BP into OTA6, a second gm load
biased as OTA4, so the node between them (z3) carries -BP / Q with the same current ratio that sets
Q. The AP buffer (DDA5) adds z3 to NOTCH. OTA5 reads BP at the BP buffer's output, so that no gate
is added at the integrating node x. OTA5 and OTA6 run whenever the section runs, and the AP buffer
follows all_pass: with the all-pass off it keeps a twentieth of its bias (about 10 nA) and its
output is held at AGND (see Design failures, Operating point lost with the all-pass path off).


Choosing the f0 code
--------------------

The f0 code is the only trim of the filter. f0 at a fixed code depends on the process, on C1 and C2,
and on temperature, because the reference current is fixed and the OTAs work in weak inversion, so
gm follows 1/UT. The code must be chosen at start-up and chosen again when the temperature moves.
A step of the code moves f0 by 1/(16 + code) of f0, about 3% at the codes that reach 1 kHz, so the
best code leaves at most half a step, about 1.5%, of quantisation.

The code can be found by the chip with a test tone at 1 kHz (the phase of LP against the input is
-90 degrees at f0, and BP peaks there), or taken from the table below for the measured temperature.
The table gives the code that puts f0 closest to 1 kHz at Q = 1, from the model with the parameters
of each corner's block runs (run B), beside the code that the trim bench finds on the transistors
with the extracted core (run A at each corner's own temperature, run E at the other two).

.. list-table:: Code to choose for f0 nearest 1 kHz, Q = 1: model (run B) and transistors (runs A and E)
   :header-rows: 1
   :widths: 16 28 28 28

   * - corner
     - 0 C
     - 27 C
     - 70 C
   * - tt
     - 14 (extracted: 14, 986.8 Hz)
     - 17 (extracted: 17, 992.5 Hz)
     - 22 (extracted: 22, 1004.6 Hz)
   * - slow
     - 18 (extracted: 18, 1005.4 Hz)
     - 21 (extracted: 21, 1000.8 Hz)
     - 26 (extracted: 26, 999.0 Hz)
   * - fast
     - 11 (extracted: 11, 997.2 Hz)
     - 14 (extracted: 14, 1012.3 Hz)
     - 18 (extracted: 18, 1008.4 Hz)

The model and the transistors choose the same code in each of the nine cases. The f0 code table (in
doc/) gives f0 at each of these codes and the model's Q at every Q code.

Code 16, chosen at 27 C at tt, gives 1052.1 Hz at 0 C and 847.3 Hz at 70 C with the extracted core
(run A), and 1056.2 and 840.7 Hz in the model (run B). The section therefore does not hold f0 within
1 kHz +-4% over temperature with a fixed code, and the stretch row for the fixed-code drift stays
unmet by design.

Error budget of f0 and Q
------------------------

The terms below are each marked as before or after the code is chosen. Before the choice, f0 carries
every term. After it, the quantisation and the residual of the matched terms remain, while the
process, capacitor and temperature terms are taken out by the code, as long as the code is chosen
again when the temperature moves. Q has no trim, so each of its terms stands before and after the
choice. The model terms are from the tt parameter file of run B, each taken as the change of the
model's f0 or Q when that term is removed.

.. list-table:: f0
   :header-rows: 1
   :widths: 36 12 34 18

   * - term
     - choice
     - size
     - source
   * - gm per unit current and C1, C2 alone, code 16
     - before
     - 993.6 Hz (-0.6 %)
     - model, tt
   * - load of x and y (OTA gates and wiring, 1.10 and 0.76 pF)
     - before
     - -3.7 %
     - model, tt
   * - mirror delay of the OTAs (excess phase)
     - before
     - +0.5 %
     - model, tt
   * - gm ro of the OTAs
     - before
     - below 0.01 %
     - model, tt
   * - process, supply and capacitor corners, code 16
     - before
     - 962.6, 946.8 and 949.6 Hz at tt, slow and fast (-3.7 to -5.3 %)
     - extracted, run A
   * - crossing of fast transistors with worst-case passives, code 16
     - before
     - 786.9 Hz (-21 %)
     - extracted, crossings run
   * - temperature 0 to 70 C at a fixed code, tt
     - before, and after unless the code is chosen again
     - 1052.1 Hz at 0 C and 847.3 Hz at 70 C (+9.3 % and -12.0 % against 962.6 Hz at 27 C)
     - extracted, run A
   * - mismatch, code 16, 200 seeds at tt
     - before
     - 867.8 to 1086.4 Hz (standard deviation 4.1 %)
     - extracted, run D
   * - quantisation at the best code
     - after
     - at most half a step, 1.5 % at code 17
     - design
   * - DAC differential nonlinearity
     - after
     - 0.001 LSB
     - extracted, run A
   * - f0 at the best code over the corners
     - after
     - 992.5, 1005.4 and 1008.4 Hz at codes 17, 18 and 18 (tt, slow, fast), and 985.1 to
       1015.5 Hz over the 20 seeds at each corner
     - extracted, run A
   * - f0 at the best code, 200 seeds at each corner
     - after
     - 980.0 to 1017.6 Hz at tt (standard deviation 0.85 %), 983.0 to 1016.0 Hz at slow, 983.3
       to 1015.5 Hz at fast
     - extracted, run D

.. list-table:: Q at the Q = 1 setting (no trim, so every term stands before and after the choice)
   :header-rows: 1
   :widths: 46 36 18

   * - term
     - size
     - source
   * - Q DAC ratio k/15
     - -0.3 % (ratio 1.003)
     - model, tt
   * - load of x and y
     - +0.7 %
     - model, tt
   * - mirror delay of the OTAs (excess phase)
     - +1.5 %
     - model, tt
   * - gm ro of the OTAs
     - below 0.1 %
     - model, tt
   * - process, supply and temperature corners
     - 1.018, 1.019 and 1.016 at tt, slow and fast
     - extracted, run A
   * - change over the 32 f0 codes
     - 0.60 to 0.82 %
     - extracted, run A
   * - mismatch, 200 seeds at tt
     - 0.952 to 1.107 (standard deviation 2.6 %)
     - extracted, run D

Over the seeds, f0 at code 16 spreads far more than Q. A shift common to the four tail currents,
which come from one DAC, moves f0 and leaves Q, and the choice of the code takes it out of f0. The
record was not split by device group, so the share of each group in that spread is not known.

Using the section
-----------------

At power-up, hold rst_n low while vdd ramps. The logic then holds code 16 and Q = 1, and the
section settles within 0.19 ms of the supply (outputs within 30 mV, supply current within
5%). Then write the chosen f0 code and the Q code with one wr edge. A code change moves the DAC
currents at once. The filter settles with its own time constant, Q / (pi f0), about 0.3 ms at Q = 1.

Drive the input through 100 kOhm about AGND. The LP output stays within 1% THD up to 435 mV peak
input at 200 Hz, but only up to 91 mV peak at 1 kHz, where the input OTA sees the input plus the fed-back
output (run C). Size the input for the band of interest.

Unmet and estimated items
-------------------------

- f0 at a fixed code over temperature (stretch): unmet by design, as described under Choosing the
  f0 code.
- f0 at code 16 at the crossing of fast transistors with worst-case passives (ff, 1.32 V, 70 C):
  786.9 Hz, below the stretch limit of 800 Hz. The code recovers it (code 25, 1006.0 Hz).
- The output noise is from .noise with the samplers tracking. ngspice has no periodic noise
  analysis, so the noise of the clocked samplers is an estimate.
- Over 200 seeds (run D), the project's own notch rows are missed in a few seeds, while the 20
  seeds of run A meet them. The notch depth at f0 reaches -19.8 and -20.0 dB in seeds 164 and 170
  at slow (limit -20 dB), and NOTCH at 10 kHz reads -1.03, -1.07 and -1.02 dB in seed 171 at tt,
  slow and fast (limit +-1 dB). Seed 90 at slow gave no figure at Q code 3, because the ac bench's
  operating point settled with the bias off. A power-up transient of that seed at Q code 3 reached
  the normal operating point. Every seed with a figure meets the specification's rows for f0 and
  Q.
- On the schematic netlist (run G, tt alone) the 32-code sweep lost its operating point at code 25, so the Q change over the codes is not measured there, and the OTA4 loop's phase margin read 54.9 degrees at fast on the schematic of commit 2a1d1c6 and was not rerun at fast. The extracted run, which signs off, meets both rows at every corner.
- The notch residue at f0 over a held-out draw of 100 seeds at tt (run H) has an rms of -29.3 dB
  against the -34 dB asked (mean -32.0 dB, worst -21.9 dB), so a few parts in a thousand may miss
  the -20 dB of the notch row (Design failures, Notch residue short of its target).
- The wake-up record at slow and Q code 3 (run I): over the 20 seeds the wake-up takes 0.293 to 0.339 ms (limit 3 ms), the two-tone selectivity after it reads 25.0 to 27.9 dB and the analog power-down current 0.26 to 0.83 nA. Seed 90, rerun from the deck of seed 1 with that seed, wakes in 0.320 ms and reads 26.3 dB. Every seed leaves the all-off state. The circuit has changed since the 200-seed record, so seed 90 now draws other devices than it did there.
- The power-down figures hold for a power-down entered 40 us after reset. Entered from the running
  state, power-down exceeds the 20 nA limit at first (Power-down and wake-up), and no bench of the
  project measures that entry yet.
- The control logic's power is taken from the transistors (the supply bench meters the logic's own
  supply). The flow's own power report was not used.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - run
     - what was run
   * - A
     - ``.ci/run`` on a clean clone of commit f03f47a with an empty HOME, 2026-12-25, 33 min 16 s
       on 8 cores, with the wake-up record (run I) and the schematic run (run G) on 3 and 2 of the
       cores for most of it. Its ``signoff run signoff/biquad.toml`` printed SIGNOFF PASS (54 of 54
       items in 1897 s of simulation, and the three planted faults caught), and
       ``signoff run signoff/core.toml`` SIGNOFF PASS (two planted faults caught). The core is its
       extracted layout; the other analog blocks are schematics with estimated wire loads.
   * - B
     - ``make codes`` on the model bench's parameter files of run A (tt, slow and fast), which
       writes the f0 code table; its transistor columns are those of the runs that it names.
   * - C
     - ``make range`` (LP THD and gain against amplitude at 200 Hz and 1 kHz, and the noise) at tt
       on the circuit of commit b04f37e, 2026-12-25 (Large-signal range, in doc/). That circuit
       predates the redrawn core, the capacitors on AGND, the larger DDA and OTA sink units and the
       modes of run A.
   * - D
     - ``make mismatch`` (200 fixed seeds of the ac and trim benches at tt, slow and fast) on the
       circuit of commit b04f37e, 2026-12-25 (Mismatch record, in doc/), before the core was
       redrawn and its DDA and OTA sink units made larger, so its notch figures are those of the
       older circuit. The seeds of the two runs draw different devices, so seed k of the two differs.
   * - E
     - the trim bench at the other two temperatures of each corner, by ``signoff sim
       signoff/biquad.toml trim --corner CORNER --at temp=T1,T2`` on a clean clone of commit
       2a1d1c6, 2026-12-25, the extracted core as in run A. Only the nominal figures are used. At
       slow and 27 C the operating point of mismatch sample 3 was still in gmin stepping after
       15 minutes, and that run was ended, so the slow run has no mismatch figures.
   * - F
     - ``signoff sim signoff/biquad.toml reject --corner tt --at qcode=0,1,2,3`` on commit 2a1d1c6,
       2026-12-25, the extracted core as in run A.
   * - G
     - every bench of ``signoff/biquad.toml`` but the model, the logic's testbench and its flow, by
       ``signoff sim signoff/biquad.toml ... --schematic --corner tt --samples 0 -j 2`` on commit
       f03f47a, 2026-12-25, 27 min 10 s on 2 cores beside the CI run. Every cell is its schematic.
       Only tt and no mismatch seeds were run, for want of time in this change.
   * - H
     - ``signoff sim signoff/biquad.toml ac --corner tt --samples 100 --seed 7321`` on commit f77d381,
       2026-12-25, the extracted core: the held-out draw of the notch residue (rms -29.3 dB, mean
       -32.0 dB, worst -21.9 dB). That commit lacks the modes of run A, which add no device to the
       notch's path.
   * - I
     - ``make wakeup`` on the circuit of commit f03f47a (slow, Q code 3, 20 seeds, and seed 90
       by rerunning the deck of seed 1 with that seed), 2026-12-25.
   * - crossings
     - ``make crossings`` on commit df2ab9d (Crossings of the ranges, in doc/), on the circuit
       before the redrawn core, the capacitors on AGND and the larger DDA and OTA sink units.
