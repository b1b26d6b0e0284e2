pawl-bridge datasheet
=====================

pawl-bridge is a trimmed 1.00 V voltage reference for SKY130, for a 1.62 to 1.98 V supply over -40 to 85 C
and loads from an open pin to 50 pF. A balanced bridge sets its level and its temperature coefficient apart, a 4-bit code on
pins trims the level, and a unity-gain buffer drives VREF. ``signoff run signoff/pawl_bridge.toml`` ends
SIGNOFF PASS, as do the configurations of its two drawn cells (see Sign-off).

Design
------

A 1 : 24 pair of pnp_05v5 (Q1 on X, Q2 on Y through R1), held in balance by the OTA, sets a PTAT current,
which four matched PMOS sources copy into X, Y and two arms:

- the diode arm A: RD (9 units of res_high_po) over the diode Q3, so A = Vbe(Q3) + I RD, which falls
  with temperature
- the resistor arm B: RB (26 units) to VSS, so B = I RB, which rises with temperature

A middle arm of RMA (10 units) and RMB (122 units) joins A and B, and its tap P is the bridge's output.
All units are res_high_po W 1.41 L 44.75, 10.6 kOhm at 27 C. The arm current is 3.9 uA at tt and 27 C
(the model bench's arm solution from its pnp and resistor runs, model.arm_current_ua at tt).

At 27 C the two arms sit within 10 mV of each other, so P lies near the diode arm's level whatever the
tap, and the diode arm sets the level. Over temperature A and B move apart, and P follows A plus a share
of B - A that the tap sets. With 10 of 132 units (7.6% of the middle arm) from A, B's rise weighs against
A's fall and P is flat. The tap sets the temperature coefficient.

The middle_arm bench prints the levels at code 8 (run T, tt, core and pair extracted):

.. list-table::
   :header-rows: 1

   * - node
     - -40 C
     - 27 C
     - 85 C
   * - A
     - 1.0929 V
     - 1.0790 V
     - 1.0621 V
   * - B
     - 0.8777 V
     - 1.0709 V
     - 1.2374 V
   * - P
     - 1.0703 V
     - 1.0720 V
     - 1.0691 V

At the other four corners every level lies within 3 mV of these. A falls by 0.25 mV/C and B rises by
2.9 mV/C, and a weight of 0.079 on B cancels the two, close to the tap's 0.076. Run S gives a box drift
of 36.5, 22.4 and 25.5 ppm/C at tt with RMA at 9, 10 and 11 units (schematic).

**Against the usual cell.** The usual reference is Vbe + (R2/R3) dVbe, in which one resistor ratio sets
both the level and the temperature coefficient. A flat output needs a PTAT term of about 0.5 V at 300 K,
which puts the level near 1.2 V, and a level trim made on the ratio moves the slope with it: 1% of 1.2 V
is 12 mV of PTAT term, about 40 uV/C or 33 ppm/C. In the bridge a 4-bit trim divides P down to VREF. A
divider of like resistors scales the curve of P without tilting it, so the trim sets the level only. Run
C gives a box drift of 22.9, 22.9 and 22.8 ppm/C at codes 0, 8 and 15 at tt, and 27.2, 27.3 and 27.3
ppm/C at fs_hot. The two settings are not wholly apart, because the slope of A holds I RD and a change of
RD moves the flat tap with the level. When RD went from 10 to 9 units the tap was chosen again
(doc/notes.rst, "Middle-arm current of 0.5 uA").

**Middle-arm current.** The trim string, 16.1 MOhm of res_high_po at W 0.35 from P to VSS, draws about
65 nA from P. At 27 C the bridge is balanced so that nearly all of it comes from A through RMA. Away from
27 C the arms move apart and a current crosses the middle arm on top of the string's, from A to B when
cold and from B to A when hot. Currents are positive from A towards B (run T, middle_arm):

.. list-table::
   :header-rows: 1

   * - current
     - least
     - tt
     - greatest
   * - RMA at 27 C
     - 60.4 nA (slow_cold, slow_hot)
     - 65.9 nA
     - 77.5 nA (fs_hot)
   * - RMB at 27 C
     - 0.47 nA (fast_hot)
     - 0.92 nA
     - 1.35 nA (slow_cold, slow_hot)
   * - RMA at -40 C
     - 196 nA (slow_cold, slow_hot)
     - 220 nA
     - 259 nA (fs_hot)
   * - RMB at -40 C
     - 136 nA (slow_cold, slow_hot)
     - 153 nA
     - 181 nA (fs_hot)
   * - RMA at 85 C
     - -76.9 nA (fast_hot)
     - -63.5 nA
     - -53.3 nA (slow_cold, slow_hot)
   * - RMB at 85 C
     - -148 nA (fast_hot)
     - -126 nA
     - -110 nA (slow_cold, slow_hot)

At every corner and temperature RMA less RMB is 57 to 79 nA, the string's own current, about 2% of an
arm. The first string, 2.0 MOhm, drew 0.45 to 0.60 uA, which pulled P below A and let the tap move the
level (doc/design_review.rst, R10, and doc/notes.rst).

**Trim and output.** The string's 16 taps lie between 0.89 and 0.97 of P. The selected tap reaches TAP
through a tree of transmission gates. 2 pF of MIM on TAP, behind the string's resistance, filters the
core's noise, and a unity-gain buffer drives VREF. A start-up circuit (pawl_startup) kicks the balancing
loop on at power-up, and its READY holds VREF at 0 V until the core carries about half its current and
VDD has passed about 1.50 V (see Start-up and power-up).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - pin
     - direction
     - description
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - substrate, and collector of every pnp_05v5
   * - TRIM0 to TRIM3
     - input
     - trim code, CMOS levels, static. TRIM0 is the LSB, a higher code gives a higher VREF, and code 8 is
       the middle
   * - EN
     - input
     - CMOS levels. High: on. Low: every branch off, VREF pulled to VSS, the start-up re-armed
   * - CHOP
     - input
     - CMOS levels. High: the balancing OTA is chopped at CLK's division. Low: the choppers rest in phase
       0 and CLK is ignored
   * - CLK
     - input
     - 4 to 80 MHz, CMOS levels, used only while CHOP and EN are high
   * - CDIV0, CDIV1
     - input
     - static; the chopping frequency is CLK / 4 (00), 8 (CDIV0 high), 16 (CDIV1 high) or 32 (both high),
       and must lie between 1 and 2.5 MHz: CLK 4 to 10, 8 to 20, 16 to 40 or 32 to 80 MHz
   * - VREF
     - output
     - 1.00 V after trim; stable from an open pin to 50 pF outside, from 10 uA sunk to 100 uA sourced

The specification's rows are signed off with EN high and CHOP low, so the reference needs no clock. CHOP
high is a mode of the project's own, with the rows of Chopping below.

Runs
----

Every figure in this datasheet names the run that made it. Unless a row says otherwise, pawl_bridge_core
and pawl_ota_pair are their extracted layouts (capacitance only) and pawl_mirror, pawl_ota_stages,
pawl_startup, pawl_trim and pawl_buffer their schematics, with the estimated wire loads of
spice/pawl_bridge.spice between the blocks. "core and pair extracted" below means exactly this.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - run
     - command
     - netlists
   * - T
     - ``signoff sim signoff/pawl_bridge.toml drift noise psrr trim startup ramps buffer_loads supply
       ota_loop buffer_loop middle_arm model trim_search --corner tt,slow_cold,slow_hot,fast_hot,fs_hot -j
       5 --out build/datasheet/table``
     - core and pair extracted. model and trim_search also run the Verilog-A model. Made on the circuit
       before EN and the choppers were added; run S on the present circuit repeats its figures within
       0.2 nV/rtHz, 0.1 dB, 0.1 degree and 0.1 us, and the model's within 0.01 mV
   * - D
     - ``make datasheet JOBS=5``: scripts/datasheet.py runs ``signoff sim signoff/pawl_bridge.toml BENCH
       --corner C -j 1 --out build/datasheet/C/BENCH`` for drift, psrr, model and trim_codes (with ``--at
       temp=27``) at the five corners, startup at tt and slow_cold, ramps at tt and fast_hot,
       noise_spectrum at tt and fast_hot and trim_search at tt, and now also power_down at tt and
       slow_cold and chop_flicker at tt
     - as T. The script stops if a run used the schematic of the core or the pair. Its last run was on
       the circuit before EN and the choppers were added, so the curves of run D describe that
       circuit; the two curves of the modes come from run S
   * - C
     - ``signoff sim signoff/pawl_bridge.toml drift --corner tt,fs_hot --at code=0,8,15 -j 4 --out
       build/datasheet/codes``
     - core and pair extracted
   * - M
     - ``make mismatch``: the trim bench over 200 fixed seeds at tt, kept in doc/mismatch.csv
     - core and pair extracted, on the circuit before EN and the choppers were added
   * - X
     - ``make crossings``: seven benches (drift, noise, psrr, trim, startup, ota_loop, buffer_loop) once
       at 24 crossings of process, supply, temperature and passives, kept in doc/crossings.csv
     - core and pair extracted, on the circuit before the start-up's supply threshold and the buffer's
       load stage; not run since
   * - S
     - ``make tap-sweep``: drift at tt against the middle-arm tap, RMA from 8 to 12 units, kept in
       doc/tap_sweep.csv
     - schematics only
   * - L
     - ``signoff run signoff/pawl_bridge_core.toml`` and ``signoff run signoff/pawl_ota_pair.toml``
     - drawn layouts
   * - S
     - ``signoff run signoff/pawl_bridge.toml`` as ``.ci/run`` runs it, figures from its report
       (build/signoff/pawl_bridge/report.json): mismatch (the row untrimmed_sigma, 30 fixed seeds at
       tt), power_down, chop, chop_mismatch, chop_flicker, clock_logic and clock_flow
     - core and pair extracted; the clock logic as routed, at transistor level, with CHOP low, and its
       SystemVerilog under d_cosim with CHOP high
   * - H
     - ``signoff sim signoff/pawl_bridge.toml logic_current --corner tt``: the routed clock logic alone at
       transistor level, at 40 MHz / 16, 32 MHz / 32 and 80 MHz / 32 and with CHOP low
     - the flow's netlist before the division select was given its clear and PH its gate, which add no
       gate at CLK's rate

The locked corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap high), slow_hot (ss,
1.62 V, 85 C, res and cap high), fast_hot (ff, 1.98 V, 85 C, res and cap low) and fs_hot (fs, 1.62 V,
85 C, res and cap low). slow_cold and slow_hot differ only in temperature, so a bench that sets its own
temperature (drift, trim, trim_codes, middle_arm, and the block runs of model and trim_search) gives them
the same figures.

