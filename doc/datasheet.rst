FARIQ datasheet
===============

FARIQ is a quadrature LC VCO hard macro for the transmitter of a
medical-implant radio in the 402 to 405 MHz band. It is built in IHP SG13G2
on the 1.2 V sg13_lv devices and operates from 1.08 to 1.32 V over 0 to
85 C. The macro is duty-cycled. It wakes from power-down within 1.35 us at
every corner (see `Wake-up`_), chooses its own frequency cluster during the
first wake-up and keeps the cluster code through power-down, so your
frequency loop finds the carrier within reach of VCTRL at every later
wake-up.

A complementary cross-coupled pair drives a 22.4 nH coil between TP and TN.
A 3-bit capacitor bank selects one of eight overlapping frequency clusters,
and an AC-coupled MOS varactor tunes within the cluster from VCTRL. A
single-stage RC poly-phase filter (ppf) delivers I and Q. Two StrongARM
comparators compare VCTRL with a window of VDD/4 to 3 VDD/4, and the
calibration state machine cal_fsm steps the cluster code until VCTRL lies
inside the window. Two FSK inputs lower the frequency in small steps for
modulation.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V. VDD must stay on in power-down, because CODE and
       DONE are held by the logic.
   * - PD
     - in
     - Power-down, active high. See the sequencing rules below.
   * - VCTRL
     - in
     - Control voltage from your loop filter. The frequency rises with
       VCTRL.
   * - FSK0, FSK1
     - in
     - Each asserted bit lowers the frequency by one deviation step.
   * - CAL_CLK
     - in
     - Calibration clock, 1 to 50 MHz.
   * - OUT_IP, OUT_IN, OUT_QP, OUT_QN
     - out
     - Poly-phase filter outputs. Q lags I by 90 degrees. Each output is
       specified for a 38 fF load.
   * - CODE0, CODE1, CODE2
     - out
     - Cluster code. Code 0 is the lowest frequency.
   * - DONE
     - out
     - High once the first calibration after power-on has ended. Cleared
       only by the power-on reset.
   * - TP, TN
     - inout
     - Tank nodes. The coil is connected between them. Its model in
       ``netlist/coil.spice`` is 22.4 nH with 10.8 ohm in series, a Q of
       5.2 at 400 MHz.

Power-up and power-down
-----------------------

The macro has its own power-on reset, which sets the code to 3 and clears
DONE. You must follow two rules:

- Hold PD high while VDD ramps up, until VDD has reached 1.08 V and for
  5 us more. The power-on reset releases during this time, and at
  slow_cold it releases 4.3 us after the end of a 0.4 us ramp (Design
  notes, doc/design_notes.rst, "Whole circuit idle at slow_cold").
- Hold CAL_CLK low whenever PD is high.

To enter power-down, raise PD. You can stop CAL_CLK at the same edge,
because PD forces the synchroniser inside cal_fsm asynchronously. In
power-down the core and the bias are off, the comparators are not clocked,
CODE and DONE are held, and the wait counters of cal_fsm are cleared.

A supply dip that trips the power-on reset clears DONE and returns CODE to
3, and the next wake-up calibrates again from code 3. The start-up bench
checks that the reset fires for supply ramps of 1 us and 1 ms and for a
dip to 0.4 V for 10 us.

Operation
---------

When PD falls, the bias starts with its filter bypassed and the tail gate
boosted, and the core oscillates within a few hundred nanoseconds (see
`Wake-up`_). Your loop then pulls VCTRL to the carrier. Once DONE is high
the code can change only on the third CAL_CLK edge of a wake-up, so the
carrier never jumps while the loop may be locked.

Calibration
~~~~~~~~~~~

cal_fsm samples both comparators on every rising CAL_CLK edge while it
calibrates. A decision is taken from the last two samples:

- both above the upper edge (VCTRL above 3 VDD/4) step the code up,
- both below the lower edge (VCTRL below VDD/4) step the code down,
- anything else is an in-window decision.

The first calibration after power-on starts at code 3 and ends, setting
DONE, in one of three ways:

- two consecutive in-window decisions,
- a decision that would step below code 0 or above code 7 (the code stays),
- a second change of direction. The first reversal steps back as usual, so
  one reversal is allowed.

After DONE is set the comparator clock stops until the next wake-up.

