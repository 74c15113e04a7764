# FARIQ

FARIQ is a duty-cycled quadrature LC VCO hard macro for the transmitter of a medical-implant radio in the 402 to 405 MHz band. It is built in IHP SG13G2 on the 1.2 V sg13_lv devices and holds over 1.08 to 1.32 V and 0 to 85 C. It wakes from power-down in well under a microsecond, selects its own frequency cluster at the first wake-up, and keeps the cluster code through power-down, so later wake-ups land at once.

A complementary cross-coupled pair drives an external 22.4 nH coil. A binary cap_cmim bank selects one of eight overlapping clusters, and a split MOS varactor, AC-coupled to the tank and biased through rppd, tunes within the cluster. A single-stage RC poly-phase filter in its quadrature-exact drive gives I and Q. Two StrongARM comparators watch VCTRL against a 0.25 VDD to 0.75 VDD window, and the state machine cal_fsm steps the code until VCTRL sits inside it.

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

## Results

Every figure below comes from the schematic (no block is drawn yet), from the run named beside it. The corners are tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 85 C).

RESULTS_TABLE

Rows not met, and every part of the specification not built yet, stand in `signoff/pending` with their reasons and best figures.

## Building and testing

The project needs the `signoff` command (installed on the project's machines under /opt/signoff), ngspice with OSDI and XSPICE d_cosim, xschem, Icarus Verilog, Yosys and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a `signoff run` that ends with `SIGNOFF PASS` is signed off. Until every part is built it ends with `SIGNOFF OPEN`, and the open items are those in `signoff/pending`.

Run the whole-circuit bench at tt (about half an hour on one core):

    make sim-top

Run what CI runs (the build, `signoff run` on every configuration, the pending list and the project's own tests):

    make test

`make` alone writes the schematics from their device tables (`tools/schgen.py`), netlists them with xschem into `build/`, compiles cal_fsm for d_cosim and maps it to kit cells with Yosys. Nothing in `build/` is committed.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | One device table, schematic and symbol for each leaf cell. The schematics and symbols are written by `tools/schgen.py`. |
| netlist | The hand-written top level, the coil model and the d_cosim wrapper of cal_fsm. |
| rtl | cal_fsm in SystemVerilog, its d_cosim wrapper and a directed Icarus testbench. |
| benches | ngspice decks, one for each group of rows. |
| scripts | The measurements that the benches' post steps run. |
| tests | Tests of the measurements (`tests/run_tests.py`). |
| signoff | The configuration, the locked limits and the pending list. |
| doc | The design review table and the design notes. |
