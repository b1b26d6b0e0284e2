# pawl-bridge

pawl-bridge is a trimmed 1.00 V voltage reference on SKY130 for the synthesizer, bias and ADC rails of a
radio transceiver, on a 1.62 to 1.98 V supply over -40 to 85 C. It carries the balanced bridge reference
to CMOS. A diode arm (A) and a resistor arm (B), both fed by PTAT currents, meet through a middle arm. The
level is set by the diode arm and the temperature coefficient by where the middle arm is tapped (P), so
the two are chosen apart. A 4-bit tap on a res_high_po string, with its code on pins, then sets the level
only, and a unity-gain buffer drives VREF.

The PTAT current comes from a 1 : 24 pair of diode-connected pnp_05v5 held in balance by a two-stage
Miller OTA with a pfet_01v8_lvt input pair. The OTA drives NGATE, the gate of a degenerated NMOS that sets
the current of PBIAS, a diode-connected PMOS matched to the four arm sources. The start-up's READY stays
low until the core carries about half its current and VDD has passed about 1.50 V (it falls again under
about 1.44 V). Until then it kicks NGATE up, holds the OTA's output sink off, opens the switch in the
buffer's output stage and clamps VREF to 0 V. READY also falls within about a microsecond when the
supply collapses, so the clamp empties VREF while VDD can still drive it.

```
VDD ──┬──────────────┬───────────┬───────────┬───────────┐
  pawl_mirror: PBIAS diode, MN0 + RS on NGATE, sources for X Y A B, NBIAS and PBIAS2
      │NGATE         │X          │Y          │A          │B
   pawl_ota         Q1          R1          RD          RB ── VSS
   + X, - Y         │           Q2 (24)     Q3          │
                   VSS          VSS         VSS         │
      A ── RMA ── P ── RMB ── B        P ── pawl_trim (TRIM[3:0], MIM on TAP) ── pawl_buffer ── VREF
   pawl_startup: a core copy against a reference current; READY and KICK to the OTA and the buffer
```

| cell | view | contents |
|---|---|---|
| pawl_bridge_core | xschem; drawn, layout/pawl_bridge_core.tcl | Q1, Q2 (24 units), Q3 of pnp_05v5_W3p40L3p40; R1 2, RD 9, RB 26, RMA 10 and RMB 122 units of res_high_po, W 1.41 L 44.75 (10.6 kOhm) |
| pawl_mirror | xschem | PBIAS diode and arm sources (pfet_01v8_lvt units, W 64 L 8), MN0 with RS = 100 kOhm, NBIAS and PBIAS2 |
| pawl_ota_pair | xschem; drawn, layout/pawl_ota_pair.tcl | pfet_01v8_lvt pair, W 500 L 0.5 a side, ABBA with dummies, n-well on the tail |
| pawl_chop | xschem | input chopper from X and Y to the pair's gates and output chopper from the pair's drains to the load mirror's gate and the first stage's output, each four transmission gates of nfet_01v8_lvt W 4 L 0.15 and pfet_01v8_lvt W 2 L 0.35; drivers that make two non-overlapping phases (about 1 ns apart) from PH and rest in phase 0 while PH is low |
| pawl_ota_stages | xschem | 8 uA tail, nfet_01v8_lvt mirror load W 32 L 4 with its gate on MIRROR, NMOS second stage on FIRST, 12.9 pF Miller capacitor in eight MIM units with a 37.7 kOhm nulling resistor, the start-up's hold on FIRST |
| pawl_ota | SPICE | pawl_ota_pair + pawl_chop + pawl_ota_stages; the mirror load sits inside the choppers, so its offset and flicker are chopped with the pair's |
| pawl_startup | xschem | a one-unit copy of the core current against a reference of 61 res_high_po units at W 0.69, a supply comparator with hysteresis, a delay and a collapse detector, READY squared by two inverters, the kick on NGATE, and KICK |
| pawl_trim | xschem | 16.1 MOhm string of res_high_po units at W 0.35 L 89 (steps and bottom alike), 16 taps, four levels of transmission gates with their wells on their outputs, 2 pF on TAP in two MIM units |
| pawl_buffer | xschem | nfet_01v8_lvt pair W 20 L 2 on a 4 uA tail, PMOS second stage behind a source switch, 1.8 pF Miller capacitor with 26.6 kOhm, 16 uA output sink also driven from the first stage above about 600 kHz, 10.9 pF of MIM on VREF, clamp on VREF until READY and a late release of the first stage |
| pawl_chop_clock | SystemVerilog, rtl/pawl_chop_clock.sv | clock gate at CLK enabled by CHOP and EN synchronised, a five-stage ripple divider, CDIV taken where the count wraps, PH out; synthesised and placed by the OpenROAD flow on sky130_fd_sc_hd (flow/) |
| pawl_bridge | SPICE | the top, with pawl_bridge_loops, the same circuit with its two loops brought out to ports |
| pawl_bridge (model) | Verilog-A, model/pawl_bridge.va | the bridge's equations, with parameters fitted at each corner by the model bench |

