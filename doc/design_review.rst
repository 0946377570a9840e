Design review
=============

The plan was reviewed twice before and during the first transistor cut. Each fault below was shown
with numbers for the plan. The table gives the failing case, its severity, the fix that the design
carries, and the row, bench or run that covers it. Figures are from the schematic at the typical
corner, from the schematic run named in bode-biquad, section Results.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - critical
     - A free-running 50 MHz logic clock on eight flops draws 8.5 to 14.9 uA, against 3.3 uA for
       the whole section, and a 25 ms whole-circuit transient would need over 12 M time points.
     - No free-running clock in the IP. The registers are written by the wr strobe, and 20 ns is a
       timing constraint only.
     - supply_tt, main_tt and main_all run the synthesised logic with a reset and two writes
       through wr. The supply bench meters the logic's own supply (3.3 nA at tt, leakage alone).
   * - 2
     - major
     - A bare tanh pair behind a 4x current divider loses 1% of gm at 11.5 mV. OTA2 sees 1.41 times
       the input at f0, so LP at 1 kHz comes out 2.4 dB low with 1.8% THD, which the 200 Hz THD
       row never sees.
     - OTA gm reduced 4x by source degeneration that scales with the tail current. The ota bench
       prints the input range within 1% of linear (85 mV).
     - Own rows lp_gain_1khz_large and thd_lp_1khz (bench lp1k, 50 mV at 1 kHz).
   * - 3
     - major
     - Mirror 1/f noise of the degenerated OTAs refers to the input 16x in power, and OTA3's
       current reaches LP with twice the white-noise bandwidth.
     - Budget OTA1 = OTA2 = 60 uV, OTA3 = 85 uV, DDA3 40 uV plus mirror 1/f. Mirror area chosen
       against the 150 kHz pole floor (154 kHz in the ota bench).
     - noise_tt and noise_stretch. The noise bench prints each block's share at LP and HP
       (at tt, LP: OTA1 43, OTA2 43, OTA3 58, DDA3 45 uVrms).
   * - 4
     - major
     - With gm ro = 40, LP at 100 Hz is 0.23 dB low and Q comes out 0.93.
     - Cascoded outputs on a low-voltage cascode bias, gm ro >= 100 at z and at the copy.
     - lp_gain_100hz, q_nominal, own row ota_gmro (bench ota).
   * - 5
     - major
     - A DDA whose two pairs both carry the output swing has 12% error at 150 mV.
     - Buffers wired with the pairs (z, fb) and (p, n), so each pair sees only the error. Folded
       cascode, 74 dB open-loop gain.
     - Own row dda_error (bench dda, +-150 mV on z and on p).
   * - 6
     - major
     - The DDA's loop is inside the cell, so no bench can open it. OTA4 as a follower into 100 to
       200 fF at Z has 9 to 31 degrees of margin.
     - The dda has an fb port, tied to w at each instance. Z carries 0.5 pF of cmim.
     - stability (bench stab): the four DDA loops and the OTA4 loop at Z.
   * - 7
     - major
     - A Q DAC of 2.67 nA units at 70 C sits at 1.25 UT on its diode, and Q drops to 0.71 at fast.
     - Every current-carrying device carries at least 50 times its own leakage at fast, and every
       nA diode keeps VDS >= 4.6 UT. The Q DAC works at 4x the tail current.
     - q_nominal at fast, own rows qdac_ratio and qdac_diode_vds (bench qdac).
   * - 8
     - major
     - rhigh spans 0.68x to 1.33x over the corners, and a cascoded 20 nA tail at slow loses its
       headroom with the THD input.
     - Pair tails are single long-L devices. Cascodes only on nodes >= 0.45 V at slow. Rx sets the
       cascode level about 200 mV above VGS at tt.
     - Own row bias_rx_span (bench bias at Rx 0.68x and 1.33x).
   * - 9
     - minor
     - The 1.9 uA supply budget left out the DAC dump, the fold legs, the copy legs and the
       reference.
     - Budget 2.4 uA with every branch listed.
     - supply_tt (2.27 uA at tt). The supply bench prints each block's current, summed from the
       channel currents of its transistors on vdd.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 10
     - major
     - With the sampler switch open, a buffer budgeted at 70 degrees into 2.3 pF drives only the
       0.3 pF of wire. Its crossover moves up 4.2 times and the margin falls to about 33 degrees,
       while a bench with the switch closed passes.
     - The stab bench runs each buffer with its sampler's switch closed and open and reports the
       worse. The dda carries a permanent 0.5 pF cmim at w.
     - stability, with pm_closed_deg and pm_open_deg printed beside pm_deg (89.3 and 87.0 degrees
       at tt).
   * - 11
     - major
     - HP and NOTCH pass the noise of OTA2, OTA1 and OTA4 almost flat to 10 kHz, about 314 uVrms by
       the plan's own budget, while the noise row reads LP alone.
     - The noise bench integrates all four outputs.
     - Own row noise_all_outputs (worst of the four, 186 uVrms at HP at tt).
   * - 12
     - major
     - A code chosen once at 27 C does not hold f0. IREF is fixed and the pairs are in weak
       inversion, so f0 follows 1/UT, about -13% at 70 C and +10% at 0 C, and the trim bench hides
       it by searching again at each corner.
     - The fixed-code drift is simulated at 0 and 70 C and printed. The datasheet must say that the
       code is chosen again when the temperature changes, with a code-against-temperature table.
     - Stretch row f0_fixed_code_drift (1060.9 Hz at 0 C, 854.4 Hz at 70 C, unmet). The datasheet
       gives the code to choose at 0, 27 and 70 C at each corner, from the model (``make codes``).
   * - 13
     - major
     - Swapping p and n at DDA4 gives HP - LP at NOTCH, +6 dB at f0, and no row reads NOTCH.
     - AC rows on NOTCH and BP at every corner.
     - Own rows notch_null, notch_pass_low, notch_pass_high and bp_peak (bench ac).
   * - 14
     - major
     - Swapping t1 and t3 at the Q DAC, or a t3 branch that never turns on, leaves Q = 1 within its
       limits, and only that setting is simulated.
     - The ac bench sweeps all four q codes.
     - Own row q_ratios (each Q against the Q = 1 setting, 21:15:10:6 within 5%).

