# FARIQ

FARIQ is a duty-cycled quadrature LC VCO hard macro for the transmitter of a medical-implant radio in the 402 to 405 MHz band. It is built in IHP SG13G2 on the 1.2 V sg13_lv devices and holds over 1.08 to 1.32 V and 0 to 85 C. It wakes from power-down in well under a microsecond, selects its own frequency cluster at the first wake-up, and keeps the cluster code through power-down, so later wake-ups land at once.

A complementary cross-coupled pair drives an external 22.4 nH coil. A binary cap_cmim bank selects one of eight overlapping clusters, and an inversion-mode MOS varactor, AC-coupled to the tank and biased through rppd, tunes within the cluster. Varactor units of 1, 2 and 4 weights switch with the bank bits, so Kvco stays within about 1.2 to 1 over the eight codes. The varactor gate bias is VDD/2 from a resistor ratio plus the V_GS of a replica varactor fed from the constant-gm reference, filtered at 8 kHz, so the C-V edge follows the window over supply, temperature and process. A single-stage RC poly-phase filter in its quadrature-exact drive gives I and Q. Two StrongARM comparators watch VCTRL against a 0.25 VDD to 0.75 VDD window, and the state machine cal_fsm steps the code until VCTRL sits inside it.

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

A later wake-up makes one decision after the 128-cycle wait and stores it. The step is applied on the first clock cycle of the next wake-up, before the core oscillates, so CODE never changes while the loop may be locked. PD reaches cal_fsm through a two-flop synchroniser that PD forces asynchronously, because CAL_CLK stops together with PD.

The clusters span 371.7 to 450.5 MHz at tt on the schematic, so every code lands 402 to 405 MHz inside the 0.5 V window at every corner and at the crossings of the MOS, cap_cmim and rppd corners, with at least 2 MHz to spare on the extracted core. The frequency still moves with the rppd corner, because the tail current follows the constant-gm resistor and the carrier is pushed by about -20 MHz/mA, and the band is sized for that.

## Layout

vco_core and ppf are drawn by the KLayout scripts `layout/vco_core.py` and `layout/ppf.py`, which place the kit's PCells with the sizes of the device tables and draw the wiring by coordinates. `make layout` writes `build/gds/vco_core.gds` and `build/gds/ppf.gds`, and `make extracted` extracts the core with Magic and merges its fingers into ng devices, as the kit's MOS model expects (`tools/merge_fingers.py`).

| Cell | Size | Floor plan |
|---|---|---|
| vco_core | 298 x 341 um | Vertical axis with the TP side on the left. Between the 10 um TP and TN trunks, from the bottom up: the NMOS pair row (A B B A with two dummy fingers at each end, inside a substrate-tie ring), the PMOS pair row in its own n-well on VT, the tail in an n-well ringed by ties, the tail capacitor and the fixed capacitors. Outside each trunk, a column of coupling capacitors with their varactors, gate resistors and bias lines, and below them the bank and FSK capacitors, whose bottom plates reach their switches on Metal5, the FSK wires between VSS shields. Each bank switch is two mirrored halves. TP and TN reach the coil on TopMetal2 at the top edge. |
| ppf | 63 x 70 um | The four 3 kohm resistors split in two segments each, in one row in the order dummy A B C D D C B A dummy. Above them, each 131 fF capacitor is two 65.6 fF units diagonally opposite in a 2 x 4 array (columns IP QP QN IN and IN QN QP IP from the bottom), so the four share one centre. The outputs leave on straight Metal2 wires to the top edge; each takes one unit by a short Metal5 tab and the other by a Metal4 track of 29.4 to 30.7 um. TN and TP enter on Metal3 at the left and right edges. |

![vco_core layout](doc/images/vco_core_layout.png)

![ppf layout](doc/images/ppf_layout.png)

The pictures are written by `python3 tools/layout_png.py build/gds/vco_core.gds build/gds/ppf.gds` from the layouts of this commit. Besides the kit's DRC, the project measures two of the kit's rules on both layouts with its own scripts (`make kit-rules`): every N+ area outside an n-well within 20 um of a substrate tie (LU.b, `scripts/check_lub.py`) and the space beside wide metal (`scripts/check_wide_space.py`).

## Results

Every figure below comes from the schematic (no block is drawn yet) and was printed by one run of `make test` on a clean clone, that is `signoff run signoff/fariq.toml`, which ended `SIGNOFF OPEN`. Only documents changed after that run. The bench column names the deck in `benches/` that made each figure. The corners are tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 85 C). A dash marks a row that the specification binds at fewer corners, and two figures are 0 C / 85 C.

