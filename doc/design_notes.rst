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
   the window centre at all three corners, so the next step is a
   supply-independent reference for the varactor gates.

Logic and benches
-----------------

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
