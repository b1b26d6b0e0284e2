pawl-bridge datasheet
=====================

pawl-bridge is a trimmed 1.00 V voltage reference for SKY130, for a 1.62 to 1.98 V supply over -40 to 85 C
and a 10 pF load. A balanced bridge sets its level and its temperature coefficient apart, a 4-bit code on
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
(the model bench's loop block, run T).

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
     - 1.0708 V
     - 1.2374 V
   * - P
     - 1.0702 V
     - 1.0719 V
     - 1.0690 V

At the other four corners every level lies within 3 mV of these. A falls by 0.25 mV/C and B rises by
2.9 mV/C, and a weight of 0.079 on B cancels the two, close to the tap's 0.076. Run S gives a box drift
of 36.5, 22.4 and 25.5 ppm/C at tt with RMA at 9, 10 and 11 units (schematic).

**Against the usual cell.** The usual reference is Vbe + (R2/R3) dVbe, in which one resistor ratio sets
both the level and the temperature coefficient. A flat output needs a PTAT term of about 0.5 V at 300 K,
which puts the level near 1.2 V, and a level trim made on the ratio moves the slope with it: 1% of 1.2 V
is 12 mV of PTAT term, about 40 uV/C or 33 ppm/C. In the bridge a 4-bit trim divides P down to VREF. A
divider of like resistors scales the curve of P without tilting it, so the trim sets the level only. Run
C gives a box drift of 22.3, 22.4 and 22.5 ppm/C at codes 0, 8 and 15 at tt, and 27.6, 27.8 and 28.0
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
     - 60.8 nA (slow_cold, slow_hot)
     - 66.4 nA
     - 78.1 nA (fs_hot)
   * - RMB at 27 C
     - 0.40 nA (fast_hot)
     - 0.85 nA
     - 1.29 nA (slow_cold, slow_hot)
   * - RMA at -40 C
     - 197 nA (slow_cold, slow_hot)
     - 221 nA
     - 260 nA (fs_hot)
   * - RMB at -40 C
     - 136 nA (slow_cold, slow_hot)
     - 153 nA
     - 181 nA (fs_hot)
   * - RMA at 85 C
     - -76.4 nA (fast_hot)
     - -63.0 nA
     - -52.9 nA (slow_cold, slow_hot)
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
loop on at power-up, and its READY holds VREF low until the core carries about half its current.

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
   * - VREF
     - output
     - 1.00 V after trim, for a 10 pF load

Runs
----

Every figure in this datasheet names the run that made it. Unless a row says otherwise, pawl_bridge_core
and pawl_ota_pair are their extracted layouts (capacitance only) and the other cells their schematics.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - run
     - command
     - netlists
   * - T
     - ``signoff sim signoff/pawl_bridge.toml drift noise psrr trim startup supply ota_loop buffer_loop
       middle_arm model trim_search --corner tt,slow_cold,slow_hot,fast_hot,fs_hot -j 4 --out
       build/datasheet/table``
     - core and pair extracted. model and trim_search also run the Verilog-A model
   * - U
     - ``signoff sim signoff/pawl_bridge.toml mismatch --corner tt -j 4 --out build/datasheet/sigma``, the
       30 fixed seeds of the row untrimmed_sigma
     - core and pair extracted
   * - D
     - ``make datasheet JOBS=4``: scripts/datasheet.py runs ``signoff sim signoff/pawl_bridge.toml BENCH
       --corner C -j 1 --out build/datasheet/C/BENCH`` for drift, psrr, model and trim_codes (with ``--at
       temp=27``) at the five corners, startup at tt and slow_cold, noise_spectrum at tt and fast_hot and
       trim_search at tt
     - as T. The script stops if a run used the schematic of the core or the pair
   * - C
     - ``signoff sim signoff/pawl_bridge.toml drift --corner tt,fs_hot --at code=0,8,15 -j 4 --out
       build/datasheet/codes``
     - core and pair extracted
   * - M
     - ``make mismatch``: the trim bench over 200 fixed seeds at tt, kept in doc/mismatch.csv
     - core and pair extracted
   * - X
     - ``make crossings``: seven benches (drift, noise, psrr, trim, startup, ota_loop, buffer_loop) once
       at 24 crossings of process, supply, temperature and passives, kept in doc/crossings.csv
     - core and pair extracted
   * - S
     - ``make tap-sweep``: drift at tt against the middle-arm tap, RMA from 8 to 12 units, kept in
       doc/tap_sweep.csv
     - schematics only
   * - L
     - ``signoff run signoff/pawl_bridge_core.toml`` and ``signoff run signoff/pawl_ota_pair.toml``
     - drawn layouts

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
     - 0.99941 V (tt)
     - 0.99941 V
     - 0.99995 V (fs_hot)
     - 0.995 to 1.005 V
     - T, trim. Code 8 at every corner
   * - VREF after power-up at the corner's temperature, code chosen at 27 C (startup.vout_end_v)
     - 0.99646 V (slow_hot)
     - 0.99941 V
     - 0.99941 V (tt)
     - 0.99 to 1.01 V, and 0.995 to 1.005 V at tt
     - T, startup
   * - box drift, -40 to 85 C, code 8 (drift.box_ppm_per_c)
     - 20.7 ppm/C (fast_hot)
     - 22.4 ppm/C
     - 27.8 ppm/C (fs_hot)
     - at most 50 ppm/C, stretch 25
     - T, drift
   * - output noise at 100 kHz (noise.vn_100k_nv)
     - 99.3 nV/rtHz (slow_cold)
     - 131.5 nV/rtHz
     - 168.0 nV/rtHz (fast_hot)
     - at most 200 nV/rtHz, stretch 100
     - T, noise
   * - output noise at 10 kHz (noise.vn_10k_nv)
     - 290.7 nV/rtHz (slow_cold)
     - 314.3 nV/rtHz
     - 347.9 nV/rtHz (slow_hot)
     -
     - T, noise
   * - PSRR at 10 kHz, 10 pF (psrr.psrr_10k_db)
     - 43.6 dB (fs_hot)
     - 46.8 dB
     - 48.4 dB (fast_hot)
     - at least 40 dB
     - T, psrr
   * - DC line regulation, 1.62 to 1.98 V, code 8 (psrr.line_reg_mv_per_v)
     - 0.73 mV/V (slow_cold)
     - 1.13 mV/V
     - 2.59 mV/V (fs_hot)
     -
     - T, psrr
   * - supply current during operation (supply.idd_ua)
     - 36.0 uA (slow_cold)
     - 51.2 uA
     - 69.3 uA (fast_hot)
     - at most 60 uA at tt only
     - T, supply
   * - settling to 1% from the start of a 10 us ramp, first start (startup.settle_us)
     - 16.9 us (fast_hot)
     - 21.1 us
     - 26.3 us (slow_hot)
     - at most 30 us
     - T, startup
   * - settling, second ramp after a 10 us dropout (startup.settle_us)
     - 16.4 us (fast_hot)
     - 20.3 us
     - 25.2 us (slow_hot)
     - at most 30 us
     - T, startup
   * - overshoot of VREF over its final value, both starts (startup.overshoot_pct)
     - 0%
     - 0%
     - 0%
     -
     - T, startup
   * - pulse of VREF during the ramp, first start (startup.vout_fall_v)
     - 0.044 V (slow_cold)
     - 0.134 V
     - 0.298 V (fs_hot)
     -
     - T, startup
   * - pulse of VREF during the ramp after the dropout (startup.vout_fall_v)
     - 0.289 V (fast_hot)
     - 0.350 V
     - 0.391 V (slow_cold)
     -
     - T, startup
   * - balancing loop phase margin (ota_loop.pm_deg)
     - 70.2 deg (fs_hot)
     - 75.5 deg
     - 79.0 deg (slow_hot)
     - at least 50 deg
     - T, ota_loop
   * - balancing loop crossover (ota_loop.ugf_hz)
     - 108 kHz (slow_cold)
     - 141 kHz
     - 173 kHz (fast_hot)
     -
     - T, ota_loop
   * - balancing loop gain at 10 Hz (ota_loop.dc_gain_db)
     - 46.8 dB (fs_hot)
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
     - 61.7 deg (fast_hot)
     - 65.3 deg
     - 71.9 deg (slow_cold)
     - at least 50 deg
     - T, buffer_loop
   * - buffer crossover, 10 pF (buffer_loop.ugf_hz)
     - 4.59 MHz (slow_cold)
     - 5.66 MHz
     - 6.35 MHz (fast_hot)
     -
     - T, buffer_loop
   * - trim step, mean of 15 (trim_codes.step_mv)
     - 5.865 mV (fast_hot)
     - 5.865 mV
     - 5.869 mV (fs_hot)
     -
     - D, trim_codes
   * - VREF at code 0 and code 15, 27 C (trim_codes.vref_code0_v, vref_code15_v)
     - 0.9525 and 1.0405 V (tt)
     - 0.9525 and 1.0405 V
     - 0.9530 and 1.0410 V (fs_hot)
     -
     - D, trim_codes
   * - resistance of the selected tree path, code 8 (trim.path_kohm)
     - 47.5 kOhm (fast_hot)
     - 87.1 kOhm
     - 107.3 kOhm (slow_cold, slow_hot)
     -
     - T, trim
   * - model against transistors, -40 to 85 C (model.error_mv)
     - 0.68 mV (tt)
     - 0.68 mV
     - 0.90 mV (fs_hot)
     - at most 2 mV
     - T, model (model against the extracted core and pair)
   * - largest deviation from 1.00 V after trim, 200 model samples (trim_search.worst_after_trim_pct)
     - 0.291% (fast_hot)
     - 0.293%
     - 0.294% (slow_cold, slow_hot)
     - reported only
     - T, trim_search (model)
   * - mismatch sigma of VREF before trim, 30 seeds at tt (mismatch.vout_v)
     -
     - 0.65%
     -
     - at most 1.5%
     - U
   * - mismatch sigma of VREF before and after trim, 200 seeds at tt
     -
     - 0.63% and 0.17%
     -
     -
     - M

The overshoot is under 1e-7 % at every corner. The supply current row holds at tt only, and fast_hot and
fs_hot draw 69.3 and 68.5 uA. Run T names every corner, so it also judges that row at the other four
and reports it missed there. The sign-off run does not.

Sign-off
--------

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - configuration
     - what it judges
     - verdict
   * - signoff/pawl_bridge.toml
     - the lock, the twelve rows of the specification at their corners with the core and pair
       extracted, and two planted faults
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
     - 59.8 dB
     - 59.0 dB
     - 46.8 dB
     - 31.7 dB
     - 15.4 dB
     - 9.7 dB at 5.6 MHz
   * - slow_cold
     - 59.0 dB
     - 58.0 dB
     - 44.8 dB
     - 30.4 dB
     - 13.4 dB
     - 9.6 dB at 4.0 MHz
   * - slow_hot
     - 47.7 dB
     - 47.6 dB
     - 44.0 dB
     - 31.5 dB
     - 14.5 dB
     - 9.9 dB at 5.6 MHz
   * - fast_hot
     - 59.0 dB
     - 58.6 dB
     - 48.4 dB
     - 32.4 dB
     - 17.1 dB
     - 9.5 dB at 6.3 MHz
   * - fs_hot
     - 44.6 dB
     - 44.6 dB
     - 43.6 dB
     - 33.3 dB
     - 17.0 dB
     - 9.6 dB at 5.6 MHz

At the hot corners on 1.62 V (slow_hot, fs_hot) the arm sources sit near triode and the rejection is
flat near 44 to 48 dB up to 10 kHz. Elsewhere it starts near 59 dB and falls from about 2 kHz. It is
least, about 10 dB, at 4 to 6 MHz, where the buffer crosses over with 10 pF (4.6 to 6.3 MHz), and rises
again above.

The DC line regulation (psrr.line_reg_mv_per_v, run T) is the change of VREF from 1.62 to 1.98 V at
code 8 over 0.36 V: 0.73 mV/V at slow_cold, 1.13 at tt, 1.86 at slow_hot, 2.27 at fast_hot and 2.59 at
fs_hot. Over the 24 crossings (run X) it is 0.69 to 2.46 mV/V.

Start-up and power-up
---------------------

The startup bench ramps the supply and the code pins from 0 to VDD in 10 us, drops them to 0 V at 100 us
in 1 us, holds them there for 10 us, and ramps them again at 111 us. The code is chosen at 27 C, and the
run is at the corner's temperature. Settling is measured to 1% of the final value from the start of each
ramp, and the final value is VREF at 100 us and at 220 us.

Early in each ramp VREF rises in a pulse and falls back to near 0 V before the start-up's hold on VREF
acts (M8 to M11 in pawl_buffer, lvt, which act from a VDD of about 0.8 V). VREF stays above half the
pulse's height while VDD passes about 0.3 to 0.8 V, and peaks at VDD 0.50 to 0.68 V. The pulse is largest
after the dropout, 0.39 V at slow_cold, and 0.51 V over the crossings (fs, -40 C, res high, run X). After
the pulse VREF stays near 0 V until the core is biased, and then rises once with no overshoot. The
overshoot figure compares VREF's highest value with its final value, and the pulse stays below the final
value, so only vout_fall_v (the largest drop of VREF below its highest value so far in each window) shows
it. A load that must not see VREF before it settles should wait for the settling time. From run T, the VDD
at the peak from its startup.data:

.. list-table::
   :header-rows: 1

   * - corner
     - settling, first start
     - settling after the dropout
     - VREF after power-up
     - pulse, first start (vout_fall_v)
     - pulse after the dropout (vout_fall_v)
     - VDD at the pulse's peak
   * - tt
     - 21.1 us
     - 20.3 us
     - 0.99941 V
     - 0.134 V
     - 0.350 V
     - 0.57 V
   * - slow_cold
     - 26.0 us
     - 23.9 us
     - 0.99795 V
     - 0.044 V
     - 0.391 V
     - 0.67 to 0.68 V
   * - slow_hot
     - 26.3 us
     - 25.2 us
     - 0.99646 V
     - 0.158 V
     - 0.325 V
     - 0.56 V
   * - fast_hot
     - 16.9 us
     - 16.4 us
     - 0.99690 V
     - 0.234 V
     - 0.289 V
     - 0.50 V
   * - fs_hot
     - 18.3 us
     - 17.8 us
     - 0.99658 V
     - 0.298 V
     - 0.310 V
     - 0.55 to 0.57 V

During the dropout VREF falls to 2 to 64 mV (64 mV at slow_cold) before the second ramp. The released
kick leaks at most 47 fA into NGATE (startup.kick_leak_na, fs_hot). Over the crossings (run X) settling
is 15.6 to 26.2 us, VREF after power-up 0.9946 to 0.9990 V and the pulse 0.018 to 0.515 V.

Trim
----

The code on TRIM3 to TRIM0 selects one of 16 taps of the string. At 27 C (run D, trim_codes at the
five corners, ``--at temp=27``):

- step: 5.865 mV a code at tt, the mean of 15. Each single step lies within 5.861 to 5.870 mV at every
  corner.
- range: 0.9525 V at code 0 to 1.0405 V at code 15 at tt, and 0.9530 to 1.0410 V at fs_hot, that is
  -47 mV to +41 mV about code 8.
- VREF at code 8 is 0.99941 to 0.99995 V, so the trim bench chooses code 8 at every corner (run T)
  and every crossing (run X).
- a code corrects an untrimmed VREF at code 8 from about 0.956 to 1.050 V to within half a step, 2.9 mV.
- the drift does not depend on the code (run C, see Design).

Model
-----

model/pawl_bridge.va is a Verilog-A model of the whole reference with the same seven pins. It holds the
bridge's equations and no transistor:

- the PTAT current, nf Vt ln(24 / y_ratio) less the balancing loop's offset, over R1
- the copies of that current into the diode arm and the resistor arm, through the mirror's ratios
- Q3 as a diode whose saturation current follows is0, xti and eg, and RD, RB, RMA and RMB as counts of a
  res_high_po unit with a quadratic temperature coefficient
- the trim string as a divider whose tap is selected by the four code pins, each compared with VDD / 2,
  with its load on P, its source resistance and the capacitor on TAP
- the buffer as a follower with an offset
- noise: the input noise of the OTA and of the buffer (white and flicker), the thermal noise of R1, the
  arm resistors and the string, and the shot noise of Q1, Q2 and Q3

The balancing loop is ideal, and the model has no supply dependence and no start-up, so it gives no PSRR,
phase margin or settling. It is compiled by ``make model`` with openvaf into build/osdi/pawl_bridge.osdi.

The model bench (pawl/model_bench.py) fits a card at each corner from block runs of the kit's devices
and the project's cells at that corner, swept from -40 to 85 C in 5 C steps:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - parameters
     - block run
   * - nf, then is0, xti and eg
     - one pnp_05v5 unit and 24 units, each fed through res_high_po. nf comes from the difference of their
       Vbe, and is0, xti and eg from the Vbe of the one unit
   * - r0, tc1 and tc2 of the core unit and of the string's step, top and bottom segments
     - each res_high_po segment across the supply
   * - tap_c
     - the MIM capacitor on TAP at 100 kHz
   * - vos, y_ratio, a_ratio, b_ratio, each quadratic in temperature
     - the balancing loop with the mirror, OTA, start-up, trim and buffer, 0 V sources between the mirror
       and the core, at the code chosen at 27 C
   * - buffer_vos, quadratic in temperature
     - the buffer as a follower with 10 pF, its input near 1.00 V through 2.2 MOhm
   * - ota_white, ota_flicker, buffer_white, buffer_flicker
     - the OTA and the buffer as followers, input-referred noise at 10 and 100 kHz
   * - unit counts
     - the instance arrays of xschem/pawl_bridge_core.sch and xschem/pawl_trim.sch

The bench then sweeps the whole reference and the model from -40 to 85 C at the code chosen at 27 C and
prints the largest difference (model.error_mv), with the spot noise of both at 100 kHz at the corner's
temperature. From run T:

.. list-table::
   :header-rows: 1

   * - corner
     - error_mv (model)
     - noise, transistors
     - noise, model
     - eg (eV)
     - xti
     - nf
     - vos0 (mV)
     - buffer_vos0 (mV)
   * - tt
     - 0.68 mV
     - 131.5 nV/rtHz
     - 153.4 nV/rtHz
     - 1.110
     - 5.59
     - 1.013
     - 0.225
     - 0.064
   * - slow_cold
     - 0.72 mV
     - 99.3 nV/rtHz
     - 124.6 nV/rtHz
     - 1.111
     - 5.58
     - 1.013
     - 0.204
     - -0.038
   * - slow_hot
     - 0.72 mV
     - 124.5 nV/rtHz
     - 158.3 nV/rtHz
     - 1.111
     - 5.58
     - 1.013
     - 0.204
     - -0.038
   * - fast_hot
     - 0.83 mV
     - 168.0 nV/rtHz
     - 182.7 nV/rtHz
     - 1.110
     - 5.59
     - 1.014
     - 0.251
     - 0.162
   * - fs_hot
     - 0.90 mV
     - 164.0 nV/rtHz
     - 185.9 nV/rtHz
     - 1.112
     - 5.56
     - 1.013
     - 0.296
     - 0.051

The model reads 0.3 to 0.8 mV high at -40 C, 0.5 to 0.9 mV low at 85 C and within 0.4 mV at 27 C, so its
VREF falls more from -40 to 85 C than the transistors' does (datasheet_drift.png). The block runs set
their own temperature, so slow_cold and slow_hot share one card and differ only in noise.

The model's spot noise is 9 to 27% above the transistors'. Its balancing loop is ideal, so the OTA's
noise reaches VREF without the roll-off that the real loop, crossing over at 108 to 173 kHz
(ota_loop.ugf_hz), gives it near 100 kHz.

Trim search
-----------

The trim_search bench (pawl/trim_search.py) draws the spread of each model parameter from 16 mismatch
draws of the same blocks at the corner: four pnp units, eight core units, the balancing loop and the
buffer. In those draws at tt the loop's offset has a sigma of 0.79 mV and the buffer's 3.7 mV. It then
evaluates 200 fixed-seed model samples at every code at 27 C and chooses for each the code nearest 1.00 V.
Beside the transistors:

.. list-table::
   :header-rows: 1

   * - VREF
     - model, 200 samples (run T, trim_search at tt)
     - transistors, 200 seeds (run M, doc/mismatch.csv)
   * - mean before trim, code 8
     - 1.0006 V
     - 1.0006 V
   * - sigma before trim
     - 0.67%
     - 0.63%
   * - least and greatest before trim
     - 0.9839 to 1.0174 V
     - 0.9820 to 1.0172 V
   * - codes chosen at 27 C
     - 5 to 11
     - 5 to 11
   * - sigma after trim
     - 0.167%
     - 0.173%
   * - least and greatest after trim
     - 0.9971 to 1.0028 V
     - 0.9971 to 1.0030 V
   * - largest deviation from 1.00 V after trim
     - 0.293%
     - 0.296%

The largest deviation after trim is half a step, so the trim's resolution sets it. At the other corners
(run T) the model gives a sigma of 0.64 to 0.69% before trim and 0.165 to 0.173% after, and a largest
deviation of 0.291 to 0.294%. All 200 transistor runs of run M are good, and their chosen codes are 5
(1 sample), 6 (21), 7 (44), 8 (79), 9 (38), 10 (16) and 11 (1).

Crossings
---------

doc/crossings.csv (run X) holds seven benches once at 24 crossings of process (tt, ss, ff, sf, fs),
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
   --corner tt and fast_hot, extracted core and pair. Its 100 kHz figures, 131.5 and 168.0 nV/rtHz,
   are those of the noise bench.

.. figure:: datasheet_psrr.png

   PSRR against frequency, 100 Hz to 10 MHz, 10 pF, code 8, at the five corners. Run D: signoff sim
   psrr --corner C, extracted core and pair.

.. figure:: datasheet_startup.png

   VREF and VDD at power-up, after a 10 us dropout and at the second ramp, code chosen at 27 C, at tt
   and slow_cold. Run D: signoff sim startup --corner tt and slow_cold, extracted core and pair. The
   pulse of VREF early in each ramp is visible, largest after the dropout at slow_cold (0.39 V).

.. figure:: datasheet_trim.png

   VREF against code at 27 C at the five corners. Run D: signoff sim trim_codes --corner C --at
   temp=27, extracted core and pair.

.. figure:: datasheet_mismatch.png

   VREF before trim (code 8) and after trim (code chosen at 27 C). Bars: run M, doc/mismatch.csv, 200
   seeds at tt, extracted core and pair. Outline: run D, signoff sim trim_search --corner tt, 200
   samples of the model.

.. figure:: pawl_bridge_core.png

   Layout of pawl_bridge_core, 30508 um2 (run L, drawn layout). Picture from ``make pictures``.

.. figure:: pawl_ota_pair.png

   Layout of pawl_ota_pair, 1567 um2 (run L, drawn layout). Picture from ``make pictures``.

Logic
-----

The reference has no logic. The trim code is static on its four pins, so there is no logic bench, no
reset test and no OpenROAD flow.

Pending
-------

Every row of the specification is met in runs T and U as in the sign-off run, and every row that run X
judges is met at the 24 crossings. What is not met:

.. list-table::
   :header-rows: 1
   :widths: 28 14 58

   * - aim or row
     - target
     - result
   * - PSRR at 10 kHz, aim of the design review (R12)
     - at least 44 dB
     - missed at fs_hot (43.6 dB) and slow_hot (43.97 dB), run T, and at three crossings on 1.62 V, 85 C
       and res high (43.1 to 43.8 dB), run X
   * - settling, aim of the design review (R12)
     - at most 25 us
     - missed at slow_cold (26.0 us) and slow_hot (26.3 us), run T, and at six crossings on 1.62 V and
       res high (25.2 to 26.2 us), run X
   * - drift_stretch
     - at most 25 ppm/C
     - best 20.7 ppm/C at fast_hot and 22.4 at tt, missed at slow_cold and slow_hot (25.0) and fs_hot
       (27.8), run T
   * - noise_stretch
     - at most 100 nV/rtHz
     - best 99.3 nV/rtHz at slow_cold, the only corner that meets it, and 168.0 at fast_hot, run T

The attempts on PSRR and settling are recorded in doc/notes.rst.
