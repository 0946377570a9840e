Design failures
===============

Each failure met while bringing up the circuit, with its cause and its fix.

Operating point lost in one mismatch sample
-------------------------------------------

In sample 6 of the ac bench the operating point failed in both gmin stepping modes, and ngspice
fell back on a transient operating point that ended with the DAC unit bias at 0.16 V and every tail
off. The filter then had no gain and the post script stopped at a peak on the edge of the sweep.
The cause is the number of high-impedance nA nodes, which the solver can't settle from zero. The
benches now give nodesets for vbn, vcn, vcp and the signal nodes. Start-up from a supply ramp is
judged by the startup bench alone, which uses no nodeset.

Time step too small during the supply ramp
------------------------------------------

The supply and startup transients stopped near 90 us with the time step collapsing at the reference
pin, and the func bench did the same near 49 us at the fast corner. Three changes were made. The
reference is sunk by an HV NMOS mirror in the benches, so the pin can't be pulled far below ground
while the supply is low. The largest time step is 2 us instead of 10 us, which cured the stops at
tt. The pin carries a 100 fF estimated wire load in the top cell, which cured the stop at fast. The
mechanism behind the last stop was not isolated.

The power-up benches also started from an operating point with the supply at 0 V, which ngspice
reached only by its transient fallback. They now start with every node at 0 V (uic), which is the
state of a power-up.

With that start the func bench stopped again at the reference pin, near 51 us at tt and 42 us at
fast, while node Z still sat at the supply rail during the power-up. A 1 us time step passed at
tt and was not tried at the other corners. An LV mirror in the bench passed at tt and stopped at
fast, and it raised the reference far above 50 nA, so it was dropped. The func bench now starts from its operating
point at full supply with the codes set and the samplers tracking, and power-up is judged by the
startup and supply benches alone.

Held nodes floating with the sampler switch open
------------------------------------------------

The stab bench's second pass, with every sampler switch open, found no operating point and measured
nothing. The 2 pF hold capacitors then hang on off switches alone. A 1 Gohm resistor from each held
node to AGND gives it a DC level; at the loop's crossover it is far above the impedance of the
capacitor.

Noise run of the dda bench with its loop opened
-----------------------------------------------

The dda bench's noise analysis failed to converge while the 1 GH choke that opens the loop for the
gain runs was still in place. The bench now holds a second buffer with fb tied to w for the noise
run. Its first noise figure read as 6.7 mV because the integrated noise was squared again. ngspice
gives onoise_total in volts rms.

Flattened core with mangled parameters
--------------------------------------

The first vddda23 written by the flattening script carried prefixed parameter names, because the
script split comments at ';' while the cells use '$'. The script now takes either mark, and the
tests compare the committed cell with a fresh one.

Bench reference counted in the supply current
---------------------------------------------

The first supply figure (2.28 uA at tt) held the 50 nA that sets the bench's reference mirror,
because that current was drawn from the same supply source as the biquad. The set current now
comes from ground, and the supply figure is 2.23 uA. The per-block print showed the 50 nA as the
only large remainder.

Per-device noise totals of the kit transistors
----------------------------------------------

ngspice itemises the integrated noise of each device and of each of its sources. For the kit's
OSDI transistors the device's own total came out far above the rss of its sources (856 uV against
23 uV for one fold source of DDA3), so block shares summed from device totals exceeded the output
noise. The shares are now summed from the single sources, whose rss equals onoise_total, and the
measurement fails where they don't agree within 1%.

Notch lost under mismatch
-------------------------

