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
     - A 2 pF MIM capacitor on TAP, behind the 1.1 MOhm that the trim string presents, puts a pole near
       35 kHz; the OTA tail is 8 uA with long NMOS loads.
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
     - The string is 16.4 MOhm of res_high_po at W 0.35 (about 65 nA), and RD 9 units moves the bridge's
       balance so that RMB carries about 1 nA at 27 C. RMA carries 61 to 78 nA at 27 C. A PTAT current fed
       into P was tried and dropped (doc/notes.rst).
     - middle_arm prints the current in RMA and RMB at 27 C, -40 C and 85 C at every corner
   * - R11
     - At cold corners VREF followed VDD - 0.6 V during the ramp, then fell to 0.15 V before it settled.
     - likely, cold corners
     - The start-up's READY, low until the core carries about half its current, ties the buffer's FIRST
       to VDD (M8) and holds VREF at 0 V through an inverter and an NMOS (M11). While READY is low, KICK
       also holds the OTA's D2 low, so the kick lifts NGATE at once. The four devices of the hold and the
       clamp are lvt, so they act from a VDD of about 0.8 V. Below that VREF can pulse to 0.04 to 0.39 V
       (0.51 V over the crossings) and falls back to 0 V; it then rises once, with no overshoot at any
       corner or crossing.
     - startup prints vout_peak_v, overshoot_pct and vout_fall_v, first start and after the dropout, at
       every corner; make crossings
   * - R12
     - Thin margins before extraction: PSRR 41.3 dB, noise 184.8 nV/rtHz, settling 27.6 us; line
       regulation about 5 mV/V.
     - risk, extracted rows
     - Tree wells on the gates' outputs, a smaller buffer pair and half its Miller capacitor, and arm
       sources of W 64. With the core and pair extracted: PSRR 43.6 dB (aim 44 missed at fs_hot and by
       0.03 dB at slow_hot), noise 168.0 nV/rtHz (aim 170 met), settling 26.3 us (aim 25 missed at
       slow_cold and slow_hot); the attempts are in doc/notes.rst. Line regulation 0.73 to 2.59 mV/V.
     - every row at five corners with pawl_bridge_core and pawl_ota_pair extracted; psrr prints
       line_reg_mv_per_v