Review of the first cut on transistors
--------------------------------------

The whole circuit of the first cut was run at the crossings of the ranges, over the 20-seed
mismatch set at every corner, and by an independent fit of its AC, THD and noise outputs. No
binding row failed. The cases below were found, and the design now carries their fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 15
     - major
     - The notch fails under mismatch: -13.1 dB at f0 in one seed, and NOTCH at 10 kHz leaves
       +-1 dB in three to four seeds a corner. The ratio of OTA2's copy gm to OTA4's gm spans 0.907
       to 1.171, and the copy outputs of OTA1 and OTA2 differ from their main outputs by up to
       8.7%.
     - The OTAs' currents are matched at the cause: tail units of 400 um2, triplet units of 5 um by
       5 um, a 2:1 NMOS output mirror with 7 um units, and f0 DAC outputs four times larger
       (Design failures, Notch lost under mismatch). Z keeps its pole with 0.26 pF of cmim.
     - Own rows notch_null_mismatch, notch_pass_low_mismatch and notch_pass_high_mismatch over the
       20 seeds at every corner, and ota_copy_match (bench ota, 20 seeds at every corner).
   * - 16
     - major
     - The mismatch rows hold tt alone, while the specification asks for every corner and the
       mismatch set. A trim over 32 codes costs about 2 CPU minutes a seed.
     - Own rows for f0 at the best code and for Q over the 20 seeds at slow and fast. The trim deck
       predicts the code from f0 at code 16 and runs only the codes that decide.
     - f0_trimmed_mismatch_corners and q_nominal_mismatch_corners (benches trim and ac).
   * - 17
     - minor
     - The crossings of the ranges were not run in the project, and the bias bench set the sheet
       resistance of Rx itself, so the res corner never reached Rx.
     - The crossings are run by a make target and recorded. The bias bench scales each corner's own
       sheet resistance by 0.68 and 1.33.
     - ``make crossings`` with its table (Crossings of the ranges), row bias_rx_span.
   * - 18
     - minor
     - The large-signal range at f0 is 15 dB below that at 200 Hz: 1% LP THD at 466 mV peak input
       at 200 Hz, at 95 mV at 1 kHz.
     - Stated in the datasheet with the range sweep. A wider OTA linear range is a later
       improvement.
     - ``make range`` (LP THD and gain against amplitude at 200 Hz and 1 kHz, tt: 1% THD at
       435 mV and at 91 mV peak with the extracted core) and the datasheet, section Using the
       section.
   * - 19
     - minor
     - The bias comment gives 5 nA DAC units while the f0 DAC prints 40 nA an output at code 16
       through a quarter mirror. The DAC netlists repeat one comment on every unit, and the main
       job takes over four minutes.
     - Code 16 sets bit 4, so 32 units of 5 nA (160 nA) flow and a quarter of that reaches each
       output. The comments now say so, and the bias bench prints the unit current. The DAC
       netlists are typed by tools/make_dacs.py with one comment a group. The main job runs only
       to the end of its measurement window.
     - Bench bias (unit_na, 5.01 nA at tt), bench f0dac (40.0 nA an output at code 16), and the
       time of ``make main`` (1 min 43 s at tt with the extracted core, commit 9ae1a77).