EN low turns every branch off: pawl_mirror ties PBIAS and PBIAS2 to VDD and NBIAS and NGATE to VSS,
pawl_startup opens its reference string and supply divider and pulls READY low, and pawl_buffer opens its
output stage and clamps VREF to VSS. CHOP high chops the balancing OTA at CLK divided as CDIV says; the
clock logic is the one piece of logic in the reference.

The datasheet, doc/datasheet.rst, gives the design, the pins and the electrical characteristics over
the five corners with their curves.

## Ports

| port | direction | description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate, and collector of every pnp_05v5 |
| TRIM0 to TRIM3 | input | trim code, CMOS levels, static; TRIM0 is the LSB, a higher code gives a higher VREF, and code 8 is the middle |
| EN | input | CMOS levels. High: on. Low: every branch off, VREF pulled to VSS, the start-up re-armed |
| CHOP | input | CMOS levels. High: the balancing OTA is chopped at CLK's division. Low: the choppers rest in phase 0 and CLK is ignored |
| CLK | input | 4 to 80 MHz, CMOS levels; used only while CHOP and EN are high |
| CDIV0, CDIV1 | input | static; the chopping frequency is CLK / 4, 8, 16 or 32 and must lie between 1 and 2.5 MHz |
| VREF | output | 1.00 V after trim; stable from an open pin to 50 pF outside, from 10 uA sunk to 100 uA sourced |

| EN | CHOP | mode | supply current at tt |
|---|---|---|---|
| low | either | off: VREF held at VSS, CLK ignored | MODE_OFF |
| high | low | on, unchopped, no clock needed; the specification's rows are signed off in this mode | MODE_ON |
| high | high | on, balancing OTA chopped at CLK / division | MODE_CHOP |

| CDIV1 | CDIV0 | division | CLK for 1 to 2.5 MHz | examples |
|---|---|---|---|---|
| 0 | 0 | 4 | 4 to 10 MHz | 10 MHz / 4 = 2.5 MHz |
| 0 | 1 | 8 | 8 to 20 MHz | 19.2 MHz / 8 = 2.4 MHz |
| 1 | 0 | 16 | 16 to 40 MHz | 26 MHz / 16 = 1.625 MHz, 38.4 MHz / 16 = 2.4 MHz, 40 MHz / 16 = 2.5 MHz |
| 1 | 1 | 32 | 32 to 80 MHz | 32 MHz / 32 = 1 MHz, 40 MHz / 32 = 1.25 MHz, 52 MHz / 32 = 1.625 MHz, 76.8 MHz / 32 = 2.4 MHz |

Chopping below 1 MHz leaves millivolts of ripple at VREF (doc/design_review.rst, R29). The chop benches
run at the two ends of the range, 1 MHz (32 MHz / 32) and 2.5 MHz (40 MHz / 16), and pairs outside it are
not supported.

## Results

The specification's rows come from `signoff run signoff/pawl_bridge.toml` as CI runs it, at the locked
corners tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap high), slow_hot (ss, 1.62 V, 85 C, res
and cap high), fast_hot (ff, 1.98 V, 85 C, res and cap low) and fs_hot (fs, 1.62 V, 85 C, res and cap
low). In that run pawl_bridge_core and pawl_ota_pair are their extracted layouts, capacitance only, and
pawl_mirror, pawl_ota_stages, pawl_startup, pawl_trim and pawl_buffer are their schematics, with the
estimated wire loads of spice/pawl_bridge.spice between the blocks. The worst corner is named. The
figures below are those of `signoff sim signoff/pawl_bridge.toml BENCH --corner C`, the same benches on
the same netlists (run T of doc/datasheet.rst), except the mismatch sigma, which is the untrimmed_sigma
figure of the sign-off run's own report (run S).

