Design notes
============

Each design failure met while building the macro is kept here with its cause
and fix. The figures name the run that showed them; all come from the
schematic.

Core and tank
-------------

Bank code order reversed
   The first tuning run (``signoff sim signoff/fariq.toml tuning --corner
   tt``) put code 0 at the top of the band, because a bank switch closes
   for a high gate and adds its capacitor. The switch drivers now invert
   CODE, so a bank capacitor is in for a code bit of 0 and code 0 is the
   lowest frequency.

Tank centred high
   The first cut oscillated at 446 MHz on code 3, because the MOS devices
   added less capacitance than the 2.2 pF of the budget. The fixed
   capacitor was enlarged from 3.3 pF to 4.3 pF differential and the bank
   LSB from 0.17 pF to 0.20 pF, which centres code 3.5 near 403.5 MHz at tt
   and widens the band to 381 to 432 MHz.

Kvco peaked at slow_cold (kvco_high, attempt 1)
   With one varactor per side, Kvco at the cluster centres was 23 to
   27 MHz/V at tt but 44 to 62 MHz/V at slow_cold and 12 to 15 MHz/V at
   fast_hot. The inversion-mode varactor's C-V edge is steep (most of its
   change lies within 0.2 V), and its position against the window moves
   with the corner, so the centre sits on the edge at one corner and beside
   it at another. Each varactor was split in two halves whose gate biases
   lie 0.1 V above and below the replica, which spreads the edge.

Split varactor (kvco_low and kvco_high, attempt 2)
   With the split, Kvco was 21.6 to 25.5 MHz/V at tt and 31.4 to
   42.4 MHz/V at slow_cold. The bias reference still moves against the
   window: its replica is fed through a resistor from VDD, so the replica
   current is about 1.4 uA at 1.08 V and 10 uA at 1.32 V, and the change in
   its V_GS cancels part of the threshold tracking.

Current-fed replica (attempt 3)
   Feeding the replica from a mirror of the tail gate made the feed
   current independent of VDD, but the mirror leaves saturation at
   1.08 V, where the upper gate bias must sit within 40 mV of VDD. Kvco
   fell to 2.6 to 3.4 MHz/V at slow_cold and 9.6 to 12 MHz/V at fast_hot,
   and the mirror's flicker noise raised the varactor-bias term of the
   phase-noise estimate to -100.8 dBc/Hz. The resistor feed was restored.
   A hand run of one varactor at each corner shows that a gate bias near
   0.955 V, constant over supply and temperature, would place the edge at
   the window centre at all three corners, so a supply-independent
   reference for the varactor gates remains the better cure.

Larger varactor (attempt 4, met)
   With the enlarged pairs, the full run at every corner read Kvco of
   19.2 to 22.6 MHz/V at tt, 25.9 to 28.8 MHz/V at slow_cold and 13.0 to
   15.5 MHz/V at fast_hot, where the C-V edge lies above the window centre.
   Each varactor half went from 100 um to 120 um with its coupling
   capacitor from 2.0 pF to 2.4 pF, and the fixed capacitor was trimmed.
   The tuning bench at each corner (``signoff sim signoff/fariq.toml tuning
   --corner X``) then read 23.1 to 27.3 MHz/V at tt, 30.7 to 34.4 MHz/V at
   slow_cold and 15.7 to 18.7 MHz/V at fast_hot, with at least 2.6 MHz of
   overlap.

Flicker corner and tail pushing
   With pairs of 120/0.6 um (NMOS) and 240/0.6 um (PMOS) the phase-noise
   bench (``signoff sim signoff/fariq.toml phase_noise --corner tt``) read
   a flicker corner near 2 MHz, set mostly by the NMOS pair, and
   -101 dBc/Hz. The pairs were enlarged to 200/1 um and 320/0.8 um at the
   same W/L, so the headroom is unchanged, and the corner fell to about
   1 MHz. The tail's own flicker noise then dominated through the current
   pushing (-21 MHz/mA) at -103.8 dBc/Hz, so the tail went from L = 0.5 um
   to L = 1 um with 38 fingers (1.7 mA at tt), and the bias diode and boost
   devices followed it. The estimate at tt is then -103.4 dBc/Hz at 0 C.

Tank loss read at the wrong frequency
   The first estimate took Rp from the peak of the tank's noise with the
   tail off, where the tank resonates higher and the coil's Q is larger, so
   Rp read 366 ohm. The script now converts the noise at f0 into a current
   with the tank admittance from an AC run, which gives 285 ohm, and prints
   1/Re(Y) beside it as a check that every loss makes noise.

FSK step too small
   With 5.6 fF a side the FSK step was 58 kHz at tt, because the switch's
   off capacitance lies in series with the capacitor. The capacitors are
   now 7.9 fF a side, which gives 96 kHz.

Band, Kvco and the crossings
----------------------------

The figures in this section come from the schematic, from single-point
transients of the tuning bench's fixture run by hand at each corner (150 ns,
frequency read over the settled cycles), unless a signoff run is named.

rppd term kept
   With the varactor bias held by ideal sources, the rppd corner alone still
   moved code 3 at tt from 400.05 MHz (bcs) to 406.98 MHz (wcs). The tail
   current follows the constant-gm resistor (1.92, 1.73 and 1.57 mA) and the
   carrier is pushed by about -20 MHz/mA, mostly through the pairs'
   capacitance, because the varactor bias moved the pushing by only 10%. A
   tail current free of the resistor corner needs a reference without rppd,
   and a MOS reference would add its shift to the MOS corners, which already
   set the band's ends. The term stays, so the band is sized for 372 to
   449 MHz at tt, and the tuning bench prints the pushing
   (``signoff sim signoff/fariq.toml tuning --corner tt``: -20.2 MHz/mA at
   1.80 mA).

Split varactor on a supply-independent bias (band and Kvco, attempt 5)
   The varactor now has one gate bias, VDD/2 from a resistor ratio plus the
   V_GS of a replica of the varactor at a current from the constant-gm
   reference, and units of 9, 18 and 36 um a side that are active with the
   bank bits and parked at ground otherwise. The first cut read Kvco of
   30.6 to 31.1 MHz/V at tt, 27.8 to 35.4 at slow_cold and 26.2 to 26.9 at
   fast_hot, so the units flatten the codes and the bias tracks the
   corners, but its band of 385 to 470 MHz at tt was high and the
   crossings scaled it by 0.916 and 1.078.

Divider tap pulled by the replica (attempt 6)
   With the fixed capacitor enlarged the band was 367.6 to 449.6 MHz at tt,
   but at slow_cold the overlaps of codes 5 to 7 were -0.34 and -1.15 MHz.
   The replica current flowed into the VDD/2 tap and held it 43 mV low at
   slow_cold, so the varactor edge sat 0.19 V below the window centre and
   the clusters lost their upper halves. The bias cell now returns the
   replica current from the tap through a matched sink (VARN), and the
   divider ratio absorbs the remaining 20 mV.

Small swing at slow_cold (attempt 7)
   Kvco then reached 61 MHz/V at code 0 at slow_cold. The amplitude there was
   0.31 V, because the tail had 0.19 V across it and carried 1.06 mA, and a
   small swing barely widens the varactor's C-V edge. Doubling the bank
   switches or shortening the varactor changed the amplitude by under 10%.
   The tail was made 1.5 times wider at the same current, which lifts the
   amplitude at code 0 to 0.37 V, and the replica was widened to 150 um,
   which puts the edge about 0.14 V below the window centre. Kvco was then
   22.2 to 37.1 MHz/V over the three corners, within 1.22 to 1 over the
   codes at each corner, and the overlaps were at least 0.78 MHz at
   slow_cold and 0.67 MHz at the fast crossing with cap_cmim wcs.

Smaller bank steps (attempt 8, met)
   The top-code overlaps are set by the steps, which grow with f cubed while
   the units hold Kvco flat. The bank was made 5% smaller and the fixed
   capacitor re-centred, which gives 371.7 to 450.5 MHz at tt, 398.7 MHz
   at the bottom of the slow crossing with cap_cmim bcs and rppd wcs, and
   413.3 MHz at the top of the fast crossing with cap_cmim wcs and rppd bcs.
   The smallest overlaps (1.4 to 1.9 MHz at slow_cold and at the fast
   crossings) stay below the 2 MHz that the budget aims at, because a
   wider cluster would lift Kvco at code 7 at slow_cold above 40 MHz/V.

Kvco after the bias filter (attempt 9, met)
   Once the gate bias was filtered (see the varactor bias noise below), Kvco
   at code 7 at slow_cold rose from 37.1 to 39.7 MHz/V, because the gates no
   longer sat on the replica node, which the carrier's rectified swing had
   pulled. The always-active varactor halves went from 150 to 144 um, which
   gives 38.0 MHz/V there, 22.4 MHz/V at code 0 at fast_hot, and overlaps
   between codes 6 and 7 of 2.3, 1.5 and 2.3 MHz at tt, slow_cold and
   fast_hot and 0.85 MHz at the fast crossing with cap_cmim wcs and rppd bcs.

Varactor bias noise (phase_noise)
   With the new bias the phase-noise bench
   (``signoff sim signoff/fariq.toml phase_noise --corner tt``) read
   -99.3 dBc/Hz at 0 C, above the -100 dBc/Hz limit. The varactor-bias term
   was -101.8 dBc/Hz, because the gate bias carried 47 nV/sqrt(Hz) at
   160 kHz, mostly the flicker noise of the bias cell's PMOS copy that feeds
   the replica and of the NMOS sink. The gate bias now passes a 1 Mohm rhigh
   and a 20 pF capacitor (8 kHz), which a transmission gate shorts while the
   bias cell's start-up bypass runs, so the wake-up is not slowed. The noise
   fell to 6.9 nV/sqrt(Hz) and the term to -119 dBc/Hz, and the same run read
   -102.7 dBc/Hz.

Tail flicker at fast_hot (phase_noise)
   At fast_hot and 0 C the estimate was -100.6 dBc/Hz, with the tail's
   flicker noise through the pushing at -103.7 dBc/Hz. The wider tail kept
   its current noise, which for a fixed current and overdrive only falls with
   gate length. The tail is now 855/1.5 um at the same W/L, the bias diode and
   boost follow it, and the term fell to -107.7 dBc/Hz, for -101.9 dBc/Hz at
   fast_hot and 0 C.

Carrier out of reach of the first code (phase_noise)
   At slow_cold and 85 C, 405 MHz lay 0.7 MHz above the top of code 3, whose
   centre was within 4 MHz of it, so the secant search stopped on the window
   edge and then divided by zero. The search now stops when the control
   voltage stays on an edge and moves to the next code towards the carrier,
   up to twice.

Bias and power-on reset
-----------------------

Tail gate off target after the boost
   The first boost left the tail gate 30 to 140 mV from its operating
   point. The boost is now three more tail fingers and three times the sink
   current, at the same current density, and the timer ends the boost
   before it opens the filter bypass.

Bias leakage in power-down
   Long NMOS devices leak about 12 nA/um at fast_hot, so the first bias drew
   1.2 uA with PD high. Series switches open the drains of the mirror copies
   and the boost and bypass controls are forced low in power-down.

Start-up bench stopped
   With reltol = 1e-4 the start-up bench stopped with "timestep too small"
   at tt. It runs with Gear integration at the default reltol.

