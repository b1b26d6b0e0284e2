pawl-bridge datasheet
=====================

First draft. pawl-bridge is a trimmed 1.00 V voltage reference for SKY130, for a 1.62 to 1.98 V supply
over -40 to 85 C and a 10 pF load. Its sign-off verdict is SIGNOFF OPEN: the Verilog-A model, its
agreement row and the trim search over model samples are not built yet (see Pending).

Runs
----

Every figure in this datasheet names the run that made it. The runs are these.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - run
     - command
     - netlists
   * - T
     - ``signoff sim signoff/pawl_bridge.toml drift noise psrr trim startup supply ota_loop buffer_loop
       middle_arm --corner tt,slow_cold,slow_hot,fast_hot,fs_hot -j 4 --out build/datasheet/table``
     - pawl_bridge_core and pawl_ota_pair extracted (capacitance only), the other cells from their
       schematics
   * - D
     - ``make datasheet``: scripts/datasheet.py runs ``signoff sim signoff/pawl_bridge.toml BENCH --corner
       C -j 1 --out build/datasheet/C/BENCH`` for drift, psrr and trim_codes (with ``--at temp=27``) at the
       five corners, startup at tt and slow_cold, noise_spectrum at tt and fast_hot
     - as T; the script stops if a run used the schematic of the core or the pair
   * - C
     - ``signoff sim signoff/pawl_bridge.toml drift --corner tt,fs_hot --at code=0,8,15``
     - as T
   * - M
     - ``make mismatch``: the trim bench over 200 fixed seeds at tt, kept in doc/mismatch.csv
     - as T
   * - X
     - ``make crossings``: every bench once at 24 crossings of process, supply, temperature and passives,
       kept in doc/crossings.csv
     - as T
   * - S
     - ``make tap-sweep``: drift at tt against the middle-arm tap, kept in doc/tap_sweep.csv
     - schematics only

The locked corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap high), slow_hot (ss,
1.62 V, 85 C, res and cap high), fast_hot (ff, 1.98 V, 85 C, res and cap low) and fs_hot (fs, 1.62 V,
85 C, res and cap low). slow_cold and slow_hot differ only in temperature, so a bench that sets its own
temperature (drift, trim, trim_codes, middle_arm) gives them the same figures.

Design
------

The reference is a balanced bridge. A 1 : 24 pair of pnp_05v5 (Q1 on X, Q2 on Y through R1), held in
balance by the OTA, sets a PTAT current, which four matched PMOS sources copy into X, Y and two arms:

- the diode arm A: RD (9 units of res_high_po) over the diode Q3, so A = Vbe(Q3) + I RD, which falls
  with temperature;
- the resistor arm B: RB (26 units) to VSS, so B = I RB, which rises with temperature.

A middle arm of RMA (10 units) and RMB (122 units) joins A and B, and its tap P is the bridge's output.
All units are res_high_po W 1.41 L 44.75, 10.6 kOhm at 27 C.

At 27 C the two arms sit within 10 mV of each other, so P lies near the diode arm's level whatever the
tap: the diode arm sets the level. Over temperature A and B move apart, and P follows A
plus a share of B - A that the tap sets: 10 of 132 units, 7.6% of the middle arm from A, weighs B's
rise against A's fall so that P is flat. The tap sets the temperature coefficient.

An operating point at tt, code 8, core and pair extracted (a one-off deck beside run T, not a bench)
gives:

.. list-table::
   :header-rows: 1

   * - node
     - -40 C
     - 27 C
     - 85 C
   * - A
     - 1.093 V
     - 1.079 V
     - 1.062 V
   * - B
     - 0.878 V
     - 1.071 V
     - 1.237 V
   * - P
     - 1.070 V
     - 1.072 V
     - 1.069 V
   * - current in RB
     - 3.28 uA
     - 3.89 uA
     - 4.35 uA