| row | limit | worst | where | status |
|---|---|---|---|---|
| box drift, -40 to 85 C, code 8 | at most 50 ppm/C | 27.3 ppm/C | fs_hot | met |
| spot noise at 100 kHz | at most 200 nV/rtHz | 172.8 nV/rtHz | fast_hot | met |
| PSRR at 10 kHz, 10 pF | at least 40 dB | 41.0 dB | slow_cold | met |
| VREF at 27 C, code chosen at 27 C | 0.995 to 1.005 V | 1.0014 V | fs_hot | met |
| mismatch sigma before trim, 30 seeds | at most 1.5% | 0.75% | tt | met |
| settling to 99% from the start of a 10 us ramp, first start and after a 10 us dropout | at most 30 us | 27.3 us | slow_cold | met |
| balancing loop phase margin | at least 50 deg | 70.4 deg | fs_hot | met |
| buffer phase margin, 10 pF | at least 50 deg | 65.0 deg | fs_hot | met |
| supply current | at most 60 uA at tt | 55.9 uA | tt | met |
| VREF after power-up, tt | 0.995 to 1.005 V | 1.0007 V | tt | met |
| VREF after power-up, each corner at its temperature | 0.99 to 1.01 V | 0.9978 V | slow_hot | met |
| model against transistors, -40 to 85 C | at most 2 mV | 0.56 mV | fs_hot | met |
| drift (stretch) | at most 25 ppm/C | 27.3 ppm/C | fs_hot | missed at slow_cold, slow_hot and fs_hot |
| noise (stretch) | at most 100 nV/rtHz | 172.8 nV/rtHz | fast_hot | missed at every corner |
| spread after trim over 200 model samples (reported) | | 0.29% | every corner | reported |

The project's own rows, in signoff/pawl_bridge.toml, run at the same five corners:

| row | limit | worst | where | bench |
|---|---|---|---|---|
| VREF's highest value over its final value, supply ramps from 0 V in 1 us, 100 us, 1 ms and 10 ms and 10 us dropouts to 1.2 and 0.9 V (ramp_overshoot) | at most 1% | 0.58% | slow_cold, 100 us ramp | ramps |
| time to stay within 1% of final, from VDD passing 1.62 V, the start of the 1 us ramp or the end of a dropout (ramp_settling) | at most 30 us | 20.0 us | slow_cold, 1 us ramp | ramps |
| VREF while VDD is under 0.8 V, ramps (ramp_low_supply) | at most 0.1 V | 14.7 mV | fs_hot | ramps |
| VREF while VDD is under 0.8 V, both starts of the startup bench (startup_low_supply) | at most 0.1 V | 14.9 mV | fs_hot | startup |
| least buffer phase margin, open pin, 10 pF and 50 pF, each with 10 uA sunk, none and 100 uA sourced (buffer_load_margin) | at least 45 deg | 49.9 deg | fast_hot, 50 pF, no load | buffer_loads |
| least buffer phase margin at 10 pF over the three load currents (buffer_load_margin_10p) | at least 50 deg | 63.3 deg | fast_hot, 10 uA sunk | buffer_loads |
| change of VREF from 10 uA sunk to 100 uA sourced (load_regulation) | at most 5 mV | 4.79 mV | fs_hot | buffer_loads |
| resistance of the selected tree path at the corner's own temperature (trim_path) | at most 150 kOhm | 110.0 kOhm | slow_hot | trim |
| model against transistors, -40 to 85 C, at the other end of the supply range (model_agreement_other_vdd) | at most 2 mV | 0.51 mV | fs_hot | model |
| model's spot noise at 100 kHz over the transistors' (model_noise) | within 15% either way | +9.9% | slow_hot | model |
| supply current with EN low, from a transient (off_current) | at most 1 uA | 0.158 uA | fs_hot | power_down |
| VREF 10 us after EN falls (off_output) | at most 10 mV | under 1 uV | every corner | power_down |
| wake to 1% from EN rising, after 100 us and 200 ns off and on a 100 us ramp (wake) | at most 30 us | 20.3 us | slow_cold, 100 us off | power_down |
| VREF's highest value over final after EN rises (wake_overshoot) | at most 1% | 0.69% | slow_cold, ramp | power_down |
| VREF's change over a 3 mV offset inside the chopped path, 40 MHz / 16 (chop_offset_gain) | at most 0.5 V/V | 0.0063 V/V | slow_hot | chop |
| VREF's swing within a chopping period, 32 MHz / 32 (chop_ripple) | at most 1 mV pp | 0.32 mV pp | fast_hot | chop |
| settling from the start of a 10 us ramp, CHOP high (chop_settling) | at most 30 us | 27.4 us | slow_cold | chop |
| supply current chopped at 40 MHz / 16 with the logic's current (chop_supply_current) | at most 60 uA at tt | 59.2 uA | tt | chop |
| mismatch sigma before trim, chopped, 30 seeds (chop_untrimmed_sigma) | at most 0.5% | 0.42% | tt | chop_mismatch |
| OTA's input-referred flicker at 1 kHz, CHOP low over high (chop_flicker_reduction) | at least 10 dB | 40.5 dB | tt | chop_flicker |
| clock logic testbench failures (clock_logic_failures) | 0 | 0 over 59180 phases and 2295 restarts | | clock_logic |
| setup and hold slack of the routed clock logic, slow and fast (clock_setup_slack, clock_hold_slack) | at least 0 | 4.19 ns and 0.189 ns | slow, fast | clock_flow |
| DRC and antenna violations of the routed clock logic, registers with no clock (clock_drc, clock_antennas, clock_unclocked_registers) | 0 | 0, 0 and 0 | | clock_flow |