Every later wake-up makes one decision, after the same 128-cycle wait,
stores it and stops the comparator clock. The stored step is applied on the
first active clock cycle of the next wake-up, and a step that would leave
the range 0 to 7 is dropped. If PD rises before the first calibration has ended, the next
wake-up continues it from the code reached, after a fresh 128-cycle wait.
The count of reversals is kept across such wake-ups, but the two in-window
decisions must fall within one wake-up.

.. list-table:: Calibration timing, counted in rising CAL_CLK edges after PD falls
   :header-rows: 1
   :widths: 46 26 28

   * - Event
     - Edge
     - At 50 MHz
   * - Synchroniser released
     - 2nd
     - 20 to 40 ns
   * - Stored step applied (later wake-ups)
     - 3rd
     - 40 to 60 ns
   * - First decision
     - 130th (128 cycles after release)
     - 2.58 to 2.60 us
   * - Each further decision
     - 64 edges after the previous one
     - 1.28 us later

Choose CAL_CLK so that 128 cycles cover the wake-up and the acquisition of
your loop, and 64 cycles cover the loop's settling after a code step. At
50 MHz the stored step lands before the amplitude has settled at any corner
(0.127 us at the fastest, see `Wake-up`_). With a slower clock it lands
later, up to 3 us after PD falls at 1 MHz, so your loop must tolerate a code
step within the first three CAL_CLK cycles of a wake-up.

The reference runs from the fall of PD, and the core oscillates only after
its wake-up delay. A loop whose divider and phase detector start on the
core's first edge begins up to one reference period out of phase and pulls
that phase in at a rail of VCTRL. The model bench's loop, started so at
3.14 MHz, held VCTRL at the upper rail for about 35 us of the 41 us before
the first decision, which then stored a step that the channel did not need
(design notes, "Phase acquisition past the window"). Start the divider and
the phase detector together on the first reference edge after the core
oscillates, or choose CAL_CLK so that 128 cycles also cover that phase
acquisition.

The timing above follows ``rtl/cal_fsm.sv`` and its directed testbench
``rtl/tb/cal_fsm_tb.sv``.

Characteristics
---------------