Electrical characteristics
--------------------------

Least, typical (tt) and greatest value over the five locked corners, with the corner of each end.
"Limit" is the specification's row where there is one (signoff/pawl_bridge.limits.toml).

.. list-table::
   :header-rows: 1
   :widths: 27 15 11 15 13 19

   * - figure (bench.figure)
     - least
     - tt
     - greatest
     - limit
     - run
   * - VREF at 27 C, code chosen at 27 C (trim.vout_v)
     - 1.0007 V (tt, fast_hot)
     - 1.0007 V
     - 1.0014 V (fs_hot)
     - 0.995 to 1.005 V
     - T, trim. Code 8 at every corner
   * - VREF after power-up at the corner's temperature, code chosen at 27 C (startup.vout_end_v)
     - 0.99776 V (slow_hot)
     - 1.0007 V
     - 1.0007 V (tt)
     - 0.99 to 1.01 V, and 0.995 to 1.005 V at tt
     - T, startup
   * - box drift, -40 to 85 C, code 8 (drift.box_ppm_per_c)
     - 20.7 ppm/C (fast_hot)
     - 22.9 ppm/C
     - 27.3 ppm/C (fs_hot)
     - at most 50 ppm/C, stretch 25
     - T, drift
   * - output noise at 100 kHz (noise.vn_100k_nv)
     - 103.1 nV/rtHz (slow_cold)
     - 135.7 nV/rtHz
     - 172.8 nV/rtHz (fast_hot)
     - at most 200 nV/rtHz, stretch 100
     - T, noise
   * - output noise at 10 kHz (noise.vn_10k_nv)
     - 291.3 nV/rtHz (slow_cold)
     - 315.0 nV/rtHz
     - 348.9 nV/rtHz (slow_hot)
     -
     - T, noise
   * - PSRR at 10 kHz, 10 pF (psrr.psrr_10k_db)
     - 41.0 dB (slow_cold)
     - 43.4 dB
     - 45.5 dB (fast_hot)
     - at least 40 dB
     - T, psrr
   * - DC line regulation, 1.62 to 1.98 V, code 8 (psrr.line_reg_mv_per_v)
     - 0.46 mV/V (slow_cold)
     - 0.89 mV/V
     - 2.33 mV/V (fs_hot)
     -
     - T, psrr
   * - supply current during operation (supply.idd_ua)
     - 39.4 uA (slow_cold)
     - 55.9 uA
     - 76.2 uA (fast_hot)
     - at most 60 uA at tt only
     - T, supply
   * - settling to 1% from the start of a 10 us ramp, first start and after a 10 us dropout (startup.settle_us)
     - 16.0 us (fast_hot)
     - 20.1 and 20.7 us
     - 27.3 us (slow_cold)
     - at most 30 us
     - T, startup
   * - overshoot of VREF over its final value, both starts (startup.overshoot_pct)
     - 0%
     - 0%
     - 0.07% (slow_cold)
     -
     - T, startup
   * - VREF while VDD is under 0.8 V, both starts (startup.low_vdd_v)
     - 3.8 mV (slow_hot)
     - 4.1 mV
     - 14.9 mV (fs_hot)
     - at most 0.1 V (own row)
     - T, startup
   * - overshoot of VREF over its final value, worst of the ramps and dropouts (ramps.overshoot_pct)
     - 0.02% (fs_hot)
     - 0.27%
     - 0.58% (slow_cold)
     - at most 1% (own row)
     - T, ramps
   * - settling to 1% after a ramp or a dropout, worst case (ramps.settle_us)
     - 11.0 us (fast_hot)
     - 14.1 us
     - 20.0 us (slow_cold)
     - at most 30 us (own row)
     - T, ramps
   * - VREF while VDD is under 0.8 V on the ramps (ramps.low_vdd_v)
     - 4.8 mV (slow_hot)
     - 5.1 mV
     - 14.7 mV (fs_hot)
     - at most 0.1 V (own row)
     - T, ramps
   * - VDD at which READY rises, and falls, 1 ms ramps (ramps.vdd_on_v, vdd_off_v)
     - 1.496 and 1.432 V (fast_hot)
     - 1.506 and 1.440 V
     - 1.513 and 1.440 V (slow_cold, tt)
     -
     - T, ramps
   * - balancing loop phase margin (ota_loop.pm_deg)
     - 70.4 deg (fs_hot)
     - 75.7 deg
     - 79.4 deg (slow_hot)
     - at least 50 deg
     - T, ota_loop
   * - balancing loop crossover (ota_loop.ugf_hz)
     - 106 kHz (slow_cold)
     - 141 kHz
     - 174 kHz (fast_hot)
     -
     - T, ota_loop
   * - balancing loop gain at 10 Hz (ota_loop.dc_gain_db)
     - 46.7 dB (fs_hot)
     - 53.3 dB
     - 55.0 dB (slow_cold)
     -
     - T, ota_loop
   * - OTA pair's VSD less its VDsat (ota_loop.pair_margin_v)
     - 0.148 V (fs_hot)
     - 0.506 V
     - 0.794 V (slow_cold)
     -
     - T, ota_loop
   * - OTA tail's VSD less its VDsat (ota_loop.tail_margin_v)
     - 0.274 V (slow_cold)
     - 0.767 V
     - 1.221 V (fast_hot)
     -
     - T, ota_loop
   * - buffer phase margin, 10 pF (buffer_loop.pm_deg)
     - 65.0 deg (fs_hot)
     - 70.7 deg
     - 76.0 deg (slow_cold)
     - at least 50 deg
     - T, buffer_loop
   * - buffer crossover, 10 pF (buffer_loop.ugf_hz)
     - 2.25 MHz (slow_cold)
     - 2.96 MHz
     - 3.63 MHz (fast_hot)
     -
     - T, buffer_loop
   * - least buffer margin, open pin, 10 pF and 50 pF, 10 uA sunk to 100 uA sourced (buffer_loads.pm_min_deg)
     - 49.9 deg (fast_hot)
     - 53.8 deg
     - 58.3 deg (slow_cold)
     - at least 45 deg (own row)
     - T, buffer_loads
   * - least buffer margin at 10 pF (buffer_loads.pm_10p_min_deg)
     - 63.3 deg (fast_hot)
     - 66.8 deg
     - 70.2 deg (slow_hot)
     - at least 50 deg (own row)
     - T, buffer_loads
   * - change of VREF from 10 uA sunk to 100 uA sourced (buffer_loads.dv_load_mv)
     - 3.53 mV (tt)
     - 3.53 mV
     - 4.79 mV (fs_hot)
     - at most 5 mV (own row)
     - T, buffer_loads
   * - least buffer margin with 100 pF and with 1 nF (buffer_loads.pm_100p_min_deg, pm_1n_min_deg)
     - 44.9 and 29.7 deg (fast_hot)
     - 48.1 and 31.6 deg
     - 51.6 and 34.3 deg (slow_cold)
     -
     - T, buffer_loads
   * - dip of VREF at a 0 to 50 uA step, 10 pF (buffer_loads.step_dip_mv)
     - 49.7 mV (fast_hot)
     - 57.6 mV
     - 65.7 mV (slow_cold)
     -
     - T, buffer_loads
   * - recovery of VREF to 1 mV after that step (buffer_loads.step_recover_us)
     - 1.10 us (fast_hot)
     - 1.33 us
     - 1.68 us (slow_hot)
     -
     - T, buffer_loads
   * - largest current that VREF sinks (buffer_loads.sink_max_ua)
     - 11.5 uA (slow_cold)
     - 16.0 uA
     - 20.5 uA (fast_hot)
     -
     - T, buffer_loads
   * - trim step, mean of 15 (trim_codes.step_mv)
     - 5.816 mV (tt, fast_hot)
     - 5.816 mV
     - 5.819 mV (fs_hot)
     -
     - D, trim_codes
   * - VREF at code 0 and code 15, 27 C (trim_codes.vref_code0_v, vref_code15_v)
     - 0.9542 and 1.0415 V (tt)
     - 0.9542 and 1.0415 V
     - 0.9548 and 1.0421 V (fs_hot)
     -
     - D, trim_codes
   * - resistance of the selected tree path, code chosen at 27 C, at the corner's temperature (trim.path_kohm)
     - 43.2 kOhm (fast_hot)
     - 87.0 kOhm
     - 110.0 kOhm (slow_hot)
     - at most 150 kOhm (own row)
     - T, trim
   * - TAP's pole, string and tree at the chosen code, at the corner's temperature (trim.tap_pole_khz)
     - 41.2 kHz (slow_hot)
     - 53.8 kHz
     - 70.5 kHz (fast_hot)
     -
     - T, trim
   * - model against transistors, -40 to 85 C (model.error_mv)
     - 0.69 mV (tt)
     - 0.69 mV
     - 1.01 mV (fs_hot)
     - at most 2 mV
     - T, model (model against the transistors, core and pair extracted)
   * - largest deviation from 1.00 V after trim, 200 model samples (trim_search.worst_after_trim_pct)
     - 0.288% (fast_hot)
     - 0.290%
     - 0.291% (slow_cold, slow_hot)
     - reported only
     - signoff sim trim_search --corner C (model), with the 64-draw search
   * - mismatch sigma of VREF before trim, 30 seeds at tt (mismatch.vout_v)
     -
     - 0.75%
     -
     - at most 1.5%
     - S
   * - mismatch sigma of VREF before and after trim, 200 seeds at tt
     -
     - 0.575% and 0.169%
     -
     -
     - M