Figures printed beside the rows, from the same runs:

| figure | value | where | bench |
|---|---|---|---|
| current in RMA and in RMB at 27 C | 60 to 78 nA, and 0.5 to 1.3 nA | every corner | middle_arm |
| current in RMA at -40 and 85 C | 196 to 259 nA, and -53 to -77 nA | every corner | middle_arm |
| OTA pair's VSD less its VDsat, and the tail's | at least 0.148 V and 0.274 V | fs_hot, slow_cold | ota_loop |
| VDD at which READY rises and falls, 1 ms ramps | 1.496 to 1.513 V, and 1.432 to 1.440 V | fast_hot to slow_cold | ramps |
| TAP's pole, string and tree at the chosen code | 41.2 to 70.5 kHz | slow_hot to fast_hot | trim |
| buffer phase margin with 100 pF and with 1 nF | at least 44.9 deg and 29.7 deg | fast_hot | buffer_loads |
| dip of VREF at a 0 to 50 uA step, 10 pF, and its recovery to 1 mV | 49.7 to 65.7 mV, 1.10 to 1.68 us | every corner | buffer_loads |
| largest current that the buffer sinks | 11.5 uA | slow_cold | buffer_loads |
| DC line regulation, 1.62 to 1.98 V | 0.46 to 2.33 mV/V | slow_cold to fs_hot | psrr |
| supply current during operation | 39.4 to 76.2 uA | slow_cold to fast_hot | supply |
| supply current chopped at 40 MHz / 16, the analog part | 39.5 to 76.5 uA | slow_cold to fast_hot | chop |
| offset gain with the choppers parked, the same source | 5.20 to 5.26 V/V | every corner | chop |
| VREF chopped, no mismatch, code 8 | 0.9943 to 0.9982 V, 2.3 to 3.5 mV under VREF unchopped after power-up (startup bench) | slow_hot to tt | chop |
| the clock logic's own current, routed netlist at transistor level | 0.19 nA with CHOP low, 2.44, 3.12 and 6.08 uA at 32 MHz / 32, 40 MHz / 16 and 80 MHz / 32 | tt | logic_current (outside CI) |
| the chopped OTA's residual offset at its input, model bench | 0.45 to 0.51 mV | every corner | model |

## Conditions of use

The supply may come up at any rate from 1 us to 10 ms. VREF stays near 0 V (under 15 mV while VDD is
under 0.8 V) until VDD has passed about 1.50 V and the core is biased, and then rises to its final
value. The ramps bench (10 pF on VREF, code 8; `signoff sim signoff/pawl_bridge.toml ramps --corner C`
at the five corners, core and pair extracted, other leaves schematic) gives, as worst over the corners:

| supply event | overshoot of VREF | settled to 1% |
|---|---|---|
| ramp from 0 V in 1 us | 0.09% (slow_cold) | 20.0 us from the start of the ramp (slow_cold) |
| ramp from 0 V in 100 us | 0.58% (slow_cold) | 8.7 us after VDD passes 1.62 V (slow_cold) |
| ramp from 0 V in 1 ms | 0.51% (slow_cold) | already within 1% when VDD passes 1.62 V |
| ramp from 0 V in 10 ms | 0.34% (slow_cold) | already within 1% when VDD passes 1.62 V |
| 10 us dropout to 1.2 V and back | 0.14% (tt) | 15.5 us after the supply returns (slow_cold) |
| 10 us dropout to 0.9 V and back | 0% | 14.8 us after the supply returns (slow_cold) |

A dropout below about 1.44 V is a brown-out. READY falls, the clamp takes VREF to 0 V, and the reference
starts again when the supply returns, so a load that must not see VREF move should wait for the settling
time after any dip below that level. A fast collapse to 0 V leaves VREF under 15 mV when the supply
comes back (startup bench, same netlists and corners).

VREF is stable with anything from an open pin to 50 pF outside the macro, and with a load from 10 uA
sunk to 100 uA sourced (`signoff sim signoff/pawl_bridge.toml buffer_loads --corner C` at the five
corners, core and pair extracted, other leaves schematic). The buffer holds 10.9 pF of MIM on VREF, so the outside load adds to that. At
100 pF the margin falls to 44.9 degrees and at 1 nF to 29.7 degrees (fast_hot), so larger loads are not
recommended. A load step of 0 to 50 uA with 10 pF dips VREF by up to 66 mV, and it recovers to within
1 mV in 1.7 us.

Two longer runs outside CI cover what the locked corners do not. `make mismatch` ran the trim bench over
200 fixed seeds at tt on the circuit before EN and the choppers were added (doc/mismatch.csv): VREF at
code 8 has a sigma of 0.575%, the code chosen at 27 C runs from 5 to 11, and after trim the sigma is
0.169% and the worst sample 0.294% from 1.00 V. `make crossings` was last run on the circuit as it stood
before the start-up's supply threshold and the buffer's load stage were added, so its figures describe
the earlier design: it ran seven benches once at the 24 crossings of process, supply, temperature and
passives, core and pair extracted (doc/crossings.csv), 624 figures, none missed and none failed, with a
worst drift of 30.5 ppm/C (fs, 1.62 V, res high) and PSRR of 43.1 dB (fs, 1.62 V, 85 C, res high).

The last full run of `.ci/run` on a clean clone, on 8 cores, took about 62 minutes to the end of
signoff/pawl_bridge.toml (from 02:42 to 03:45 by its log), twice the 30 minutes that CI aims at; its
planted faults took 1009 s of it, and the 30 chopped mismatch samples take about 50 CPU minutes. It
stopped there, on the chopper fault that signoff/pending now lists, so the two drawn cells'
configurations ran after it by hand (`signoff run signoff/pawl_bridge_core.toml` and
`signoff run signoff/pawl_ota_pair.toml`), and `.ci/run` has not yet been run again with that row.