Unless a table says otherwise, the figures come from one run of ``make
test`` on a clean clone of commit 840bbc6 (the README's Results), in the
whole-macro configuration ``signoff/fariq.toml``. In it every bench
simulates vco_core and ppf as their extracted layouts and the other blocks
(bias, window_ref, the comparators, por and the logic mapped to kit cells)
from their schematics. The limits are the specification's
(``signoff/fariq.limits.toml``).

.. list-table:: Corners
   :header-rows: 1
   :widths: 20 12 12 12 44

   * - Corner
     - MOS
     - VDD (V)
     - Temp (C)
     - rppd, cap_cmim, HBT
   * - tt
     - tt
     - 1.20
     - 27
     - typical
   * - slow_cold
     - ss
     - 1.08
     - 0
     - wcs
   * - fast_hot
     - ff
     - 1.32
     - 85
     - bcs

The phase-noise and wake-up benches run each corner at 0 C and at 85 C
instead of its own temperature, and give two figures as 0 C / 85 C.

Whole macro
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 14 8 16 16 16

   * - Figure
     - Specification
     - Unit
     - tt
     - slow_cold
     - fast_hot
   * - Phase noise at 160 kHz, worse of 402 and 405 MHz (estimate)
     - at most -100
     - dBc/Hz
     - -102.2 / -102.4
     - -101.9 / -101.7
     - -102.2 / -102.4
   * - Lowest frequency of any code inside the tuning window
     - at most 402
     - MHz
     - 372
     - 370.8
     - 364
   * - Highest frequency of any code inside the tuning window
     - at least 405
     - MHz
     - 444.7
     - 461.7
     - 423.7
   * - Smallest overlap of adjacent clusters
     - at least 0
     - MHz
     - 2.153
     - 1.285
     - 2.538
   * - Smallest Kvco at the cluster centres
     - at least 15
     - MHz/V
     - 25.62
     - 30
     - 21.03
   * - Largest Kvco at the cluster centres
     - at most 40
     - MHz/V
     - 27.57
     - 33.42
     - 22.36
   * - Wake-up, amplitude within 10% after PD falls
     - at most 2
     - us
     - 0.6164 / 0.5346
     - 1.341 / 0.8195
     - 0.4222 / 0.3999
   * - Tail bias settled within 10% after PD falls
     - at most 1
     - us
     - 0.5372
     - 0.8174
     - 0.2609
   * - Supply ramps of 1 us and 1 ms and a dip to 0.4 V without a reset
       pulse
     - at most 0
     -
     - 0
     - 0
     - 0
   * - I/Q phase error, worst of 20 mismatch samples
     - at most 4
     - deg
     - 1.14
     - —
     - —
   * - Supply current, oscillating, comparators clocked at 50 MHz
     - at most 2.2
     - mA
     - 2.071
     - —
     - —
   * - Supply current in power-down, logic included
     - at most 2
     - uA
     - —
     - —
     - 1.857
   * - Smallest FSK step of one bit
     - at least 60 (stretch)
     - kHz
     - 79.98
     - 100.5
     - 67.54
   * - Largest FSK step of one bit
     - at most 120 (stretch)
     - kHz
     - 83.27
     - 104.9
     - 69.13
   * - Whole-circuit run with cal_fsm, missed expectations
     - at most 0
     -
     - 0
     - 0
     - 0
   * - Largest voltage between two terminals of a core device, steady oscillation
     - at most 1.32
     - V
     - 1.2 / 1.2
     - 1.095 / 1.08
     - 1.32 / 1.32
   * - Carrier error 2.5 us after PD falls from a long power-down (project row)
     - at most 0.25
     - MHz
     - 0.5215 / 0.4925
     - 0.6812 / 0.5584
     - 0.3448 / 0.3418
   * - Carrier error 1.28 us after a code step, 3 to 4 and 4 to 3 (project row)
     - at most 0.25
     - MHz
     - 0.3972 / 0.047
     - 0.5605 / 0.2071
     - 0.1602 / 0.0987
   * - Leeson part over the tail pushing term (project row)
     - at least 6
     - dB
     - 6.45 / 7.942
     - 15.9 / 11.1
     - 4.282 / 6.527
   * - Noise of the varactor gate bias VB at 160 kHz (project row)
     - at most 10
     - nV/rtHz
     - 14.94
     - 14.45
     - 17.23
   * - Phase margin of the VB source (project row)
     - at least 45
     - degrees
     - 57.61
     - 58.02
     - 61.8

A dash marks a corner at which the specification does not ask for the
figure. The tuning window is VDD/2 plus and minus 0.25 V, and the
comparator window is VDD/4 to 3 VDD/4, so the tuning window lies
0.25 (VDD - 1 V) inside the comparator window, 20 mV at 1.08 V. Kvco is
read over VDD/2 plus and minus 50 mV. The FSK steps are taken at the code nearest 403.5 MHz. The
power-down current is measured with CAL_CLK held low. The phase-noise
stretch limit of -105 dBc/Hz is missed at every corner. The carrier
errors, the push margin and the VB noise are missed, and the model bench's
loop left 2 channels unlanded at fast_hot in the clean-clone CI run of
50436fa (see `Real-number model`_).
These stand in ``signoff/pending``.

The active supply current is the settled one, averaged from 1.6 to 2.0 us
after PD falls with the comparators clocked at 50 MHz, after the bias
cell's start-up and before the first decision of the calibration. While
the start-up runs, 0.6 to 1.0 us after PD falls, the macro draws
2.373 mA at tt; count that with the wake-up when you budget a short burst.
Both figures at tt come from one run of ngspice by hand on the supply deck
that signoff writes for tt, with vco_core extracted and the other blocks
from their schematics, so they are not from the clean-clone CI run of
840bbc6 that the other figures of this table come from.

The tuning bench also prints the supply current of the core with its bias
at code 3 and the window centre, and the tail current pushing, which is the
frequency change per change of that current when the tail gate is pulled.
These come from the run folder ``build/signoff/fariq/spec/tuning`` of the
clean-clone CI run of 840bbc6.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Figure
     - 0
     - tt
     - slow_cold
     - fast_hot
   * - Supply current of core and bias, code 3
     - mA
     - 2.043
     - 1.400
     - 3.074
   * - Tail current pushing
     - MHz/mA
     - -19.62
     - -16.09
     - -13.52

Tuning curves
~~~~~~~~~~~~~

.. figure:: images/tuning_curves.png

   Frequency of each code at VCTRL = VDD/2 - 0.25, - 0.05, + 0.05 and
   + 0.25 V, from the tuning bench of the clean-clone CI run of 840bbc6,
   with vco_core and ppf extracted and the other blocks from their
   schematics. The shaded band is 402 to 405 MHz.

Kvco at the carrier and at the window edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table of Characteristics gives Kvco at the cluster centres. A loop sees
it at its carrier instead. The phase-noise bench reads it over VCTRL plus
and minus 50 mV at the code and VCTRL that put the carrier at 402 and at
405 MHz; the figures below come from that bench in the clean-clone CI run
of 975815b (extracted core and filter, bias from its schematic).

.. list-table:: Kvco at the carrier
   :header-rows: 1
   :widths: 16 10 10 14 14 10 14 12

   * - Corner
     - Temp (C)
     - Code, 402 MHz
     - VCTRL (V)
     - Kvco (MHz/V)
     - Code, 405 MHz
     - VCTRL (V)
     - Kvco (MHz/V)
   * - tt
     - 0
     - 2
     - 0.735
     - 10.4
     - 3
     - 0.526
     - 35.1

   * - tt
     - 85
     - 4
     - 0.562
     - 25.2
     - 4
     - 0.700
     - 15.4

   * - slow_cold
     - 0
     - 2
     - 0.609
     - 14.9
     - 3
     - 0.406
     - 46.0

   * - slow_cold
     - 85
     - 4
     - 0.338
     - 36.2
     - 4
     - 0.420
     - 35.3

   * - fast_hot
     - 0
     - 3
     - 0.739
     - 22.0
     - 4
     - 0.560
     - 31.5

   * - fast_hot
     - 85
     - 5
     - 0.592
     - 24.7
     - 5
     - 0.729
     - 19.1

``make kvco`` (``benches/kvco.py``) reads the slope over the 5% of the
window next to VL and next to VH, for every code at 0 and 85 C. Its tables
are in Kvco at the window edges (doc/kvco.rst), from one run of it on
2026-12-27 on the circuits of commit d1e7c8c (extracted core and filter,
bias from its schematic). Over the eight codes and both temperatures:

.. list-table:: Kvco at the window edges
   :header-rows: 1
   :widths: 28 36 36

   * - Corner
     - At VL (MHz/V)
     - At VH (MHz/V)
   * - tt
     - 20.4 to 28.6
     - 0.37 to 2.49
   * - slow_cold
     - 28.6 to 40.2
     - 0.33 to 1.15
   * - fast_hot
     - 11.5 to 20.6
     - 0.50 to 4.54

The varactor's C-V edge saturates before VH at every corner: the last 5% of
the window moves the carrier by at most 0.15 MHz, and Kvco at the carrier
runs from 10.4 to 46.0 MHz/V. Size your loop for the carrier figures, and
expect its gain to fall tenfold or more for a channel that sits at the top
of a code. Such a channel settles slowly, and the loop may hold VCTRL just
under VH without reaching it, so the code is not stepped (design notes,
"Phase acquisition past the window").

Drawn core at the corner crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The band moves with the cap_cmim and rppd corners as well as with the MOS
corner, because the tail current follows the constant-gm resistor. The
configuration ``signoff/vco_core.toml`` runs the tuning bench on the
extracted core at tt and at four crossings, in the clean-clone CI run of
840bbc6. The figures are read from each run's ``post.log``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Corner
     - Lowest (MHz)
     - Highest (MHz)
     - Smallest overlap (MHz)
   * - tt
     - 372.2
     - 445.2
     - 2.159
   * - ff, 1.32 V, 85 C, cap_cmim wcs, rppd bcs
     - 345.9
     - 410.1
     - 1.251
   * - ff, 1.32 V, 85 C, cap_cmim wcs, rppd wcs
     - 350.4
     - 418.1
     - 1.221
   * - ss, 1.08 V, 0 C, cap_cmim bcs, rppd wcs
     - 398.0
     - 482.5
     - 3.347
   * - ss, 1.08 V, 0 C, cap_cmim bcs, rppd bcs
     - 394.4
     - 472.3
     - 3.205

``make crossings`` runs each block's shortest bench at further crossings of
the MOS, cap_cmim and rppd corners, with vco_core and ppf extracted. Its
tables are in Corner crossings (doc/crossings.rst), written on 2026-12-25
for the core before its park devices and varactor gate bias source, and
not run again since. The tuning bench there gave the following at the three
MOS crossings.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Crossing
     - Lowest (MHz)
     - Highest (MHz)
     - Smallest overlap (MHz)
     - Kvco (MHz/V)
   * - slow_hot (ss, 1.08 V, 85 C, wcs)
     - 364.3
     - 445.5
     - 0.437
     - 23.71 to 28.07
   * - fast_hot_low (ff, 1.08 V, 85 C, bcs)
     - 369
     - 434.1
     - 2.822
     - 24.36 to 27.11
   * - fast_cold (ff, 1.32 V, 0 C, bcs)
     - 372.1
     - 436
     - 3.898
     - 26.04 to 26.72

At the crossings the worst I/Q phase error is 1.13 degrees over 20 samples
(ff, 1.32 V, 85 C with the passives wcs), the slowest bias start-up is
0.2643 us (slow_hot), and the phase-noise estimate is -103.4 to
-104.8 dBc/Hz at the two slow crossings with cap_cmim bcs, where 402 MHz
falls on code 0 or 1. The wake-up bench at fast_hot_low settles in 0.176 us
at 0 C and 0.154 us at 85 C.

Quadrature filter
~~~~~~~~~~~~~~~~~

The configuration ``signoff/ppf.toml`` runs the I/Q bench with the
extracted filter on the schematic core. Over 20 mismatch samples at tt the
phase error is 0.9295 to 1.219 degrees in the clean-clone CI run of
840bbc6, against at most 4 degrees. With the extracted core as well, in
the whole-macro configuration, the same run reads 0.8323 to 1.14 degrees.

Phase noise
~~~~~~~~~~~

The phase-noise figure is an estimate at 160 kHz from the carrier, taken at
402 MHz and at 405 MHz with the code and VCTRL that the bench finds at each
corner and temperature, and the worse of the two is reported. It is
Leeson's form, with the tank's parallel resistance, the excess-noise factor
of the pairs and the flicker corner taken from ``.noise`` at the balance
point and the amplitude from a transient, to which four FM terms are added
(``scripts/phase_noise_figures.py``).

The table splits the estimate into its terms. The Leeson part is divided
into the tank's own noise, the excess of the pairs, the tail noise near
2 f0 and the flicker share, in the proportions in which the estimate adds
them. The flicker share is the whole white noise raised by the flicker
corner of the pairs, which is why it dominates. The tail term near 2 f0
leaves out the shunting of the tail capacitor and is an upper bound.

The tail pushing term is the tail's current noise at 160 kHz through the
measured pushing. The bench takes that noise from a copy of the tail whose
gate is driven by a second bias cell with PD low and the bypass open, so
every device, resistor and capacitor of the bias cell and its filter is in
the ``.noise`` run. The filter resistor RF is the largest part of the bias
chain, 11% to 31% of the tail's noise power, and the mirror devices MP1
and MP2 follow with 1% to 3% each; the tail device's own noise is most of
the rest. The push term lies 4.3 dB (fast_hot, 0 C) to 15.9 dB (slow_cold,
0 C) below the Leeson part, against the project's aim of 6 dB, which is
missed at fast_hot and 0 C. The varactor bias term is the noise of VB from
the source as built (13 to 19 nV/rtHz at 160 kHz) through the Kvco of VB,
which the bench measures with a small pull on the source's input (-13 to
-43 MHz/V). The terms were computed by ``tools/datasheet_plots.py`` from
the phase_noise ``post.log`` files of the clean-clone CI run of 840bbc6,
with vco_core and ppf extracted. All values are in dBc/Hz.

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 7 7 7 7 7 7 8 7

   * - Corner, temperature
     - Carrier (MHz)
     - Total
     - Tank
     - Active pairs
     - Flicker
     - Tail near 2 f0
     - Tail pushing
     - Varactor bias
     - Varactor gate resistors
     - VCTRL
   * - tt, 0 C
     - 405
     - -102.2
     - -120.4
     - -116.2
     - -104.2
     - -116.0
     - -110.0
     - -114.0
     - -120.0
     - -117.5
   * - tt, 85 C
     - 402
     - -102.4
     - -120.4
     - -116.3
     - -104.0
     - -115.8
     - -111.7
     - -114.5
     - -121.7
     - -119.2
   * - slow_cold, 0 C
     - 405
     - -101.9
     - -118.5
     - -115.4
     - -103.8
     - -114.1
     - -119.1
     - -111.2
     - -117.3
     - -115.2
   * - slow_cold, 85 C
     - 405
     - -101.7
     - -118.6
     - -115.6
     - -103.7
     - -113.9
     - -114.0
     - -110.9
     - -118.2
     - -116.3
   * - fast_hot, 0 C
     - 405
     - -102.2
     - -121.7
     - -116.7
     - -104.3
     - -116.8
     - -108.4
     - -115.4
     - -121.7
     - -118.5
   * - fast_hot, 85 C
     - 402
     - -102.4
     - -121.6
     - -116.8
     - -104.1
     - -116.8
     - -110.4
     - -115.4
     - -122.7
     - -119.4