A falls by 0.25 mV/C and B rises by 2.9 mV/C; a weight of 0.079 on B cancels the two, close to the tap's
0.076. The tap was chosen by run S: RMA at 9, 10 and 11 units gives 36.3, 22.3 and 25.5 ppm/C at tt
(schematic).

**Against the usual cell.** The usual reference is Vbe + (R2/R3) dVbe: one resistor ratio scales the
PTAT term, and that one ratio sets both the level and the temperature coefficient. A flat output
then needs a PTAT term of about 0.5 V at 300 K, which puts the level near 1.2 V, and a level trim made on
the ratio moves the slope with it: 1% of 1.2 V is 12 mV of PTAT term, about 40 uV/C or 33 ppm/C. In
the bridge the diode arm sets the level and the tap sets the slope, and a 4-bit trim divides P down
to VREF. A divider of like resistors scales the curve of P without tilting it, so the trim sets the level
only. Run C gives a box drift of 22.2, 22.3 and 22.3 ppm/C at codes 0, 8 and 15 at tt, and 25.6, 25.9
and 26.2 ppm/C at fs_hot. The two settings are not wholly apart: the slope of A holds I RD, so a change
of RD moves the flat tap with the level. When RD went from 10 to 9 units the tap was chosen again
(doc/notes.rst, "Middle-arm current of 0.5 uA").

**The middle-arm current and the trim string.** The trim string, 16.4 MOhm of res_high_po at W 0.35
from P to VSS, draws about 65 nA from P. At 27 C the bridge is balanced so that nearly all of it comes
from A through RMA, and RMB carries about 1 nA. Away from 27 C the arms move apart and a current crosses
the middle arm on top of the string's: from A to B when cold, from B to A when hot. The middle_arm bench
prints these currents, positive from A towards B (run T):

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

At every corner and temperature RMA less RMB is 58 to 79 nA, the string's own current, about 2% of an
arm's current (3.9 uA at tt and 27 C). The first string, 2.0 MOhm, drew 0.45 to 0.60 uA, 12% of an
arm, which pulled P below A and let the tap move the level (doc/design_review.rst, R10).

The string runs from P to VSS, and its 16 taps lie between 0.89 and 0.97 of P. The selected tap reaches
TAP through a tree of transmission gates; 2 pF of MIM on TAP, behind the string's resistance, filters
the core's noise, and a unity-gain buffer drives VREF. A start-up circuit (pawl_startup) kicks the
balancing loop on at power-up and holds VREF low until the core carries about half its current.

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
     - trim code, CMOS levels, static; TRIM0 is the LSB, a higher code gives a higher VREF, and code 8 is
       the middle
   * - VREF
     - output
     - 1.00 V after trim, for a 10 pF load

Electrical characteristics
--------------------------