Reset too slow at slow_cold (por_startup, attempt 1)
   The first reset compares the current of six PMOS diodes and one NMOS
   diode in weak inversion against a zero-V_GS NMOS. Its DC trip points lie
   at 0.90, 0.93 and 0.84 V, but at slow_cold the currents near the trip
   are a few pA, so the decision node lags a 1 ms ramp by about 0.6 V, the
   reset releases 59 us after the ramp has ended and the 0.4 V dip gives no
   pulse. The weak-inversion current spreads about 800 times between
   slow_cold and fast_hot, so raising it breaks the 50 nA limit at fast_hot.

Smaller mirror gates (por_startup, attempt 2)
   Dividing the gate load on the mirror node by four made the reset slower,
   because the node's junction and wire capacitance stayed while its
   currents fell. The change was dropped. A long moderate-inversion branch
   (a PMOS diode of 0.15/40 um on an NMOS diode of 0.15/10 um) spreads only
   about 15 times over the corners, and the PMOS-minus-NMOS V_GS at equal
   current holds 0.15 to 0.16 V at all three, which makes it the reference
   of the next attempt.

Moderate-inversion reset (attempt 3, dropped)
   A new reset with a divider of twelve PMOS diodes, a PMOS and NMOS pair as
   the threshold reference and a current-mirror comparator missed all three
   events. At fast_hot the well leakage exceeded the stack current and
   pulled the tap from 5/12 to 0.37 of VDD, and the threshold difference of
   long PMOS and NMOS devices spread 0.27 to 0.35 V over the corners.

Slow following of the supply (attempt 4, met)
   The first cell's trip points were right, but at slow_cold its top
   divider tap lagged the ramp because the mirror gates doubled its
   capacitance, and the dip detector's hold-down device, with its gate on
   VDD, sank 63 nA at 0.4 V and kept the detector from firing. The top
   divider capacitor was halved and the hold-down gate moved to the middle
   tap, which falls with the dip. The startup bench (``signoff sim
   signoff/fariq.toml startup --corner X``) then gives a reset for every
   event at all three corners, with rising trips of 0.942, 0.925 and
   0.844 V at tt, slow_cold and fast_hot. Two weaknesses remain: on the
   1 ms fall at slow_cold the reset asserts only at 0.575 V, because the
   decision node is driven by about 10 pA, and on a slow sweep both output
   inverters conduct for a few tens of millivolts around the trip, which
   peaks at 2.3 uA at fast_hot. Narrowing the zero-V_GS device looked right
   on the bench but moved the slow_cold trip of a slow sweep to 0.51 V, so
   every change is checked on a slow sweep as well.

Gate leakage
   Thin-oxide gate leakage is about 4 to 8 nA/um^2 at 1.32 V and fast_hot.
   A 0.15/20 um pull-down alone drew 24 nA and is now 2 um long, and long
   devices must sit at a reduced gate voltage.

Layout and extraction
---------------------

The layouts are drawn by ``layout/vco_core.py`` and ``layout/ppf.py``. The
figures here come from the extracted netlists.

Filter resistors' middle nodes loaded (iq_phase, ppf)
   The first drawn filter read 2.95 degrees against 0.31 degrees on the
   schematic. Nested Metal1 links 0.3 um apart put up to 4.6 fF on the
   middle nodes of the split resistors and coupled the TP-to-IP and
   TN-to-IN middle nodes by 3.6 fF, and the input buses coupled the common
   mode more to TN than to TP. The links are now thin and 2 um apart on
   Metal4 and Metal2, the right half repeats the left half four places on,
   and ``signoff run signoff/ppf.toml`` reads 1.07 to 1.67 degrees over the
   20 samples. About 0.4 degrees of that is the rppd model itself, which puts
   half of each segment's body capacitance on its ends.

Ideal wire loads refused by LVS
   The estimated wire loads of the drawn cells are ideal capacitors, which
   LVS cannot find in a layout, so both cells lost them once drawn.

Tank nodes shorted to VSS (vco_core)
   At the first extraction TP, TN and VSS were one net, because both pair
   rows reached the shared buses on Metal2 and their plates overlapped. While
   the short stood, Magic's netlist writer ran for over 25 minutes, so a hung
   extraction here points to a short. The PMOS row now reaches the buses on
   Metal4. A TopMetal1 riser under the TP trunk shorted the varactor bias to
   TP in the same way, and the trunks now stop at the lowest bank capacitor.

Bias row over the resistors and lines (vco_core)
   After the merge of the varactor gate bias source, Magic's extraction of
   the core ran for more than 13 minutes without finishing. A connectivity
   check of the GDS with KLayout's Python API (metals, vias, contacts, poly
   outside the resistor marker, diffusion outside the gates, and the port
   labels) found BANK1, FSK0, FSK1, PD, VARN and VSS on one net, and VCTRL
   on VDD. The source's devices had widened the row of leftover MOS devices
   to 257 um, so its ends ran through the outboard resistors and the Metal2
   lines of VCTRL and VSS, and the resistors' own lanes (RBF in 11 segments,
   RAB in 7) ran into the lines as well. The row is now drawn upside down
   below the tracks, with its terminals rising to them on Metal2, or on
   Metal4 where a resistor's or a line's Metal2 comes down to a lower
   track. The band of the outboard resistors is made tall enough for their
   lanes to stop short of the lines (111 um segments against 73 um). The
   core grew from 298.44 x 374.50 um to 298.44 x 445.30 um. With the row
   moved, a TopVia2 stack from the VDD track to its strap covered a notch
   next to a capacitor riser (TM1.b), so a stack now keeps clear of every
   shape near the track over the track's full height. ``signoff run
   signoff/vco_core.toml --only drc,lvs`` then passed and the extraction
   took a few seconds.

Tail too far from a tie (LU.a)
   With 22.5 um fingers the tail's far side lay beyond the n-well tie
   distance. It is now ringed by n-well ties.

FSK plate under the trunk
   The FSK bit 1 bottom plate ran under the TP trunk and took 10 fF from TP,
   more than its own 7.9 fF capacitor. The bottom-plate wires now stay out
   from under the trunks, which left 1.3 fF, and the bank nodes 4 to 8.5 fF.

Filter capacitor over the MIM area limit (MIM.g)
   CBF of 116 um a side exceeds the 5625 um2 that one MIM may have. It is
   drawn as four 58 um squares in parallel, which LVS merges.

Filter capacitors without a common centroid (iq_phase, ppf)
   The four filter capacitors were single 131 fF MIM squares in a 2 x 2
   group, symmetric about its centre, so a gradient across the group
   separated their centroids. Each is now two 65.6 fF units (C0A and C0B to
   C3A and C3B) in a 2 x 4 array, IP QP QN IN up the left column and
   IN QN QP IP up the right, so every pair shares the array's centre. The
   bottom-plate wires are equalised to 29.4 to 30.7 um with stubs. On the
   extracted filter, ``signoff run -j 2 signoff/ppf.toml`` read 0.79 to 1.14
   degrees over its 20 samples at tt (SIGNOFF PASS), against 1.07 to 1.67
   degrees with the 2 x 2 group.

Extracted fingers counted one by one
   Magic writes every finger as a device of its own, and the kit's MOS
   subcircuit then gives each finger its own edge capacitance: one NMOS of
   20 fingers of 10/1 um had 1.635 pF of gate capacitance as 20 devices and
   1.559 pF as one device with ng = 20. The core at tt read 398.10 MHz as
   extracted and 404.62 MHz with its fingers merged, against 404.68 MHz on
   the schematic, and the 451 separate fingers made the tuning bench take
   about 75 minutes a corner, beyond the 30-minute time-out. The kit's model
   expects the extractor to merge fingers, so ``make extracted`` merges
   parallel fingers into ng devices with their total junction areas
   (``tools/merge_fingers.py``), and both configurations simulate that
   netlist. Magic puts the whole junction area of the VCTRL net on one
   varactor finger and none on the others, and the kit's subcircuit then
   supplies default areas for those, which the merge avoids as well.

Fixed capacitor trim
   On the extracted core (``signoff run signoff/vco_core.toml``) the band
   was 372.9 to 448.9 MHz at tt, 399.1 MHz at the bottom of the slow
   crossing with cap_cmim bcs and rppd wcs and 413.2 MHz at the top of the
   fast crossing with cap_cmim wcs and rppd bcs. The wiring added about
   330 fF to each tank node and narrowed the band more than it lowered it,
   so the bottom margin fell 0.4 MHz below the schematic's. CF1 and CF2
   went from 27.2 to 27.3 um a side to restore it.

Wake-up step at the slow hot crossing
   The wakeup bench stopped with "timestep too small" where PD falls at ss,
   1.08 V and 85 C (``make crossings``), with trapezoidal or Gear
   integration, a tighter reltol or a slower PD edge. A maximum step of
   40 ps, a gmin of 1e-10 or a 1 Tohm shunt on every node each ran through
   with the same settling (0.339 us from code 0 at VL). The bench keeps its
   80 ps step and uses the shunt at every corner, which costs the least.
   With the tank noise sampled every 400 ps the same stop came back where a
   sample fell on the PD edge (see "CI over its hour").

Pair devices not found in the extracted core (phase_noise)
   The first CI run with the extracted core (3854 s, SIGNOFF FAIL) measured
   no phase-noise figure at any corner: the estimate found the pair devices
   by their schematic names (xmn1 to xmp2), and the extracted netlist
   numbers its devices (x2, x6, x14, x30). The estimate now reads the core's
   netlist in the run folder and sorts the devices by their nets (gate on
   one tank node, drain or source on the other; tail gate on TAILG), so
   both netlists give the same roles. With it, ``signoff sim
   signoff/fariq.toml phase_noise --corner tt`` on the extracted core gave
   -102.9 dBc/Hz at 0 C and -103.1 dBc/Hz at 85 C, the worse carrier
   405 MHz at 0 C, against -102.7 to -103.0 on the schematic.

CI over its hour
   The same run took 64 minutes on 8 cores against 60. signoff starts a
   configuration's runs in the order of its rows, so the three
   whole-circuit runs (36 to 43 minutes each on the extracted core, under
   the load of the other runs) started first and the supply runs, whose
   rows come late, started only after 43 minutes and ran 17 to 19 minutes.
   Four changes, each measured with ``signoff sim`` on the extracted core:

   - The tuning and phase-noise transients started from a 0.1 pC kick into
     one tank node and needed up to 87 ns to settle within 1% (code 0 at
     the slow hot crossing), so they ran 150 ns. A 3 pC kick across the
     tank starts near the final amplitude: at slow_cold, code 0 at VL
     settled after 34.5 ns against 61.7 ns, and the frequency read over
     100 ns differed from the 150 ns reading by 0.04 MHz (371.888 against
     371.849 MHz; fast_hot and code 7 within 0.01 MHz). Both benches now
     run 100 ns transients.
   - The wake-up bench's tank noise was sampled every 80 ps. Every sample
     is a breakpoint after which ngspice restarts with a small step, so one
     run took about 9.5 minutes. Sampled every 400 ps with the same density
     near the carrier (0.26 uA rms over 1.25 GHz against 0.58 uA over
     6.25 GHz) it takes about 4 minutes, and at tt code 0 at VL settled
     after 0.198 us against 0.202 us. A sample that fell on the PD edge at
     200 ns stopped the run with "timestep too small" at tt and at fast_hot
     and 85 C, so the samples are delayed by 50 ps. The transients end
     2.1 us after PD falls, against 2.4 us, which still leaves 0.1 us past
     the 2 us limit for the final amplitude.
   - The supply bench averages the active current over 0.4 us (20
     comparator clock periods, 1.2 to 1.6 us) against 0.8 us, inside the
     same stretch of calibration. Its steps sit at the 80 ps limit (21,667
     points in 1.65 us at tt) and each costs about 40 ms with the mapped
     logic, so the run still takes about 17 minutes, and a looser
     truncation-error tolerance (trtol = 28) saved under 5%.
   - ``make test`` gives the whole-macro configuration 7 cores, and ppf
     and then vco_core the other 2, so the supply runs find free cores
     while the whole-circuit runs still hold theirs.

   The whole-circuit bench stays as it was: at tt it took 36.5 minutes
   with its 80 ps maximum step and 35.1 minutes with 160 ps, and with
   trtol = 28 it had not finished after 33 minutes when it was stopped, so
   its steps are set by the circuit and not by the limits.

   With these changes the clean-clone CI run of df2d545 took 42.4 minutes
   and that of 8b11b51 45.9 minutes, with the whole-circuit runs at 33.8 to
   40.1 and 35.2 to 41.9 minutes, close under their 45-minute budget.