The VCTRL term is the noise of the bench's 10 kohm source resistance
behind 100 pF. In your transmitter the noise of the loop filter takes its
place.

.. figure:: images/phase_noise_breakdown.png

   The same terms as bars, from the clean-clone CI run of 840bbc6 with
   vco_core and ppf extracted and the other blocks from their schematics.

Wake-up
~~~~~~~

The wake-up bench takes its operating point with PD high, which is a
power-down of any length, and releases PD at 30 ns. It runs code 0 with
VCTRL at VDD/2 and at VDD/4, and code 7 with VCTRL at VDD/2 and at
3 VDD/4. A seeded random current sized from the tank's own noise starts
the oscillation. Each case also runs from the operating point with PD low,
the state in which the macro transmits, and that run gives the settled
carrier and the final amplitude. The bench reports the slowest amplitude
settling and the largest carrier error from 2.5 us after PD falls. A
second bench steps the code from 3 to 4 and from 4 to 3 with VCTRL at
VDD/2 and reads the carrier 1.28 us after the step.

.. list-table:: Wake-up and carrier error, clean-clone CI run of 840bbc6 (MHz unless stated)
   :header-rows: 1
   :widths: 16 12 10 10 10 10 10 10 10

   * - Corner
     - Amplitude settled (us)
     - Code 0, VDD/2
     - Code 0, VDD/4
     - Code 7, VDD/2
     - Code 7, 3 VDD/4
     - Tail gate (mV)
     - Step 3 to 4
     - Step 4 to 3
   * - tt, 0 C
     - 0.616
     - 0.347
     - 0.060
     - 0.129
     - 0.521
     - 1.33
     - 0.397
     - 0.389
   * - tt, 85 C
     - 0.535
     - 0.040
     - 0.058
     - 0.334
     - 0.492
     - 2.43
     - 0.047
     - 0.047
   * - slow_cold, 0 C
     - 1.341
     - 0.665
     - 0.532
     - 0.386
     - 0.681
     - 0.72
     - 0.560
     - 0.539
   * - slow_cold, 85 C
     - 0.820
     - 0.242
     - 0.329
     - 0.156
     - 0.558
     - 2.31
     - 0.205
     - 0.207
   * - fast_hot, 0 C
     - 0.422
     - 0.084
     - 0.169
     - 0.050
     - 0.345
     - 1.13
     - 0.160
     - 0.127
   * - fast_hot, 85 C
     - 0.400
     - 0.142
     - 0.177
     - 0.341
     - 0.342
     - 2.12
     - 0.084
     - 0.099

