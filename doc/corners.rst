Crossed corners
===============

The four locked corners put process, supply and temperature together in the worst way for most
blocks, but not for every one. sweeps/crossed.toml adds the crossings that the specification's
ranges allow: the skewed processes (sf, fs) at 1.71 V and -40 C and at 1.89 V and 85 C, slow
transistors with low resistors and capacitors, fast transistors with high ones, and fast
transistors at 85 C with 1.71 V. Each block's shortest bench ran once at each of them, outside
CI, with ``make crossed`` (here the same runs eight at a time) on 2026-12-20. The ring amplifiers
are extracted from their layout and every other block is a schematic. No mismatch was applied.

The benches, and what they hold:

- ``loop``: ring amplifiers, deadzone bias, MDAC in P2 and correction, AC at the settled bias.
- ``mismatch``: the residue path (logic, clock driver, MDAC, ring amplifiers, bias, correction)
  with one 1.2 V step pair and a D = 0 gain pair, here at its nominal draw.
- ``clock``: the logic and the clock driver with the next stage's sampling network.
- ``threshold``: the ladder and the six comparator slices, at the nominal draw.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop crossover, phase margin
     - Settling at 18 ns (limit 0.2 %)
     - Gain error (limit 1.5 %)
     - Handover (limit 1 ns)
     - Worst threshold error
   * - sf, 1.71 V, -40 C
     - 89 MHz, 68.4 degrees
     - 0.81 % (missed)
     - -1.24 %
     - 2.08 ns
     - 3.5 mV
   * - fs, 1.71 V, -40 C
     - 92 MHz, 69.8 degrees
     - 0.18 %
     - -0.92 %
     - 1.78 ns
     - 0.5 mV
   * - sf, 1.89 V, 85 C
     - 141 MHz, 76.3 degrees
     - 0.020 %
     - -0.88 %
     - 1.69 ns
     - 0.5 mV
   * - fs, 1.89 V, 85 C
     - 175 MHz, 73.6 degrees
     - 0.0020 %
     - -0.81 %
     - 1.59 ns
     - 0.5 mV
   * - ss, 1.71 V, -40 C, R and C low
     - 58 MHz, 49.3 degrees
     - 3.35 % (missed)
     - -2.97 % (missed)
     - 2.13 ns
     - 3.5 mV
   * - ss, 1.71 V, 85 C, R and C low
     - 105 MHz, 65.4 degrees
     - 0.025 %
     - -0.51 %
     - 2.19 ns
     - 1.5 mV
   * - ff, 1.89 V, 85 C, R and C high
     - 183 MHz, 82.8 degrees
     - 0.0053 %
     - -1.48 %
     - 1.47 ns
     - 0.5 mV
   * - ff, 1.71 V, 85 C
     - 165 MHz, 77.1 degrees
     - 0.0089 %
     - -1.5002 % (missed)
     - 1.76 ns
     - 0.5 mV

What failed:

- Settling at 18 ns misses at sf and ss at -40 C (0.81 % and 3.35 %), for the cause that makes it
  miss at ss_cold: the settled loop crosses over below 100 MHz at -40 C with slow NMOS.
- The gain misses at ss, -40 C with low R and C (-2.97 %) and, by 0.0002 %, at ff, 1.71 V, 85 C
  (-1.5002 %). Both follow the finite loop gain that makes the gain row miss at ss_cold and
  ff_hot, and fast transistors at the low supply lose the most loop gain.
- The loop margin, the handover and the thresholds hold at every crossing. The least phase
  margin (49.3 degrees) is at ss, -40 C with low R and C, close to ss_cold's 52.9 degrees.

No crossing showed a failure that the locked corners do not already show, so no crossed corner
has been added as a row. The misses stand with the settling and gain rows in signoff/pending,
and the crossings should be run again once the ring amplifier's gain and ss_cold bandwidth are
mended.