Every configuration is run whole by CI: signoff/pawl_bridge.toml (the specification's rows and the
project's own at the five corners, the model and the planted faults), signoff/pawl_bridge_core.toml and
signoff/pawl_ota_pair.toml (DRC with KLayout and Magic, LVS and extraction of each drawn cell, and its
area row). The design review's own aims beyond the specification are not all met: PSRR of 44 dB is
missed at slow_cold (41.0 dB), slow_hot (41.4 dB) and fs_hot (43.1 dB), and settling within 25 us at
slow_cold (27.3 us) and slow_hot (25.7 us); doc/notes.rst records the attempts.

The model bench (`signoff sim signoff/pawl_bridge.toml model --corner C`) fits every parameter of
model/pawl_bridge.va from runs of single blocks at the corner, each swept from -40 to 85 C:

| parameters | block run |
|---|---|
| emission coefficient (quadratic in temperature), is0, xti, eg | a pnp unit and 24 units, each fed through res_high_po |
| resistor values and coefficients | each res_high_po segment of the core and the string |
| the mirror's ratios and their supply slopes, the sources' and PBIAS's noise | pawl_mirror alone, drains held at the arms' voltages, at both ends of the supply range |
| the OTA's offset, its gain and supply slope, and its noise | pawl_ota alone with the mirror's input device and source resistor on its output; its noise as a follower |
| the buffer's offset, its supply slope and its noise | the buffer as a follower with 10 pF |
| TAP's capacitance | pawl_trim at the chosen code, loaded by the buffer |
| the loop's gain and poles, for the noise | the OTA's gain and the mirror's transconductance from the runs above |
| the chopped OTA's offset, used while CHOP is high | pawl_ota alone and open, its input stepped from the offset above, chopped at 40 MHz / 16 by the clock logic under d_cosim, at -40, 27 and 85 C: the input at which OUT's average over whole periods holds still |
| VREF's resistance to VSS, used while EN is low | the buffer with EN low and 1 uA pushed into VREF |

No fitting run holds the core together with the OTA, nor the start-up. The bench then sweeps the model
and the whole reference from -40 to 85 C at the code that the transistors choose at 27 C, at the
corner's supply and at the other end of the range (1.98 V where the corner has 1.62 V, 1.62 V
elsewhere). The largest difference is 0.16 mV at tt, 0.37 mV at slow_cold and slow_hot, 0.26 mV at
fast_hot and 0.56 mV at fs_hot, and 0.18 to 0.51 mV at the other supply. The model's noise at 100 kHz
is 5.8 to 9.9% above the transistors'. doc/datasheet.rst gives the fitted values at each corner.

The trim search (`signoff sim signoff/pawl_bridge.toml trim_search --corner C`) runs the same blocks 64
times with mismatch on at 27 C, draws 200 fixed-seed samples of the model from the means and covariance
of those draws, and trims each at 27 C. At tt it gives a sigma of 0.63% before trim (0.54 to 0.77%, the
95% interval that 64 draws allow) and 0.171% after (0.170 to 0.181%), with codes 5 to 10 and a largest
deviation after trim of 0.290%, against 0.575% and 0.169% for the 200 transistor samples of
doc/mismatch.csv. Drawn one group at a time, the spreads give sigmas at VREF of 5.33 mV for the
balancing loop's offset (the OTA and the pair of q1 and q2), 2.79 mV for the mirror's copy ratios,
1.99 mV for the buffer and 0.92 mV for the pnp and resistor units together (tt, code 8).