The tail-gate column is the largest error of the tail gate against its
settled value when the bias cell's bypass opens. After a long power-down
the carrier error exceeds the project's 0.25 MHz at every corner and
temperature, and after a code step at tt and at slow_cold, both at 0 C.
These stand in ``signoff/pending``.

.. figure:: images/wakeup.png

   Differential tank voltage after PD falls at tt, 1.20 V and 0 C, from
   the wakeup bench of the clean-clone CI run of 840bbc6, with vco_core and
   ppf extracted and the other blocks from their schematics. The shaded
   bands are the final amplitude plus and minus 10%. The amplitude settles
   0.6164 us after PD falls from code 0 at VDD/4 and 0.5352 us from code 7 at 3 VDD/4.

Comparator offsets
~~~~~~~~~~~~~~~~~~

The comparators are not trimmed. ``make offsets`` measures the trip point of
each comparator against its own reference tap over 20 fixed-seed mismatch
samples on the schematic. The figures below are those of Comparator offsets
(doc/comparator_offsets.rst), written by that run on 2026-12-25. The offset
is VCTRL at the trip, averaged over a rising and a falling ramp, minus the
tap voltage.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Comparator
     - Corner
     - Mean (mV)
     - Sigma (mV)
     - 3 sigma (mV)
   * - strongarm_n, upper edge
     - tt
     - 3.46
     - 9.87
     - 29.61
   * - strongarm_n, upper edge
     - slow_cold
     - 1.56
     - 8.20
     - 24.59
   * - strongarm_p, lower edge
     - tt
     - -5.19
     - 7.54
     - 22.61
   * - strongarm_p, lower edge
     - slow_cold
     - -3.39
     - 6.08
     - 18.23