The supply current row holds at tt only, and fast_hot and fs_hot draw 76.2 and 75.7 uA. Run T names
every corner, so it also judges that row at the other four and reports it missed there. The sign-off run
does not. Rows marked "own row" are the project's, in signoff/pawl_bridge.toml, at every locked corner.

Sign-off
--------

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - configuration
     - what it judges
     - verdict
   * - signoff/pawl_bridge.toml
     - the lock, the twelve rows of the specification at their corners and the project's own (ramps,
       start-up at low supply, buffer loads, trim path, model at the other supply and its noise,
       power-down, chopping, the clock logic and its flow) at the corners they name, core and pair
       extracted, and four planted faults, one of them open
     - SIGNOFF PASS
   * - signoff/pawl_bridge_core.toml
     - DRC (KLayout and Magic), LVS, extraction, area and PTAT current of the drawn core, and one planted
       fault
     - SIGNOFF PASS
   * - signoff/pawl_ota_pair.toml
     - DRC, LVS, extraction, area and tail room of the drawn pair
     - SIGNOFF PASS

The stretch rows drift_stretch and noise_stretch and the reported row trim_spread gate nothing (see
Pending). The planted faults are these, each a patch that signoff applies to a copy:

.. list-table::
   :header-rows: 1

   * - patch
     - fault
     - caught by
   * - tests/faults/ota_inputs_swapped.patch
     - the OTA's inputs swapped
     - ota_phase_margin
   * - tests/faults/string_on_diode_arm.patch
     - the trim string hung on A in place of P, so VREF follows A's slope
     - model_agreement
   * - tests/faults/output_chopper_straight.patch
     - the output chopper wired so that it never crosses, so the chopped loop's sign turns every phase
     - chop_ripple at tt, fast_hot and fs_hot; open at slow_cold, where the bench stops on a short
       chopping phase (signoff/pending)
   * - tests/faults/clock_division_at_once.patch
     - PH taken from CDIV itself in place of the division held at the wrap
     - clock_logic_failures
   * - tests/faults/core_rd_count.patch
     - RD drawn with one unit too many
     - LVS (pawl_bridge_core.toml)

