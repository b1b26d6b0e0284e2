Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix. Figures are from
``signoff sim signoff/pawl_bridge.toml BENCH`` at the corners named, unless a block bench under
benches/blocks is named. Entries up to "Testbenches" come from the first cut, on the schematics alone.
Those under "Five corners and the drawn core" come from the second, on the schematics with
``--schematic`` while the cells were changed, and with the core and the OTA pair extracted once they
were drawn; each entry says which.

Balancing loop
--------------

Phase margin of 9 degrees at tt
   With MN0 a plain nfet_01v8 (W 4, L 2) the balancing loop crossed over at 1.35 MHz, close to the pole
   of PBIAS, whose diode drives the gates of every arm source. RS, a 100 kOhm res_high_po under MN0,
   sets its transconductance near 1 / RS. The crossover fell to 100 to 140 kHz and the margin rose to 67
   degrees or more at every corner (ota_loop).

MN0 starved at ss and 1.62 V
   With RS in place and the arm sources in pfet_01v8, PBIAS sat at 0.35 V (slow_cold) and 0.49 V
   (slow_hot), only 26 to 43 mV above the top of RS. MN0 was in triode, NGATE ran to 1.53 V and PSRR fell
   to 17 dB (slow_cold) and 3.6 dB (slow_hot). The PBIAS diode and the sources became pfet_01v8_lvt, which
   lifts PBIAS by about 0.4 V.

OTA input pair in triode at fast_hot
   At 85 C the common mode is 0.61 V and the lvt pair's VSG is under 0.1 V at ff, so TAIL sat 57 mV above
   the nfet_01v8 mirror load. The loop gain fell to 36 dB and the drift at fast_hot to 53 ppm/C. The mirror
   load and the second-stage NMOS became nfet_01v8_lvt, which lowers D1 by about 0.15 V. The loop gain at
   fast_hot is now 46 dB and the drift 21.5 ppm/C.

OTA noise above its block target
   The pair's gm/Id is about 21 at 4 uA a side, and the long mirror load adds more than the pair, so
   the OTA's own input noise stays above the block target of 15 nV/rtHz. The whole reference still
   meets 200 nV/rtHz at every corner (184.8 at fast_hot), because the TAP filter and the balancing
   loop's own bandwidth cut it. No fix yet.

   The noise analysis at fast_hot, summed device by device at VREF, puts the OTA's mirror load (75
   nV/rtHz) and its pair (56) first, then the Y-arm source MPY (80), R1 (70), the A-arm source (51), the
   PBIAS diode (43) and Q1 and Q2 (40 and 33). The bias chain to the buffer (MNB, MNP) adds 26 to 28
   each. Lowering the OTA's load noise and the X and Y sources' gm is where more margin on the noise row
   must come from, since the 8 pF on TAP trades noise against settling.

Supply rejection
----------------

PSRR of 36 to 39 dB at slow_hot
   At 85 C and 1.62 V the resistor arm B sits at 1.235 V, which leaves its source 0.385 V against a VDsat
   of 0.2 V. Its output conductance let 26 dB of the ripple onto B. The arm source unit grew from W 8, L 4
   to W 32, L 8 (pfet_01v8_lvt), which keeps the VDsat and doubles the output resistance. PSRR at slow_hot
   is now 41.3 dB. The larger gates lowered the PBIAS pole, so the balancing loop's margin fell from 80 to
   67 degrees, and the slowest start lengthened from 27.4 to 29.6 us.

Start-up
--------

