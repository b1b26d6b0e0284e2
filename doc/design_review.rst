Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. They
worked cases by hand from the kit's model files and ran no simulation. Each finding below is covered by a
bench or a run of this project, named in the last column, and its present result is in the README's table.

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
     - RMA 36 kOhm and RMB 1.17 MOhm (the tap at 3.0% of the middle arm from A), chosen by simulation of
       the whole reference. The string's load moves the level, which the trim absorbs. The datasheet will
       record that the flat tap follows the level.
     - drift at every corner; ``make tap-sweep`` moves the tap along the fixed middle arm and records the
       drift in doc/tap_sweep.csv
   * - R3
     - Noise at 100 kHz. R1's thermal noise and the shot noise of Q1 and Q2 reach VREF with the same gain
       of 5.4 as the OTA. The total is about 192 nV/rtHz at tt and above 200 at 85 C with res high.
     - likely, hot corners
     - An 8 pF MIM capacitor on TAP puts a pole near 80 kHz, the OTA tail is 8 uA with long NMOS loads,
       and the buffer pair is nfet_01v8_lvt of 160 um2 a device.
     - noise at every corner, slow_hot included; startup shows that the filter still settles in time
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
     - The tree's PMOS are pfet_01v8_lvt, W 1.5 and L 0.35 um.
     - trim prints the selected path's resistance (path_kohm) at every corner; startup at slow_cold
   * - R8
     - CI time. About 58 runs plus faults come to 64 CPU minutes at 60 s a run.
     - risk
     - One ngspice process a bench, codes looped with alterparam, a bare op for mismatch.
     - the elapsed time that .ci/run prints