FSK steps unequal on the extracted core (fsk_high, stretch)
   The fsk bench on the extracted core at slow_cold (``signoff sim
   signoff/fariq.toml fsk --corner slow_cold``) read code 3 at 412.27 MHz
   with one-bit steps of 113.8 kHz (bit 0 alone), 134.6 kHz (bit 1 alone),
   123.2 kHz (bit 0 with bit 1 on) and 102.4 kHz (bit 1 with bit 0 on),
   against 111.7 kHz for both bits on the schematic, so fsk_high missed its
   stretch limit of 120 kHz. The same run with a 4 ps step and a 3 pC kick
   across the tank read 102.38 and 134.73 kHz, so the spread is not the
   integration. The bit-1 switch nodes K1P and K1N run on Metal5 1.9 um from
   the bank bit-0 node and 2.8 um from the bit-0 FSK node for about 60 um,
   which couples 1.75 fF and 1.49 fF; an off node that swings with the tank
   then raises or lowers its neighbour's step. With every coupling of the
   four FSK nodes to another signal node moved to VSS in the extracted
   netlist, the same bench read 103.14 and 104.97 kHz.

   Each FSK stair now has a 0.4 um Metal5 shield on VSS 0.8 um to each side
   along its vertical run. The extraction then gave 0.32 fF between the
   FSK nodes and under 0.2 fF to the bank nodes, but each switch node gained
   about 5 fF to VSS (20.1 to 22.6 fF of wiring), so the steps fell to
   69.9 to 73.5 kHz at tt, 86.2 to 89.0 kHz at slow_cold and 56.9 to
   60.0 kHz at fast_hot (``signoff sim signoff/fariq.toml fsk --corner
   tt,slow_cold,fast_hot -j 3``), below fsk_low's 60 kHz at fast_hot. The
   capacitors went from 2.7 to 2.9 um a side, about 1.2 times the step, and
   the same run read 86.1 to 89.2 kHz at tt, 105.3 to 108.9 kHz at
   slow_cold and 69.4 to 73.2 kHz at fast_hot, both stretch limits met. The
   two bits still differ by about 4%, because the bit-1 stair is 6 um
   longer. After the bank retune of the next note the same run read 84.9
   to 88.8 kHz at tt, 104.3 to 108.5 kHz at slow_cold and 68.7 to
   73.1 kHz at fast_hot.

Cluster gap at the slow hot crossing (cluster_overlap, make crossings)
   The FSK shields added about 1.5 fF beside the bank bit-0 node, and the
   tuning bench on the extracted core at ss, 1.08 V, 85 C with rppd, cap_cmim and HBT wcs
   (``python3 tools/sweeps.py crossings --benches tuning``) read a gap of
   0.022 MHz between codes 5 and 6, where it had read an overlap of
   0.039 MHz. At that crossing the comparator window is 0.54 V wide and every
   overlap was under 2.2 MHz: 0.40 MHz between codes 3 and 4, 0.20 MHz
   between codes 6 and 7, and the bit-1 step was 2.05 times the bit-0 step
   on the extracted core. CB0 went from 20.9 to 20.7 um a side, CB1 from
   29.6 to 29.15 um and CB2 from 41.9 to 41.45 um, each reduction chosen
   from the measured steps so that the three smallest overlaps come out
   equal, and CF1 and CF2 went from 27.3 to 27.7 um to move the band down
   by about 2 MHz and keep the margins of the band crossings. The same
   sweep then read overlaps of 0.44 to 2.17 MHz at the slow hot crossing,
   and ``signoff run -j 5 signoff/vco_core.toml`` read 372.2 to 445.7 MHz
   at tt, a band bottom of 398.3 MHz at ss, 1.08 V, 0 C with cap_cmim bcs
   and rppd wcs, a band top of 410.4 MHz at ff, 1.32 V, 85 C with cap_cmim
   wcs and rppd bcs, and overlaps of at least 1.03 MHz (SIGNOFF PASS). At
   27.7 um the kit's MIM cell draws its TopMetal1 roof to the plate's
   edge, so the cross links of CF1 and CF2 now keep their space from the
   roof that is drawn and not from a fixed inset.

Real-number model
-----------------

The model bench (``benches/model.py``) fits ``model/fariq.sv`` to the
extracted core at each corner and closes a loop around it. The figures here
come from ``signoff sim signoff/fariq.toml model --corner tt``, run by hand.

Cubic varactor curve (model_agreement, attempt 1)
   The first model gave each code the tank capacitance at VL and its fall
   to VH, and a cubic varactor curve shared by every code, fitted at code 3
   at one third and two thirds of the window. It missed the transistors by
   0.53 MHz at code 6, x = 0.75 and 0 C, and by 0.37 MHz at code 1,
   x = 0.5: the varactor's edge saturates near VH (the fitted share is 0.50
   at one third of the window and 0.92 at two thirds), which a cubic
   through four points cannot follow. The curve is now a tanh edge with a
   fitted centre and width, the shape of an inversion-mode varactor's C-V
   curve, and the largest error at the three check points fell to
   0.16 MHz.

Points not settled at 85 C
   At 40 ns, ten of the 85 C points at tt had only 9 to 11 cycles within 1%
   of their final amplitude, where the frequency reading needs 12. Such a
   point runs again for 60 ns, which costs less than running every point
   longer. A first retry length of 100 ns read about 0.05 MHz lower than
   the 40 ns points beside it, because the frequency still drifts slowly
   after the kick.

Drivers outside the simulated netlist
   The bank drivers were instances in ``netlist/fariq.spice`` and again in
   the core fixture, so a fault in the macro's drivers could not reach the
   benches that run on the fixture. They are now one subcircuit,
   ``switch_drivers`` in ``netlist/switch_drivers.spice``, used by both.
   With bits 1 and 2 exchanged there (``tests/faults/bank_bits_exchanged.patch``),
   code 4 falls below code 3.

Fault caught only by a stopped bench (bank_bits_exchanged)
   The model bench first stopped as soon as the eight 0 C points at VL
   showed clusters out of order, to keep the fault's reruns short. In the
   clean-clone CI run of 7e5f09b signoff did not count that as caught,
   because the channels row had no figure rather than a failing one. The
   bench now prints a warning for clusters out of order and runs on, so the
   loop lands what cal_fsm can reach and channels_missed counts the rest.

Model flops unknown after power-up (logic_reset)
   The model's power-on reset started low at time zero and PD went straight
   to cal_fsm, so neither gave the flops' asynchronous clear and set an
   edge, and the reset test (``benches/logic_reset_tb.sv``) found CODE,
   DONE and cmp_en unknown after a ramp from 0 V (19 unknowns). The model
   now asserts its reset once just after time zero and passes PD through a
   copy that changes after time zero, as the macro's buffer does, and the
   count is 0. A code that is still unknown when the core starts stops the
   run at once, where it used to give an infinite frequency and stall the
   simulation.

CI over its hour with the model fault
   The clean-clone CI run of 75fee8d passed every check but took
   61.0 minutes. The spec rows ended after 43.2 minutes, and the fault
   check then gave each of its three faults two of the seven cores, so the
   three model runs of the faulted bank ran two and then one, 9 minutes
   each. The model bench now shares its points between two
   single-threaded ngspice processes, each in a folder of its own, with the
   wake-up run beside them. It then took 5.0 to 5.7 minutes per corner,
   and the clean-clone CI run of 9b68a1b 49.2 minutes.

VCTRL below ground in the loop
   With the faulted bank the loop held VCTRL at the lower rail, and the
   filter read -0.19 V there: the pump node was clamped at the rails after
   each step, but the charge that drove it beyond went on into the other
   filter capacitors. The pump now injects no charge that would drive its
   node beyond a rail, and VCTRL stays within 4 mV of it.

Temperature step between wake-ups
   From 0 to 85 C the clusters fall by about 10 MHz at tt, more than one
   code step. The first wake-up at 85 C after a calibration at 0 C
   therefore ends with VCTRL at the rail, stores one step up, and the next
   wake-up lands the channel on the next code. The loop bench allows a
   channel two wake-ups and prints how many needed the second
   (second_wakeups).

Built-in parameters off the core at tt (model_defaults, attempt 1)
   The parameters typed into ``model/fariq.sv`` were the model bench's tt
   fit of the clean-clone CI run of 7e5f09b, made before the varactor gate
   bias source and the larger bias cell moved the tuning curves. The bench
   compared only its fresh fit with the transistors, so nothing compared
   the built-in parameters with them. At tt it now runs the model with no
   parameter file beside its transistor points, at every point of the bench
   and at codes 0, 3 and 7 with VCTRL at VDD/2 and 0.25 V either side at
   27 C (row model_defaults). With the old parameters ``signoff sim
   signoff/fariq.toml model --corner tt`` (extracted core) gave 1.462 MHz,
   at code 7, VDD/2 and 27 C (model 442.19 MHz, transistors 440.73 MHz); the
   points at 0 and 85 C alone gave at most 0.90 MHz. The parameters were
   then typed in from that run's fit. The same bench gave every point at 0
   and 85 C within 0.13 MHz, but code 7 at VDD/2 and 27 C still 1.395 MHz
   high (442.13 MHz) and code 3 there 0.58 MHz high. So the miss lies in
   the model's form and not in stale values: one tanh edge, fitted at
   code 3, serves every code, and its centre and width are interpolated
   linearly between 0 and 85 C. Points run by hand from the bench's points
   deck at code 7 and VDD/2 put the fresh fit 1.04 MHz high at 0 C and
   0.72 MHz high at 85 C as well, away from the three check points of
   model_agreement. The refit did not meet the row.

Cluster curves for each code (model_defaults, attempt 2)
   Transistor points run from the model bench's deck at tt (codes 0, 3, 5
   and 7, five positions in the window, 0, 27, 42.5, 60 and 85 C) showed
   both parts of the error. The varactor's fall from VL to VH changes
   shape from code to code, so a tanh fitted at code 3 missed code 7 at the
   window centre by up to 1 MHz, and even a tanh fitted for each code at a
   third and two thirds of the window missed by up to 0.5 MHz elsewhere,
   because the curve is not symmetric about its centre. Linear
   interpolation between 0 and 85 C added 0.15 to 0.6 MHz at 27 to 60 C.
   Each code now has its own curve, a monotone cubic through five knots
   (x = 0, 1/6, 7/12, 5/6 and 1), and every knot follows a parabola through
   fits at 0, 42.5 and 85 C. On the same points this form was within
   0.2 MHz in x and 0.08 MHz in temperature. The knots avoid every check
   point of the bench. The bench now simulates 129 points a corner instead
   of 41. With the 12 ps step, three corners run side by side passed the
   bench's 40-minute time-out (20 minutes, doubled by signoff) at tt and
   fast_hot while the loop ran. The step went to 24 ps with the
   trapezoidal rule's frequency error taken out, which read within 10 kHz
   of the 12 ps step at codes 0 and 7, and the time-out to 30 minutes. In
   the clean-clone CI run of 37bebec (extracted core)
   the model bench gave model_agreement 0.1385, 0.1524 and 0.1631 MHz at
   tt, slow_cold and fast_hot, with codes 0, 3 and 7 at VDD/2 at each
   corner's temperature among its checks, and model_defaults 0.1384 MHz,
   with code 7 at VDD/2 and 27 C 0.014 MHz off (1.4 MHz before). Met.