| Row | Limit | Unit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|---|
| function_typ | at most 0 |  | 0 | — | — | top |
| function | at most 0 |  | 0 | 0 | 0 | top |
| phase_noise | at most -100 | dBc/Hz | -103.1 / -103.5 | -103.7 / -103.3 | -101.9 / -103.1 | phase_noise |
| phase_noise_stretch | at most -105 (stretch) | dBc/Hz | missed, same figure | missed, same figure | missed, same figure | phase_noise |
| band_low | at most 402 | MHz | 383.9 | 385.7 | 372.8 | tuning |
| band_high | at least 405 | MHz | 433.6 | 450.6 | 412.6 | tuning |
| cluster_overlap | at least 0 | MHz | 3.814 | 4.101 | 2.619 | tuning |
| kvco_low | at least 15 | MHz/V | 23.12 | 30.71 | 15.72 | tuning |
| kvco_high | at most 40 | MHz/V | 27.27 | 34.39 | 18.75 | tuning |
| wakeup | at most 2.0 | us | 0.1555 / 0.1448 | 0.2884 / 0.2465 | 0.1054 / 0.1038 | wakeup |
| bias_startup | at most 1.0 | us | 0.138 | 0.283 | 0.08902 | startup |
| por_startup | at most 0 |  | 0 | 0 | 0 | startup |
| iq_phase | at most 4 | deg | 0.3111 (worst of 20 samples) | — | — | iq |
| active_current | at most 2.2 | mA | 1.798 | — | — | supply |
| pd_current | at most 2 | uA | — | — | 1.399 | supply |
| fsk_low | at least 60 (stretch) | kHz | 98.5 | 111.7 | 79.16 | fsk |
| fsk_high | at most 120 (stretch) | kHz | 100.3 | 111.7 | 79.18 | fsk |
| cosim_sequences | at most 0 |  | 0 | — | — | cosim |

Phase noise and wake-up are given at 0 C and 85 C for each corner. The phase-noise figure is an estimate: Leeson's form with Rp, F and the flicker corner from `.noise` at the balance point, the amplitude from a transient, and the added terms for tail current pushing, tail noise near 2 f0 (without the shunting of the tail capacitor, so an upper bound), the varactor bias and VCTRL. Junction areas come from the kit's MOS subcircuit, which computes them from w and ng, and every cell carries estimated wire loads, labelled in its schematic. The comparators' offsets are not trimmed and are not yet characterised.

Rows not met, and every part of the specification not built yet, stand in `signoff/pending` with their reasons and best figures.

## Building and testing

The project needs the `signoff` command (installed on the project's machines under /opt/signoff), ngspice with OSDI and XSPICE d_cosim, xschem, Icarus Verilog, Yosys and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a `signoff run` that ends with `SIGNOFF PASS` is signed off. Until every part is built it ends with `SIGNOFF OPEN`, and the open items are those in `signoff/pending`.

Run the whole-circuit bench at tt (about half an hour on one core):

    make sim-top

Run what CI runs (the build, `signoff run` on the three configurations side by side, the kit-rule scripts, the pending list and the project's own tests):

    make test

`make test` gives signoff/fariq.toml 7 cores and runs signoff/ppf.toml and then signoff/vco_core.toml on the other 2, and prints each configuration's log when all three have ended. `make` alone writes the schematics from their device tables (`tools/schgen.py`), netlists them with xschem into `build/`, compiles cal_fsm for d_cosim, maps it to kit cells with Yosys, draws the two layouts and extracts the core. Nothing in `build/` is committed.

Two sweeps run outside CI and write their tables in `doc/`, failures included:

    make crossings    # each block's shortest bench at the crossings of the corners (doc/crossings.rst)
    make offsets      # untrimmed comparator offsets over 20 fixed-seed samples (doc/comparator_offsets.rst)

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | One device table, schematic and symbol for each leaf cell. The schematics and symbols are written by `tools/schgen.py`. |
| layout | The KLayout scripts of the drawn cells and their shared helpers. |
| netlist | The hand-written top level, the coil model and the d_cosim wrapper of cal_fsm. |
| rtl | cal_fsm in SystemVerilog, its d_cosim wrapper and a directed Icarus testbench. |
| benches | ngspice decks, one for each group of rows. |
| scripts | The measurements that the benches' post steps run, and the two kit-rule scripts. |
| tools | The schematic writer, the finger merge, the sweeps, the layout pictures and the results tables. |
| tests | Tests of the measurements and tools (`tests/run_tests.py`), the planted faults (`tests/faults/`) and the generator of the kit-rule test layouts (`tests/cases/`). |
| signoff | The three configurations, the locked limits and the pending list. |
| doc | The design review table, the design notes, the crossings and comparator-offset tables, and the layout pictures. |
