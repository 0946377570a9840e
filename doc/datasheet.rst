bode-biquad datasheet
=====================

bode-biquad is a second-order gm-C filter section for the front end of a wearable heart-sound and
bio-acoustic sensor on IHP SG13G2. It runs from one 1.2 V supply on 2.27 uA, takes a 50 nA
reference and a 0.6 V analog ground (AGND) from the chip, and gives low-pass (LP), band-pass (BP),
high-pass (HP) and notch (NOTCH) outputs about AGND. A 5-bit code sets the pole frequency f0 in
proportion to 16 plus the code, about 1 kHz at the chosen code, and a 2-bit code sets Q to 0.7,
1.0, 1.5 or 2.5 without moving f0.

The filter is an Akerberg-Mossberg loop of three voltage differencing differential difference
amplifiers (VDDDA). Each VDDDA is a weak-inversion OTA with a current output and a unity-gain
difference buffer. OTA2 and OTA3 integrate onto C1 and C2 (24 pF cap_cmim each) and OTA1 damps the
loop at node Z. A fourth VDDDA loads Z with 1/gm, so that Z carries the exact high-pass signal, and
sums Z and Y into the notch output. All four
OTAs take their tail currents from one f0 DAC, OTA1 through the Q DAC, so f0 = gm / (2 pi C) and
Q = gm2 / gm1 = 15 / k for k = 21, 15, 10 and 6. Q is a current ratio and holds across the f0
codes. The codes are written into the control logic (biquad_ctrl) by a write strobe, which is the
only clock of the section.

The section comes as the views below. The chip instantiates the first two side by side, with f
and t of the logic wired to the section.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - view
     - contents
   * - biquad
     - analog section, a SPICE subcircuit of kit devices (cells/biquad.sp and its blocks), with the
       core of OTA2, OTA3 and their buffers drawn as vddda23
   * - biquad_ctrl
     - control logic, synthesisable SystemVerilog (rtl/biquad_ctrl.sv), eight flip-flops on kit
       standard cells, placed and routed by the kit's stock OpenROAD flow
   * - biquad_model
     - real-number SystemVerilog model of the analog section (model/biquad_model.sv) for system
       simulation in Icarus Verilog and Verilator

Block diagram
-------------