An offset moves the edge at which cal_fsm steps the code, and only the part
beyond the margin between the two windows narrows a cluster. Design review
(doc/design_review.rst), "Comparator offset against the cluster overlap",
compares these offsets with the cluster overlaps.

Layout
~~~~~~

Only vco_core (298 x 341 um) and ppf (63 x 70 um) are drawn. The pictures
are written by ``tools/layout_png.py`` from ``build/gds/vco_core.gds`` and
``build/gds/ppf.gds``.

.. figure:: images/vco_core_layout.png

   vco_core layout.

.. figure:: images/ppf_layout.png

   ppf layout.

Real-number model
~~~~~~~~~~~~~~~~~

``model/fariq.sv`` models the macro in SystemVerilog with ``real`` values,
for a frequency loop to be built around it. It has the macro's ports, with
VDD, VSS and VCTRL as reals, and three ports of its own: ``temperature``
(in, C), ``frequency`` (out, Hz) and ``amplitude`` (out, differential peak
volts). TP and TN have no port, because the coil is part of the model.
The outputs toggle as square waves at the tank frequency, Q a quarter
period after I, from the time the amplitude reaches 10% of its final value
after PD falls. The model contains cal_fsm's RTL, the comparators as
thresholds at VDD/4 and 3 VDD/4 sampled on the falling CAL_CLK edge (the
parameters OFFSET_HIGH and OFFSET_LOW shift them), and a power-on reset at
0.875 V rising and 0.775 V falling.