Phase acquisition past the window (channels, attempt 1)
   The clean-clone CI runs of 840bbc6 and 975815b missed 2 channels at tt
   and 4 at fast_hot. ``model/fariq_loop_tb.sv``, traced in Icarus on the
   tt parameter file of the 975815b run, held VCTRL at the upper rail for
   the first 110 or so reference cycles (about 35 us) of every wake-up. The
   reference runs from the fall of PD, but the phase detector started on
   the core's first edge, about 0.4 us later, with a free-running divider,
   so the loop began up to one reference period out of phase and pulled
   that phase in at the rail. On 403.95 MHz at 85 C cal_fsm's first
   decision, 128 cycles (41 us) after release, still saw VCTRL above VH and
   stored a step, and on 403.65 MHz the loop was still settling (2.5 ppm)
   at the end of its 200 cycles. So the bench's loop broke the datasheet's
   rule that 128 CAL_CLK cycles cover the wake-up and the acquisition. Its
   divider and phase detector now start together on the first reference
   edge after the core oscillates, a phase-aligned start. On the parameter
   files of the same run's three model runs the loop then misses no channel
   at tt and slow_cold and 2 at fast_hot, and ``signoff sim
   signoff/fariq.toml model --corner tt`` gives no missed channel, two
   second wake-ups (402.15 MHz at 85 C from each start) and model_agreement
   and model_defaults unchanged (0.1295 and 1.3951 MHz). The fast_hot
   misses are 404.55 MHz at 0 C from both starts: it lies at the top of
   code 3 (404.57 MHz at VH), where the fitted edge gives about 4 MHz/V at
   VCTRL 0.98 V, 6 mV under VH. Points run by hand from the bench's deck on
   the same extracted core rise only 88 kHz over the top tenth of the
   window and 1.3 MHz/V over its last 33 mV: the varactor's C-V edge sits
   low in the window at that corner, so the flat top is the circuit's and
   not only the fit's. There the loop's crossover falls to about 30 kHz,
   below the 38 kHz zero of its filter, so it rings with a period of about
   100 reference cycles (32 us), ends 5.7 to 24 ppm off, and VCTRL never
   crosses VH, so no step is stored. Not met; the row stays in
   ``signoff/pending``. The next step is in the core: a varactor edge
   centred in the window at every corner, or a window whose top stays below
   the edge's saturation.

Check point read while the loop pumped (model_agreement)
   The clean-clone CI runs of 840bbc6 and 975815b gave model_agreement 0.60
   MHz at slow_cold, at its check of code 4 at 85 C and x = 0.25 (model
   405.21 MHz against 404.61 MHz on the transistors). The loop testbench
   reads the model at each check point 10 ns after the core starts, and the
   old loop's phase detector started on the core's first edge while the
   reference ran from the fall of PD, so a reference edge inside those 10
   ns switched the charge pump on: VCTRL read 0.424 V instead of the
   point's 0.405 V. The phase-aligned start ("Phase acquisition past the
   window") keeps the pump off for a reference period after the core
   starts, and the same parameter file then gives the model's own 404.37
   MHz, which the model's equations give by hand too. In the clean-clone CI
   run of b2b26f6 the check reads 0.2453 MHz low, and model_agreement is
   0.13, 0.25 and 0.08 MHz at tt, slow_cold and fast_hot, so the stretch
   aim of 0.25 MHz is met at every corner.

Logic and benches
-----------------

Nothing passed through d_cosim
   Without a timescale the Verilog time unit was 1 s and every ngspice time
   rounded to zero. The RTL declares ``timescale 1ns / 100ps``.

Double clocking at fast_hot
   An adc_bridge passes through the unknown state between in_low and
   in_high, and Icarus counts both 0 to x and x to 1 as rising edges. The
   bridges use one threshold at VDD/2.

Time reversal in the Icarus shim
   At slow_cold the shim advanced in 1 ps ticks and ngspice rejected steps
   about 7 ps back after output events, which voids a run. A precision of
   100 ps cured it.

Undriven outputs after mapping
   Yosys saw the kit cells as black boxes without pin directions. The
   script reads the Liberty file with ``read_liberty -lib`` before mapping.

Mapped logic leaks more than its budget
   With 22 kit flops of 19 to 30 nA each at fast_hot, the mapped cal_fsm
   draws 1.0 uA in power-down against 0.4 uA in the budget. The total
   power-down current is held to its own row.

Whole circuit idle at slow_cold
   The first full run gave 11 and then 13 errors at slow_cold in the
   ``top`` bench: the comparator clock never ran during the first
   calibration. After a 0.4 us supply ramp the reset releases 4.3 us later
   at slow_cold (0.45 us at tt), so cal_fsm was still in reset when PD fell
   at 1 us. PD is now held for 4.6 us after the ramp, and the Ports table
   asks the user to hold PD for 5 us after VDD has reached 1.08 V. The run
   then gives 0 errors at every corner.

Supply bench out of time
   With a second macro for the power-down figure beside the running one,
   the supply bench did not finish in 20 minutes. It now runs one macro with
   the mapped logic twice: first asleep with 1 ns steps, then awake for
   2.2 us. A figure set with ``let`` before the second transient belongs to
   the first plot and is lost after it, so it is kept in a shell variable.

Schematic symbols deleted by make
   make treated the generated symbols as intermediate files and deleted
   them after netlisting. They are marked precious.

Comparison operators in control blocks
   ``>`` and ``<`` in an ngspice control block are read as redirections, so
   the first ``top`` deck wrote its comparisons to files. The decks use
   ``gt``, ``lt``, ``ne`` and ``or``.

Noise analyses aborted
   ``noise`` stops with "ac input not found" when its input source has no
   AC value. The phase-noise deck gives its input sources ``ac 1``.

Wrong plot after a noise sweep
   A noise sweep of more than one point leaves its integrated plot current,
   so ``wrdata`` found no spectrum. The deck returns to the spectral plot
   with ``setplot previous``.

Complex frequency in AC prints
   After an AC analysis ngspice prints the frequency as a complex pair, so
   the quadrature script read "4.02e8,0" as garbage and stopped. It reads
   the real part.

Amplitude that never settled
   With a fixed 0.6 V on the tail gate the phase-noise transient at
   slow_cold had not settled in 110 ns and the estimate stopped. The benches
   now take the tail gate from the bias cell, and the estimate uses the mean
   amplitude of the last 20 cycles.

Device ratings
--------------

The stress bench (``benches/stress.sp``) runs the core fixture at codes 0
and 7, FSK 00 and 11, and VCTRL at 0, VL, VH and VDD, and
``scripts/stress_figures.py`` takes the largest voltage between two
terminals of every MOS device of the core over the 12 cycles from 40 ns to
70 ns, after the kick has settled.
The figures below come from ``signoff sim signoff/fariq.toml stress
--schematic`` at the corner's own temperature.

Off switch nodes parked at VDD/2 (stress, attempt 1)
   The off bank and FSK nodes were pulled to VDD, so the swing rode above
   it. They are now parked at VPK (VDD/2) by NMOS devices gated by the
   inverted bank bit, from a divider that is off in power-down and re-parks
   every node within about 0.2 us of PD falling. The off varactor units'
   gates are held at VPL instead of ground. At fast_hot the largest figure
   was then 1.355 V, on the on-state FSK switch and its pull-downs: the
   tank's common mode carries about 35 mV of ripple at 2 f0, which the bank
   and FSK capacitors couple onto the on nodes, so they dip below ground
   while the switch gate sits at VDD.

On nodes held above ground (stress, attempt 2)
   The pull-downs of the on nodes and the local inverters now run from VLO
   and VHI, about 60 mV inside the rails, taken from the ends of the park
   divider. The figure fell to 1.345 V at fast_hot, now on BANK2: the
   switch's gate capacitance couples the same ripple onto the bank line,
   which the kit inverter of the switch drivers cannot hold, so the line
   rose 25 mV above VDD against the bodies at ground.

Switch gates driven inside the rails (stress, attempt 3)
   Each switch gate is now driven by a local inverter pair on VHI and VLO
   (SG0 to SG2, KG0 and KG1), so the bank and FSK inputs see only small
   gates and the switch gates swing inside the rails. The figure fell to
   1.322 V, on the off LSB varactor unit at code 7 with VCTRL at VDD: its
   gate, held at VPL = 0.3 VDD, swings 0.4 V at fast_hot and dipped 2 mV
   below ground.

VPL raised to 0.36 VDD (stress, met)
   With VPL at 0.36 VDD the figure is 1.320 V at fast_hot, 1.110 V at
   slow_cold and 1.223 V at tt. The largest value left is the varactors'
   drain-to-body voltage with VCTRL at VDD, 0.4 mV above 1.32 V from the
   2 f0 ripple that the varactors put on the VCTRL pin, so the figure is
   printed to the millivolt. The schematic tuning bench at tt gave 371.1 to
   446.8 MHz, a least overlap of 2.65 MHz and Kvco of 27.5 to 29.5 MHz/V
   (``signoff sim signoff/fariq.toml tuning --corner tt --schematic``).

Input lines over the rails on the extracted core (stress)
   The first run of the stress bench on the extracted core, ``signoff sim
   signoff/fariq.toml stress --corner fast_hot --at temp=85``, gave 1.321 V,
   1 mV over the rating. The devices over it are the input inverters of the
   bank and FSK bits (MIN0, MIN1, MKI0N and MKI1N gate to body, MKI1P) and
   the bias source's bypass inverter MBI (gate to source): their input lines
   rise about 1 mV above VDD or dip below ground. In the extracted netlist
   the input tracks take 20 to 30 fF from the neighbouring tracks, about
   290 um long and 0.6 um apart, and those neighbours carry the 2 f0 ripple
   of the park rails (FSK1 has 29 fF to KB0, BYP 21 fF to BB2 and 27 fF to
   BYPB). Ordering the tracks so that each input lies between quiet nets, or
   between VSS shields, is the fix to try.

   =========  ==========  ==========
   Corner     0 C         85 C
   =========  ==========  ==========
   tt         1.201       1.201
   slow_cold  1.106       1.080
   fast_hot   1.321       1.321
   =========  ==========  ==========

   Each figure comes from ``signoff sim signoff/fariq.toml stress --corner
   CORNER --at temp=T`` with the extracted core (about 7 to 9 minutes a run
   on the shared machine).

   The lines are now driven harder instead: the bank bits by sg13g2_inv_4
   and the FSK bits by sg13g2_buf_4 in ``netlist/switch_drivers.spice``, and
   BYP by MPY4 and MNY4 at four times their width in the bias cell. ``signoff
   sim signoff/fariq.toml stress --corner fast_hot --at temp=0,85 -j 2``
   then gave 1.320 V at both temperatures on the extracted core, with no
   device over the rating.
   The largest values left are the static 1.32 V gate to source of the PD
   switches with VDD at 1.32 V.

   The runs were then shortened from 100 ns to 70 ns, read from 40 ns, to
   fit the CI hour. ``signoff sim signoff/fariq.toml stress --corner
   fast_hot,slow_cold --at temp=85 -j 2`` gave the same 1.320 V and
   1.080 V as the 100 ns runs.