Least, typical (tt) and greatest value over the five locked corners, with the corner of each end.
"Limit" is the specification's row where there is one (signoff/pawl_bridge.limits.toml). Every row comes
from the extracted core and pair with the other cells' schematics.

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
     - 0.99997 V (fs_hot)
     - 0.995 to 1.005 V
     - T, trim; code 8 at every corner
   * - VREF after power-up at the corner's temperature, code chosen at 27 C (startup.vout_end_v)
     - 0.99646 V (slow_hot)
     - 0.99941 V
     - 0.99941 V (tt)
     - 0.99 to 1.01 V; 0.995 to 1.005 V at tt
     - T, startup
   * - box drift, -40 to 85 C, code 8 (drift.box_ppm_per_c)
     - 19.9 ppm/C (fast_hot)
     - 22.3 ppm/C
     - 25.9 ppm/C (fs_hot)
     - at most 50 ppm/C; stretch 25, missed at slow_cold, slow_hot (25.0) and fs_hot
     - T, drift
   * - output noise at 100 kHz (noise.vn_100k_nv)
     - 99.3 nV/rtHz (slow_cold)
     - 131.5 nV/rtHz
     - 167.9 nV/rtHz (fast_hot)
     - at most 200 nV/rtHz; stretch 100, missed at all but slow_cold
     - T, noise
   * - output noise at 10 kHz (noise.vn_10k_nv)
     - 290.7 nV/rtHz (slow_cold)
     - 314.3 nV/rtHz
     - 347.9 nV/rtHz (slow_hot)
     -
     - T, noise
   * - PSRR at 10 kHz, 10 pF (psrr.psrr_10k_db)
     - 43.4 dB (fs_hot)
     - 46.8 dB
     - 48.3 dB (fast_hot)
     - at least 40 dB
     - T, psrr
   * - DC line regulation, 1.62 to 1.98 V, code 8 (psrr.line_reg_mv_per_v)
     - 0.73 mV/V (slow_cold)
     - 1.13 mV/V
     - 2.78 mV/V (fs_hot)
     -
     - T, psrr
   * - supply current during operation (supply.idd_ua)
     - 36.0 uA (slow_cold)
     - 51.2 uA
     - 69.2 uA (fast_hot)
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
     - 0.9530 and 1.0411 V (fs_hot)
     -
     - D, trim_codes
   * - resistance of the selected tree path, code 8 (trim.path_kohm)
     - 47.5 kOhm (fast_hot)
     - 87.1 kOhm
     - 107.3 kOhm (slow_cold, slow_hot)
     -
     - T, trim
   * - mismatch sigma of VREF before trim, 200 seeds at tt
     -
     - 0.63%
     -
     - at most 1.5% (30 seeds)
     - M
   * - mismatch sigma of VREF after trim, 200 seeds at tt
     -
     - 0.17%
     -
     -
     - M

The supply current row holds at tt only; fast_hot and fs_hot draw 69.2 and 68.3 uA. Run T names every
corner, so it also judges that row at the other four and reports it missed there; the sign-off run does
not.

Line regulation and supply rejection
------------------------------------

The psrr bench applies 1 V of ac on the supply and reads VREF with 10 pF on it; PSRR is -20 log10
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
     - 58.5 dB
     - 58.1 dB
     - 48.3 dB
     - 32.3 dB
     - 17.1 dB
     - 9.5 dB at 6.3 MHz
   * - fs_hot
     - 44.4 dB
     - 44.4 dB
     - 43.4 dB
     - 33.3 dB
     - 17.0 dB
     - 9.6 dB at 5.6 MHz

At the hot corners on 1.62 V (slow_hot, fs_hot) the arm sources sit near triode and the rejection is
flat near 44 to 48 dB up to 10 kHz; elsewhere it starts near 59 dB and falls from about 2 kHz. It is
least, about 10 dB, at 4 to 6 MHz, where the buffer crosses over with 10 pF (4.6 to 6.3 MHz), and rises
again above.

The DC line regulation (psrr.line_reg_mv_per_v, run T) is the change of VREF from 1.62 to 1.98 V at
code 8 over 0.36 V: 0.73 mV/V at slow_cold, 1.13 at tt, 1.86 at slow_hot, 2.33 at fast_hot and 2.78 at
fs_hot. Over the 24 crossings (run X) it is 0.69 to 2.67 mV/V.

Start-up and power-up
---------------------

The startup bench ramps the supply and the code pins from 0 to VDD in 10 us, drops them to 0 V at 100 us
in 1 us, holds them there for 10 us, and ramps them again at 111 us. The code is chosen at 27 C, and the
run is at the corner's temperature. Settling is measured to 1% of the final value from the start of each
ramp; the final value is VREF at 100 us and at 220 us.

- Settling, first start: 21.1 us at tt, 16.9 (fast_hot) to 26.3 us (slow_hot) over the corners (run
  T); 15.6 to 26.2 us over the crossings, both starts (run X).
- Settling after the dropout: 20.3 us at tt, 16.4 (fast_hot) to 25.2 us (slow_hot) (run T).
- Overshoot: VREF's highest value in each window equals its final value at every corner (run T) and
  crossing (run X).
