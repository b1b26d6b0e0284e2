Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. They
worked cases by hand from the kit's model files and ran no simulation (R1 to R8). The first circuit, on
schematics at four corners, was reviewed in the same way with its simulation results (R9 to R12). Each
finding below is covered by a bench or a run of this project, named in the last column, and its present
result is in the README's tables.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R1
     - PSRR at 10 kHz, tt. A Miller-compensated NMOS output stage holding PBIAS to ground puts the whole
       supply ripple on the VSG of the four arm sources, which leaves about 36 dB at the output against 40.
     - certain, every corner
     - PBIAS is a diode-connected PMOS matched to the sources (MP0 in pawl_mirror), its current set by
       MN0 whose gate NGATE is the OTA output. The OTA takes + on X and - on Y, and the loop is broken at
       NGATE. The buffer's GBW is at least 2 MHz.
     - psrr at every corner; ota_loop broken at NGATE at every corner
   * - R2
     - Drift with the middle arm as first stated. The arms' own resistance (A about 104 kOhm, B about
       275 kOhm) sets the tap's weights, so a 12 kOhm middle arm gives 600 to 715 ppm/C.
     - certain, every corner
     - RMA 10 and RMB 122 units of 10.6 kOhm (the tap at 7.6% of the middle arm from A), chosen by
       simulation of the whole reference. The datasheet will record that the flat tap follows the level.
     - drift at every corner; ``make tap-sweep`` moves units between RMA and RMB and records the drift in
       doc/tap_sweep.csv
   * - R3
     - Noise at 100 kHz. R1's thermal noise and the shot noise of Q1 and Q2 reach VREF with the same gain
       of 5.4 as the OTA. The total is about 192 nV/rtHz at tt and above 200 at 85 C with res high.
     - likely, hot corners
     - A 2 pF MIM capacitor on TAP, behind the trim string and tree, puts a pole at 41.2 to 70.5 kHz
       over the five corners (trim bench, core and pair extracted, capacitance only, other leaves
       schematic); the OTA tail is 8 uA with long NMOS loads.
     - noise at every corner and crossing, core and pair extracted; startup shows that the filter still
       settles in time
   * - R4
     - Start-up sensing X. X passes 0.4 V at picoamperes, so the start-up lets go with the OTA still
       unbiased, and after a 10 us dropout X still holds 0.5 to 0.7 V, so a second ramp finds the core
       at zero with the start-up off.
     - likely
     - pawl_startup senses a one-unit PMOS copy of the core current against a reference current set by
       res_high_po, and holds its kick on NGATE until the copy reaches 0.34 to 0.68 of nominal over the
       corners and temperatures. Both currents go as 1/R of one resistor type, so the trip point tracks.
     - startup, from zero and after a 10 us dropout and a second ramp, at every corner; it also prints
       the released kick's leakage into NGATE (kick_leak_na)
   * - R5
     - OTA headroom at ss, -40 C, 1.62 V. At a fixed W L, VSG of the lvt pair grows with L, and at
       L = 4 um the tail falls into triode.
     - likely, slow_cold
     - Pair in pfet_01v8_lvt, W 500 and L 0.5 um a side, in its own n-well tied to the tail; tail VDsat
       of 85 mV at tt.
     - ota_loop prints the tail's VSD less its VDsat (tail_margin_v) at every corner
   * - R6
     - The first three corners miss the worst noise case (85 C with res high) and the resistor arm's
       headroom at 85 C and 1.62 V.
     - risk
     - A fourth locked corner, slow_hot (ss, 1.62 V, 85 C, res and cap high).
     - every row runs at slow_hot
   * - R7
     - Trim tree at ss, -40 C, 1.62 V. With the NMOS of each gate off and pfet_01v8 at VT 0.8 to 1.1 V, a
       gate can reach megaohms and TAP settles in about 55 us.
     - risk, slow_cold
     - The tree's PMOS are pfet_01v8_lvt, W 0.42 and L 0.35 um; with no current through the tree its
       resistance (45 to 114 kOhm a path) is small against the string's 1.1 MOhm.
     - trim prints the selected path's resistance (path_kohm) at every corner; startup at slow_cold
   * - R8
     - CI time. About 58 runs plus faults come to 64 CPU minutes at 60 s a run.
     - risk
     - One ngspice process a bench, codes looped with alterparam, a bare op for mismatch.
     - the elapsed time that .ci/run prints
   * - R9
     - At fs_hot the OTA's lvt pair sat in triode (VSD about 65 mV): drift 90 ppm/C, VREF 0.986 V, PSRR
       37.6 dB.
     - certain, fs_hot
     - The mirror load became nfet_01v8_lvt W 32, L 4, four a side (W/L 32), which sets D1 in the 0.3 V
       range; the pair keeps at least 0.148 V over its VDsat at every corner and crossing, and the tail
       0.274 V at slow_cold (R5).
     - ota_loop prints pair_margin_v and tail_margin_v at every corner; every row at fs_hot; make
       crossings
   * - R10
     - The 2.0 MOhm trim string drew about 0.52 uA from P through RMA, 12% of an arm, so the tap moved the
       level.
     - design, every corner
     - The string is 16.1 MOhm of res_high_po at W 0.35 (about 65 nA), and RD 9 units moves the bridge's
       balance so that RMB carries about 1 nA at 27 C. RMA carries 60 to 78 nA at 27 C. A PTAT current fed
       into P was tried and dropped (doc/notes.rst).
     - middle_arm prints the current in RMA and RMB at 27 C, -40 C and 85 C at every corner
   * - R11
     - At cold corners VREF followed VDD - 0.6 V during the ramp, then fell to 0.15 V before it settled.
     - likely, cold corners
     - The start-up's READY, low until the core carries about half its current, ties the buffer's FIRST
       to VDD (M8) and holds VREF at 0 V through an inverter and an NMOS (M11). While READY is low, KICK
       also holds the OTA's D2 low, so the kick lifts NGATE at once. The four devices of the hold and the
       clamp are lvt, so they act from a VDD of about 0.8 V. Below that VREF can pulse to 0.04 to 0.39 V
       (0.51 V over the crossings) and falls back to 0 V; on the startup bench's 10 us ramp it then rises
       once, with no overshoot at any corner or crossing. Slower ramps overshot (R13), and the pulse
       is now held under 15 mV (R14).
     - startup prints vout_peak_v, overshoot_pct and vout_fall_v, first start and after the dropout, at
       every corner; make crossings
   * - R12
     - Thin margins before extraction: PSRR 41.3 dB, noise 184.8 nV/rtHz, settling 27.6 us; line
       regulation about 5 mV/V.
     - risk, extracted rows
     - Tree wells on the gates' outputs, a smaller buffer pair and half its Miller capacitor, and arm
       sources of W 64. With the core and pair extracted this gave PSRR 43.6 dB, noise 168.0 nV/rtHz
       and settling 26.3 us. With the buffer's load stage and the later release (R13, R15) they are 41.0
       dB (slow_cold), 172.8 nV/rtHz (fast_hot) and 27.3 us (slow_cold): the aims of 44 dB, 170 nV/rtHz
       and 25 us are missed, the rows met. The attempts are in doc/notes.rst. Line regulation 0.46 to
       2.33 mV/V.
     - every row at five corners with pawl_bridge_core and pawl_ota_pair extracted; psrr prints
       line_reg_mv_per_v