The planted faults are tests/faults/ota_inputs_swapped.patch (the OTA's inputs swapped, caught by the
balancing loop's phase margin), tests/faults/string_on_diode_arm.patch (the trim string hung on A
instead of P, caught by the model's agreement), tests/faults/output_chopper_straight.patch (the output
chopper wired so that it never crosses, which the ripple row catches at tt, fast_hot and fs_hot but
which stops the chop bench at slow_cold, so it is open in signoff/pending), tests/faults/clock_division_at_once.patch
(PH taken from CDIV itself rather than from the division held at the wrap, caught by the clock logic's
testbench) and tests/faults/core_rd_count.patch (RD drawn with one unit too many, caught by LVS in the
core's configuration).

The middle-arm tap was chosen by `make tap-sweep`, which moves units between RMA and RMB and records the
box drift at tt in doc/tap_sweep.csv (schematic): RMA 10 units gives 22.4 ppm/C, against 36.5 and 25.5
at 9 and 11.

## Layout

Areas from `signoff run signoff/pawl_bridge_core.toml` and `signoff run signoff/pawl_ota_pair.toml`,
drawn layouts:

| cell | picture | area |
|---|---|---|
| pawl_bridge_core | doc/pawl_bridge_core.png | 30618 um2 |
| pawl_ota_pair | doc/pawl_ota_pair.png | 1665.5 um2 |

Each cell is a Magic Tcl script in layout/ that places the kit's devices with magic::gencell and wires
them; `make` builds build/gds/CELL.gds. The core keeps Q1 in the centre of a 5 x 5 array with the 24
units of Q2 and Q3 in a column of its own, all inside a ring of dummy units, so Q3 has dummies on all
eight sides. The bridge resistors are interdigitated from equal units with a dummy at each end, in one
guard ring. The pair is interleaved ABBA with dummies in an n-well of its own tied to the tail, inside a
p-tap guard ring on VSS. tests/test_placement.py reads both GDS files with KLayout's Python and checks
that Q1 sits at Q2's centroid, that Q3 is among dummies, that each precision string's centroid is at its
row's centre, and that the pair's two sides share one centroid. `make pictures` draws the PNGs from the GDS with KLayout's
Python (scripts/layout_png.py).

## Set-up

On a machine with the tools below, two commands do all of it:

```
make          # netlists the schematics, draws the two layouts, compiles the model, builds the clock logic for d_cosim and through the OpenROAD flow, and simulates the benches at tt
make check    # installs the Python packages, runs the tests and the whole sign-off
```

The Python packages of requirements.txt are installed into a virtual environment, build/venv, made by
`python3 -m venv`, because Debian's own python3 refuses pip outside one. Every Python step runs through
it: the tests, the scripts, and the measurements that the benches call after each run.

CI runs `bash .ci/run`, which installs with apt-get whatever is missing of make, patch, coreutils,
python3, python3-venv and iverilog, checks that ngspice, xschem, Magic, Netgen, KLayout, OpenVAF, Yosys,
OpenROAD, signoff, the PDK and the OpenROAD flow in $FLOW_HOME are there, and calls `make check`.

Four longer runs stay outside CI and keep their results in doc/. `make tap-sweep` moves the middle-arm
tap at tt. `make crossings` runs every bench of the whole reference once at the 24 crossings of process,
supply, temperature and passives. `make mismatch` runs the trim bench over 200 fixed-seed mismatch samples
at tt. `make datasheet` reruns the benches that the datasheet plots and redraws its curves
(doc/datasheet_*.png, scripts/datasheet.py). JOBS (4 by default) sets how many simulations run at once,
each ngspice on one thread.

| tool | used for |
|---|---|
| OpenVAF | compiling model/pawl_bridge.va into build/osdi/ |
| signoff | the project's sign-off: corners, benches, limits and the lock. Only its last line says whether the design is signed off, and only SIGNOFF PASS is |
| ngspice 45 | every bench |
| xschem | netlisting the leaf cells |
| Magic | drawing the two layouts from layout/*.tcl; signoff also runs its DRC and extraction |
| KLayout, Netgen | signoff's DRC and LVS of the drawn cells; KLayout's Python also draws the layout pictures |
| the SKY130 PDK in $PDK_ROOT | device models, xschem symbols, Magic's device generators and rule decks |
| Icarus Verilog (iverilog on Debian) | the clock logic's testbench, and the clock logic inside ngspice through d_cosim |
| Yosys, OpenROAD and the OpenROAD flow in $FLOW_HOME | synthesis, placement and routing of the clock logic on sky130hd (`make flow`), and the routed netlist as SPICE (`make logic`) |
| python3 with venv (python3-venv on Debian) | build/venv, which holds numpy and pytest for the measurements in pawl/, the scripts and the tests |

## Files

| path | contents |
|---|---|
| xschem/ | leaf cells, schematic and symbol, drawn in xschem with instance arrays for repeated units |
| spice/ | pawl_ota, pawl_bridge and the clock logic's d_cosim definition, hand-written; build/flow/pawl_chop_clock.spice, the routed logic as transistors, is written by scripts/logic_spice.py |
| benches/ | one ngspice deck a bench, the fixtures they share, and benches/blocks/ for single blocks |
| pawl/ | the measurements (box drift, PSRR, settling, supply ramps in ramps.py, buffer loads in loads.py), the reading of schematics (schematic.py) and of drawn placement (placement.py), the model bench and its fits, and the trim search, with their tests in tests/ |
| model/ | the Verilog-A model of the reference |
| scripts/ | the tap sweep, the crossings and mismatch runs, the datasheet's curves and the layout pictures |
| layout/ | the Magic Tcl scripts of pawl_bridge_core and pawl_ota_pair |
| rtl/ | the clock logic, pawl_chop_clock.sv, and its wrapper for d_cosim |
| flow/ | the OpenROAD flow's configuration, constraints, power grid and timing script for the clock logic |
| signoff/ | the configuration of the whole reference, the two configurations of the drawn cells, the locked limits and the list of open items |
| tests/faults/ | the planted faults, each a patch that signoff applies to a copy |
| doc/ | the datasheet and its curves, the design review, the design notes, the layout pictures, and the results of make tap-sweep, make crossings and make mismatch (tap_sweep.csv, crossings.csv, mismatch.csv) |