Line regulation and supply rejection
------------------------------------

The psrr bench applies 1 V of ac on the supply and reads VREF with 10 pF on it. PSRR is -20 log10
\|VREF\|. From its curve (run D, psrr at five corners):

.. list-table::
   :header-rows: 1

   * - corner
     - 100 Hz
     - 1 kHz
     - 10 kHz
     - 100 kHz
     - 1 MHz
     - least, and where
   * - tt
     - 62.1 dB
     - 59.7 dB
     - 43.4 dB
     - 26.2 dB
     - 15.0 dB
     - 9.8 dB at 3.5 MHz
   * - slow_cold
     - 61.8 dB
     - 58.4 dB
     - 41.0 dB
     - 24.3 dB
     - 13.2 dB
     - 9.8 dB at 2.8 MHz
   * - slow_hot
     - 48.2 dB
     - 48.1 dB
     - 41.4 dB
     - 25.4 dB
     - 14.0 dB
     - 10.0 dB at 3.2 MHz
   * - fast_hot
     - 61.1 dB
     - 59.8 dB
     - 45.5 dB
     - 27.8 dB
     - 16.5 dB
     - 9.5 dB at 4.5 MHz
   * - fs_hot
     - 45.1 dB
     - 45.0 dB
     - 43.1 dB
     - 28.9 dB
     - 16.7 dB
     - 9.7 dB at 4.5 MHz

At the hot corners on 1.62 V (slow_hot, fs_hot) the arm sources sit near triode and the rejection is
flat near 45 to 48 dB up to a few kHz. Elsewhere it starts near 62 dB and falls from about 2 kHz. It is
least, about 10 dB, at 2.8 to 4.5 MHz, where the buffer crosses over with 10 pF (2.25 to 3.63 MHz), and
rises again above. The MIM on VREF and the buffer's narrower bandwidth cost about 3 dB at 10 kHz against
the buffer before its load stage.

The DC line regulation (psrr.line_reg_mv_per_v, run T) is the change of VREF from 1.62 to 1.98 V at
code 8 over 0.36 V: 0.46 mV/V at slow_cold, 0.89 at tt, 1.64 at slow_hot, 2.01 at fast_hot and 2.33 at
fs_hot.

Start-up and power-up
---------------------

READY, in pawl_startup, is asserted once two conditions hold: the start-up's copy of the core current
exceeds its reference (about half the core's current), and a comparator of a divided VDD against P has
seen VDD pass its upper trip point, 1.496 to 1.513 V over the five corners. It falls again at 1.432 to
1.440 V. A delay of a few microseconds, 0.1 uA from NBIAS discharging a 15 x 15 um MIM (CD), covers P's own
rise, and two inverters square READY up before it drives the holds. While READY is low the start-up kicks
NGATE up and holds the OTA's D2 low. In pawl_buffer a regular PMOS switch (M12) in the source of the lvt
output device is open, the clamp M11 holds VREF at 0 V, and M8 ties FIRST to VDD. When READY rises M11 and
M12 let go at once and M8 a few microseconds later (its gate, LATE, charges through a long pull-up into
1.8 pF), so VREF rises with TAP from below. A store that lags VDD by about 0.7 us pulls READY low at once
when the supply collapses, so the clamp empties VREF while VDD can still drive it.

The startup bench ramps the supply and the code pins from 0 to VDD in 10 us, drops them to 0 V at 100 us
in 1 us, holds them there for 10 us, and ramps them again at 111 us. The code is chosen at 27 C, and the
run is at the corner's temperature. Settling is measured to 1% of the final value from the start of each
ramp, and the final value is VREF at 100 us and at 220 us. From run T:

.. list-table::
   :header-rows: 1

   * - corner
     - settling, both starts
     - VREF after power-up
     - VREF while VDD is under 0.8 V
     - overshoot
   * - tt
     - 20.1 and 20.7 us
     - 1.0007 V
     - 4.1 mV
     - 0%
   * - slow_cold
     - 27.2 and 27.3 us
     - 0.9994 V
     - 4.7 mV
     - 0.07%
   * - slow_hot
     - 24.8 and 25.7 us
     - 0.99776 V
     - 3.8 mV
     - 0%
   * - fast_hot
     - 16.0 and 16.5 us
     - 0.9982 V
     - 6.4 mV
     - 0%
   * - fs_hot
     - 17.7 and 18.2 us
     - 0.99806 V
     - 14.9 mV
     - 0%

The ramps bench (run T, and datasheet_ramps.png) drives VDD through the same 2 Ohm source from 0 V to the
corner's supply in 1 us, 100 us, 1 ms and 10 ms, and from the settled supply drops it for 10 us to 1.2 V
and to 0.9 V, with 10 pF on VREF and code 8. Settling counts from the start of the 1 us ramp, from VDD
passing 1.62 V on the slower ramps, and from the supply's return after a dropout. Both dropouts go
below READY's lower trip point, so the reference restarts. Worst over the five corners:

.. list-table::
   :header-rows: 1

   * - supply event
     - overshoot
     - settled to 1%
   * - ramp in 1 us
     - 0.09% (slow_cold)
     - 20.0 us (slow_cold)
   * - ramp in 100 us
     - 0.58% (slow_cold)
     - 8.7 us (slow_cold)
   * - ramp in 1 ms
     - 0.51% (slow_cold)
     - within 1% when VDD passes 1.62 V
   * - ramp in 10 ms
     - 0.34% (slow_cold)
     - within 1% when VDD passes 1.62 V
   * - dropout to 1.2 V
     - 0.14% (tt)
     - 15.5 us (slow_cold)
   * - dropout to 0.9 V
     - 0%
     - 14.8 us (slow_cold)

VREF stays under 15 mV while VDD is under 0.8 V on every ramp (ramps.low_vdd_v, 14.7 mV at fs_hot). The
released kick leaks at most 46 fA into NGATE (startup.kick_leak_na, fs_hot). The 10 ms ramp runs with its
own maximum step of 1 us; on that ramp a 50 ns step gave the overshoot within 0.02% of it (doc/notes.rst).

Power-down
----------

EN low turns off every branch. In pawl_mirror it ties PBIAS and PBIAS2 to VDD and NBIAS and NGATE to VSS,
so the arm sources, the OTA's tail and the buffer's bias carry no current. In pawl_startup it opens the
reference string and the supply divider, holds the copy of the core current off and pulls READY low, so
the start-up is armed again. In pawl_buffer it opens the output stage's source switch and closes the clamp
on VREF. The clock logic's gate stays shut while EN is low, so the logic draws only leakage. Each block
has its own inverter for EN, so the pin drives only gates.

The power_down bench (code 8, 10 pF on VREF, clock logic as routed) lets the reference settle, takes EN low
for 100 us, then high, then low for 200 ns, and in a second run raises EN as a 100 us supply ramp passes
1.0 V. The off current is the supply current averaged from 70 to 95% of the 100 us off period of the
transient, so no branch is judged from an operating point. Wake-up is the time from EN rising (on the ramp,
from the later of EN rising and VDD passing 1.62 V) until VREF stays within 1% of its final value.
From run S:

.. list-table::
   :header-rows: 1

   * - corner
     - off current
     - VREF 10 us after EN falls
     - wake after 100 us off
     - wake after 200 ns off
     - wake on the ramp
     - overshoot
   * - tt
     - 1.6 nA
     - under 1 uV
     - 13.4 us
     - 12.6 us
     - 4.2 us
     - 0.27%
   * - slow_cold
     - 0.7 nA
     - under 1 uV
     - 20.3 us
     - 19.1 us
     - 8.7 us
     - 0.69%
   * - slow_hot
     - 3.7 nA
     - under 1 uV
     - 18.5 us
     - 17.2 us
     - 6.3 us
     - 0.07%
   * - fast_hot
     - 151 nA
     - under 1 uV
     - 10.5 us
     - 9.9 us
     - 2.2 us
     - 0.16%
   * - fs_hot
     - 158 nA
     - under 1 uV
     - 11.6 us
     - 10.9 us
     - 2.4 us
     - 0.02%

The rows are at most 1 uA off, 10 mV on VREF while off, 30 us to wake and 1% of overshoot (own rows). A
200 ns low pulse costs nearly a full wake-up (12.6 against 13.4 us at tt), because the clamp empties VREF
and the start-up re-arms within it.

Chopping
--------

With CHOP high the balancing OTA is chopped. pawl_chop puts one chopper on X and Y ahead of the pair's
gates and one on the pair's drains, ahead of the NMOS load mirror and the first stage's output, so the
offset and flicker of both the pair and its load are moved to the chopping frequency. Both choppers are
four transmission gates of nfet_01v8_lvt W 4 L 0.15 and pfet_01v8_lvt W 2 L 0.35, sized and wired alike,
and their drivers make two non-overlapping phases, about 1 ns apart, from PH. With CHOP low PH rests low
and the choppers stay in phase 0, which is the unchopped OTA.

PH comes from the clock logic, rtl/pawl_chop_clock.sv, synthesised and placed by the OpenROAD flow on
sky130_fd_sc_hd. A gate at CLK opens only once CHOP and EN, synchronised to CLK, are both high, so with
chopping off no clock edge reaches a register. The divider is a ripple counter, so only its first stage
runs at CLK's rate. The division is taken from CDIV where the count wraps, when every tap is low, so a
change of CDIV never makes a short phase, and PH returns to 0 at once when CHOP or EN falls.

The chop bench runs the whole reference with the clock logic's SystemVerilog inside ngspice (d_cosim on
Icarus) driving the transistor-level drivers. A source of +3 mV and then -3 mV sits between pawl_chop and
the pair's + gate, inside the chopped path, in a copy of pawl_ota that only the bench uses. The offset gain
is VREF's change, averaged over whole chopping periods, over the 6 mV injected, chopped at 2.5 MHz (40 MHz
/ 16). The same runs give the gain with the choppers still parked, from their operating point. The ripple
is VREF's largest swing within one period at 1 MHz (32 MHz / 32) with 3 mV injected, after a 10 us supply
ramp with CHOP high, and the settling is that ramp's, to 1%. From run S:

.. list-table::
   :header-rows: 1

   * - corner
     - offset gain, chopped
     - offset gain, parked
     - ripple at 1 MHz
     - settling
     - supply current, analog part
   * - tt
     - 0.0011
     - 5.25
     - 0.23 mV
     - 20.7 us
     - 56.0 uA
   * - slow_cold
     - 0.0017
     - 5.25
     - 0.17 mV
     - 27.4 us
     - 39.5 uA
   * - slow_hot
     - 0.0063
     - 5.20
     - 0.17 mV
     - 25.7 us
     - 56.4 uA
   * - fast_hot
     - 0.0015
     - 5.26
     - 0.32 mV
     - 16.5 us
     - 76.5 uA
   * - fs_hot
     - 0.0038
     - 5.22
     - 0.27 mV
     - 18.2 us
     - 75.8 uA

The rows are at most 0.5 V/V, 1 mV pp and 30 us at every corner (own rows).

Under d_cosim the logic draws nothing from VDD, so at tt the bench adds the logic's current from a
transistor-level run of its routed netlist (build/flow/pawl_chop_clock.spice, the kit's sky130_fd_sc_hd
cells with their SPICE models): 3.15 uA at 40 MHz / 16, for 59.2 uA in all against the
specification's 60 uA (chop.idd_ua). The logic's current grows with CLK, about 0.076 uA per MHz, and the
logic_current bench (run H) gives 2.44 uA at 32 MHz / 32, 6.08 uA at 80 MHz / 32 and 0.19 nA
with CLK running and CHOP low. With CHOP high the supply current at tt therefore stays within 60 uA for CLK
up to about 52 MHz, and exceeds it above: at 80 MHz it is about 62 uA. With CHOP low it is 55.9 uA
(supply bench).

The chopper leaves a residual offset of its own, about 0.46 mV at the OTA's input at tt from its charge
injection (model bench, chopped OTA block run), so VREF with CHOP high sits about 2.5 mV below VREF with
CHOP low at the same code (chop.vref_plus_v, run S, against trim.vout_v). The trim code is chosen in the
mode in which the reference will be used. The chop_mismatch bench gives the spread before trim chopped:
0.42% over 30 fixed seeds at tt (run S).

**Noise.** The chop_flicker bench runs the chopped OTA alone, as a follower with its real loads. A .noise
run at its operating point sizes the flicker of the pair and of the load mirror at 1 kHz, and the same
seeded PWL records of that noise then drive about 2 ms of transient with CHOP low and with CHOP high. The
OTA's input-referred noise at 1 kHz falls from 35.1 to 0.33 nV/rtHz, 40.5 dB (own row at
least 10 dB, run S).

Loads
-----

The buffer_loads bench breaks the buffer's loop at its feedback, as buffer_loop does, and reads the
margin with only the wiring, with 10 pF and with 50 pF on VREF, each with 10 uA sunk, no load and 100 uA
sourced (nine cases), and with 100 pF and 1 nF as figures without a row. Its DC sweep of the same
currents gives the load regulation, and a 0 to 50 uA step with 10 pF gives the dip and the recovery to
1 mV. The buffer holds 10.9 pF of MIM on VREF, so an open pin is never lighter than about 11 pF. From run
T, least over the load currents:

.. list-table::
   :header-rows: 1

   * - corner
     - open pin
     - 10 pF
     - 50 pF
     - 100 pF
     - 1 nF
     - 10 uA sunk to 100 uA sourced
   * - tt
     - 69.3 deg
     - 66.8 deg
     - 53.8 deg
     - 48.1 deg
     - 31.6 deg
     - 3.53 mV
   * - slow_cold
     - 78.7 deg
     - 69.1 deg
     - 58.3 deg
     - 51.6 deg
     - 34.3 deg
     - 4.50 mV
   * - slow_hot
     - 64.4 deg
     - 70.2 deg
     - 56.3 deg
     - 50.6 deg
     - 33.7 deg
     - 3.84 mV
   * - fast_hot
     - 67.2 deg
     - 63.3 deg
     - 49.9 deg
     - 44.9 deg
     - 29.7 deg
     - 3.74 mV
   * - fs_hot
     - 70.2 deg
     - 63.9 deg
     - 50.2 deg
     - 45.6 deg
     - 29.8 deg
     - 4.79 mV

The sink is 16 uA at tt and 11.5 uA at slow_cold, where 1.59 uA is left in the output device with 10 uA
sunk. A 0 to 50 uA step with 10 pF dips VREF by 49.7 to 65.7 mV, and VREF is back within 1 mV after 1.10
to 1.68 us.

Trim
----

The code on TRIM3 to TRIM0 selects one of 16 taps of the string. At 27 C (run D, trim_codes at the
five corners, ``--at temp=27``):

- step: 5.816 mV a code at tt, the mean of 15. Each single step lies within 5.812 to 5.821 mV at every
  corner.
- range: 0.9542 V at code 0 to 1.0415 V at code 15 at tt, and 0.9548 to 1.0421 V at fs_hot, that is
  -46 mV to +41 mV about code 8.
- VREF at code 8 is 1.0007 to 1.0014 V, so the trim bench chooses code 8 at every corner (run T), as
  it did at every crossing of the earlier circuit (run X).
- a code corrects an untrimmed VREF at code 8 from about 0.958 to 1.052 V to within half a step, 2.9 mV.
- the drift does not depend on the code (run C, see Design).

Model
-----

model/pawl_bridge.va is a Verilog-A model of the whole reference with the same seven pins. It holds the
bridge's equations and no transistor:

- the PTAT current, nf Vt ln(24 / y_ratio) less the OTA's offset, over R1, with an emission coefficient
  nf + nf1 dT + nf2 dT^2 that follows temperature
- the copies of that current into the diode arm and the resistor arm, through the mirror's ratios
- Q3 as a diode whose saturation current follows is0, xti and eg, and RD, RB, RMA and RMB as counts of a
  res_high_po unit with a quadratic temperature coefficient
- the trim string as a divider whose tap is selected by the four code pins, each compared with VDD / 2,
  with its load on P, its Thevenin resistance and one capacitance on TAP for CF, the string and the tree
- the buffer as a follower with an offset
- the supply: the OTA's offset, the mirror's ratios and the buffer's offset each move with V(VDD) - vdd_fit
  by a slope per volt that is itself quadratic in temperature
- noise: the input noise of the OTA and of the buffer (white and flicker), the drain current noise of
  each mirror source and that of the PBIAS branch, which is common to every arm, the thermal noise of
  R1, the arm resistors and the string, and the shot noise of Q1, Q2 and Q3
- the balancing loop's gain and two poles, which act on the noise only

At DC the balancing loop is solved exactly and the model has no start-up, so it gives no phase margin or
settling, and its supply terms are fitted at DC only. The loop's gain falls to about one near 100 kHz
(1.44 at tt, broken at NGATE), so the noise at the loop's input (the OTA, R1, Q1 and Q2, the X and Y
sources) and the common noise of PBIAS pass through the fitted loop. With the loop solved instantly for
the noise as well, the model read 15.4% above the transistors at tt. It is compiled by ``make model`` with openvaf into
build/osdi/pawl_bridge.osdi.

The model bench (pawl/model_bench.py) fits a card at each corner from runs of single blocks at that
corner, swept from -40 to 85 C in 5 C steps. No block run holds the core together with the OTA, nor the
start-up. The mirror and OTA runs use the arms' voltages and the current into X that the core gives with
the fitted pnp and resistors and ideal mirror and OTA terms.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - parameters
     - block run
   * - nf, nf1, nf2, then is0, xti and eg
     - one pnp_05v5 unit and 24 units, each fed through res_high_po. The emission coefficient at each
       temperature comes from the difference of their Vbe and is fitted as a quadratic, and is0, xti and
       eg come from the Vbe of the one unit with that coefficient
   * - r0, tc1 and tc2 of the core unit and of the string's step, top and bottom segments
     - each res_high_po segment across the supply
   * - y_ratio, a_ratio, b_ratio and their supply slopes
     - pawl_mirror alone, X, Y, A and B held at the arms' voltages, NGATE swept through 10 kOhm at each
       temperature. The ratios and PBIAS2 are read where the current into X equals the core's
   * - vos and its supply slope
     - pawl_ota alone, INP held at X's voltage, INM below it by a swept difference, PBIAS2 from the mirror
       run, KICK low through 100 kOhm and OUT loaded by the mirror's input device and its source resistor.
       The offset is the difference at which OUT reaches the mirror's NGATE (a coarse sweep, then a fine
       one of 5 uV steps around it)
   * - buffer_vos and its supply slope
     - the buffer as a follower with 10 pF, its input near 1.00 V through 2.2 MOhm
   * - tap_c
     - pawl_trim at the code chosen at 27 C, P driven, TAP loaded by the buffer as a follower with 10 pF,
       at the corner's temperature. tap_c sets the pole of TAP behind the code's Thevenin resistance to
       the pole of the run
   * - ota_white, ota_flicker, buffer_white, buffer_flicker
     - the OTA and the buffer as followers, input-referred noise at 10 and 100 kHz
   * - mirror_x, _y, _a and _b white and flicker, mirror_common white and flicker
     - pawl_mirror alone at the corner's temperature, drains held at the arms' voltages and NGATE at the
       mirror run's value, each arm's current noise at 10 and 100 kHz. The arm's own source gives its
       own part, and the other devices of the mirror (the PBIAS diode, the input device on NGATE and its
       source resistor) the common part, relative to the arm's current. The common part agrees over the
       four arms within 0.6%
   * - loop_gain, loop_pole1, loop_pole2
     - the OTA's AC gain to NGATE in its block run at its offset, times the mirror's transconductance
       from NGATE to X (pawl_mirror alone, NGATE driven through 10 kOhm) and y_ratio R1, fitted with two
       poles at the temperatures next to the corner's
   * - unit counts
     - the instance arrays of xschem/pawl_bridge_core.sch and xschem/pawl_trim.sch

Each supply slope is the difference between the runs at the corner's supply and at the other end of the
supply range, 1.98 V where the corner has 1.62 V and 1.62 V at tt and where it has 1.98 V, over the
difference of the supplies.

The bench then sweeps the whole reference and the model from -40 to 85 C at the code chosen at 27 C, at
the corner's supply and at the other end of the range, and prints the largest difference of each
(model.error_mv, model.error_other_vdd_mv), with the spot noise of both at 100 kHz at the corner's
temperature. From ``signoff sim signoff/pawl_bridge.toml model --corner C`` (schematic cells):

