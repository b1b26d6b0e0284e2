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
   through an inverter on READY. VREF rises once and its peak equals its final value at every corner and
   crossing (startup prints vout_peak_v and overshoot_pct for the first start and after the dropout).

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
   always while VDD is under about 0.8 V. VREF then stays near 0 V until READY and rises once.

Model and trim search
---------------------

Loop offset from the loop in place
   A 1 mV offset at the balancing loop's input moves the PTAT current by about 1.2% and VREF by about 6
   mV, so the loop's offset and the mirror's copy ratios are taken from a run of the balancing loop with
   its loads, with 0 V sources between the mirror and the core (the model bench's loop block). An OTA
   alone in a follower would hold its output at another level and carry another systematic offset.

Model noise above the transistors'
   The model prints 124.6 to 185.9 nV/rtHz at 100 kHz against the transistors' 99.3 to 168.0 (model
   bench, five corners). Its balancing loop is ideal, so the OTA's noise reaches VREF with the gain of DC,
   while the transistor loop crosses over at 108 to 173 kHz and its gain has fallen at 100 kHz. The noise
   densities are printed beside each other only; the specification asks for agreement of VREF.

Trim search against the transistors
   The trim search (tt, 200 model samples, spreads from 16 mismatch draws of the blocks) gives a sigma
   of 0.59% before trim and 0.17% after, codes 5 to 10 and a largest deviation of 0.29% after trim. The
   200 transistor samples of ``make mismatch`` give 0.63% and 0.17%, codes 5 to 11 and 0.30%.

Spread blamed on the buffer
   An earlier entry named the buffer's offset as the largest part of the spread. The trim search now
   draws one group of spreads at a time and prints each group's sigma at VREF before trim (tt, code
   8): the balancing loop's offset 3.99 mV, the buffer's offset 3.82 mV, the mirror's copy ratios
   2.96 mV, and the pnp and resistor units together 0.90 mV. The loop's offset and the buffer's are
   about equal, and the mirror follows, so a smaller spread needs all three.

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
- signoff refuses a run whose deck sets a temperature other than the corner's; trim_codes sets
  ``option temp=27`` and is run with ``--at temp=27``, as the trim bench is through its row's ``at``.