::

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
     - buffered outputs about AGND, for a 2 pF sampler each
   * - f4 .. f0
     - input
     - f0 code from biquad_ctrl
   * - t1, t2, t3
     - input
     - Q thermometer from biquad_ctrl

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
     - 2.267
     -
     -
     - uA
   * - f0 before the code is chosen (stretch)
     - code 16
     - 800 to 1200 Hz
     - 962.6
     - 946.8
     - 949.6
     - Hz
   * - f0 at the best code
     - Q = 1
     - 960 to 1040 Hz
     - 992.5
     - 1005.4
     - 1008.4
     - Hz
   * - f0 at the best code, 20 seeds
     - Q = 1
     - 960 to 1040 Hz
     - 986.2 to 1015.5
     - 985.1 to 1015.5
     - 986.4 to 1014.9
     - Hz
   * - Q at the Q = 1 setting
     - code 16, untrimmed
     - 0.75 to 1.25
     - 1.018
     - 1.019
     - 1.016
     -
   * - Q at the Q = 1 setting, 20 seeds
     - code 16, untrimmed
     - 0.75 to 1.25
     - 0.989 to 1.114
     - 0.988 to 1.123
     - 0.989 to 1.101
     -
   * - Q change over the 32 codes
     - Q = 1
     - under 10 %
     - 0.60
     - 0.62
     - 0.82
     - %
   * - Q settings against 21:15:10:6
     - code 16, worst of four
     - at most 5 %
     - 2.13
     - 1.87
     - 2.07
     - %
   * - LP gain at 100 Hz
     -
     - 0 +-0.5 dB
     - 0.046
     - 0.048
     - 0.038
     - dB
   * - LP THD, 50 mV peak at 200 Hz
     - transient
     - at most 2 %
     - 0.017
     - 0.017
     - 0.019
     - %
   * - LP THD, 50 mV peak at 1 kHz
     - transient
     - at most 2 %
     - 0.102
     - 0.105
     - 0.105
     - %
   * - LP compression, 50 mV peak at 1 kHz
     - against small signal
     - at most 0.5 dB
     - -0.07
     - -0.04
     - -0.08
     - dB
   * - LP output noise
     - 100 Hz to 10 kHz, .noise
     - at most 300 uVrms (150 stretch)
     - 94.2
     -
     -
     - uVrms
   * - Worst output noise of LP, BP, HP, NOTCH
     - 100 Hz to 10 kHz, .noise
     - at most 300 uVrms
     - 185.6
     -
     -
     - uVrms
   * - Selectivity of LP and HP
     - 200 Hz and 5 kHz tones, with the logic
     - at least 20 dB
     - 27.1
     - 26.8
     - 26.8
     - dB
   * - Notch depth at f0
     - code 16
     - at most -20 dB
     - -31.5
     - -30.4
     - -29.9
     - dB
   * - Notch depth at f0, 20 seeds
     - code 16
     - at most -20 dB
     - -37.6 to -24.1
     - -48.5 to -23.1
     - -36.9 to -25.1
     - dB
   * - NOTCH gain at 100 Hz
     -
     - -1 to 1 dB
     - -0.05
     - -0.05
     - -0.06
     - dB
   * - NOTCH gain at 10 kHz
     -
     - -1 to 1 dB
     - -0.38
     - -0.37
     - -0.44
     - dB
   * - BP peak gain over Q
     -
     - 0.9 to 1.1
     - 0.996
     - 0.996
     - 0.994
     -
   * - Phase margin, worst loop
     - four buffers into their samplers, OTA4 at Z
     - at least 55 deg
     - 62.1
     - 63.2
     - 60.9
     - deg
   * - Start-up time
     - outputs within 30 mV, supply within 5 %
     - at most 5 ms
     - 0.155
     - 0.184
     - 0.122
     - ms
   * - Model f0 against the transistors
     - worst of the 32 codes, Q = 1
     - at most 5 %
     - 0.22
     - 0.37
     - 0.74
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
     - not measured
     -
     -
     - uA
   * - f0 before the code is chosen (stretch)
     - code 16
     - 800 to 1200 Hz
     - 971.7
     - 955.0
     - 959.5
     - Hz
   * - f0 at the best code
     - Q = 1
     - 960 to 1040 Hz
     - 1001.8
     - 1014.1
     - 989.2
     - Hz
   * - f0 at the best code, 20 seeds
     - Q = 1
     - 960 to 1040 Hz
     - 991.0 to 1013.8
     - 987.1 to 1013.0
     - 985.8 to 1014.9
     - Hz
   * - Q at the Q = 1 setting
     - code 16, untrimmed
     - 0.75 to 1.25
     - 1.018
     - 1.020
     - 1.015
     -
   * - Q at the Q = 1 setting, 20 seeds
     - code 16, untrimmed
     - 0.75 to 1.25
     - 0.963 to 1.079
     - 0.959 to 1.084
     - 0.966 to 1.070
     -
   * - Q change over the 32 codes
     - Q = 1
     - under 10 %
     - 0.57
     - 0.58
     - 0.91
     - %
   * - Q settings against 21:15:10:6
     - code 16, worst of four
     - at most 5 %
     - 2.08
     - 1.82
     - 1.89
     - %
   * - LP gain at 100 Hz
     -
     - 0 +-0.5 dB
     - 0.045
     - 0.047
     - 0.034
     - dB
   * - LP THD, 50 mV peak at 200 Hz
     - transient
     - at most 2 %
     - 0.015
     - 0.015
     - 0.019
     - %
   * - LP THD, 50 mV peak at 1 kHz
     - transient
     - at most 2 %
     - 0.104
     - 0.102
     - 0.111
     - %
   * - LP compression, 50 mV peak at 1 kHz
     - against small signal
     - at most 0.5 dB
     - -0.06
     - -0.03
     - -0.07
     - dB
   * - LP output noise
     - 100 Hz to 10 kHz, .noise
     - at most 300 uVrms (150 stretch)
     - 94.6
     -
     -
     - uVrms
   * - Worst output noise of LP, BP, HP, NOTCH
     - 100 Hz to 10 kHz, .noise
     - at most 300 uVrms
     - 186.1
     -
     -
     - uVrms
   * - Selectivity of LP and HP
     - 200 Hz and 5 kHz tones, with the logic
     - at least 20 dB
     - 27.3
     - 26.9
     - 27.0
     - dB
   * - Notch depth at f0
     - code 16
     - at most -20 dB
     - -31.5
     - -35.7
     - -32.9
     - dB
   * - Notch depth at f0, 20 seeds
     - code 16
     - at most -20 dB
     - -38.7 to -23.7
     - -38.7 to -22.9
     - -38.1 to -24.5
     - dB
   * - NOTCH gain at 100 Hz
     -
     - -1 to 1 dB
     - -0.05
     - -0.05
     - -0.06
     - dB
   * - NOTCH gain at 10 kHz
     -
     - -1 to 1 dB
     - -0.28
     - -0.28
     - -0.32
     - dB
   * - BP peak gain over Q
     -
     - 0.9 to 1.1
     - 0.995
     - 0.996
     - 0.994
     -
   * - Phase margin, worst loop
     - four buffers into their samplers, OTA4 at Z
     - at least 55 deg
     - 56.5
     - 58.0
     - 54.9 (missed)
     - deg
   * - Start-up time
     - outputs within 30 mV, supply within 5 %
     - at most 5 ms
     - not measured
     - not measured
     - 0.127
     - ms

On the schematic netlist (run G) the OTA4 loop's phase margin misses at fast, since the schematic
lacks the wiring that the drawn core adds at z, and the supply and startup benches stopped at the
reference pin at tt (startup also at slow), so those figures are not measured there. The pending
list holds both. The extracted run, which signs off, meets every row.