Review of the drawn core and the model
--------------------------------------

The specification stood on the transistors and the drawn core when the cells, the drawn core and
the model were read again and probed outside the project. The cases below were found, and the
design now carries their fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 20
     - major
     - The kit's KLayout LVS deck, which the specification names, did not match the core. It
       stopped at the first ``$`` comment of the schematic, and with the comments taken out it
       extracted every ptap1 and ntap1 as a device and the NMOS bodies on a substrate net that the
       schematic lacks. It exited with 0 after "Netlists don't match".
     - layout/klvs.py writes an LVS view from the schematic with the substrate and well nets and
       their ties, and judges the deck's comparison line and its database alone. The core is drawn
       with one NWell and named dummies (Design failures, Core not clean in the kit's KLayout LVS
       deck).
     - ``make klvs`` in ``make check``, the pending row kit_klayout_lvs, the fault
       tail_finger_gate_open_klvs, and tests/test_klvs.py.
   * - 21
     - major
     - The core's tails were not common-centroid by group: in each OTA the plus and minus tail
       sets had centroids 70.7 um apart. OTA2 and OTA3 were stacked, with triplet centroids
       29.7 um and tail centroids 122.6 um apart, though gm2 against gm3 sets f0 and Q. No tail,
       mirror or bias row had dummies, and README called the tail grid common-centroid.
     - The core is redrawn with every matched group about one centroid, OTA2's and OTA3's triplets
       in one array, odd groups split into half units, and dummies at every row end. The drawing
       script computes every group's centroid offset from its own placement and stops above its
       limit.
     - ``make layout`` (the worst offset), core.toml, and the whole biquad run with the new core.
   * - 22
     - major
     - With the redrawn core the mismatch draws changed and the notch depth read -19.53 dB in one
       of the 20 seeds at tt, against the own limit of -20 dB; another draw of the old core
       (``--seed 4244``) read -18.41 dB.
     - The residue at f0 was split into the HP-path gain (gm2 copy over gm4), DDA4's tail ratio and
       the copy outputs' band-pass leak, and the devices that lead them were made larger: DDA bias
       and tail units of 80 um2 and OTA sink mirror units of 140 um2 (Design failures, Notch lost
       again after the redraw).
     - Own rows notch_null_mismatch, notch_pass_low_mismatch and notch_pass_high_mismatch at every
       corner, and ota_copy_match.
   * - 23
     - minor
     - Each PMOS mirror sat about 130 um from its triplet. The Metal3 spines followed the port
       order at 0.4 um spacing, so x ran beside y for 181 um and y beside zc2 for 123 um.
     - Mirrors beside their pairs, and x, y, zc2 and the tail nets kept apart or shielded by AGND
       (a vss shield would add load from x and y to vss).
     - ``make layout`` and the extracted core in every whole-circuit row.
   * - 24
     - major
     - C1, C2 and the Z capacitor had their bottom plates on vss while every signal is taken about
       AGND. AGND ripple reached LP at +7.2 dB and HP at +7.8 dB near 1 kHz (tt, extracted core).
     - Every bottom plate on AGND, and the estimated wire loads of x and y on AGND since those
       routes run inside an AGND shield. The Z load is one cell (zload) that the biquad and the
       stab bench both use.
     - Own rows agnd_rejection_100hz and agnd_rejection_1khz (bench reject) at every corner, and
       the datasheet's figures at 10 kHz and at the other Q codes.
   * - 25
     - minor
     - No row held the supply rejection, which reached -32.1 dB at 10 kHz at HP and -24.6 dB near
       80 kHz (tt).
     - The supply ripple enters at the filter nodes, not the buffers, so it is stated with its
       cause and held by rows.
     - Own rows vdd_rejection_1khz and vdd_rejection_10khz (bench reject) at every corner.
   * - 26
     - major
     - With the machine loaded about twice over, the model bench did not finish its 32
       whole-circuit AC runs within its 15 minutes, so model_f0 had no value at any corner. At tt
       and 70 C ngspice's note on gmin stepping went into the same log as the figures and broke
       the line of code 31.
     - The 32 codes run in eight groups on up to four workers, each group changing its code
       sources in place, and stderr is kept in a log of its own.
     - model_f0 at tt, slow and fast, the model bench at tt and 70 C, and the CI time under load
       (closing note of the change).
   * - 27
     - minor
     - The model read its parameter file loosely: a decimal comma, a duplicated line hiding a
       missing one, a negative or zero C, gm ro or DAC weight, and a Q ratio of 10 each ran without
       a word. An unknown code warned only once, and an unconnected temp_c ran the model at 0 C.
     - Each bad input stops the model with an error that names it, and every unknown code warns.
     - The model's tests, one case file each.
   * - 28
     - minor
     - ``make main`` stopped on a fresh clone for want of the drawn core, and the main job had grown
       to 3 min 53 s.
     - Every README command builds what it needs, and the main job runs under 2 minutes with the
       same measurement window.
     - ``make main`` on a fresh clone, timed.