Start-up held on at cold, drift of 323 ppm/C at fast_hot
   The first start-up compared a quarter-width copy (W 2 against the unit's 8) with half of a reference
   current set by 1.2 MOhm from VDD into an nfet_01v8 diode. The narrow copy carried well under a quarter
   of the core current, and at -40 C with 1.98 V the reference stayed above it, so SENSE sat at 0.2 V and
   the kick stayed on. VREF rose to 1.027 V at -40 C. The copy is now one whole unit of pawl_mirror, the
   reference diode is nfet_01v8_lvt, and the reference resistor is 1.29 MOhm. The copy passes the reference
   at 0.47 of its nominal current at tt and 27 C, and between 0.34 and 0.68 over the four corners and both
   ends of the temperature range.

Kick too weak against the unbiased OTA
   With MPK at W 0.42, L 2 the kick could not pull NGATE above 0.63 V against the OTA's output NMOS, and at
   slow_cold the core hung at about 8% of its current for 10 us. MPK became W 1, L 0.5, and later W 4
   (see below).

Thin settling margin at slow_cold
   The slowest start is the one from zero at slow_cold. After the core is up, P and TAP still charge the
   8 pF on TAP through the string with a time constant of about 2 to 3 us, and before that the core waits
   on NGATE. While MPK lifts NGATE, the unbiased OTA's Miller capacitor lifts D2 with it, so the second
   stage acts as a diode on NGATE and clamps it (0.85 V with MPK at W 1, L 0.5). A wider kick raises the
   clamp as the root of its current. With the code chosen at 27 C the start took 29.9 us with MPK at
   W 1, 28.4 us at W 2, 27.6 us at W 4 and 26.9 us at W 8. W 4, L 0.5 is kept. The supply current peaks
   at 78 uA during the start at fast_hot, and the released kick leaks 43 fA into NGATE there.

   Other changes were tried at slow_cold and not kept, the first four while the startup bench still
   chose its code at the corner temperature (see Testbenches), against 29.5 us then:

   - a 10 pF Miller capacitor, 28.2 us, with the loop's margin down to 61 degrees
   - a second stage of twice the current on both devices, 32.3 us
   - two inverters between SENSE and MPK, 29.0 us
   - a second kick that pulls PBIAS down: the core came up during the ramp, but the start-up and the OTA
     then took turns (SENSE toggled for 12 us), 34.8 us, and 33.4 us with hysteresis added
   - the second-stage load alone doubled, with the code chosen at 27 C: the load current moved D2 off
     D1, the loop gain at fast_hot fell to 37 dB and the drift rose to 491 ppm/C
   - 6.5 pF on TAP: 27.9 us, but 199.5 nV/rtHz at fast_hot

Output buffer
-------------

Noise of 44 nV/rtHz in the block bench
   The first pair, nfet_01v8 of 40 / 2 with 2 uA a side, gave 22 nV/rtHz of thermal noise a device and up
   to 15 nV/rtHz of flicker noise at 100 kHz. The pair is now nfet_01v8_lvt of 80 / 2, and one bias unit
   moved from the output sink to the tail (6 uA tail, 10 uA sink). The block gives 28.9 nV/rtHz.

GBW of 1.4 MHz with 55 degrees
   A second-stage PMOS of W 8, L 2 reached 133 uS, so the output pole sat at 2.1 MHz. A load with more gm
   per uA and a 26 kOhm nulling resistor, which puts the left-half-plane zero on that pole, gave 3.2 MHz
   with 80 degrees in the block bench.

Testbenches
-----------

Code chosen at the corner temperature in the startup bench
   The startup bench chose its code after ``option temp=27``, but every ``reset`` of the code search
   brought back the deck's own ``.temp``, so at slow_cold the code was chosen at -40 C (code 9) while the
   trim bench chose code 8 at 27 C. benches/code_search.spice, which both benches now share, sets the
   temperature again after each reset. With the code chosen at 27 C, VREF after power-up is 0.9953 V at
   slow_cold and slow_hot.

Five corners and the drawn core
-------------------------------

OTA input pair in triode at fs_hot
   At fs, 1.62 V and 85 C the common mode falls to 0.61 V and the tail to about 0.6 V, while the mirror
   load (nfet_01v8_lvt, W 8, L 8, two of them) held D1 near 0.55 V. The pair kept 3 mV of VSD over its
   VDsat, the loop gain fell to 31.7 dB, the drift rose to 91 ppm/C and VREF after power-up to 0.988 V
   (schematic). The load became W 32, L 4, four of them (W/L 32 against 2), which lowers D1 into the
   0.3 V range, and the second-stage NMOS kept half of it. ota_loop now prints the pair's VSD less its
   VDsat (pair_margin_v), through a replica finger held at the pair's bias: 0.148 V at fs_hot and at
   least 0.148 V over the 24 crossings (extracted pair). The loop gain at fs_hot is 46.8 dB and the
   drift 25.9 ppm/C.

Middle-arm current of 0.5 uA
   The first trim string, 2.0 MOhm from P to VSS, drew 0.45 to 0.60 uA through RMA at 27 C (about 12% of
   an arm), so P sat below A and the tap moved the level. Two cures were tried (schematic):

   - A PTAT current into P from a mirror copy, sized to the string's current at 27 C. The middle arm
     carried 64 to 77 nA at 27 C, but the copy rises with temperature while the string's V/R current
     falls, so RMA carried +317 nA at -40 C and -141 nA at 85 C and the drift rose to about 200 ppm/C.
     Not kept.
   - A string of 16.4 MOhm (res_high_po at W 0.35, a characterised width, units of 89 um), which draws
     about 65 nA. With RD at 10 units the bridge itself still crossed 25 nA from A to B at 27 C, so RMA
     carried 94 to 111 nA. RD went to 9 units, which moves the balance so that RMB carries about 1 nA at
     27 C, and the tap, retuned by ``make tap-sweep``, went to RMA 10 and RMB 122 units. RMA now carries
     61 to 78 nA at 27 C at the five corners (middle_arm, core extracted). Kept.

   The higher string resistance gives TAP a source of about 1.1 MOhm, so the filter capacitor on TAP
   came down from 8 pF: with 8 pF the start took 53 to 76 us, with 4 pF 28 to 62 us; 2 pF is kept.

Supply ripple through the trim tree
   With the 16.4 MOhm string, PSRR fell to 39.6 dB at fs_hot and 40.7 dB at slow_hot (schematic). The
   taps were up to 6 dB noisier than P: the tree's pfet_01v8_lvt had their n-wells on VDD, and their
   junctions and the inverters' gate drive put the ripple on megaohm nodes. Each pair of tree PMOS now
   has its well on the pair's output node, whose two inputs differ by under one step, and the devices
   are W 0.42, L 0.35. The taps then carry P's ripple and no more.

Buffer input pair coupling the ripple into TAP
   The buffer's first-stage output FIRST follows VDD, since it drives the gate of the PMOS output
   stage. The overlap capacitance of its 80 um pair carried that ripple into TAP, which then sat 5 dB
   above P (schematic, tt and slow_cold, TAP driven through an ideal follower as a check only). The pair
   is now W 20, L 2, with a third of the overlap; the buffer's noise is not what limits the noise row
   (W 20, L 8 gave the same output noise).

Buffer's own supply rejection
   With TAP clean, the buffer alone gave about -43 dB at 10 kHz at slow_cold: the ripple that C1
   carries from FIRST to VREF falls as the loop gain at 10 kHz rises. C1 went from 3.5 to 1.8 pF and R1
   from 26 to 52 kOhm, which doubles the crossover (4.6 to 6.3 MHz) and keeps 62 to 72 degrees. PSRR rose
   by 2 to 3 dB at every corner.

Arm sources near triode at 85 C and 1.62 V
   B sits at 1.24 V at fs_hot, which leaves its source 0.38 V against a VDsat of 0.195 V (W 32, L 8), and
   the ripple on B was -28 dB. L 16 at W 32 (twice the VDsat's share) made it worse, 36.0 dB at fs_hot,
   and lowered the balancing loop's margin to 54 degrees. W 64 at L 8 brings the VDsat to 0.15 V: PSRR
   at fs_hot went from 40.5 to 42.1 dB with the first buffer and to 43.4 dB with the second. Kept, with
   the start-up below.

VREF at 1.4 V during the ramp
   The buffer's output PMOS conducts while its bias is zero, so VREF followed VDD to 1.10 to 1.50 V before
   the core was up (tt, slow_cold, slow_hot; schematic). A PMOS (M8) now ties FIRST to VDD while READY,
   the start-up's sense node, is low. That alone left VREF at 0.78 V at slow_cold, lifted by the ramp
   through C1 and the drain junction of the output device; an NMOS (M11) now also holds VREF at 0 V
   through an inverter on READY. On the startup bench's 10 us ramp VREF's peak then equalled its final
   value at every corner and crossing (startup prints vout_peak_v and overshoot_pct for the first start
   and after the dropout). Slower ramps were not run then, and they overshoot (see "Supply ramps" below).

Slow start with the larger mirror units
   The W 48 and W 64 units put 30 to 40 pF on PBIAS, and at slow_cold the kick needed 10 us to pull PBIAS down:
   the first start took 44.8 us (schematic). A second kick that pulled PBIAS down directly was tried
   again: the core came up at once, but at slow_hot the start-up and the balancing loop took turns for
   8 us, since PBIAS was not where NGATE held it when the kick let go (33.3 us). Not kept. The kick now
   holds the OTA's D2 low (M7 in pawl_ota_stages) while it is on, so the second stage no longer clamps
   NGATE and MPK lifts it at once; the core is up 1 to 4 us after the ramp ends. The slowest start is
   26.3 us at slow_hot (core and pair extracted).

Settling above 25 us at slow_cold and slow_hot
   The aim of 25 us with the core extracted is missed by 1.0 us at slow_cold and 1.3 us at slow_hot
   (26.0 and 26.3 us; the row's limit is 30 us). After the core is up, VREF follows TAP, which charges
   through 1.1 MOhm of string and the string's own capacitance (1.1 pF over 16.4 MOhm) with a time
   constant of about 4.5 us. Three attempts, recorded above: a second kick on PBIAS (33.3 us), 4 pF and
   8 pF on TAP (28 to 76 us), and the D2 hold (kept, 26.3 us). A smaller TAP capacitor would trade the
   noise margin (168 nV/rtHz at fast_hot against an aim of 170).

PSRR under 44 dB at fs_hot and slow_hot
   The aim of 44 dB is missed at fs_hot (43.4 dB) and slow_hot (43.96 dB), where the arm sources sit
   near triode; the row's limit of 40 dB is met at every corner and crossing. Attempts: the tree wells
   (+1 to 3 dB), the buffer's smaller pair and halved C1 (+2 to 3 dB), and the arm source unit at L 16
   (worse) and W 64 (+0.8 dB, kept). The next step would be a cascode on the A arm only, where the
   headroom allows one, or a pre-regulated supply for the arms.

VREF pulse during the ramp
   With the hold (M8) and the clamp's inverter and NMOS (M9 to M11) in pfet_01v8 and nfet_01v8, VREF
   rose to 0.36 to 0.75 V while VDD ramped through 0.25 to 1.25 V, and fell back to 0 V when the clamp
   took hold: the output PMOS (lvt) conducts from a lower VDD than the regular devices that hold it off
   (``make datasheet``, startup at the five corners, extracted core and pair). The four devices became
   lvt. M8 and M11 at W 4 brought the pulse down further but leaked at 85 C (VREF after power-up 0.985 V
   at fs_hot, against the 0.99 V of the specification), so they stay at W 1 (M8 at L 1). The startup
   bench now prints the pulse as vout_fall_v, the largest drop of VREF below its highest value so far:
   0.04 to 0.30 V on the first start and 0.29 to 0.39 V after the dropout, when TAP still holds charge,
   always while VDD is under about 0.8 V. VREF then stays near 0 V until READY and, on this ramp, rises
   once. The pulse is now a row of its own (startup.low_vdd_v, see "Supply ramps" below).

Model and trim search
---------------------

Loop offset from the loop in place
   The loop's offset and the mirror's copy ratios were first taken from a run of the balancing loop with
   its loads, with 0 V sources between the mirror and the core. That run holds every block, so the
   model's agreement was partly built in: with those terms ideal the model erred by 6.28 mV at tt. The
   terms now come from pawl_mirror alone with its drains held at the arms' voltages and from pawl_ota
   alone, its output loaded by the mirror's input device and source resistor and read where it reaches
   the mirror's NGATE. The arms' voltages come from the core's equations with the fitted pnp and
   resistors. The model then agrees within 0.16 to 0.56 mV over the five corners.

Model drift with one emission coefficient
   With one emission coefficient for all temperatures the model's drift was 30.2 against 22.4 ppm/C at
   tt. The coefficient is now fitted at each temperature from the Vbe difference of one pnp unit and 24
   and kept as a quadratic (nf, nf1, nf2), and is0, xti and eg are fitted with it.

Model noise above the transistors'
   With no mirror noise the model agreed within -1.2 to 7.1% at 100 kHz, but only by chance: it passed
   the OTA's and R1's noise with the gain of DC (88 against 63 nV/rtHz for the OTA at tt) while the
   mirror's devices, missing, give 27% of the noise power. The mirror's noise was added with the loop
   still solved instantly and the model read 15.4% high at tt. Broken at NGATE, the loop has a gain of
   1.44 at 100 kHz, so it passes 0.90 of the noise at its input and leaves 0.625 of PBIAS's common noise.
   The model now carries the loop's gain and two poles, fitted from the OTA's and the mirror's block
   runs, on its noise only, and reads 5.8 to 9.9% high. The rest is P's own pole, which the TAP block
   run does not see, and a second loop pole near 1 MHz from the blocks where the loop in place acts as
   if it were near 540 kHz.

Mirror noise run without a noise plot
   The first mirror noise run stopped with "no such plot named noise1", because NGATE's source had no ac
   value and ngspice skipped the analysis. The source now has ``ac 1``. The noise of the bench's own 10
   kOhm NGATE resistor is left out, since only the generators under the mirror's instance are counted.

Trim search against the transistors
   The trim search first drew every model term on its own from 16 mismatch draws of the blocks. It
   drew the mirror's three ratios apart, though they come from one instance and correlate, measured
   the pnp and unit copies from each draw's own mean, and gave no interval. It now takes the offsets of
   64 draws from a run without mismatch, draws the samples from their means and covariance, and prints
   the sigmas at both ends of the chi-square interval (0.85 to 1.21 times for 64 draws). The mirror and
   the OTA are now drawn alone in place of the loop in place, and each block run of a draw has a seed
   of its own, because two decks with one seed give their first devices the same draws. At tt it gives
   0.63% before trim (0.54 to 0.77%) and 0.171% after, codes 5 to 10 and a largest deviation of 0.290%.
   The 200 transistor samples of ``make mismatch`` on the circuit before EN and the choppers were
   added give 0.575% (0.524 to 0.638%) and 0.169%, codes 5 to 11 and 0.294%. More draws would narrow
   the interval only slowly: 250 draws would still leave 0.92 to 1.10 times.

Spread blamed on the buffer
   An earlier entry named the buffer's offset as the largest part of the spread. The trim search draws
   its samples once and prints, for each group of terms, the sigma at VREF before trim that the group
   gives alone (tt, code 8): the balancing loop's offset (the OTA and the pair of q1 and q2) 5.33 mV,
   the mirror's ratios 2.79 mV, the buffer's offset 1.99 mV, and the pnp and resistor units together
   0.92 mV. The loop's offset leads, and the mirror and the buffer follow, so a smaller spread needs
   all three, the loop's offset first. With the loop in place and 16 independent draws with the means
   removed, the same groups gave 3.99, 2.97, 2.97 and 0.90 mV.

Chopped OTA's offset rectified in a follower
   The chopped OTA's block run first closed the OTA on itself through a level shift, so that OUT sat at
   NGATE's level, and read the offset from OUT's average. It gave 2.4 mV at -40 C (tt), against 0.16 mV
   with the choppers parked. OUT carries a triangle of about 30 mV pp at the chopping frequency, and
   fed straight back to the input it is demodulated by the choppers into a DC error of the run's own
   making. The run now leaves the OTA open: the operating point at the swept offset puts OUT at NGATE
   with the choppers parked, the input then steps by 0 and by 0.5 mV as chopping starts, and the
   offset is the input at which OUT's average over whole periods holds still. This gives 0.46 mV at
   27 C, and the chop bench's VREF chopped lies 2.5 mV below the unchopped one, as 0.46 mV times the
   offset gain of about 5.3 predicts.

Supply ramps, loads and drawable devices
----------------------------------------

These entries come from the schematics of the start-up and the buffer, with the core and the OTA pair
extracted where the run is a signoff sim of the whole reference.

Overshoot on a slow supply ramp
   A 300 us ramp took VREF to +7.5% at slow_cold: READY rose on the core's current alone, while VDD was
   still too low for the buffer to hold its output, and released it into a loop that had no headroom.
   READY now also waits for a supply comparator with hysteresis, a divider of VDD against P through an
   lvt pair (1.50 V rising and 1.44 V falling at tt), and two inverters square it up before it drives
   the holds. The ramps bench runs four ramps and two dropouts in one process (ramps.* rows).

Ringing on the slow ramps that was the integrator's
   The ramps bench first showed 0.86% overshoot on the 1 ms ramp at tt and up to 26% on the 10 ms ramp.
   The trapezoidal rule rang on the buffer's release: gear at the same step gave 0.006%, and a 50 ns
   step gave none. Gear was first set from ``.control``, where every ``reset`` drops it, so the 10 ms
   ramp still ran the trapezoidal rule and needed a 50 ns step (5.5 minutes a corner). The bench now
   sets gear and trtol=1 on a ``.option`` line and bounds the 10 ms ramp's step at 1 us, about 1 minute
   40 seconds a corner. On the 10 ms ramp a 50 ns step over the whole ramp gave 0.0152% at slow_cold and
   0.0779% at fs_hot, against 0.0264% and 0.0870% at the 1 us bound. The buffer's own loop is sound
   near the trip point: 72.97 degrees at 1.45 V and 73.04 at 1.62 V at slow_cold, and 64.16 and 64.29
   at fs_hot (buffer_loop with ``--at vdd``; at 1.45 V a scratch copy of the deck held READY high by a
   nodeset, since the operating point falls inside the comparator's hysteresis).

READY high at 1.07 V during a slow ramp
   When the core sense lets go, P is still only about 0.45 V, so the comparator read the supply as high
   for about 1.4 us (slow_cold). READY's rise is delayed by 0.1 uA from NBIAS discharging a 15 x 15 um
   MIM (CD) tied to VDD, which outlasts P's rise.

READY high under 0.35 V at fs_hot
   READY rose while VDD was under 0.35 V at fs_hot. The lvt NMOS MRN at L 0.15 had a threshold of 0.655
   V there, no lower than the 0.537 V of the regular PMOS against it. MRN became W 2 L 0.5, MRP a regular PMOS W 1
   L 1. The lvt pull-up on HOLD then leaked more than the 0.1 uA of the delay at fs_hot and READY never
   rose; MHP became a regular PMOS, W 1 L 0.5.

VREF at 0.26 V with VDD at 0.3 V
   With the gate of the lvt output device at VDD, it still leaked 136 nA at fs_hot (DC sweep of VDD), more
   than the clamp could sink (124 nA), and a larger clamp did not help. A regular PMOS switch (M12, W 40 L
   0.35) now sits in series with the output device's source, off until READY, with 0.2 pF of MIM from VDD
   to its gate so that it follows a 1 us ramp. VREF is 0.000 V up to VDD = 0.9 V at fs_hot and fast_hot.

Buffer unstable with an open output
   With 10 uA sunk from VREF and nothing else on it, the old 10 uA sink left the output device carrying
   0.16 uA: the buffer_loads bench gave -116 degrees at tt and a load regulation of 10.9 mV from 10 uA
   sunk to 100 uA sourced, and the DC loop gain fell to 39.7 dB. The sink was made larger.

A MIM on VREF and a larger sink alone
   Six 30 x 30 um MIM units on VREF, a sink of nine units, a tail of two and R1 near 52 kOhm gave a worst
   margin of 20 degrees at slow_cold. With 100 uA sourced and a small load, R1 was larger than 1 / gm of
   the input pair, so the loop gain stayed near +8 dB above the zero and crossed over among the parasitic
   poles near 16 MHz. With 10 uA sunk into 61 pF only about 3 uA was left in M6, the output pole fell to
   200 to 300 kHz and the margin to 33 degrees. The load regulation was 6.0 mV at slow_cold, and the
   supply would have been about 57 uA. R1 is now 22.2 kOhm (W 1.41 L 95), below 1 / gm of the pair, and
   the sink's gate is also driven from FIRST through 1.22 pF of MIM (CK) over 165 kOhm from NBIAS (RB),
   so the output stage keeps its gm above about 600 kHz when M6 is nearly off. CK from OUT instead of
   FIRST gave 41 degrees at slow_cold and was not kept.

Supply rejection lost to the coupling capacitor
   R1 at 11 kOhm with two Miller units and CK of 1.82 pF gave margins of 48 to 54 degrees, but PSRR fell
   to 37.9 dB at slow_cold, from half the bandwidth and CK's load on FIRST. RB at 110 kOhm gave 37.4 dB,
   and 1.82 pF from FIRST to VDD did not help. One Miller unit with R1 at 16 kOhm gave 40.05 dB but 43.9
   and 44.1 degrees at fast_hot and fs_hot. R1 at 22 kOhm, CK 30 x 20 um and RB 165 kOhm gave 41.1 dB
   at slow_cold and 47.5 degrees at fast_hot. CK at 30 x 15 um with RB 220 kOhm gave 42.1 dB but 43.7
   degrees at fs_hot.

Drift lost to the buffer's systematic offset
   With the new tail and sink the drift at fs_hot rose from 27.85 to 33.4 ppm/C and VREF at 85 C fell 1.1
   mV: M6 ran at 2.4 times the current density of the first stage's load. The load back at three units
   of W 8 L 1 gave 40.2 ppm/C, M6 as eight units of W 16 L 2 gave 30.6 ppm/C and 43 degrees at fs_hot,
   and one load unit of W 8 L 1 with M6 unchanged gave 29.7 ppm/C and 7.45 mV of load regulation. The
   load is now one unit of W 16 L 2 a side with M6 unchanged: 28.1 ppm/C at fs_hot.

A margin test that missed a swapped minimum
   Swapping min for max in the per-case margin of pawl/loads.py was not caught by the first tests.
   tests/test_loads.py now also runs a whole case whose loop gain crosses 0 dB three times.

Overshoot at the buffer's release into its MIM
   With 10.9 pF of MIM on VREF, the ramps bench gave 1.69% at fast_hot and 1.23% at tt (ramps, five
   corners). READY released the clamp M11, the source switch M12 and the hold on FIRST (M8) at one
   moment, and VREF slewed at about 2 V/us, the 4 uA tail into C1, into 21 pF. During the slew M6 carries
   about 40 uA more than the sink, and at its end FIRST must climb about 0.08 V with only the tail's
   current to move it, so VREF ran over. M12 held on throughout gave 1.59%, so it is not the cause;
   without CO it was 0.17%, without CK 3.0% and with CK doubled 1.86%. M8's gate now goes to LATE, READYN
   inverted by a slow pull-up (M13, W 0.42 L 20) into 1.8 pF of MIM (C3) and a fast pull-down (M14), so M8
   lets go of FIRST a few microseconds after the clamp and the switch, and R1 rose from 22.2 to 26.6
   kOhm, which makes FIRST jump further when the pair turns. The worst overshoot is 0.58% at slow_cold.
   LATE with 0.9 pF alone left 0.98% at fast_hot, because M8 works in weak inversion and its current
   dies away however slowly its gate rises. R1 at 33 kOhm without LATE gave 0.63% but 45.2 degrees of
   load margin at slow_hot. The later release costs settling: 27.3 us at slow_cold, against 25.9 us.

VREF left at 0.15 V after a fast collapse
   In the startup bench's 1 us fall at slow_cold READY fell only when VDD was down to about 0.83 V, and
   M11's gate then fell with VDD, so the clamp stalled with 0.15 V left on CO and the 10 pF outside.
   Nothing discharges them while VDD is at 0 V, so the second ramp started from 0.15 V
   (startup.low_vdd_v). M11 went from W 20 to W 80 (nf 16, L 0.5, lvt), which costs no standing
   current, and leaves 4.7 mV at slow_cold. M11 at L 0.15 was worse, 0.255 V.

Load regulation over 5 mV with the source switch
   M12 at W 40 dropped 25.4 mV at 100 uA sourced (slow_cold, DC), and the load regulation was 5.03 mV at
   fs_hot. At W 80 it was 4.87 mV and at W 160 (nf 16) it is 4.79 mV, so the rest is the loop's own
   output resistance, about 46 Ohm. M12 stays at W 160.

Trim string's bottom in four long units
   The bottom of the trim string was drawn as four units of 3652 um, which are equal but leave out the
   contact heads that the layout has every 89 um. It is now 164 units of the step's own size (W 0.35 L
   89), RBOTTOM[163:0]. Code 8 gives 1.00013 V at tt (trim, core and pair extracted), against 0.99941 V
   before, and the drift at tt moves from 22.42 to 22.60 ppm/C.

Clock logic
-----------

Restart of the clock logic bounded only from above
   The clock logic's testbench failed a restart that took too many clk edges but passed one that took
   too few, so a first low phase cut short after a park was not a failure of that check. It now bounds
   the restart from below as well, raises CHOP or EN at every sixteenth of a clk period after a park
   and after high pulses of up to three clk periods, fails a PH that moves between rising clk edges or
   stops while the logic runs, and checks PH for unknowns from the first parked instant (clock_logic).

Flow figures from an earlier run
   The clock_flow bench called ``make flow``, which keeps the reports of an earlier run while the
   sources are unchanged, so its slack and violations could come from another flow. The bench now
   removes the flow's stamp, runs the whole flow and refuses a report older than that run. KLayout's
   violations are counted from its marker database and the router's from its report, entry by entry.

Logic current never reached a figure
   pawl/logic_current.py found its mean twice in the log (``.meas`` and ``print``) and stopped, and at a
   20 ps step a 2.9 us run took 4.4 minutes. At 32 MHz the trapezoidal rule rang in the supply's current
   from one point to the next, gear at the default trtol stopped on a time step too small, and times
   written at the default precision repeated at breakpoints. The mean is now taken from the waveform
   over four whole PH periods, with gear, trtol=1, ``numdgt=16`` and a 0.05 ns step, within 1% of a 0.02
   ns step at 40 MHz / 16 (3.12 against 3.14 uA at tt).

DC sweeps thrown off their branch by the division select
   With the routed logic in place, the drift bench gave 8080 ppm/C at slow_cold and slow_hot. The
   division select's two registers had no clear, so in a DC sweep their latches sat at either state and
   flipped from one temperature to the next. Newton then failed at each point, gmin stepping began
   again from nothing, and at -25 C it found a solution with VREF at 0 V, after which the sweep stayed
   on a branch with P 8 mV higher. The select is now cleared while the request is low, so every register
   of the logic is held in a defined state with chopping off, and drift at slow_cold is back at 25.67
   ppm/C. Clearing the select made PH rise for an instant as chopping stopped (clock_logic: 547
   failures), since the select could move before the count was cleared; PH is now gated by the
   request itself and the bench finds no failure.

Chopping
--------

These entries come from the chop, chop_mismatch and chop_flicker benches, with the core and the OTA
pair extracted and the other cells as schematics.

Phase stuck in the chopped mismatch runs
   With CHOP and EN high from the operating point, the clock logic's registers stayed unknown in
   Icarus, because only CHOP or EN low resets them, so PH never left phase 0 and the bench found no
   chopping period. CHOP now rises 0.2 us into the run, as in the chop bench.

Flicker bench over its time
   The first full run took 12.7 CPU minutes, nearly all in the chopped transient. Each PH edge costs
   about 60 time points in the drivers and switches, each CLK edge about 12, and the PWL records at 1 us
   added a breakpoint of their own every microsecond. The records now step every 2 us with their corners
   on CLK's rising edges, and the record is 2.1 ms with 0.1 ms to settle: 10.1 CPU minutes. The
   reduction was 29.4 dB and is now 40.5 dB. The chopped density moves with the record (0.94 and 0.33
   nV/rtHz), and the unchopped one (27.5 and 35.1 nV/rtHz) lies near the 29.5 nV/rtHz that the pair's
   and the load's flicker from .noise add up to.

Planted chopper fault not counted at slow_cold
   The sign-off run's copy with tests/faults/output_chopper_straight.patch gave chop_ripple 1.71, 2.33
   and 1.84 mV pp at tt, fast_hot and fs_hot and 0.0025 mV at slow_hot, where VREF had collapsed to 0 V,
   and offset gains of 65 to 120 V/V. At slow_cold the bench stopped on the offset run: one high phase
   of PH lasted 175 ns, seven CLK periods in place of eight, as VREF fell from 1.11 V to 0 V, and the
   bench refuses a window whose chopping periods differ by more than 1%. A row with no value at one
   corner is an error rather than a catch, so the fault stays open in signoff/pending until the short
   phase is explained. A rerun of the same deck, with CLK, EN, CHOP and VDD saved, gave the same short
   phase at 16.35 us while CLK at the pin kept every 25 ns period and EN, CHOP and VDD stayed at 1.62 V.
   The logic under d_cosim therefore gained one CLK edge. One explanation, not yet confirmed, is an
   edge passed to Icarus at a time step that ngspice then rejected, since Icarus cannot be rewound.
   The unfaulted circuit gives equal periods at every corner.

Tool facts
----------

- ``meas`` reads no noise plot, and a ``save`` of nodes alone leaves ``.noise`` with nothing saved. The
  noise bench runs one frequency a ``noise`` command and reads ``onoise_spectrum`` directly.
- ``.noise`` aborts when its input source has no ac value, so the bench sets ``acmag`` first.
- A vector made by ``let`` after an analysis lives in that analysis's plot and is gone after the next
  one. The trim bench makes its vectors before the first analysis and writes into them by index.
- ``reset`` restores the deck's ``.temp`` over an earlier ``option temp``.
- ``circbyline`` lowercases the whole line, which breaks a path to sky130A. The trim block bench writes
  its corner deck with ``echo`` and sources it.
- After a ``noise`` sweep the current plot is the integrated noise; ``setplot previous`` reaches the
  spectrum (noise_spectrum bench). Plot numbers are not reliable names after other analyses.
- signoff refuses two runs of one bench at once unless each has its own ``--out``.
- A copy of signoff's run.sp run by plain ngspice needs signoff's .spiceinit beside it (ngbehavior=hsa,
  num_threads=1, the osdi path); without it ngspice stops on the kit's BSIM parameter checks.
- Options set by ``option`` inside ``.control`` are dropped by every ``reset``; the ramps bench sets
  gear on a ``.option`` line, which survives.
- signoff refuses a run whose deck sets a temperature other than the corner's; trim_codes sets
  ``option temp=27`` and is run with ``--at temp=27``, as the trim bench is through its row's ``at``.