The logic's own supply is 3.3 nA at tt (leakage, metered in the supply bench of run A). Code 16
chosen at 27 C gives 1052.1 Hz at 0 C and 847.3 Hz at 70 C at tt (stretch row of the fixed-code
drift, unmet, run A).

.. list-table:: Further figures, tt
   :header-rows: 1
   :widths: 46 34 20

   * - parameter
     - value
     - source
   * - Q at the four Q codes, code 16
     - 0.726, 1.018, 1.535 and 2.599
     - extracted, run A
   * - Input at 1 % LP THD
     - 435 mV peak at 200 Hz, 91 mV peak at 1 kHz
     - extracted, run C
   * - Dynamic range (LP at 1 % THD over the LP noise)
     - 70.4 dB at 200 Hz, 55.6 dB at 1 kHz
     - extracted, run C
   * - f0 of the model at code 16
     - 961.1 Hz (transistors 962.6 Hz)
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
     - -66.0 / -67.4 / -58.7
     - -65.7 / -63.7 / -70.1
     - -44.3 / -44.8 / -42.9
     - at most -30
   * - AGND, 1 kHz
     - -23.6 / -24.4 / -22.8
     - -24.4 / -24.9 / -23.5
     - -27.4 / -28.1 / -26.1
     - -36.2 / -37.5 / -36.2
     - at most -20
   * - AGND, 10 kHz
     - -14.4 / -14.4 / -14.1
     - -14.0 / -14.0 / -13.7
     - -7.9 / -8.3 / -7.2
     - -8.0 / -8.3 / -7.3
     - none
   * - vdd, 100 Hz
     - -66.9 / -68.1 / -52.6
     - -77.3 / -76.0 / -63.3
     - -83.0 / -82.2 / -69.4
     - -68.3 / -69.6 / -54.4
     - none
   * - vdd, 1 kHz
     - -47.3 / -48.2 / -45.4
     - -49.9 / -50.5 / -48.0
     - -48.8 / -49.2 / -46.9
     - -58.9 / -60.7 / -57.6
     - at most -35
   * - vdd, 10 kHz
     - -57.5 / -58.7 / -56.3
     - -50.7 / -51.8 / -49.6
     - -31.9 / -32.6 / -30.7
     - -31.9 / -32.7 / -30.8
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
AGND driver must hold, and its own noise now reaches every output about vss at about unity gain,
while it cancels for a converter that samples about AGND. The bench's AGND is an ideal source
behind 1 kOhm, so the AGND driver's noise is not in the noise rows.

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

biquad_ctrl holds two registers, written together on the rising edge of wr. Its outputs change only
on that edge, so the DACs never see a half-written code.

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

.. list-table:: Timing at the pins of biquad_ctrl
   :header-rows: 1
   :widths: 50 15 35

   * - parameter
     - min
     - note
   * - wr period (ns)
     - 20
     - timing constraint of the flow
   * - f0_code, q_code set-up before the rising edge of wr (ns)
     - 5
     -
   * - f0_code, q_code hold after the rising edge of wr (ns)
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
-40 C) with a 5% derate on every cell and net delay. The worst setup slack is 4.597 ns
(recovery of rst_n at slow), the worst hold slack 0.843 ns (slow), and the routed block of 33 cells
besides fill has no routing, antenna, slew, capacitance or fanout violation (run A).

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
- On the schematic netlist (run G), the OTA4 loop's phase margin reads 54.9 degrees at fast, below
  55, and the supply and startup benches stop at the reference pin at tt (startup also at slow).
  The extracted run, which signs off, meets both rows at every corner.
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
     - ``.ci/run`` on a clean clone of commit 2a1d1c6 with an empty HOME, 2026-12-25, 12 min 49 s
       on 8 cores. Its ``signoff run signoff/biquad.toml`` printed SIGNOFF PASS (43 of 43 items,
       three planted faults caught), and ``signoff run signoff/core.toml`` SIGNOFF PASS (two planted
       faults caught). The core is its extracted layout; the other analog blocks are schematics with
       estimated wire loads.
   * - B
     - ``make codes`` on the model bench's parameter files of run A (tt, slow and fast), which
       writes the f0 code table.
   * - C
     - ``make range`` (LP THD and gain against amplitude at 200 Hz and 1 kHz, and the noise) at tt
       on the circuit of commit b04f37e, 2026-12-25 (Large-signal range, in doc/). That circuit
       predates the redrawn core, the capacitors on AGND and the larger DDA and OTA sink units of
       run A.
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
       ``signoff sim signoff/biquad.toml ... --schematic -j 8`` on a clean clone of commit 2a1d1c6,
       2026-12-25, 555 s on 8 cores. Every cell is its schematic.
   * - crossings
     - ``make crossings`` on commit df2ab9d (Crossings of the ranges, in doc/), on the circuit
       before the redrawn core, the capacitors on AGND and the larger DDA and OTA sink units.