The tank capacitance with the coil's parallel-equivalent 23.2 nH is

.. math::

   C = C_{code}(x, T) + n_{FSK}\,C_{FSK}(T),
   \qquad f = \frac{1}{2\pi\sqrt{L C}}

where x runs from 0 at VL to 1 at VH. C_code is the cluster curve of the
present code, a monotone cubic (Fritsch and Carlson) through its
capacitance at the knots x = 0, 1/6, 7/12, 5/6 and 1. Beyond VL and VH it
continues on straight lines with its end slopes. Each knot value and
C_FSK is fitted at 0, 42.5 and 85 C, and the model takes the parabola
through the three at its ``temperature``. Each code has a curve of its
own because the varactor's edge changes shape from code to code. In the
model bench's fit at tt and 0 C the tank capacitance at x = 7/12 has
covered 89% of its fall from VL to VH at code 0 and 82% at code 7.

The built-in parameters are the model bench's fit at tt, written into
``model/fariq.sv`` by ``tools/model_defaults.py`` from the
``fariq_params.txt`` of ``signoff sim signoff/fariq.toml model --corner
tt`` on the circuits of commit d5d2284 (extracted core and filter,
schematic bias). In the clean-clone CI run of 50436fa the model with its
built-in parameters was within 0.1384 MHz of the transistors at every
point of the model bench at tt, and 0.10, 0.02 and 0.01 MHz off at codes
0, 3 and 7 with VCTRL at VDD/2 and 27 C (row model_defaults, at most
1 MHz). To use another corner's fit, pass the ``fariq_params.txt`` of
that corner's model run with ``+fariq_params=FILE``.