Over the 20-seed mismatch set the notch of the first cut reached only -13.1 dB at f0 in one seed,
and NOTCH at 10 kHz left +-1 dB in three to four seeds a corner. Both follow from the ratio of
OTA2's copy gm to OTA4's gm, which sets the HP gain and places the null at f0 sqrt(gm4/gm2), and
from OTA1's and OTA2's copy outputs against their main outputs. A short deck of the bias, the f0
DAC and three OTAs, with the mismatch of one group of devices switched on at a time, gave the
spread of that ratio as 6.4% (one sigma, 20 seeds), made up of the OTA tails (2.9%), the input
triplet (2.8%), the NMOS output mirror (2.5%), the f0 DAC outputs (0.9%) and the PMOS mirrors
(0.8%). The HV devices of the nA mirrors have twice the threshold mismatch of LV ones, and LV NMOS
can't stand in for them, since an LV NMOS of W = 1 um and L = 10 um leaks 1.2 nA at fast.

The first attempt made the tail units 20 um by 10 um (two fingers), the triplet units 4 um by
4 um and the f0 DAC output devices four times larger: 3.3% over 60 seeds. The second added a 2:1
NMOS output mirror, with two diode units at twice the current, so that its gate pole rose and the
units could grow to 7 um: 2.9% over 60 seeds, with the OTA's output pole at 153 kHz and 9.6 nA more
per OTA. Any further area in the output mirrors lowers that pole, which the Q ratios can't afford.
The notch rows over the 20 seeds then read, on the schematic: null -20.5 dB worst at tt, -21.8 dB
at slow and -22.8 dB at fast, NOTCH at 10 kHz -0.69 dB worst (runs of the ac bench with 20 samples
at each corner, before the layout). With the extracted core the null read -19.95 dB in one seed at
slow (the first whole run on a clean clone), so the row failed.

The third attempt made the tail units 40 um by 10 um (four fingers) and the triplet units 5 um by
5 um: 2.4% over 60 seeds, with the output pole unchanged at 154 kHz. Wider NMOS mirror units gave
2.2% but moved that pole to 140 kHz, so they were left out. The larger triplet adds gate capacitance
at Z, and the cmim at Z went down to 0.26 pF. Z's pole, which is also the crossover of the OTA4
loop, sets both the null of the nominal circuit (about -30 dB, a quadrature term f0/fz) and the
loop's phase margin (59.7 degrees at fast on the schematic, 64.2 with the extracted core), so it
can't move much either way. With the extracted core the null then reads -21.05 dB worst over the 60
runs and NOTCH at 10 kHz -0.80 dB worst (a run of the ac and stab benches with 20 samples at every
corner, before the whole run).

Z pole lowered by the larger triplet
------------------------------------

The 4 um by 4 um triplet units add about 0.4 pF of gate capacitance at Z through OTA4's inputs.
The Z pole fell and NOTCH at 10 kHz read -0.43 dB at tt (it was -0.32 dB). The cmim at Z went
from 0.5 to 0.4 pF, which brought NOTCH at 10 kHz back to -0.35 dB and left the OTA4 loop with
68.7 degrees of phase margin at tt and 67.1 at fast (was 75.0). With the 5 um units of the third
attempt the cmim is 0.26 pF. With the extracted core, 0.15 pF left 56.8 degrees at fast and 0.3 pF
put NOTCH at 10 kHz at -0.52 dB at fast. 0.22 pF left the schematic 56.5 degrees at fast, too close
to the limit for a netlist with less wiring than the drawn one.

Power-up stopped again at the reference pin
-------------------------------------------

With the matched OTAs, the startup transient of the schematic stopped at slow near 98 us, with the
time step collapsing at the reference pin, while the extracted core passed. A largest step of
1 us, in place of 2 us, passes at every corner on both netlists (settling 1.98 ms at slow on the
schematic). The startup and supply benches now use it.

Operating point lost at one Q code
----------------------------------

In one mismatch sample of the schematic at tt the ac bench lost its operating point at the
Q = 2.5 setting: gmin and source stepping failed and the transient fallback settled with the
filter dead, so the band-pass peak lay at the end of the sweep. The bench set each Q code by
alterparam and reset, which starts every operating point from the nodesets. It now changes the two
Q code sources alone, so each operating point starts from the last one, and the same sample gives
Q = 2.64 at that setting.