The findings R13 to R37 come from a second review: of the reference as built, in conditions that the
locked rows do not set (supply ramps, brown-outs, loads, sink current, noise to low frequencies, R13 to
R27), of the second phase's plan (R28 to R32), and of the drawn core and pair (R33 to R37). The rows that these findings added
are the project's own, in signoff/pawl_bridge.toml, and run at every locked corner. The findings on the
chopped OTA and its clock (R27 to R29, R31) are covered by the chop, chop_mismatch, chop_flicker,
clock_logic and clock_flow benches.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R13
     - Slow supply ramps at slow_cold: READY let go near VDD 1.19 V, before the loop could hold its
       level, and VREF reached +7.5% on a 300 us ramp.
     - certain, cold corners
     - READY also waits for a supply comparator with hysteresis (1.496 to 1.513 V rising, 1.433 to
       1.440 V falling over the five corners), squared up by two inverters, and the buffer lets go of
       FIRST a few microseconds after its clamp and source switch. The ramps bench (1 us, 100 us, 1 ms
       and 10 ms from 0 V, dropouts to 1.2 and 0.9 V) gives a worst overshoot of 0.58% (slow_cold) and a
       worst settling of 20.0 us (slow_cold).
     - ramps at every corner: ramps.overshoot_pct at most 1%, ramps.settle_us at most 30 us
   * - R14
     - VREF pulsed to 0.04 to 0.51 V while VDD was under 0.8 V, since the buffer's output PMOS
       conducted before its holds acted.
     - likely, every corner
     - A regular PMOS switch (M12) in the source of the buffer's lvt output device is off until
       READY, the clamp (M11) is W 80, and READY falls at once when the supply collapses. VREF stays under
       15 mV while VDD is under 0.8 V on every ramp (ramps.low_vdd_v 14.7 mV, fs_hot) and on both starts
       of the startup bench (startup.low_vdd_v 14.9 mV, fs_hot).
     - ramps.low_vdd_v and startup.low_vdd_v at every corner, each at most 0.1 V
   * - R15
     - The buffer oscillated at 31 MHz at slow_cold with 1 pF and 10 uA drawn (-2.6 degrees).
     - certain, slow_cold
     - A load bench, buffer_loads, breaks the loop at the feedback with only the wiring, 10 pF and 50
       pF on VREF, each with 10 uA sunk, none and 100 uA sourced. The buffer now has 10.9 pF of MIM on
       VREF (six 30 x 30 um units), a 16 uA sink whose gate is also driven from FIRST above about 600 kHz,
       and R1 of 22.2 kOhm, below 1 / gm of its pair. Least margin 47.5 degrees (fast_hot), 60.6 degrees
       at 10 pF (fast_hot).
     - buffer_loads at every corner: pm_min_deg at least 45, pm_10p_min_deg at least 50
   * - R16
     - The buffer sank only 7.25 uA at slow_cold.
     - certain, slow_cold
     - The sink is 16 uA at tt and 11.5 uA at slow_cold, so with 10 uA sunk 1.59 uA is left in the
       output device there. VREF moves 3.45 to 4.72 mV from 10 uA sunk to 100 uA sourced (fs_hot worst).
     - buffer_loads.dv_load_mv at most 5 mV at every corner
   * - R17
     - The OTA's Miller capacitor (80 x 80 um) and the TAP capacitor (31.5 x 31.5 um) were wider than
       the 30 um that the kit's MIM generator draws.
     - certain, drawing
     - The Miller capacitor is C1[7:0], eight MIM units of 28.19 x 28.19 um (12.86 pF), the TAP
       capacitor CF[1:0], two of 22.23 um (2.006 pF), and the buffer's capacitor on VREF CO[5:0], six of
       30 x 30 um.
     - tests/test_devices.py reads every schematic and bench; ota_loop, noise and startup at every corner
   * - R18
     - res_high_po at W 1 um, a width that the kit neither characterises nor draws.
     - certain, drawing
     - Every res_high_po is at W 0.35, 0.69, 1.41, 2.85 or 5.73 um with L scaled to keep its value (the
       mirror's RS, the OTA's R1 and the buffer's R1 at W 1.41).
     - tests/test_devices.py; every row at every corner
   * - R19
     - The trim bench printed the tree path at 27 C only; at slow_cold it is above 100 kOhm.
     - certain
     - The code is chosen at 27 C and the path is measured at the corner's own temperature: 87.1 kOhm
       at tt, 103.5 at slow_cold and 110.1 at slow_hot.
     - trim.path_kohm at most 150 kOhm at every corner (row trim_path)
   * - R20
     - benches/blocks/ was out of date and doc/notes.rst quoted it.
     - certain
     - The OTA and buffer block benches and the trim block bench were removed with their quotes;
       core_balance stays, on the core as built.
     - benches/blocks/core_balance.sp, run by signoff/pawl_bridge_core.toml under make check
   * - R21
     - The nets between blocks carried no wire load, while the leaves held ideal ones.
     - certain
     - Estimated loads of metal2 straps at about 0.08 fF/um, 8 to 24 fF a net, sit in
       spice/pawl_bridge.spice on X, Y, A, B, P, NGATE, PBIAS, PBIAS2, NBIAS, KICK, READY, TAP and
       VREF, the basis of each beside it.
     - every row at every corner
   * - R22
     - The model took its loop terms from the whole reference in place, had no supply pin and one
       emission coefficient.
     - certain
     - Every parameter now comes from a run of one block at the corner: the pnp units with an emission
       coefficient quadratic in temperature, the resistor segments, pawl_mirror alone with its drains
       held at the arms' voltages, pawl_ota alone with its loads and the buffer as a follower, each at
       both ends of the supply range. The model has a supply pin, and its mirror ratios and offsets move
       with the supply. The model bench gives 0.16 to 0.56 mV at the corner's supply (fs_hot worst) and
       0.18 to 0.51 mV at the other end (fs_hot).
     - model at every corner: the locked model row and model.error_other_vdd_mv at most 2 mV (row
       model_agreement_other_vdd)
   * - R23
     - The model's TAP filter lacked the string's and tree's capacitance, and it had no mirror noise.
     - likely
     - tap_c comes from pawl_trim at the chosen code with the buffer as its load (TAP's pole 61.7 kHz at
       tt). The model carries the noise of each mirror source and of the PBIAS branch, from pawl_mirror
       alone, and the loop's gain and two poles from the OTA and mirror runs, which act on the noise.
       Its spot noise is 5.8 to 9.9% above the transistors' (slow_hot highest).
     - model at every corner: model.noise_diff_pct within 15% (row model_noise)
   * - R24
     - The trim search drew the mirror's ratios apart, removed the draws' means and stated no
       uncertainty.
     - certain
     - The trim search draws its samples from the means and covariance of 64 mismatch draws of the
       blocks alone (pnp and core units, the mirror, the OTA at its draw's bias, the buffer, each block
       run with a seed of its own) and prints the sigma before and after trim at both ends of its 95%
       interval: 0.63% (0.54 to 0.77%) and 0.171% (0.170 to 0.181%) at tt. The 200 transistor samples of
       doc/mismatch.csv, run on the circuit before EN and the choppers were added, give 0.575% and
       0.169%.
     - trim_search at every corner; make mismatch
   * - R25
     - The drift measurement gave 0 ppm/C for a sweep of two points, the settling measurement 0 us for a
       start that never came up, and a waveform test was skipped without ngspice.
     - certain
     - The drift measurement refuses a sweep that does not reach both ends with points between them,
       the settling measurement fails a start that never reaches its band, and the waveform test fails
       where ngspice is missing.
     - tests/test_drift.py, tests/test_settling.py, tests/test_ramps.py and tests/test_waveform.py on
       cases in tests/cases/
   * - R26
     - The documents blamed the spread on the buffer, put TAP's pole near 35 kHz, called the datasheet's
       curves fresh runs while one reads doc/mismatch.csv, and said that VREF rises once with no
       overshoot on every ramp.
     - certain
     - The trim search prints each group's share of the spread from its joint draw of the blocks (tt, 1
       sigma at VREF: loop offset 5.33 mV, mirror ratios 2.79, buffer 1.99, pnp and resistors 0.92), and
       doc/notes.rst says so. The README and the datasheet say which block run gives each model
       parameter. The trim
       bench prints TAP's pole: 41.2 to 70.5 kHz over the five corners (R3 above). scripts/datasheet.py
       names the file that it reads and runs every bench that it plots. The README gives the power-up
       for each ramp from the ramps bench.
     - trim_search and trim at every corner; read at the next review
   * - R27
     - 5.1 uV/rtHz at 10 Hz from the pair's flicker and the X and Y sources.
     - design
     - The balancing OTA is chopped when CHOP is high (pawl_chop): the input chopper sits ahead of the
       pair and the output chopper ahead of the NMOS load mirror, so the flicker of both is moved to the
       chopping frequency. At tt the OTA's input-referred noise at 1 kHz falls from 35.1 to 0.33
       nV/rtHz, 40.5 dB. The X and Y sources of pawl_mirror lie outside the choppers, so their flicker
       still reaches VREF chopped or not.
     - chop_flicker at tt (own row, at least 10 dB)
   * - R28
     - The clock logic as first planned would take the supply current over 60 uA at tt.
     - certain
     - A gate at CLK opens only once CHOP and EN, synchronised, are high, and the divider is a ripple
       counter whose first stage alone runs at CLK. The routed netlist at transistor level draws 0.19 nA
       with CLK running and CHOP low, 2.44 uA at 32 MHz / 32 and 3.12 uA at 40 MHz / 16; the chop bench
       adds 3.15 uA to the analog part's 56.0 uA for 59.2 uA at 40 MHz / 16 against 60 (run S). At 80 MHz / 32 the logic draws
       6.08 uA, about 62 uA in all, so the datasheet limits CLK to about 52 MHz where the supply current
       matters. With CHOP low the supply bench gives 55.9 uA.
     - chop.idd_ua at tt (own row); supply at tt with CHOP low; logic_current at tt, no row
   * - R29
     - Chopping below 1 MHz leaves millivolts of ripple at VREF.
     - certain
     - Agreed. CDIV divides CLK by 4, 8, 16 or 32, and the README and the datasheet list the CLK and CDIV
       pairs that give 1 to 2.5 MHz. With 3 mV inside the chopped path the ripple at 1 MHz is 0.17 to 0.32
       mV pp over the corners, and the offset gain at 2.5 MHz is at most 0.0063 V/V against about 5.2
       with the choppers parked.
     - chop at every corner (own rows)
   * - R30
     - One nulling zero cannot make the buffer stable from an open output to 100 pF.
     - certain
     - Agreed. The buffer keeps its one nulling zero but gets 10.9 pF of MIM on VREF, so the outside
       load is at most a fifth of the output's capacitance up to 50 pF, and the sink's gate is driven
       from FIRST above about 600 kHz, so the output stage keeps its gm with 10 uA sunk. With 100 pF the
       least margin is 43.0 degrees and with 1 nF 28.8 degrees (fast_hot); these are figures without a
       row, and the README states the load range as up to 50 pF.
     - buffer_loads at every corner; psrr at every corner with the MIM in place
   * - R31
     - The chop benches as first planned would pass or fail whatever the design did.
     - certain, likely
     - Agreed. The chop bench puts its 3 mV source between pawl_chop and the pair's + gate, in a copy of
       pawl_ota that only the bench writes. The flicker bench injects the pair's and the load mirror's
       flicker, each sized from .noise at its own device (25.9 and 14.2 nV/rtHz at 1 kHz at tt), and runs
       the chopped OTA alone for 2.1 ms, about 10 CPU minutes. The 10 ms ramp keeps its own maximum
       step. The planted fault output_chopper_straight.patch, an output chopper that never crosses, is
       caught by the chop rows.
     - chop at every corner and chop_flicker at tt; CI's time in the README
   * - R32
     - On a 1 us ramp the buffer's first-stage pull-up lagged and the clamp could not hold VREF, and
       READY, an analog sense node, leaked through a wider pull-up at fs_hot.
     - certain
     - The source switch, not the first-stage pull-up, now holds the output stage off, with 0.2 pF
       of MIM from VDD to its gate so that it follows a 1 us ramp (ramps.low_vdd_v at most 14.7 mV). READY
       is squared up by two inverters in pawl_startup before it reaches the holds, and its comparator's
       pull-up is a regular PMOS, so it no longer leaks at fs_hot. VREF after power-up is 0.9978 V at
       worst (slow_hot).
     - ramps at 1 us and 10 us, and the vref rows after power-up, at every corner
   * - R33
     - The start-up's RREF and the trim string's bottom were each one long resistor, so the schematic
       lacked the contact heads that the units drawn would have.
     - certain, drawing
     - RREF is RREF[60:0], 61 units of res_high_po W 0.69 L 44.75 in pawl_startup, and the trim
       string's bottom is RBOTTOM[163:0], 164 units of the step's own W 0.35 L 89. Code 8 gives 1.0007 V
       at tt (trim).
     - trim and startup at every corner; tests/test_unit_counts.py
   * - R34
     - Q3 sat outside the core's ring of dummies.
     - likely
     - Q3 is at column 7, row 3 of the 9 x 7 array, among dummies on all eight sides; its emitter and
       Q1's leave through gaps between the units to tracks of their own. Core area 30,618 um2.
     - tests/test_placement.py reads the GDS with KLayout's Python (Q1 at Q2's centroid, Q3 among
       dummies, each precision string's centroid at its row's centre, the pair's two sides at one
       centroid); LVS and area in signoff/pawl_bridge_core.toml
   * - R35
     - The OTA pair had no guard ring and no VSS port, so its well's capacitance floated.
     - certain
     - A p-tap ring on VSS round the pair's n-well, and a VSS port on pawl_ota_pair and its instance.
       Pair area 1,665.5 um2.
     - LVS and area in signoff/pawl_ota_pair.toml; ota_loop at every corner
   * - R36
     - Every undrawn leaf held ideal wire-load capacitors.
     - certain, drawing
     - The estimates moved to spice/pawl_bridge.spice (R21); no leaf holds an ideal capacitor.
     - tests/test_devices.py; every row at every corner
   * - R37
     - The README marked every figure "extracted" while five leaves and the wiring between them were
       schematic.
     - certain, documents
     - Each figure now says "core and pair extracted, capacitance only; other leaves schematic".
     - read at the next review