Planted fault on the bank's off node (stress)
   ``tests/faults/bank_off_node_on_vdd.patch`` brings back the pull-up of
   the earlier design on one node: MU2P becomes a PMOS from VDD with its gate
   on SG2, so S2P sits at VDD while bit 2 is off, and the patched layout
   gives it an n-well and a tie in the switch row. Built with ``make all``
   in a copy (DRC and LVS clean), ``signoff sim signoff/fariq.toml stress
   --corner fast_hot --at temp=85`` there gave 1.746 V at code 7, on the
   bit 2 switch MS2 from source to body, against 1.321 V without the patch,
   so the stress row catches it.

Wiring resistance of the drawn core
-----------------------------------

The sign-off extraction holds capacitance only, so ``make wire-resistance``
extracts the core a second time with ``parasitics = "rc"`` and runs
``scripts/wire_resistance.py`` on it. signoff writes ``build/extracted/``
below the folder it runs in, so the rule writes its configuration to
``build/rc/vco_core_rc.toml`` and runs it from ``build/rc``. The netlist is
``build/rc/build/extracted/vco_core.spice`` and the capacitance extraction in
``build/extracted/`` is left untouched (checked by its checksum before and
after). The extraction takes about 6 s. ``make test`` runs the rule and fails
when a path is over its limit.

Each path runs between two sets of device terminals. The terminals of a set
(for example every source finger of the tail) are joined ideally, and the
resistor network of the net is solved by nodal analysis.

=================================================  ===================================
Path                                               Limit
=================================================  ===================================
VDD pin to the tail's sources                      1 ohm
VSS pin to the NMOS pair's sources                 1 ohm
tail's sources to the bias reference (VDD pin)     1 ohm
VT, tail drains to the PMOS pair's sources         1 ohm
bank capacitor bottom plate to its switch          a quarter of the switch on-resistance
coupling capacitor to its varactor gate            a quarter of the bank bit's switch on-resistance
=================================================  ===================================

The bias cell meets VDD only at the core's VDD pin, so the third path is the
first one read from the other end. The varactor halves that are always
active take the smallest switch on-resistance (bit 2) as their reference.
The on-resistance is 634.6 ohm um divided by the switch width, from the
operating point of ``scripts/switch_ron.sp`` at tt and 27 C, with 1.2 V on
the gate, 10 mV across and the source at ground (15.87, 7.93 and 3.97 ohm
for bits 0, 1 and 2).

Vias and contacts in the rc netlist
   Magic gives a contact array one resistor of its cut resistance divided by
   the number of cuts (style ngspice of the kit's extraction rules: 17 ohm a
   diffusion contact, 15 ohm a poly contact, 9 ohm a cut of Via1 to Via4,
   2.2 ohm TopVia1, 1.1 ohm TopVia2). Every resistor is named ``Rw`` and
   the netlist carries no layer, so a via is recognised by its value: a
   resistor within 0.5% of a cut resistance divided by a whole number of
   cuts (up to 1000) is doubled. signoff's netlist has 2552 resistors where
   Magic's own has 8678, because series pieces are merged, so a cut merged
   with its wire is not recognised and the doubled figure can be low. The
   script therefore also prints each path with every resistor doubled,
   which is an upper bound. Recognising by value also doubles some short
   wire pieces, which errs on the safe side.

Figures of the first drawn core
   From ``make wire-resistance`` on the extracted core of commit 3d0478c
   (205 of 2552 resistors taken as cuts). The core fails every limit.

   ==========================  ============  ============  ==============  =======
   Path                        As extracted  Vias doubled  All doubled     Limit
   ==========================  ============  ============  ==============  =======
   VDD pin to tail sources     26.29         26.33         52.58           1.00
   VSS pin to NMOS sources     23.93         26.35         47.87           1.00
   VT                          4.01          4.03          8.02            1.00
   bank 0P / 0N                9.26 / 9.27   9.48 / 9.32   18.5 / 18.5     3.91
   bank 1P / 1N                6.76 / 6.77   6.77 / 6.92   13.5 / 13.5     1.97
   bank 2P / 2N                4.81 / 4.87   4.83 / 7.80   9.62 / 9.73     0.99
   coupling G0P / G0N          9.09 / 9.09   9.09 / 9.09   18.2 / 18.2     3.91
   coupling G1P / G1N          8.24 / 8.25   8.24 / 8.25   16.5 / 16.5     1.97
   coupling G2P / G2N          8.12 / 8.14   9.97 / 8.14   16.2 / 16.3     0.99
   coupling GPA, GPB           7.95          7.95          15.9            0.99
   coupling GNA, GNB           8.02          9.74          16.0            0.99
   ==========================  ============  ============  ==============  =======

   The supplies came down 1 um Metal4 spines, about 120 um (VSS on the axis)
   and 170 um (VDD beside the TP trunk) long, after up to 100 um of the 2 um
   Metal3 tracks from the pins at the left edge, and the NMOS ring reached
   the VSS spine through one 0.6 um stack. VT ran down one 3 um Metal2 wire
   on the left and along the PMOS row's 1.2 um Metal1 source bus. Each
   coupling capacitor reached its varactor through a 1.2 by 0.9 um
   Metal1 to Metal5 stack (six cuts a level) and one row of gate contacts
   fed from one end of the strap.

Supply straps and VT
   VDD and VSS now enter on TopMetal2 at the bottom edge, where both pins
   are, and run up between the trunks: VSS on a 20 um strap down the axis,
   VDD on two straps from 16 um to 44 um either side of it, 6 um from VSS
   and from the trunks (wide TopMetal2 needs 5 um). The tail's and the
   NMOS pair's source buses are stacked from Metal1 to Metal5 along their
   whole length, under Metal5 and TopMetal1 plates over each row, which
   join the TopMetal2 straps through TopVia2 cuts that stand 4 um apart.
   Magic merges a TopVia2 array into one contact of one or two cuts
   (0.55 ohm for an array of about 60 cuts), and single cuts apart extract
   one by one. The Metal3 tracks of the other devices join the straps
   through stacks wherever Metal4 to TopMetal1 leave room.

   VT runs on Metal3 and Metal4 over the tail, fed by Via2 along every
   drain strip, and down both sides outside the tail's ring onto the PMOS
   pair's source bus, which is stacked to Metal3 and widened on Metal2 to
   Metal4 up to 0.6 um below the tail's ring.

   Current densities at 3 mA: each source strip of the tail and the pairs
   carries about 0.15 mA on its 0.26 um of Metal1 (0.6 mA/um against
   1 mA/um), and each via level of a source bus has more than 300 cuts
   (10 uA a cut). The 15 TopVia2 cuts of VSS and 85 of VDD carry 0.2 mA
   and 35 uA each.

Varactor gates and bank feeds
   Each varactor's gate strap now carries three rows of gate contacts and a
   Metal1 to Metal5 stack along its whole length (2.4 um tall, Metal1 over
   the extra contact rows), under a Metal5 plate from the coupling
   capacitor over the varactor. The gate resistors moved up by 2.4 um to
   make room.

   Each bank feed is stacked from Metal3 to Metal5 along its height, the
   switch's low bus is stacked to Metal3 along its length, and the Metal5
   arm from the stair to the feed is 4.6 um tall instead of 2 um. The FSK
   feeds keep their single stack, because the FSK step is set by a few fF
   on those nodes. The bank paths remain over their limits: the Metal5
   route from the capacitor under the trunk and up the stair (about 2 ohm
   for bit 2) and the Metal3 line that crosses to the far half of the
   switch (about 2 to 3 ohm for each of its parallel branches) dominate.
   The stairs are 3.4 um apart and the trunk's TopMetal1 lies 2 um beside
   the outermost, and the VSS spine on the axis takes the Metal4 under the
   crossing lines, so neither widens without moving the switch rows.

Figures of the strapped core
   From ``make wire-resistance`` on the strapped core, with the parked
   switch nodes of the current device table (272 of 3523 resistors taken as
   cuts). The supply, VT and coupling paths are within their limits with the
   recognised vias doubled, and the bank paths are not. Where the P and N
   sides differ with equal extracted values, a merged resistor of one side
   happens to fall on a cut value.

   ==========================  ============  =============  ==============  =======
   Path                        As extracted  Vias doubled   All doubled     Limit
   ==========================  ============  =============  ==============  =======
   VDD pin to tail sources     0.505         0.711          1.009           1.000
   VSS pin to NMOS sources     0.543         0.857          1.086           1.000
   VT                          0.477         0.585          0.954           1.000
   bank 0P / 0N                7.59 / 7.54   7.69 / 7.63    15.2 / 15.1     3.97
   bank 1P / 1N                5.04 / 4.99   5.05 / 5.13    10.1 / 9.98     1.98
   bank 2P / 2N                3.07 / 3.06   3.67 / 3.56    6.14 / 6.12     0.99
   coupling G0P / G0N          1.61          1.88 / 2.49    3.23            3.97
   coupling G1P / G1N          0.955         1.52 / 1.39    1.91            1.98
   coupling G2P / G2N          0.582         0.769 / 0.794  1.16            0.99
   coupling GPA, GPB           0.341         0.426          0.682           0.99
   coupling GNA, GNB           0.341         0.682          0.682           0.99
   ==========================  ============  =============  ==============  =======

Supply paths of the taller core
   ``flock /tmp/fariq_klayout.lock make wire-resistance`` on the core with
   the bias row below the tracks (334 of 3741 resistors taken as cuts) gave
   0.541, 0.816 and 1.081 ohm from the VDD pin to the tail's sources (as
   extracted, vias doubled, all doubled) and 0.607, 0.942 and 1.213 ohm from
   the VSS pin to the NMOS pair's sources. The straps are 71 um longer, which
   adds about 0.06 ohm to each supply as extracted. VT, the coupling paths
   and the bank paths read as in the table above within 0.2 ohm, so the
   bank paths remain over their limits.

Pull-downs and park devices
   The bank and FSK pull-downs now pull to VLO and the park devices are NMOS
   to VPK with their gates on BB and KB. Their sources and the park gates
   leave each row on Metal3 to a Metal4 column per net beyond the park
   devices (VLO, VPK, then one for each gate net), which drops to the net's
   track. The n-well column of the former PMOS pull-ups is gone, and each
   row's substrate rail now reaches past the park devices.

   The band still holds on the extracted core. Before the merge of the
   parked switch nodes, ``signoff run signoff/vco_core.toml -j 2`` passed
   DRC, LVS and the tuning rows in 31 minutes (1845 s of tuning bench).
   Against the first drawn core the band fell by about 0.5 to 1 MHz, so
   CF1, CF2 and the bank capacitors keep their sizes. The same run on the
   merged core passed DRC and LVS and gave the second set of figures
   (about 14 minutes a corner with the other worktrees' runs on the
   machine); the run was cut off before its last crossing.

   ===========================  =====================  =====================  =====================
   Corner                       band_low               band_high              cluster_overlap
                                before / merged        before / merged        before / merged
   ===========================  =====================  =====================  =====================
   tt                           371.7 / 371.7          444.6 / 444.1          2.184 / 2.150
   fast_hot_cap_wcs_res_bcs     345.3 / 345.3          409.6 / 409.2          1.045 / 1.253
   fast_hot_cap_wcs_res_wcs     349.9 / 349.8          417.3 / 417.0          1.076 / 1.189
   slow_cold_cap_bcs_res_wcs    397.7 / 397.6          482.0 / 481.4          3.353 / 3.279
   slow_cold_cap_bcs_res_bcs    393.7 / not run        471.5 / not run        3.273 / not run
   ===========================  =====================  =====================  =====================