Review of the matched core and the modes
----------------------------------------

The section stood with the matched core drawn and the integrating capacitors on AGND when the
netlists, the drawn core and the model were read again and probed outside the project, and the plan
for the power-down and all-pass modes was reviewed before they were built. The cases below were
found, and the design now carries their fixes or lists what is still unmet.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 30

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 29
     - major
     - With the startup bench's 1 us largest step, the crossing ss_bcs stopped at 44.6 us, a
       reference 200 us late stopped at slow and one with AGND also late stopped at tt, each with
       the time step collapsing at node iref; with a 0.25 us step every case settled. No bench ran
       the power-up at the crossings.
     - The pin was not the cause: a buffer's fold node slewing at start-up drove a step into NaN,
       since the kit's MOS models have no Newton limiting (Design failures, Power-up stopped again
       at the reference pin). The power-up benches and the wake bench run with trtol = 1 and keep
       the 1 us step. A late reference and a late AGND are cases of the startup bench.
     - Rows startup, startup_late_reference and startup_late_agnd at every corner; supply, startup
       and wake in ``make crossings``.
   * - 30
     - major
     - The notch residue at f0 over a held-out draw of 100 seeds at tt behaved as a Rayleigh
       variable of rms -28.0 dB (worst -20.43 dB), so about 0.2% of parts miss the -20 dB row and a
       fresh 20-seed set misses it with about 10% odds.
     - The residue is read from the complex response at f0. Its nominal part, a BP leak of the
       capacitance at z, is cancelled by copy outputs 1% weaker than z. The random part was split
       by device. The rms reads -29.3 dB over a held-out draw (``--seed 7321``), short of the -34
       dB asked, with three attempts recorded (Design failures, Notch residue short of its target).
     - notch_null_mismatch at every corner; the held-out draw; pending row notch_residue_rms.
   * - 31
     - minor
     - Q at the 2.5 setting read 2.13% high against Q = 1 at tt and up to 4.44% over held-out
       draws, on a row judged at nominal only.
     - The Q DAC holds its ratios within 0.06%; the Q error grows with Q as the integrators'
       excess phase makes it. The legs of the Q DAC are sized against it, so q_ratios reads 0.50,
       0.59 and 0.50% at tt, slow and fast (qdac_ratio, the DAC's own error, now 1.2 to 1.5%).
     - q_ratios, and q_ratios_mismatch over the 20 seeds at every corner.
   * - 32
     - major
     - The datasheet said that AGND noise cancels for a converter that samples about AGND. At code
       16 and Q = 1 AGND reaches HP above -20 dB from 2.3 kHz and -5 to -9 dB at 10 kHz.
     - The datasheet gives the AGND driver's noise limit for the band and for a sampler that folds
       up to 100 kHz, until the assembled section is measured.
     - Datasheet, AGND and supply rejection.
   * - 33
     - major
     - NOTCH - BP is an all-pass at Q = 1 only (+8 dB at f0 at Q = 2.5). 2 NOTCH - IN holds at every
       Q but doubles NOTCH's noise (355.6 uVrms against the 300 uVrms row) and reads 1 - 2r at f0
       for a notch residue r. IN - 2X/Q formed in current needs a second copy output of OTA2 in
       the drawn core.
     - AP = NOTCH - BP/Q, with BP/Q formed in current by a second damping OTA (OTA5, from BP) into
       a second gm load (OTA6) and added to NOTCH by the AP buffer, which alone follows all_pass. Over the 20 seeds at Q = 1 it strays at most 0.81 / 0.85 / 0.78 dB from 0 dB at tt / slow / fast, against 1.46 / 1.48 / 1.46 dB for 2 NOTCH - IN, and its noise reads 254.0 uVrms against 354.5 (run of the Extracted core table, in bode-biquad).
     - all_pass_gain, all_pass_phase and all_pass_noise; all_pass_gain_mismatch over the 20 seeds
       at every corner; supply_all_pass and stability.
   * - 34
     - major
     - Power-down makes on purpose the all-off state that slow seed 90 reached at Q code 3 in the
       200-seed record (vbn at 0.10 V, 0.34 uA), and a wake-up has no supply ramp to leave it.
     - Power-down holds x and y at AGND and every bias line at its off rail, and the wake-up
       starts the bias from the reference diode, which stays on. The dead operating points of the
       record were ngspice's 10 us transient fallback, which ends before the bias starts (Design
       failures, Operating point lost with the all-pass path off).
     - Rows power_down_supply, wake_up and main_after_wake at every corner; the wake-up record at
       slow and Q code 3 over the 20 seeds and seed 90 (``make wakeup``).
   * - 35
     - minor
     - The model ran values out of any physical range without a word (gm ro of 1e400, C1 in pF,
       5000 C) or stopped with "no stable pole pair", naming no parameter, and a byte order mark
       rejected a good file.
     - Each parameter has a physical range and a value outside it is refused with its name and
       line in both simulators; a leading byte order mark is read past.
     - The model's tests, one case file each.
   * - 36
     - major
     - With the all-pass path switched off, every operating point of the section failed in gmin
       stepping, and ngspice's 10 us transient fallback ended before the bias started: f0 read
       15.8 Hz. The same fallback made the dead operating points of earlier mismatch seeds.
     - OTA5 and OTA6 run whenever the section runs, the AP buffer keeps a twentieth of its bias
       when off, and the bias's gate-line pass switches are 10 um wide (Design failures,
       Operating point lost with the all-pass path off).
     - Every small-signal row over the 20 seeds at every corner; qsweep over the 32 codes.
   * - 37
     - major
     - Power-down from the running state exceeds 20 nA at first, since the OTA tail mirror gates
       are not held. The wake bench enters it before they charge.
     - Figures stated for entry 40 us after reset.
     - Datasheet, Power-down and wake-up; pending list.