.. list-table::
   :header-rows: 1

   * - corner
     - other supply (V)
     - error_mv
     - error_other_vdd_mv
     - noise, transistors (nV/rtHz)
     - noise, model (nV/rtHz)
     - noise_diff_pct
     - eg (eV)
     - xti
     - nf at 27 C
     - nf1 (ppm/C)
     - vos0 (mV)
     - buffer_vos0 (mV)
     - tap_pole_khz
     - loop gain (dB)
     - loop poles (Hz, kHz)
   * - tt
     - 1.62
     - 0.16
     - 0.18
     - 135.7
     - 145.0
     - 6.8
     - 1.1002
     - 6.15
     - 1.0132
     - 20.9
     - 0.226
     - 0.671
     - 61.7
     - 53.3
     - 316, 1041
   * - slow_cold
     - 1.98
     - 0.37
     - 0.34
     - 103.1
     - 109.0
     - 5.8
     - 1.1004
     - 6.12
     - 1.0130
     - 15.4
     - 0.205
     - 0.615
     - 49.9
     - 55.1
     - 193, 1152
   * - slow_hot
     - 1.98
     - 0.37
     - 0.34
     - 129.1
     - 141.8
     - 9.9
     - 1.1004
     - 6.12
     - 1.0130
     - 15.4
     - 0.205
     - 0.615
     - 47.3
     - 51.3
     - 318, 1377
   * - fast_hot
     - 1.62
     - 0.26
     - 0.29
     - 172.8
     - 187.2
     - 8.4
     - 1.0993
     - 6.21
     - 1.0137
     - 26.2
     - 0.251
     - 0.737
     - 81.1
     - 50.6
     - 549, 830
   * - fs_hot
     - 1.98
     - 0.56
     - 0.51
     - 168.5
     - 182.9
     - 8.6
     - 1.1022
     - 6.14
     - 1.0132
     - 22.3
     - 0.297
     - 0.711
     - 78.9
     - 46.8
     - 783, 732

The block runs set their own temperature, so slow_cold and slow_hot share one card and differ only in
tap_c, noise and the loop's poles. The model's spot noise is 5.8 to 9.9% above the transistors' (row
model_noise, at most 15% either way). It is high because the TAP block run has no pole at P, which falls
to 0.81 of its DC value at 100 kHz in the whole reference, and because the loop's second pole from the
block runs lies near 1 MHz where the loop in place acts as if it were near 540 kHz (tt).

Trim search
-----------

The trim_search bench (pawl/trim_search.py) fits its nominal card from the model bench's block runs at
the corner. It then runs the blocks 64 times with mismatch on, at 27 C and at the corner's process and
supply: four pnp units and eight core units, pawl_mirror alone with its drains at the nominal arms'
voltages, pawl_ota alone at that draw's PBIAS2 and NGATE, and the buffer as a follower. No run holds
the core and the OTA together. Each block run of a draw has a seed of its own, since one seed in two
decks would give their first devices the same draws. The same blocks run once more without mismatch,
and every term is taken as its offset from that run, so the draws' means are kept. The bench then draws
200 fixed-seed model samples from a multivariate normal with the means and covariance of the draws,
evaluates each at every code at 27 C and chooses for each the code nearest 1.00 V.

The OTA of a draw runs at its own mirror's PBIAS2 and NGATE, so the OTA's offset and the mirror's three
ratios are taken as one covariance. At tt the ratios correlate 0.38 to 0.42 with each other. The buffer,
the pnp units and the core units enter as independent terms. In the draws at tt the OTA's offset has a
sigma of 1.00 mV and the buffer's 1.91 mV.

A sigma from 64 draws lies within 0.85 to 1.21 times its true value (95%, chi-square with 63 degrees of
freedom, against 0.74 to 1.55 for 16 draws). The bench draws the same samples again with the spread
scaled to each end of that range and prints the sigmas they give (sigma_before_low_pct,
sigma_before_high_pct and the same after trim). After trim the step sets the sigma, so its range is
narrow. The interval leaves out the 200 samples' own uncertainty of about 0.91 to 1.11 times, which is
the interval of the transistor column.

.. list-table::
   :header-rows: 1

   * - VREF
     - model, 200 samples (signoff sim trim_search --corner tt, core and pair extracted)
     - transistors, 200 seeds (run M, doc/mismatch.csv)
   * - mean before trim, code 8
     - 1.0014 V
     - 1.0006 V
   * - sigma before trim (95% interval)
     - 0.63% (0.54 to 0.77%)
     - 0.575% (0.524 to 0.638%)
   * - least and greatest before trim
     - 0.9859 to 1.0187 V
     - 0.9831 to 1.0158 V
   * - codes chosen at 27 C
     - 5 to 10
     - 5 to 11
   * - sigma after trim (95% interval)
     - 0.171% (0.170 to 0.181%)
     - 0.169% (0.154 to 0.187%)
   * - least and greatest after trim
     - 0.9971 to 1.0029 V
     - 0.9971 to 1.0028 V
   * - largest deviation from 1.00 V after trim
     - 0.290%
     - 0.294%

The largest deviation after trim is half a step, so the trim's resolution sets it. At the other corners
the model gives a sigma of 0.62 to 0.64% before trim (0.53 to 0.78% over the intervals) and 0.171 to
0.173% after, and a largest deviation of 0.289 to 0.291%. Drawn one group at a time from the same
samples, with the other terms at nominal, the spreads give these sigmas at VREF (code 8):

.. list-table::
   :header-rows: 1

   * - group
     - tt (mV)
     - over the five corners (mV)
   * - the loop's offset: the OTA, and the pair of q1 and q2
     - 5.33
     - 5.33 to 5.36
   * - the mirror's ratios
     - 2.79
     - 2.47 to 2.99
   * - the buffer's offset
     - 1.99
     - 1.91 to 2.06
   * - the pnp and resistor units
     - 0.92
     - 0.91 to 0.92

The root sum of their squares at tt is 6.40 mV against 6.33 mV for all terms together. The loop's
offset leads, then the mirror's ratios and the buffer. Run M is the trim bench over 200 fixed seeds at
tt on the circuit before EN and the choppers were added, with the core and the pair extracted (``make
mismatch``, 607 s with three jobs). All 200 of its runs are good, and their chosen codes are 5 (1
sample), 6 (15), 7 (51), 8 (81), 9 (44), 10 (6) and 11 (2).

Crossings
---------

doc/crossings.csv (run X, on the circuit before the start-up's supply threshold and the buffer's load
stage, not run since) holds seven benches once at 24 crossings of process (tt, ss, ff, sf, fs),
supply (1.62, 1.98 V), temperature (-40, 85 C) and passives (high with a fast nfet, low with a slow one,
both at tt): 168 runs and 624 figures, 192 of them under a row and all met, none failed. Drift and trim
set their own temperature, so both temperatures of a crossing give the same figure. Worst values:

.. list-table::
   :header-rows: 1

   * - figure
     - worst
     - crossing
   * - box drift
     - 30.5 ppm/C
     - fs, 1.62 V, res high
   * - noise at 100 kHz
     - 170.9 nV/rtHz
     - sf, 1.98 V, 85 C, res low
   * - PSRR at 10 kHz
     - 43.1 dB
     - fs, 1.62 V, 85 C, res high
   * - settling
     - 26.2 us
     - ff, 1.62 V, 85 C, res high, after the dropout
   * - VREF after power-up
     - 0.9946 V
     - sf, 1.62 V, 85 C, res low
   * - VREF at 27 C, trimmed
     - 0.9972 V
     - sf, 1.62 V, res low
   * - pulse of VREF during the ramp
     - 0.515 V
     - fs, 1.62 V, -40 C, res high, after the dropout
   * - balancing loop phase margin
     - 71.5 deg
     - tt, 1.62 V, 85 C, res low
   * - buffer phase margin
     - 60.4 deg
     - sf, 1.62 V, 85 C, res low
   * - OTA pair's margin
     - 0.148 V
     - fs, 1.62 V, 85 C, res high
   * - OTA tail's margin
     - 0.207 V
     - sf, 1.62 V, -40 C, res low

Figures
-------

.. figure:: datasheet_drift.png

   VREF against temperature, -40 to 85 C, code 8, at the five corners. Solid: run D, signoff sim drift
   --corner C, extracted core and pair. Dashed: the model, and dotted: the transistors as the model bench
   runs them (extracted core and pair), both from run D, signoff sim model --corner C, at the code chosen
   at 27 C. The dotted curves lie under the solid ones, and slow_cold and slow_hot coincide.

.. figure:: datasheet_noise.png

   Output noise spectrum, 1 kHz to 1 MHz, code 8, at tt and fast_hot. Run D: signoff sim noise_spectrum
   --corner tt and fast_hot, extracted core and pair. Its 100 kHz figures, 135.7 and 172.8 nV/rtHz,
   are those of the noise bench.

.. figure:: datasheet_psrr.png

   PSRR against frequency, 100 Hz to 10 MHz, 10 pF, code 8, at the five corners. Run D: signoff sim
   psrr --corner C, extracted core and pair.

.. figure:: datasheet_startup.png

   VREF and VDD at power-up, after a 10 us dropout and at the second ramp, code chosen at 27 C, at tt
   and slow_cold. Run D: signoff sim startup --corner tt and slow_cold, extracted core and pair. VREF
   stays near 0 V until READY and then rises once with TAP.

.. figure:: datasheet_ramps.png

   VREF against VDD on supply ramps from 0 V in 1 us, 100 us, 1 ms and 10 ms, 10 pF, code 8, at tt and
   fast_hot. Run D: signoff sim ramps --corner tt and fast_hot, extracted core and pair. VREF stays at 0
   V until VDD passes READY's trip point near 1.50 V; on the 1 us ramp it rises after VDD has arrived.

.. figure:: datasheet_trim.png

   VREF against code at 27 C at the five corners. Run D: signoff sim trim_codes --corner C --at
   temp=27, extracted core and pair.

.. figure:: datasheet_mismatch.png

   VREF before trim (code 8) and after trim (code chosen at 27 C). Bars: run M, doc/mismatch.csv, 200
   seeds at tt, extracted core and pair. Outline: run D, signoff sim trim_search --corner tt, 200
   samples of the model.

.. figure:: datasheet_wake.png

   VREF and EN through the power_down bench's 100 us off period and its 200 ns pulse, code 8, at tt and
   slow_cold. Run S, power_down at tt and slow_cold, extracted core and pair, clock logic as routed,
   drawn by scripts/datasheet.py (draw_wake) from that run's waveforms.

.. figure:: datasheet_chop_noise.png

   Input-referred flicker noise of the balancing OTA alone, CHOP low and CHOP high at 1 MHz, at tt.
   Run S, chop_flicker at tt, extracted pair, schematic choppers and stages, drawn by
   scripts/datasheet.py (draw_chop_noise) from that run's waveforms. Only the
   pair's and the load mirror's flicker are injected, so the white noise is not shown.

.. figure:: pawl_bridge_core.png

   Layout of pawl_bridge_core, 30618 um2 (run L, drawn layout). Picture from ``make pictures``.

.. figure:: pawl_ota_pair.png

   Layout of pawl_ota_pair, 1665.5 um2 (run L, drawn layout). Picture from ``make pictures``.

Logic
-----

The clock logic, rtl/pawl_chop_clock.sv, is synthesisable SystemVerilog, placed and routed by the OpenROAD
flow on sky130_fd_sc_hd (``make flow``, flow/config.mk) with the Liberty corners ss at 100 C and 1.60 V
(slow) and ff at -40 C and 1.95 V (fast). CLK is constrained at 100 MHz for margin over 80 MHz, CHOP, EN
and CDIV are asynchronous, and no clock tree is built, since CLK drives only its two gates. It has 9
registers: the request's two-stage synchroniser, the five stages of the ripple divider, two for the
division select, cleared while the request is low, and no others. With CHOP or EN low every register is
held cleared, PH is low and no clock edge passes the gate.

.. list-table::
   :header-rows: 1

   * - figure (bench.figure)
     - value
     - limit
   * - testbench failures over every CDIV, CHOP and EN toggled across a CLK period, CDIV changed at any
       point, CLK stopped (clock_logic.failures)
     - 0 (59180 phases, 2295 restarts)
     - 0
   * - setup slack, slow and fast (clock_flow.setup_slack_ns)
     - 4.191 ns (slow), 4.708 ns (fast)
     - at least 0
   * - hold slack, slow and fast (clock_flow.hold_slack_ns)
     - 0.620 ns (slow), 0.189 ns (fast)
     - at least 0
   * - DRC and antenna violations of the routed block
     - 0 and 0
     - 0

All from run S. ``make logic`` writes the routed netlist as SPICE through Yosys (build/flow/pawl_chop_clock.spice,
scripts/logic_spice.py), with junctions for each device, and every bench with CHOP low simulates it at
transistor level. Benches with CHOP high run the same SystemVerilog under d_cosim on Icarus, so no bench
replaces the logic by ideal phases.

Pending
-------

Every row of the specification and every row of the project's own is met in runs T and S as in the
sign-off run. What is not met:

.. list-table::
   :header-rows: 1
   :widths: 28 14 58

   * - aim or row
     - target
     - result
   * - PSRR at 10 kHz, aim of the design review (R12)
     - at least 44 dB
     - missed at slow_cold (41.0 dB), slow_hot (41.4 dB) and fs_hot (43.1 dB), run T
   * - settling, aim of the design review (R12)
     - at most 25 us
     - missed at slow_cold (27.3 us) and slow_hot (25.7 us), run T
   * - drift_stretch
     - at most 25 ppm/C
     - best 20.7 ppm/C at fast_hot and 22.9 at tt, missed at slow_cold and slow_hot (25.7) and fs_hot
       (27.3), run T
   * - noise_stretch
     - at most 100 nV/rtHz
     - best 103.1 nV/rtHz at slow_cold, missed at every corner, run T

signoff/pending also lists the planted chopper fault, caught at three corners and stopped at
slow_cold (doc/notes.rst), and the parts of the second phase that are not built yet: the layouts of the
other leaves and of the whole macro.

The attempts on PSRR and settling are recorded in doc/notes.rst.
