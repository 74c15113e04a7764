# FARIQ

FARIQ is a duty-cycled quadrature LC VCO hard macro for the transmitter of a medical-implant radio in the 402 to 405 MHz band. It is built in IHP SG13G2 on the 1.2 V sg13_lv devices and holds over 1.08 to 1.32 V and 0 to 85 C. It wakes from power-down within 1.35 us at every corner (see Results), selects its own frequency cluster at the first wake-up, and keeps the cluster code through power-down, so later wake-ups land at once.

A complementary cross-coupled pair drives an external 22.4 nH coil. A binary cap_cmim bank selects one of eight overlapping clusters, and an inversion-mode MOS varactor, AC-coupled to the tank and biased through rppd, tunes within the cluster. Varactor units of 1, 2 and 4 weights switch with the bank bits, so Kvco stays within about 1.2 to 1 over the eight codes. The varactor gate bias VB is VDD/2 from a resistor ratio plus the V_GS of a replica varactor fed from the constant-gm reference, so the C-V edge follows the window over supply, temperature and process. The reference is filtered at 4 kHz and then drives an amplifier with a PMOS output and a second replica inside its loop, which stays on while PD is low, so VB comes back within a wake-up and a code step. The off bank and FSK switch nodes are parked near VDD/2, the off varactor units' gates are held at 0.36 VDD, and the switch gates swing between rails 60 mV inside VDD and VSS, so no device sees more than 1.32 V. A single-stage RC poly-phase filter in its quadrature-exact drive gives I and Q. Two StrongARM comparators watch VCTRL against a 0.25 VDD to 0.75 VDD window, and the state machine cal_fsm steps the code until VCTRL sits inside it.