The ``model`` bench fits the parameters at each corner from transient runs
of the extracted core with its bias and filter (the tuning bench's
fixture), each from its own operating point, then compares the model with
six further transistor points away from the knots (codes 1, 4 and 6 at 0
or 85 C, and codes 0, 3 and 7 at VDD/2 at the corner's own temperature),
and closes a charge-pump loop around the
model with CAL_CLK as the reference (about 3.14 MHz, divider 128 or 129),
whose divider and phase detector start together on the first reference
edge after the core oscillates. From VCTRL at 0 and at VDD/2 the loop calibrates once at 0 C on
403.35 MHz and then wakes on each of the ten channels from 402.15 to
404.85 MHz at 0 C and then at 85 C. A channel is landed when the last 16
of 200 reference cycles all see the frequency within 1 ppm and VCTRL
inside the comparator window. The clusters fall by about 10 MHz from 0 to
85 C, so the first wake-up at 85 C stores a step and the next one lands;
the table counts these second wake-ups. The bench prints each channel
whose first wake-up did not land, with the temperature of the wake-up
before it. At tt in the clean-clone CI run of 50436fa these are
402.15 MHz at 85 C from each of the two starts, each after a wake-up at
0 C.

At a fixed code and VCTRL the carrier falls by 80 to 204 kHz/K from 0 to
85 C over the codes, window edges and corners (drift tables in
doc/kvco.rst, from the extracted core). At tt code 3 falls 11.7 MHz at
VL over that range, more than the 9.3 MHz from code 3 to code 4. After a temperature step of that size
since the last wake-up, expect the first wake-up to end with VCTRL at a
rail and the next one to land on the neighbouring code.

.. list-table:: Model bench, clean-clone CI run of 50436fa (model against the extracted core, bias from its schematic)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Largest model error at the six check points (MHz), specification at most 1
     - 0.139
     - 0.152
     - 0.163
   * - Channels missed of 40 (two starts, ten channels, 0 and 85 C), specification 0
     - 0
     - 0
     - 2
   * - Channels that needed a second wake-up
     - 2
     - 2
     - 6
   * - Code at the end of the calibration at 403.35 MHz, 0 C
     - 3
     - 3
     - 3
   * - Wake-up delay to 10% amplitude, code 0 at VL, 0 C (ns)
     - 405.1
     - not started within the 800 ns record
     - 253.7
   * - FSK capacitance of one bit, 0 C (fF)
     - 2.80
     - 3.36
     - 2.48

The two misses at fast_hot are 404.55 MHz at 0 C from each start. The
channel lies at the top of code 3, where the fitted curve, like the
transistors, rises only 1.4 MHz/V over the last 45 mV below VH. The loop,
designed for 25 MHz/V, settles so slowly there that it is still 10.5 ppm
off with VCTRL at 0.944 V after its second wake-up. That miss stands in
``signoff/pending``.

Logic bench and reset test
~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/logic.py`` runs two Icarus testbenches around the model with its
default parameters. In the clean-clone CI run of 9b68a1b the cal_fsm bench
(``benches/logic_tb.sv``) passed every case with no failure
(logic.failures = 0), and the reset test (``benches/logic_reset_tb.sv``)
found no unknown output after reset (logic.reset_unknowns = 0).

.. list-table:: Cases of the cal_fsm bench
   :header-rows: 1
   :widths: 40 60

   * - Case
     - What it checks
   * - below_window_at_code_0, above_window_at_code_7
     - VCTRL beyond the window walks the code to 0 or 7, where it stays with
       DONE.
   * - pd_mid_wait, pd_between_samples, pd_after_step, pd_before_done
     - PD in a wait, around a decision, after a step and before DONE, each
       with CAL_CLK running and stopped: CODE and DONE hold, and the wait
       restarts on release.
   * - cal_clk_stopped_in_calibration
     - Nothing changes while CAL_CLK stops, and calibration goes on when it
       runs again.
   * - reversal_limit
     - A second change of direction ends calibration with DONE.
   * - gap_between_clusters
     - Comparator offsets that leave no code with VCTRL in the window end
       calibration after one reversal, without cycling.
   * - later_wakeup_stores_step
     - A later wake-up stores its step, keeps CODE, and the next wake-up
       applies it on its third CAL_CLK edge.
   * - cal_clk_50mhz, cal_clk_1mhz
     - A full calibration at both ends of the clock range.

The planted fault ``tests/faults/no_reversal_limit.patch`` removes the
reversal limit, and the bench fails on it.

Physical design of cal_fsm
~~~~~~~~~~~~~~~~~~~~~~~~~~

``flow/run_flow.py`` takes cal_fsm through the stock OpenROAD-flow-scripts
flow on ihp-sg13g2 with a 50 MHz clock and a 5% timing derate, at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. In the
clean-clone CI run of 9b68a1b it gave 118 cells (2050 um2 of cell area) on
a 142 x 146 um die, and detailed routing ended with no violation.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - slow
     - fast
     - Specification
   * - Worst setup slack (ns)
     - 8.444
     - 9.403
     - at least 0
   * - Worst hold slack (ns)
     - 0.394
     - 0.134
     - at least 0

Regenerating the plots
----------------------

The three plots are written from the run folder of the whole-macro
configuration, with the name of the run that made it, for example::

    python3 tools/datasheet_plots.py build/signoff/fariq --run "clean-clone CI run of 840bbc6"

The script stops with a message and draws nothing when a file or a figure
it needs is missing or does not agree with the sums printed beside it.