Band of the core with the bias source
   With the varactor gate bias source merged, the bias row below the tracks
   and the taller resistor band (see "Bias row over the resistors and
   lines"), ``signoff run signoff/vco_core.toml -j 2`` ended SIGNOFF PASS
   (DRC, LVS, the tuning rows and the planted layout fault) and gave the
   figures below from the extracted core, in 61 minutes on a machine shared
   with other runs. The merged column repeats the merged core above, which
   was not run at the last corner (the core before the merge read 393.7,
   471.5 and 3.273 there). The band moved by less than 2.5 MHz and every
   overlap stays positive, so the capacitors keep their sizes.

   ===========================  =====================  =====================  =====================
   Corner                       band_low               band_high              cluster_overlap
                                merged / bias source   merged / bias source   merged / bias source
   ===========================  =====================  =====================  =====================
   tt                           371.7 / 371.9          444.1 / 444.9          2.150 / 2.395
   fast_hot_cap_wcs_res_bcs     345.3 / 345.4          409.2 / 409.4          1.253 / 1.354
   fast_hot_cap_wcs_res_wcs     349.8 / 349.7          417.0 / 417.0          1.189 / 1.363
   slow_cold_cap_bcs_res_wcs    397.6 / 397.9          481.4 / 483.8          3.279 / 3.736
   slow_cold_cap_bcs_res_bcs    not run / 394.8        not run / 473.8        not run / 3.509
   ===========================  =====================  =====================  =====================

Varactor gate bias source
-------------------------

The varactor gate bias VB is driven by a two-stage amplifier with a PMOS
output stage. The reference is the divider tap VARN (VDD/2 with the bias
cell's replica current), filtered by RBF (2 Mohm) and CBF (20 pF) into
VREF. The amplifier compares VREF with the source of a second replica MBQ
that hangs from VB, so VB sits one replica V_GS above the filtered tap, as
VARP does, and the replica is inside the loop. At slow_cold VB is only
0.25 V below VDD, which the PMOS output reaches and an NMOS follower would
not. The source stays on while PD is low and draws nothing in power-down
(its bias branch and tail are open and MVD holds VB at ground). While the
bias cell's bypass runs, MFN and MFP short RBF and a divider ten times
stiffer than RB1 and RB2 (RP1, RP2 with MPU, MPD) charges CBF in about
25 ns, so the filter starts from its settled value after a power-down of
any length.

The figures below come from the extracted core (``signoff sim
signoff/fariq.toml BENCH --corner X``) unless they say schematic. Scratch
decks of the core fixture with the schematic netlist gave the operating
points and the noise.

=========================================  ======  =========  ========
Quantity                                   tt      slow_cold  fast_hot
=========================================  ======  =========  ========
VB against VARP (mV), schematic            -3.7    -1.8       -8.8
VB noise at 160 kHz (nV/rtHz), schematic   15.7    15.4       18.0
=========================================  ======  =========  ========

Carrier off after a long power-down (carrier_error, attempt 1)
   In the first drawn core VB sat behind RBF (1 Mohm) and CBF (20 pF),
   discharged to 0 V in power-down and was charged by about 6 uA during
   the 0.23 us bypass. At fast_hot, code 7, VCTRL at VDD/2, the carrier
   was 5.68 MHz off 2.3 to 2.5 us after PD fell. The source above replaced
   the resistor, first with a precharge divider of equal halves and a
   12 um top switch. ``signoff sim signoff/fariq.toml wakeup --corner tt
   --schematic`` gave a carrier error of 0.31 MHz at 0 C and 1.04 MHz at
   85 C (code 7 at VDD/2). A scratch transient at tt and 85 C showed VREF
   11 mV below its settled value after the bypass, because the top switch
   had about 85 ohm more on-resistance than the bottom one, and the error
   stays for the 40 us of RBF and CBF.

Precharge divider trimmed (carrier_error, attempt 2)
   The switches were made three times wider and RP1 shortened by 60 ohm,
   so the precharge tap sits 5 mV above VDD/2 like the settled tap. VREF
   then came within 0.8 mV of its settled value at tt and 85 C. On the
   extracted core (``signoff sim signoff/fariq.toml wakeup --corner X -j
   2``) the carrier error was 0.31 and 0.64 MHz at tt (0 and 85 C) and
   2.00 and 1.64 MHz at slow_cold, always worst at code 7 with VCTRL at
   VDD/2. At slow_cold a scratch transient found VREF 43 mV low 0.75 us
   after PD fell: the bypass switches MFN and MFP pass VDD/2 with only
   0.54 V of gate drive at 1.08 V, so they charged CBF with a time
   constant of microseconds while the stiff divider sat behind them.

Wider bypass (carrier_error, attempt 3)
   MFN and MFP are 15 times wider, and RP1 was lengthened to 2.28 kohm,
   because with a strong bypass the precharge tap showed through 3 to
   5 mV high. Scratch transients then put VREF 0.75 us after PD fell
   within 0.6 mV of its settled value at slow_cold and 0 C, 0.4 mV at tt
   and 85 C and 1.6 mV at fast_hot and 85 C. The wakeup figures of this
   attempt are in the carrier error table below.

   What is left at tt and fast_hot follows the tail gate: the bias cell leaves it 1.4
   to 2.6 mV off when its bypass opens, and its own filter (about 3.6 us)
   carries that through the read window. At the tail's gm of about 13 mS
   and the measured pushing of -15 to -20 MHz/mA this is 0.2 to 0.6 MHz.

Carrier error on the extracted core
   The table gives the carrier error in MHz 2.5 us after PD falls from a
   power-down of unlimited length (``signoff sim signoff/fariq.toml wakeup
   --corner X``), the largest tail-gate error when the bias cell's bypass
   opens, and the error 1.28 us after a code step (``wakeup_step``). The
   rows marked 3 come from the third attempt (``--at temp=T``), the others
   from the second. The specification's wake-up row held everywhere, with
   settle_us from 0.13 us (fast_hot) to 0.42 us (slow_cold, 0 C).

   ==============  ===  =======  ======  =======  ======  =========  =======  =======
   Corner          Try  0 mid    0 VL    7 mid    7 VH    Tail (mV)  3 to 4   4 to 3
   ==============  ===  =======  ======  =======  ======  =========  =======  =======
   tt, 0 C         2    0.311    0.110   0.212    0.122   1.97       0.288    0.335
   tt, 85 C        2    0.345    0.296   0.639    0.586   2.63       0.0004   0.023
   slow_cold, 0    2    0.930    0.644   2.002    1.209   3.51       0.453    0.470
   slow_cold, 0    3    0.321    0.284   0.521    1.215   3.08
   slow_cold, 85   2    0.577    0.509   1.642    1.125   2.28       0.181    0.212
   fast_hot, 0     2    0.134    0.024   0.145    0.053   0.78
   fast_hot, 85    2    0.314    0.289   0.420    0.314   4.60
   ==============  ===  =======  ======  =======  ======  =========  =======  =======

   Code 7 at VH at slow_cold did not move between the second and third
   attempts, where VB barely tunes the carrier, so its 1.2 MHz comes from
   outside the varactor bias. One corner-temperature costs about 16 core
   minutes in the wakeup bench and 5 in wakeup_step.

Carrier after a code step
   1.28 us after a step from code 3 to 4 at tt and 0 C the carrier was
   0.29 MHz off, and 0.33 MHz after the step from 4 to 3. A scratch
   transient of the 3 to 4 step showed VB back within its ripple (about
   3 mV peak from the tank swing on the varactor gates) and the released
   bank node S2P still rising through 1.40 V at the read window, pulled up
   by its 0.3 um device. At 85 C the same steps gave 0.0004 and 0.023 MHz.

Wake-up runs shortened for the CI hour
   The long power-down runs released PD at 200 ns and sampled the tank
   noise every 400 ps, and each sample is a breakpoint. PD now falls at
   30 ns, the code steps at 60 ns, and the noise is held for 1 ns with its
   rms scaled to 0.208 uA, so that its density at 400 MHz after the
   sample-and-hold's sinc squared stays that of the tank. On the schematic
   at tt and 85 C (``signoff sim signoff/fariq.toml wakeup --corner tt --at
   temp=85 --schematic``) the four cases took 11.5 minutes against 13.3,
   with the carrier errors within 15 kHz of the slower bench (0.376
   against 0.361 MHz at code 7 and VDD/2) and settle_us 0.418 against
   0.419 us. The code-step bench gave 0.041 and 0.081 MHz against 0.042
   and 0.082 MHz, in 4.0 minutes either way, with more runs on the
   machine in the second. One wake run takes about 2.5 minutes and one
   reference run about 20 s on the schematic.

Bypass length (carrier_error, attempt 4, not kept)
   With the enlarged bias cell the carrier error at tt and 85 C came from
   the tail gate: 1.2 to 1.3 mV above its settled value when the bypass
   opens, through the tail's gm and the pushing about 0.36 MHz at code 7.
   The boost ends with the diode node a little high, and it settles
   towards the operating point with CF and the diode's gm until the
   bypass opens. Scratch runs of the wake-up case at code 7 and VDD/2 on
   the schematic, with the timer capacitor CT at 45, 60 and 75 um, gave:

   =================  ==========  =====================  =====================
   Corner             CT (um)     Tail-gate error (mV)   Carrier error (MHz)
   =================  ==========  =====================  =====================
   tt, 85 C           45          +1.34                  0.376
   tt, 85 C           60          -0.76                  0.007
   tt, 85 C           75          -1.25                  0.090
   slow_cold, 0 C     45          +0.43                  0.096
   fast_hot, 85 C     45          +0.64                  0.207
   fast_hot, 85 C     60          -2.46                  0.352
   =================  ==========  =====================  =====================

   At code 7 and VH with CT at 45 um the same runs gave 0.673 MHz at
   slow_cold and 0 C with a tail-gate error of only +0.39 mV, and 0.108 MHz
   at fast_hot and 85 C, so the largest error at slow_cold does not come
   from the tail gate.

   A longer bypass does not converge on zero error. The tail gate's
   leakage flows through RF once the bypass opens, so the settled gate
   sits above the diode node by the leakage times RF (about 1.3 mV at tt
   and 85 C, and more at fast_hot), and a long bypass only trades the
   boost's residue for that offset. CT stays at 45 um. The leakage offset
   falls only with a smaller RF, which raises RF's own noise at the tail
   (architecture, Phase noise), or with less leakage on the tail-gate node.

Bias source noise (vb_noise, attempts 1 to 3)
   With 10 uA in each side of the input pair and RBF at 1 Mohm the noise
   of VB at 160 kHz was 20.3 nV/rtHz at tt, against 10 nV/rtHz. The input
   pair (9.5 nV/rtHz each), its mirror (9.3 and 7.9) and RBF (6.5) led.
   With 18 uA a side, a larger pair, a longer mirror and RBF at 2 Mohm it
   became 15.7, 15.4 and 18.0 nV/rtHz at tt, slow_cold and fast_hot, with
   the pair at 7.3 nV/rtHz each, MBQ at 5.6 and RBF at 4.5 to 6.9. A
   5 kohm degeneration of the mirror gave 15.2, 14.5 and 19.9 nV/rtHz,
   because it unbalanced the output stage so that the tail bias noise
   reached VB, and was taken out. The pair sets a floor near 7 nV/rtHz
   at the current that the source may draw, so the limit stays unmet at
   the second attempt's figures. The noise comes from ``noise
   v(xcore.vb)`` in the core fixture at code 3 with VCTRL at VDD/2 and PD
   low, schematic.

Miller capacitor without a place in the drawn core
   The capacitor strip of the drawn core joins the bottom plates of every
   leftover capacitor to VSS, so a Miller capacitor from VB to the output
   gate stopped ``make layout`` with "no clear column for a capacitor
   riser". The output gate is compensated instead by the gate of MCC
   (about 0.4 pF to VDD), which gave a phase margin of 72.9 degrees at
   code 0 and 68.8 at code 7 at tt in a scratch run of the loop bench on
   the schematic.

Device row too wide for the drawn core
   With MBQ in 60 fingers and the input pair in 12 the MOS row ran into
   its neighbours, and ``make extracted`` stopped with VDD, VSS and VARN
   shorted through the substrate's net. MBQ has 30 fingers of 10 um and
   the pair 6 of 10 um. The wider fingers of MBQ moved VB 15 mV lower
   against VARP, so RSQ was shortened to 39 kohm.

Read window on an 80 ps step
   A pulse source with 12 ps edges set no breakpoints in ngspice, and the
   read window kept an 80 ps step. A repeating PWL source (``r=0``,
   ``td=``) with corners every 20 ps holds the step below 11 ps from 50 ns
   before the window, and the script refuses a window with a step above
   12.5 ps.

Strings in control blocks
   ``if $case eq c0`` is never true in an ngspice control block, quoted or
   not. The wakeup deck walks a list variable by index instead.

Phase noise with the bias chain
-------------------------------

The phase-noise bench (``benches/phase_noise.sp`` with
``scripts/phase_noise_figures.py``) takes the tail's current noise near DC
from a copy of the tail whose gate is driven by a second bias cell, so the
reference, the mirror, the filter and its switches are all in the
``.noise`` run. The script prints the Leeson part, the term through the
tail current's pushing, their margin (``push_margin_db``) and the three
bias-cell devices with the largest share of the tail noise at 160 kHz.

The varactor gate bias term (``term_bias_dbc``) is the noise of VB from
``noise v(xcore.vb)``, with the source as built (amplifier MA1 to MO with
MBQ, and RBF with CBF ahead of it), taken through the Kvco of VB. The bench
reads that Kvco at each carrier from a 25 nA current into VREF, which moves
VB by about 50 mV through RBF and the source, and divides the carrier's
shift by the measured shift of VB. Kvco of VB is negative (a higher VB
adds inversion charge to the varactor), and at the carrier it lies within
about 25% of the Kvco of VCTRL (-13.8 to -45.1 MHz/V against 11.1 to
50.0 MHz/V). VB carries 13 to 19 nV/rtHz at 160 kHz, so its term is
-110 to -119 dBc/Hz.

Every figure below comes from the schematic, with ``signoff sim
signoff/fariq.toml phase_noise --corner C --at temp=T --schematic`` for C
in tt, slow_cold and fast_hot and T in 0 and 85 (two runs side by side,
each on one thread). Leeson part, push term, VB term and sum are those of
the worse carrier in dBc/Hz at 160 kHz. The push margin is the smaller of
the two carriers' margins in dB. The shares are of the tail current's
noise power at 160 kHz, and the rest is mostly the tail copy's own noise.

Design at the start (bias cell of 43 uA, 1:19, CF 134 pF)
   The push margin was missed at tt and 0 C and at fast_hot at both
   temperatures. The tail's own noise is only 36% of the tail current's
   noise at fast_hot and 0 C, so that corner needs the bias chain almost
   silent to reach 6 dB.

   ==========  ====  ======  ======  ======  ======  ======  ================================  =======
   Corner      T     Leeson  Push    VB      Sum     Margin  Largest in the bias chain         Minutes
   ==========  ====  ======  ======  ======  ======  ======  ================================  =======
   tt          0     -103.6  -108.5  -113.6  -101.8  4.95    RF 25.4%, MN1 8.7%, MP1 8.7%      8.5
   tt          85    -103.4  -110.1  -113.6  -102.1  6.21    RF 22.2%, MP1 7.9%, MP2 7.7%      7.7
   slow_cold   0     -102.9  -118.9  -110.8  -101.7  14.76   RF 17.8%, MP1 5.8%, MP2 5.8%      9.9
   slow_cold   85    -102.8  -113.7  -110.2  -101.5  10.88   RF 14.0%, MP1 4.7%, MP2 4.6%      8.1
   fast_hot    0     -103.9  -106.0  -115.7  -101.5  2.08    RF 28.2%, MN1 10.7%, MP1 10.3%    8.4
   fast_hot    85    -103.7  -108.3  -115.1  -102.0  4.47    RF 25.9%, MP1 10.1%, MP2 10.0%    8.2
   ==========  ====  ======  ======  ======  ======  ======  ================================  =======

Longer constant-gm devices (push margin, attempt 1)
   MN1, MN2, MP1 and MP2 and every copy of them (MN3, MN4, MP3, MPT, MNBK)
   went from L = 1 um to 2 um at the same W/L, four times the gate area
   at the same current, and RS was shortened from 4 to 3.7 um to keep the
   tail's gate within 0.3 mV of its former operating point at tt and 27 C.
   The reference's share fell by half rather than by four, because its
   thermal noise stays. At tt and 0 C the margin went from 4.95 to
   5.58 dB (sum -101.9 dBc/Hz) and at fast_hot and 0 C from 2.08 to
   2.94 dB (sum -101.7 dBc/Hz), with RF then 29 and 34% of the tail noise
   and MP1, MP2 and MN1 about 6% each (8.8 and 10.1 minutes).

Twice the reference current and a larger CF (push margin, attempt 2)
   MN1, MN2, MP1 and MP2 were doubled in width at the same current
   density, so the reference carries 86 uA, and RS went to w = 8 um,
   l = 9.7 um with one bend (half its resistance, trimmed again for the
   tail's gate). The copies keep their widths and currents, so MN3 is now
   one copy of MN1 and MP3, MN4 and MPT are a sixteenth of their
   references. CF went from 134 to 200 pF (366 um square), which divides
   RF's share by 2.2 and leaves RF, the leakage path of the tail-gate node,
   at 200 kohm. The bench's supply current of the core with both bias
   cells at tt and 0 C rose from 1.81 to 1.87 mA. At tt and 0 C the margin
   became 7.24 dB (sum -102.1 dBc/Hz) and at fast_hot and 0 C 4.73 dB
   (sum -102.2 dBc/Hz, 7.8 minutes). There RF is 25% of the tail noise,
   MP1, MP2 and MN1 2 to 3% each and the tail's own noise 66%, so even a
   silent RF would leave the margin near 6 dB. The rest must come from the
   tail (less pushing, or a lower gm at the same current), which is outside
   the bias cell. The same design gave 8.06 dB at tt and 85 C and
   15.25 dB at slow_cold and 0 C. But ``signoff sim signoff/fariq.toml
   startup --corner slow_cold --schematic`` read 1.026 us against the
   1 us of bias_startup, because the boost charges the larger CF with the
   same current. A scratch copy of the start-up deck from that run's
   folder, with only the bias subcircuit replaced, gave 0.668 us for the
   design at the start, 0.652 us for attempt 1 and 0.664 us for attempt 2
   with CF at 134 pF, so CF alone made the difference. Doubling the boost
   (eight copies of MN1 against 18 tail fingers) gave only 0.884 us,
   because it loads VN as well.

Start-up bench stopped at the POR trip
   With the reference of attempt 2 and CF at 134, 167, 173 or 184 pF, and
   at 200 pF with the doubled boost, the slow supply ramp of the start-up
   bench stopped with "timestep too small" in the reset buffer at the POR
   trip (about 0.86 ms), while the same deck with 200 pF and the single
   boost ran. A maximum
   step of 0.5 us instead of 1 us runs every one of them, and with 167 pF
   the slow ramp then settles in 0.800 us and the fast one in 0.816 us.

CF at 167 pF (push margin, attempt 3)
   CF went to 167 pF (334 um square) with the reference of attempt 2, so
   RF's share is 1.4 times that of attempt 2. ``signoff sim
   signoff/fariq.toml startup --corner slow_cold --schematic`` read
   0.816 us (bias_startup) and no POR miss.
   The phase-noise runs of this design are in the table. phase_noise is
   met at every corner and temperature, with -101.6 dBc/Hz at worst. The
   push margin is met everywhere except at fast_hot and 0 C, where it is
   4.13 dB (4.73 dB with the 200 pF of attempt 2, whose start-up was too
   slow). The bias chain there is RF at 31% and the reference devices at
   3% each, and the tail's own noise is 58%. A silent RF would give
   about 5.7 dB, so the rest must come from the tail's pushing or gm. The phase_noise_stretch limit of
   -105 dBc/Hz is missed everywhere, because the Leeson part alone is
   -102.8 to -103.8 dBc/Hz. The wake-up bench was not run on this design.

   ==========  ====  ======  ======  ======  ======  ======  ================================  =======
   Corner      T     Leeson  Push    VB      Sum     Margin  Largest in the bias chain         Minutes
   ==========  ====  ======  ======  ======  ======  ======  ================================  =======
   tt          0     -103.5  -110.3  -113.4  -102.1  6.76    RF 25.2%, MP1 2.4%, MP2 2.4%      8.9
   tt          85    -103.4  -111.6  -113.6  -102.3  7.67    RF 20.7%, MP1 2.0%, MP2 2.0%      9.1
   slow_cold   0     -103.0  -118.7  -111.1  -101.9  14.93   RF 14.8%, MP1 1.4%, MP2 1.4%      10.9
   slow_cold   85    -102.8  -114.0  -110.4  -101.6  11.13   RF 10.9%, MP1 1.0%, MP2 1.0%      9.3
   fast_hot    0     -103.8  -108.2  -115.0  -102.1  4.13    RF 30.8%, MP2 3.1%, MP1 3.1%      7.8
   fast_hot    85    -103.6  -110.2  -114.8  -102.3  6.37    RF 27.3%, MP1 2.8%, MP2 2.8%      7.5
   ==========  ====  ======  ======  ======  ======  ======  ================================  =======

Supply current and channels after the bias changes (open)
----------------------------------------------------------

The clean-clone CI run of 840bbc6 failed two rows that had passed in the
run of 9b68a1b, both with the extracted core. The first was a bench fault
and is met; the second is open.

Supply current at tt (active_current, met)
   supply.active_ma was 2.37 mA against at most 2.2 mA (1.827 mA before).
   The tuning bench's current of core and bias at code 3 rose from 1.79 to
   2.04 mA at tt. The bias cell's reference now carries 86 uA in each
   branch instead of 43 uA (push margin, attempt 2), and the varactor gate
   bias source (about 55 uA) and the park divider (about 15 uA) were added.
   But the bench read the current 0.6 to 1.0 us after PD falls, while the
   bias cell's boost and filter bypass still ran. ngspice, run by hand on
   the supply deck that signoff wrote for tt with its awake transient
   carried on to 2.56 us after PD falls, read 2.373 mA over that window,
   2.071 mA over 1.6 to 2.0 us and 2.070 mA over 2.05 to 2.55 us, so the
   current has settled by 1.6 us. That transient took 2636 s (41,940 steps
   at the 80 ps limit), and under signoff the same deck ran past the
   bench's 45-minute time-out. The bench now reads 1.6 to 2.0 us after PD
   falls, ends its transient 2.01 us after PD falls, prints the start-up
   figure as startup_ma with no row, and has a 60-minute time-out. A
   maximum step of 160 ps stopped with "timestep too small" 0.23 us after
   PD fell, so the step stays at 80 ps.

Channels of the model's loop
   model.channels_missed was 2 at tt and 4 at fast_hot. At fast_hot and
   0 C the loop held code 3 with VCTRL at 0.81 to 0.88 V, inside the
   window, and ended 1.7, 42 and 223 ppm off at 403.4 to 403.9 MHz, so the
   fitted cluster flattens below the window's upper edge and the comparator
   never steps the code. At tt and 85 C the 403.6 and 403.9 MHz channels
   ended 2.5 and 26 ppm off on code 4 with VCTRL at 0.61 to 0.63 V. The
   varactor gate bias source and the bias cell changed since the last
   passing run, so the fitted curves moved, but the cause has not been
   found and no fix has been tried. While this row fails, the planted fault
   bank_bits_exchanged cannot be caught by it, so that fault now fails
   cluster_overlap (see "CI run times cut").

CI over its hour with the new cases
-----------------------------------

The clean-clone CI run of 840bbc6 (``.ci/run`` with an empty HOME on
8 cores, beside a scratch ngspice run of about 2 minutes and a few short
scripts) took 121 minutes for the whole-macro configuration
alone (89.6 for its rows and 29.6 for its faults), so the hour is missed;
vco_core's configuration was still in its fault check after that. Each run of the new core costs several times what it did
on the first drawn core: the tuning bench, 34 transients of 100 ns at a
12 ps step, took about 21 minutes a corner on the extracted core, against
about 6 minutes before the park devices, the switch gate drivers and the
varactor gate bias source were added (1845 s for five corners). A single
100 ns transient of that fixture at tt takes 8348 steps at the 12 ps limit
with about three Newton iterations a step, and 76% of its time is spent
loading the devices, so the step count is set by the bench and the cost
of a step by the circuit. The whole-circuit runs took 44.2, 51.9 and 53.9 minutes
(slow_cold, tt and fast_hot) against 28.7 to 34.1 minutes in the run of
9b68a1b.

The runs were shortened where the figures allowed it, each change measured
on one corner first:

- The wake-up runs release PD at 30 ns instead of 200 ns, step the code at
  60 ns, and sample the tank noise every 1 ns instead of 400 ps (see "Wake-up
  runs shortened for the CI hour"): 11.5 against 13.3 minutes at tt.
  A maximum step of 160 ps instead of 80 ps before the read window gave the
  same carrier error within 2 kHz and saved no time, because the
  truncation error sets the step there.
- The phase-noise bench's search runs are 70 ns long and read 8 cycles from
  40 ns, and the secant search stops within 0.1 MHz.
- The stress runs are 70 ns long and read from 40 ns, which gave the same
  figures at fast_hot and slow_cold.
- The drawn cells run on the eighth core beside the whole macro's seven, so
  no run waits for a core.

A 2 us stretch of the whole-circuit bench with PD high took 89.6 s at the
bench's 80 ps maximum step and 8.3 s with 1 ns, so about a tenth of each
whole-circuit run is spent in power-down. A maximum step of 1 ns across the
whole run was started at tt but stopped unfinished to keep the machine free
for this CI run, so the bench keeps 80 ps. Per-run times of this CI run, in
CPU minutes on the extracted core:

   ==================  =====  =====================  ==========
   Bench               Runs   CPU minutes a run      Total
   ==================  =====  =====================  ==========
   top                 3      42.4 to 52.0           144
   wakeup              6      14.8 to 17.0           94
   phase_noise         6      11.8 to 15.5           83
   tuning (fariq)      3      about 24               73
   tuning (vco_core)   5      20.2 to 22.8           about 108
   wakeup_step         6      5.7 to 7.2             37
   stress              6      5.5 to 7.5             about 36
   fsk                 3      10.4 to 12.0           33
   supply              2      14.1 to 14.7           29
   ==================  =====  =====================  ==========

   The CPU minutes were read from /proc for every ngspice process of the
   run. The model bench's two processes a corner, the flow and the short
   benches are not in the table. signoff gave vco_core's DRC check 2650 s,
   most of it spent waiting for the drawn cells' one core behind the tuning
   runs: its three KLayout runs took 5, 7 and 14 s in the stopped run of
   cfa350c.

Time-outs on a slower machine
   The clean-clone CI run of cfa350c (``.ci/run`` with an empty HOME on
   8 cores, with nothing else running) was stopped after 2.5 hours, with
   the whole-macro configuration certain to fail: each whole-circuit run
   had passed its 60-minute time-out, each tuning run its 30 minutes and
   the model run at tt its 20 minutes, so their rows had no figure. The
   benches and circuits behind those runs were those of 840bbc6. That
   machine ran vco_core's tuning runs in about 37 minutes against 20 to
   23, about 1.6 times slower than the machine of the 840bbc6 run. Its supply runs took 44.2
   (tt) and 45.4 minutes (fast_hot), and read 2.071 mA at tt. The
   whole-macro and drawn-core configurations now double every time-out
   (patience = 2), so that a run is stopped only when it hangs. This does not shorten CI,
   and ci_time stays in ``signoff/pending``.

CI run times cut
   The CI run of 0ce9692 was stopped at the CI service's two-hour limit
   before signoff had ended. One 100 ns transient of the tuning fixture at
   tt (``ngspice -b`` on the deck that signoff writes, one thread) took
   60 s: 8348 steps at the 12 ps limit, 25072 Newton iterations, 36 s
   loading the devices and 22 s factoring the matrix with Sparse 1.3;
   ``perf`` put half of all the time in PSP103's evaluation. With
   ``.option klu`` the same run took 32 s, of which 3.0 s factoring, and
   read the same frequency within 10 kHz. Each change below was run at tt
   with ``signoff sim`` on the extracted core, several runs side by side.

   - KLU in every transient bench and in the model bench's decks. The
     phase-noise bench keeps Sparse 1.3, because ngspice's noise analysis
     refuses KLU. At tt the figures stayed within their last printed digit
     or two: the tuning rows 371.957 to 444.724 MHz with 2.153 MHz of
     overlap, supply 2.0713 mA, wake-up 0.6164 and 0.5346 us with carrier
     errors of 0.5215 and 0.4926 MHz, model 0.1295 and 1.3951 MHz, and no
     error in the whole-circuit bench. The runs took 20.7 minutes (tuning,
     against 29.2 in the stopped run of cfa350c), 32.7 (supply, against
     44.2), 9.5 (model, against 19.0) and 62.9 (whole circuit, against more
     than 60), while the wake-up runs took 23.4 against 23.0: their steps
     are set by the truncation error and by the breakpoints of the noise
     samples, and little of their time is spent factoring (one wake run:
     222 s with KLU against 262 s).
   - The tuning, FSK and phase-noise transients step at most 24 ps instead
     of 12 ps, and every frequency that they read has the trapezoidal
     rule's own error taken out (``trapezoidal_frequency`` in
     scripts/measure.py, and the same formula inside the phase-noise deck's
     search). An ideal LC in ngspice at 100 steps a period reads
     3.3e-4 low plainly and within 1.4e-7 corrected; at 200 steps a period,
     the old step, it read 8.2e-5 low. At tt the tuning bench took 12.6
     minutes and gave 371.98 to 444.77 MHz, 2.159 MHz of overlap and Kvco of
     25.62 to 27.58 MHz/V; the FSK bench 5.7 minutes against about 20, with
     deviations of 80.16 to 83.82 kHz against 79.98 to 83.27 kHz at 12 ps;
     the phase-noise bench 12.8 minutes against 21 to 23, with -102.2 and
     -102.4 dBc/Hz and push margins of 6.45 and 7.89 dB against 6.45 and
     7.94.
   - A truncation tolerance of 28 instead of 7 in the whole-circuit bench
     was tried at tt and dropped: the run was still going after 53
     minutes, against 62.9 with the default, so the steps there are not
     set by the truncation error alone.
   - The whole macro's configuration runs on all 8 cores, and ppf and then
     vco_core run beside it: with 24 ps tuning runs, vco_core's five corners
     end well before the whole macro, so no core stands idle at the end.

   The clean-clone CI run of 975815b (``.ci/run`` with an empty HOME on
   8 cores, nothing else running) exited 0 after 107 minutes, with the
   figures of the README's Results. The whole-macro configuration spent
   88 minutes on its rows and 17.5 on its faults; vco_core ended after
   79 minutes and ppf after about 2. Wall minutes of each run under that load:

   ==================  =====  ====================
   Bench               Runs   Minutes a run
   ==================  =====  ====================
   top                 3      54.6 to 67.5
   wakeup              6      23.0 to 28.2
   supply              2      38.9 to 39.4
   phase_noise         6      12.1 to 16.2
   wakeup_step         6      9.2 to 10.0
   model               3      12.0 to 14.0
   tuning (fariq)      3      11.1
   stress              6      4.2 to 4.7
   fsk                 3      5.3 to 5.8
   ==================  =====  ====================

   The hour is still missed (ci_time in ``signoff/pending``). What is left
   is set by the number of steps of the whole-circuit, wake-up and supply
   transients and by the cost of evaluating PSP103 at each, not by the
   solver.

   The clean-clone CI run of b2b26f6 exited 0 after 106 minutes: 91.5 on
   the whole macro's rows and 14 on its faults, with the whole-circuit runs
   at 57.3 to 73.2 minutes, the wake-up runs at 24.3 to 32.9 and the supply
   runs at 37.7 and 38.6.

   The CI run of c76878b, the first with a cluster curve for each code in
   the model, was stopped at the CI service's two-hour limit while signoff
   was still running. The model bench had grown from 41 to 129 points a
   corner (135 at tt), and the fault check of bank_bits_exchanged ran that
   bench again at all three corners, while that fault could not be caught
   at all, because the channels row already failed without it. The fault
   now fails cluster_overlap, which the tuning bench measures on the same
   core fixture and switch drivers: with bits 1 and 2 exchanged,
   ``signoff sim signoff/fariq.toml tuning --corner tt`` on a patched copy
   of 50436fa's circuits (extracted core, bias from its schematic) read an
   overlap of -16.2 MHz, against at least 0, in 7 minutes. The
   model bench is back to two ngspice processes a corner, because the rows
   phase keeps the other cores busy. A step of 48 ps instead of 24 ps in
   its points was tried and dropped: in ``signoff sim signoff/fariq.toml
   model --corner tt`` on the same circuits (extracted core, bias from its
   schematic), run once at each step, the 135 points moved by -14 to
   +43 kHz (the FSK point at 85 C by -14 kHz, about a sixth of one FSK
   step) for 1.8 minutes saved.

   The clean-clone CI run of 50436fa exited 0 after 70 minutes: 59 on the
   whole macro's rows and 10.5 on its faults, all four faults caught. The
   whole-circuit runs took 32.8 to 42.8 minutes, the supply runs 28.3 and
   28.7, the wake-up runs 14.2 to 19.6 and the model bench 16.0 to 16.7 a
   corner. The same whole-circuit decks took 77 to 97 minutes in the run of
   37bebec, so the machine ran about twice as fast as on that day.