```
               VCTRL ─────────┬──────────────────────────┐
                              │                          ├─► strongarm_n ◄── VH ─┐
  PD ─► buf ─┬─► bias ─► vco_core ◄─► coil (TP, TN)      └─► strongarm_p ◄── VL ─┤
             │             │   ▲    ▲                          │ above, below     │
             │            ppf  │    └── FSK[1:0]               ▼                  │
             │             │   └── bank drivers ◄──┐   buf ─► cal_fsm ◄── CAL_CLK │
             │             ▼                       │           │  code, done,     │
             │  OUT_IP OUT_IN OUT_QP OUT_QN        └───────────┤  comparator      │
             │                                                 ▼  clock gate      │
  VDD ─► por ─► buf ─► cal_fsm reset            CODE[2:0]  DONE                   │
             └──────────────────────────────────────────────► window_ref ─────────┘
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V. VDD stays on in power-down, which keeps CODE and DONE. |
| PD | in | Power-down, active high. After power-on, PD must stay high until VDD has reached 1.08 V and for 5 us more, while the power-on reset releases. |
| VCTRL | in | Control voltage from the loop filter. The frequency rises with VCTRL. |
| FSK0, FSK1 | in | Each asserted bit lowers the frequency by one deviation step. |
| CAL_CLK | in | Calibration clock, 1 to 50 MHz. 64 cycles must cover the loop's settling and 128 cycles the wake-up and the loop's acquisition. It must be held low while PD is high. |
| OUT_IP, OUT_IN, OUT_QP, OUT_QN | out | PPF outputs, Q lagging I by 90 degrees, each for a 38 fF load. |
| CODE0, CODE1, CODE2 | out | Cluster code. Code 0 is the lowest frequency. |
| DONE | out | High once the first calibration has ended. Cleared only by power-on reset. |
| TP, TN | inout | Coil terminals of the core. The coil model sits at the top level. |

## Operation

After power-on reset the code is 3 and DONE is low. When PD falls, the bias starts with its filter bypassed and the tail gate boosted, and the core oscillates within a few hundred nanoseconds. cal_fsm waits 128 clock cycles and then decides from two consecutive comparator samples: both above VH step the code up, both below VL step it down. It waits 64 cycles after every decision. Two consecutive in-window decisions end the calibration, and so do a code at 0 or 7 still out of the window and a second change of direction. DONE is then set and the comparator clock stops.

A later wake-up makes one decision after the 128-cycle wait and stores it. The step is applied on the first clock cycle of the next wake-up (the third CAL_CLK edge after PD falls), while the loop is still acquiring, so CODE never changes while the loop may be locked. PD reaches cal_fsm through a two-flop synchroniser that PD forces asynchronously, because CAL_CLK stops together with PD.

The clusters span 372.3 to 445.2 MHz at tt on the extracted core (signoff/vco_core.toml in the clean-clone CI run of 975815b, see Results), so 402 to 405 MHz lies inside the band at every corner and at the crossings of the cap_cmim and rppd corners, with at least 2 MHz to spare, and neighbouring clusters overlap by at least 1.22 MHz at those corners. The MOS crossings of doc/crossings.rst (0.44 MHz of overlap at the slow hot crossing) were run on the core before its park devices and varactor gate bias source, and not since. The frequency still moves with the rppd corner, because the tail current follows the constant-gm resistor and the carrier is pushed by about -20 MHz/mA, and the band is sized for that.

## Model

`model/fariq.sv` is a real-number SystemVerilog model of the macro with the macro's ports, VCTRL and VDD as reals, and three ports of its own: `temperature` (in, C), `frequency` (out, Hz) and `amplitude` (out, V). It contains cal_fsm's RTL, the two comparators as ideal thresholds at VDD/4 and 3 VDD/4 sampled on the falling CAL_CLK edge, and the power-on reset. The tank is the coil's parallel-equivalent 23.2 nH with a capacitance

C = C_code(x, T) + n_FSK C_FSK(T),   f = 1 / (2 pi sqrt(L C))

where x is 0 at VL and 1 at VH and n_FSK is the number of asserted FSK bits. C_code is the cluster curve of the present code: a monotone cubic (Fritsch and Carlson) through its capacitance at five knots, x = 0, 1/6, 7/12, 5/6 and 1, continued on straight lines beyond VL and VH with its end slopes. Every knot value and C_FSK is fitted at 0, 42.5 and 85 C and follows the parabola through the three. After PD falls the amplitude follows a van der Pol envelope that reaches 10% of its final value after the wake-up delay, and the quadrature outputs toggle from then on. The built-in parameters are the model bench's fit at tt, written into the model by `tools/model_defaults.py` from that run's `fariq_params.txt` (the model names the run); `+fariq_params=FILE` loads another fit.

The `model` bench (`benches/model.py`) fits the model at each corner. It simulates the core fixture of the tuning bench through signoff's netlist (extracted core and filter), every point from its own operating point: all eight codes at the five knots at 0, 42.5 and 85 C, one FSK point at each temperature and one wake-up from code 0 at VL. It then compares the model with six transistor points away from the knots (model.freq_error_mhz): codes 1, 4 and 6 at 0 or 85 C and x = 1/2, 1/4 and 3/4, and codes 0, 3 and 7 at VDD/2 at the corner's own temperature. At tt it also runs the model with its built-in parameters and no parameter file, and compares it with every transistor point of the bench and with codes 0, 3 and 7 at 0.25 V either side of VDD/2 at 27 C (model.default_error_mhz, project row model_defaults, at most 1 MHz). The bench closes a charge-pump loop around the model (400 uA into 12 kohm and 350 pF with 2 pF across, then 2 kohm into 20 pF at VCTRL, crossover near 150 kHz, divider 128 or 129, reference f/N near 3.14 MHz, which is also CAL_CLK), whose divider and phase detector start together on the first reference edge after the core oscillates. From VCTRL at 0 and at VDD/2 the loop calibrates once at 0 C on 403.35 MHz and then wakes the macro on each of the ten channels from 402.15 to 404.85 MHz at 0 and then 85 C. A channel is landed when the last 16 reference cycles of a wake-up of 200 cycles all see the frequency within 1 ppm and VCTRL inside the comparator window. A channel may take two wake-ups, because a later wake-up stores its step for the next one (model.channels_missed counts the rest). The bench prints each channel whose first wake-up did not land, with the temperature of the wake-up before it, and their count (model.second_wakeups).

## Logic

`benches/logic.py` runs two Icarus testbenches around the model with its default parameters: `benches/logic_tb.sv`, a self-checking bench of cal_fsm's cases (logic.failures), and `benches/logic_reset_tb.sv`, which fails on any unknown output after reset (logic.reset_unknowns). `flow/run_flow.py` takes cal_fsm through the stock OpenROAD-flow-scripts flow on ihp-sg13g2 with its slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, a 50 MHz clock and a 5% derate, and prints the routing violations and the worst setup and hold slack (`make flow`). Its outputs stay in `build/flow/`.

## Layout

vco_core and ppf are drawn by the KLayout scripts `layout/vco_core.py` and `layout/ppf.py`, which place the kit's PCells with the sizes of the device tables and draw the wiring by coordinates. `make layout` writes `build/gds/vco_core.gds` and `build/gds/ppf.gds`, and `make extracted` extracts the core with Magic and merges its fingers into ng devices, as the kit's MOS model expects (`tools/merge_fingers.py`).

| Cell | Size | Floor plan |
|---|---|---|
| vco_core | 298 x 445 um | Vertical axis with the TP side on the left. Between the 10 um TP and TN trunks, from the bottom up: the NMOS pair row (A B B A with two dummy fingers at each end, inside a substrate-tie ring), the PMOS pair row in its own n-well on VT, the tail in an n-well ringed by ties, the tail capacitor and the fixed capacitors. Outside each trunk, a column of coupling capacitors with their varactors, gate resistors and bias lines, and below them the bank and FSK capacitors, whose bottom plates reach their switches on Metal5, the FSK wires between VSS shields. Each bank switch is two mirrored halves, with its pull-downs and park devices outboard, whose sources and park gates drop to their tracks in Metal4 columns. The other resistors stand in lanes outboard of the bank capacitors, above a band of horizontal Metal3 tracks, one a net. The other MOS devices (park divider, varactor gate bias source, local inverters and drivers) lie upside down in one row below the tracks, and the other capacitors (CBM and the four squares of CBF) along the bottom edge. TP and TN reach the coil on TopMetal2 at the top edge. VDD and VSS enter on TopMetal2 at the bottom edge: VSS on a 20 um strap down the axis to a plate over the NMOS pair, VDD on two straps beside it to a plate over the tail, each source bus stacked to Metal5 along its length. VT runs on Metal3 and Metal4 over the tail and down both sides onto the PMOS pair's source bus. |
| ppf | 63 x 70 um | The four 3 kohm resistors split in two segments each, in one row in the order dummy A B C D D C B A dummy. Above them, each 131 fF capacitor is two 65.6 fF units diagonally opposite in a 2 x 4 array (columns IP QP QN IN and IN QN QP IP from the bottom), so the four share one centre. The outputs leave on straight Metal2 wires to the top edge; each takes one unit by a short Metal5 tab and the other by a Metal4 track of 29.4 to 30.7 um. TN and TP enter on Metal3 at the left and right edges. |

![vco_core layout](doc/images/vco_core_layout.png)

![ppf layout](doc/images/ppf_layout.png)

The pictures are written by `python3 tools/layout_png.py build/gds/vco_core.gds build/gds/ppf.gds` from the layouts of this commit. Besides the kit's DRC, the project measures two of the kit's rules on both layouts with its own scripts (`make kit-rules`): every N+ area outside an n-well within 20 um of a substrate tie (LU.b, `scripts/check_lub.py`) and the space beside wide metal (`scripts/check_wide_space.py`). `make wire-resistance` extracts the core with resistance into `build/rc/` and prints the wiring resistance of the supply, VT, bank and varactor paths against their limits (`scripts/wire_resistance.py`, see the design notes, "Wiring resistance of the drawn core"). With every via at twice its typical resistance, VDD reaches the tail's sources through 0.816 ohm, VSS the NMOS pair's sources through 0.942 ohm and VT the PMOS pair through 0.585 ohm, each against 1 ohm, and every coupling capacitor's path to its varactor is within its limit (`make wire-resistance` in the clean-clone CI run of 975815b). The bank capacitors' paths to their switches are not (3.56 to 7.69 ohm against a quarter of each switch's on-resistance). They stand in `signoff/pending`, and the script passes a path over its limit only while the pending list holds it.

## Results

Every figure below was printed by one run of `.ci/run` (which runs `make test`) on a clean clone of commit 50436fa, with an empty HOME and nothing else running on the 8 cores. It took 70 minutes and exited 0: the whole-macro configuration spent 59 minutes on its rows and 10.5 on its faults and ended `SIGNOFF OPEN`, with only rows of `signoff/pending` failing (channels, carrier_error, carrier_error_step, vb_noise and phase_noise_push_margin) and all four planted faults caught; signoff/vco_core.toml and signoff/ppf.toml ended `SIGNOFF PASS`. CI is still over the hour that it must keep to (see the design notes, "CI run times cut"). The tables are written by `python3 tools/results_table.py` from each configuration's `spec/values.csv`.

The Netlist column says what was simulated. In signoff/vco_core.toml and signoff/ppf.toml, "layout" is the extracted cell. In the whole-macro configuration every bench simulates vco_core and ppf as their extracted layouts and the other blocks (bias, window_ref, the comparators, por and the logic mapped to kit cells) from their schematics; signoff labels these runs "schematic" because they hold blocks that are not drawn. The model rows compare the real-number model with the extracted core and filter and the schematic bias. "configured" marks the logic bench and the flow, which simulate no SPICE netlist. The corners are tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 85 C); the drawn core also runs at the four crossings of cap_cmim and rppd named in its header. A dash marks a row that the specification binds at fewer corners, two figures are 0 C / 85 C, and a sampled row gives its worst sample.

Whole macro (signoff/fariq.toml):

| Row | Limit | Unit | tt | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|---|---|
| function_typ | at most 0 |  | 0 | — | — | schematic |
| function | at most 0 |  | 0 | 0 | 0 | schematic |
| phase_noise | at most -100 | dBc/Hz | -102.2 / -102.4 | -101.9 / -101.7 | -102.2 / -102.4 | schematic |
| phase_noise_stretch | at most -105 (stretch) | dBc/Hz | -102.2 / -102.4 | -101.9 / -101.7 | -102.2 / -102.4 | schematic |
| band_low | at most 402 | MHz | 372 | 370.8 | 364.1 | schematic |
| band_high | at least 405 | MHz | 444.8 | 461.8 | 423.8 | schematic |
| cluster_overlap | at least 0 | MHz | 2.159 | 1.283 | 2.538 | schematic |
| kvco_low | at least 15 | MHz/V | 25.62 | 30 | 21.04 | schematic |
| kvco_high | at most 40 | MHz/V | 27.58 | 33.44 | 22.37 | schematic |
| wakeup | at most 2 | us | 0.6164 / 0.5346 | 1.341 / 0.8195 | 0.4222 / 0.3999 | schematic |
| bias_startup | at most 1 | us | 0.5372 | 0.8174 | 0.2609 | schematic |
| por_startup | at most 0 |  | 0 | 0 | 0 | schematic |
| iq_phase | at most 4 | deg | 1.14 (worst of 20) | — | — | schematic |
| active_current | at most 2.2 | mA | 2.071 | — | — | schematic |
| pd_current | at most 2 | uA | — | — | 1.857 | schematic |
| fsk_low | at least 60 (stretch) | kHz | 80.16 | 100.2 | 67.36 | schematic |
| fsk_high | at most 120 (stretch) | kHz | 83.82 | 105 | 69.32 | schematic |
| model_agreement | at most 1 | MHz | 0.1385 | 0.1524 | 0.1631 | schematic |
| channels | at most 0 |  | 0 | 0 | 2 | schematic |
| logic_bench | at most 0 |  | 0 | — | — | configured |
| logic_reset | at most 0 |  | 0 | — | — | configured |
| flow_drc | at most 0 |  | 0 | — | — | configured |
| flow_setup | at least 0 | ns | 8.444 | — | — | configured |
| flow_hold | at least 0 | ns | 0.1337 | — | — | configured |
| vb_stability | at least 45 | degrees | 57.61 | 58.02 | 61.8 | schematic |
| vb_offset | at least -20 and at most 20 (stretch) | mV | -2.319 (worst of 20) | — | — | schematic |
| vb_noise | at most 10 | nV/rtHz | 14.94 | 14.45 | 17.23 | schematic |
| carrier_error | at most 0.25 | MHz | 0.5215 / 0.4926 | 0.6812 / 0.5584 | 0.3448 / 0.3418 | schematic |
| carrier_error_step | at most 0.25 | MHz | 0.3973 / 0.047 | 0.5605 / 0.2071 | 0.1602 / 0.0986 | schematic |
| cosim_sequences | at most 0 |  | 0 | — | — | schematic |
| model_agreement_aim | at most 0.25 (stretch) | MHz | 0.1385 | 0.1524 | 0.1631 | schematic |
| model_defaults | at most 1 | MHz | 0.1384 | — | — | schematic |
| phase_noise_push_margin | at least 6 | dB | 6.453 / 7.893 | 15.84 / 11.1 | 4.298 / 6.498 | schematic |
| stress | at most 1.32 | V | 1.2 / 1.2 | 1.095 / 1.08 | 1.32 / 1.32 | schematic |

Drawn core (signoff/vco_core.toml, tuning bench):

| Row | Limit | Unit | tt | fast_hot_cap_wcs_res_bcs | fast_hot_cap_wcs_res_wcs | slow_cold_cap_bcs_res_wcs | slow_cold_cap_bcs_res_bcs | Netlist |
|---|---|---|---|---|---|---|---|---|
| band_low | at most 402 | MHz | 372.3 | 345.9 | 350.5 | 398 | 394.4 | layout |
| band_high | at least 405 | MHz | 445.2 | 410.2 | 418.2 | 482.6 | 472.3 | layout |
| cluster_overlap | at least 0 | MHz | 2.165 | 1.25 | 1.221 | 3.325 | 3.206 | layout |

Drawn filter (signoff/ppf.toml, iq bench):

| Row | Limit | Unit | tt | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|---|---|
| iq_phase | at most 4 | deg | 1.219 (worst of 20) | — | — | layout |

The phase-noise figure is an estimate at the worse of the carriers 402 and 405 MHz, each reached by the code and VCTRL that the bench finds at that corner and temperature: Leeson's form with Rp, F and the flicker corner from `.noise` at the balance point, the amplitude from a transient, and the added terms for tail current pushing, tail noise near 2 f0 (without the shunting of the tail capacitor, so an upper bound), the varactor bias and VCTRL. The tail's current noise near DC comes from a copy of the tail driven by a second bias cell with PD low and the bypass open, so the whole bias chain and its filter are in the `.noise` run; the filter resistor RF is its largest part (11% to 31% of the tail's noise power) and the mirror devices MP1 and MP2 follow with 1% to 3% each. The push term lies 4.3 to 15.8 dB below the Leeson part, so the project's row of at least 6 dB (phase_noise_push_margin) is missed at fast_hot and 0 C. The varactor bias term takes the noise of VB from its source as built (13 to 19 nV/rtHz, above the 10 nV/rtHz of the vb_noise row) through the Kvco of VB that the bench measures. The stretch row phase_noise_stretch (at most -105 dBc/Hz) is missed at every corner; these misses stand in `signoff/pending`. In that run the whole-circuit bench took 32.8 (slow_cold), 41.4 (tt) and 42.8 minutes (fast_hot) with the extracted core.

Outside CI, `make crossings` runs each block's shortest bench at the crossings of the corners (doc/crossings.rst, with the extracted core and filter), and `make offsets` the untrimmed comparator offsets over 20 fixed-seed samples on the schematic (doc/comparator_offsets.rst: sigma of 9.9 mV and 7.5 mV at tt). `make kvco` reads Kvco over the 5% of the window next to VL and VH of every code at 0 and 85 C on the extracted core (doc/kvco.rst): 11.5 to 40.2 MHz/V at VL but only 0.33 to 4.54 MHz/V at VH, where the varactor has saturated. doc/design_review.rst compares those offsets with the cluster overlaps.

Rows not met, and every part of the specification not built yet, stand in `signoff/pending` with their reasons and best figures.

## Building and testing

The project needs the `signoff` command (installed on the project's machines under /opt/signoff), ngspice with OSDI and XSPICE d_cosim, xschem, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), KLayout, the IHP SG13G2 PDK under `$PDK_ROOT`, and the Python package matplotlib for the datasheet plots (`.ci/run` installs it with pip where it is missing). Only a `signoff run` that ends with `SIGNOFF PASS` is signed off. Until every part is built it ends with `SIGNOFF OPEN`, and the open items are those in `signoff/pending`.

Run the whole-circuit bench at tt (about 63 minutes on one core with the extracted core):

    make sim-top

Run what CI runs (the build, `signoff run` on the three configurations side by side, the kit-rule scripts, the pending list and the project's own tests):

    make test

`make test` gives signoff/fariq.toml 8 cores and runs signoff/ppf.toml and then signoff/vco_core.toml beside it with one core each, and prints each configuration's log when all three have ended. `make` alone writes the schematics from their device tables (`tools/schgen.py`), netlists them with xschem into `build/`, compiles cal_fsm for d_cosim, maps it to kit cells with Yosys, draws the two layouts and extracts the core. Nothing in `build/` is committed.

Three sweeps run outside CI and write their tables in `doc/`, failures included:

    make crossings    # each block's shortest bench at the crossings of the corners (doc/crossings.rst)
    make offsets      # untrimmed comparator offsets over 20 fixed-seed samples (doc/comparator_offsets.rst)
    make kvco         # Kvco at both window edges of every code, 0 and 85 C, three corners (doc/kvco.rst)

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | One device table, schematic and symbol for each leaf cell. The schematics and symbols are written by `tools/schgen.py`. |
| layout | The KLayout scripts of the drawn cells and their shared helpers. |
| netlist | The hand-written top level, the switch drivers, the coil model and the d_cosim wrapper of cal_fsm. |
| model | The real-number model of the macro and its loop testbench. |
| flow | The OpenROAD-flow-scripts configuration of cal_fsm, its constraints and the flow script. |
| rtl | cal_fsm in SystemVerilog, its d_cosim wrapper and a directed Icarus testbench. |
| benches | ngspice decks, one for each group of rows, the model bench and the logic testbenches. |
| scripts | The measurements that the benches' post steps run, and the two kit-rule scripts. |
| tools | The schematic writer, the finger merge, the sweeps, the layout pictures, the datasheet plots and the results tables. |
| tests | Tests of the measurements and tools (`tests/run_tests.py`), the planted faults (`tests/faults/`) and the generator of the kit-rule test layouts (`tests/cases/`). |
| signoff | The three configurations, the locked limits and the pending list. |
| doc | The datasheet, the design review table, the design notes, the crossings and comparator-offset tables, and the pictures. |