- VREF after power-up: 0.99941 V at tt, 0.99646 (slow_hot) to 0.99941 V (run T); 0.9946 to 0.9990 V over
  the crossings (run X).
- During the dropout VREF falls to 2 to 64 mV (64 mV at slow_cold) before the second ramp (run T).
- The start-up's kick leaks at most 47 fA into NGATE once released (startup.kick_leak_na, fs_hot, run T).

**The pulse during the ramp.** Early in each ramp, while VDD is between about 0.25 and 1.25 V, VREF rises
to a peak of 0.36 to 0.75 V and returns to near 0 V before the start-up's hold on VREF takes effect;
only then does it rise once to its final value. Its cause is not yet analysed. From startup.data of run
T at the five corners:

.. list-table::
   :header-rows: 1

   * - corner
     - first start: peak, VDD at the peak
     - second ramp: peak, VDD at the peak
     - VREF above 0.1 V, from the ramp's start, either start
   * - tt
     - 0.46 V, 0.87 V
     - 0.67 V, 0.87 V
     - 1.6 to 6.2 us
   * - slow_cold
     - 0.36 V, 1.00 V
     - 0.75 V, 1.00 V
     - 1.8 to 7.7 us
   * - slow_hot
     - 0.41 V, 0.78 V
     - 0.57 V, 0.78 V
     - 1.8 to 6.4 us
   * - fast_hot
     - 0.50 V, 0.76 V
     - 0.56 V, 0.76 V
     - 1.2 to 5.0 us
   * - fs_hot
     - 0.46 V, 0.72 V
     - 0.46 V, 0.73 V
     - 1.5 to 5.8 us

The overshoot figure compares the peak with the final value, and the pulse stays below it, so the
figure does not see the pulse. A load that must not see VREF before it settles should wait for the
settling time above.

Trim
----

The code on TRIM3 to TRIM0 selects one of 16 taps of the string. At 27 C (run D, trim_codes at the
five corners, ``--at temp=27``):

- step: 5.865 mV a code at tt, the mean of 15; each single step lies within 5.861 to 5.870 mV at every
  corner;
- range: 0.9525 V at code 0 to 1.0405 V at code 15 at tt, 0.9530 to 1.0411 V at fs_hot, that is -47 mV
  to +41 mV about code 8;
- VREF at code 8, 27 C: 0.99941 to 0.99997 V, so the trim bench chooses code 8 at every corner (run T)
  and at every crossing (run X);
- a code corrects an untrimmed VREF at code 8 from about 0.956 to 1.050 V to within half a step, 2.9 mV;
- the drift does not depend on the code (run C, see Design).

Mismatch
--------

From doc/mismatch.csv (run M: the trim bench over 200 fixed seeds at tt and 27 C, extracted core and
pair), all 200 runs good:

.. list-table::
   :header-rows: 1

   * - VREF
     - mean
     - sigma
     - least
     - greatest
   * - before trim, code 8
     - 1.0006 V
     - 0.63%
     - 0.9820 V
     - 1.0172 V
   * - after trim, code chosen at 27 C
     - 1.0001 V
     - 0.17%
     - 0.9971 V
     - 1.0030 V

The chosen codes are 5 (1 sample), 6 (21), 7 (44), 8 (79), 9 (38), 10 (16) and 11 (1). After trim the
worst sample is 0.30% from 1.00 V, within half a step. The sign-off row untrimmed_sigma (30 seeds, ``signoff
run signoff/pawl_bridge.toml`` as in the README) gives 0.65%.

Crossings
---------

doc/crossings.csv (run X) holds every bench once at 24 crossings of process (tt, ss, ff, sf, fs),
supply (1.62, 1.98 V), temperature (-40, 85 C) and passives (high with a fast nfet, low with a slow one,
both at tt): 600 figures, 192 under a row and all of them met, none failed. Worst values:

.. list-table::
   :header-rows: 1

   * - figure
     - worst
     - crossing
   * - box drift
     - 28.2 ppm/C
     - fs, 1.62 V, -40 C, res high
   * - noise at 100 kHz
     - 170.9 nV/rtHz
     - sf, 1.98 V, 85 C, res low
   * - PSRR at 10 kHz
     - 42.9 dB
     - fs, 1.62 V, 85 C, res high
   * - settling
     - 26.2 us
     - ff, 1.62 V, 85 C, res high
   * - VREF after power-up
     - 0.9946 V
     - sf, 1.62 V, 85 C, res low
   * - VREF at 27 C, trimmed
     - 0.9972 V
     - sf, 1.62 V, 85 C, res low
   * - balancing loop phase margin
     - 71.5 deg
     - tt, 1.62 V, 85 C, res low
   * - buffer phase margin
     - 60.4 deg
     - sf, 1.62 V, 85 C, res low
   * - OTA pair's and tail's margin
     - 0.148 V and 0.207 V
     - fs, 1.62 V, 85 C, res high; sf, 1.62 V, -40 C, res low

Figures
-------

.. figure:: datasheet_drift.png

   VREF against temperature, -40 to 85 C, code 8, at the five corners. Run D: signoff sim drift
   --corner C, extracted core and pair. slow_cold and slow_hot coincide.

.. figure:: datasheet_noise.png

   Output noise spectrum, 1 kHz to 1 MHz, code 8, at tt and fast_hot. Run D: signoff sim noise_spectrum
   --corner tt and fast_hot, extracted core and pair. Its 100 kHz figures, 131.5 and 167.9 nV/rtHz,
   are those of the noise bench.

.. figure:: datasheet_psrr.png

   PSRR against frequency, 100 Hz to 10 MHz, 10 pF, code 8, at the five corners. Run D: signoff sim
   psrr --corner C, extracted core and pair.

.. figure:: datasheet_startup.png

   VREF and VDD at power-up, after a 10 us dropout and at the second ramp, code chosen at 27 C, at tt
   and slow_cold. Run D: signoff sim startup --corner tt and slow_cold, extracted core and pair.

.. figure:: datasheet_trim.png

   VREF against code at 27 C at the five corners. Run D: signoff sim trim_codes --corner C --at
   temp=27, extracted core and pair.

.. figure:: datasheet_mismatch.png

   VREF before trim (code 8) and after trim (code chosen at 27 C) over 200 seeds at tt. Run M:
   doc/mismatch.csv, extracted core and pair. The model's samples will stand beside them (Pending).

.. figure:: pawl_bridge_core.png

   Layout of pawl_bridge_core, 30508 um2 (``make pictures``).

.. figure:: pawl_ota_pair.png

   Layout of pawl_ota_pair, 1567 um2 (``make pictures``).

Logic
-----

The reference has no logic. The trim code is static on its four pins, so there is no logic bench, no
reset test and no OpenROAD flow.

Pending
-------

Three parts are not built yet:

- the Verilog-A model of the bridge and its bench, and with it the specification's row
  model_agreement (at most 2 mV between the model and the transistors over -40 to 85 C);
- the trim search over 200 seeded model samples, which the reported row trim_spread waits on;
- the third planted fault, which moves a figure of the model. The two faults that exist are
  tests/faults/ota_inputs_swapped.patch (caught by the balancing loop's phase margin) and
  tests/faults/core_rd_count.patch (caught by LVS).

When a bench named model is configured, ``make datasheet`` also runs it at each corner and draws its
model_sweep.csv dashed on the drift figure; when a bench named trim_search is configured, it runs it at
tt and draws its trim_search.csv beside the transistors' histograms.

Model agreement per corner
~~~~~~~~~~~~~~~~~~~~~~~~~~

To be completed with the model bench.

Model noise beside the transistors'
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To be completed with the model bench.

Spread after trim over the model's samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To be completed with the trim search.
