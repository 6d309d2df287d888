Crossed corners
===============

The four locked corners put process, supply and temperature together in the worst way for most
blocks, but not for every one. sweeps/crossed.toml adds the crossings that the specification's
ranges allow: the skewed processes (sf, fs) at 1.71 V and -40 C and at 1.89 V and 85 C, slow
transistors with low resistors and capacitors, fast transistors with high ones, and fast
transistors at 85 C with 1.71 V. Each block's shortest bench ran once at each of them, outside
CI, with the runs of ``make crossed`` (here six at a time) on 2026-12-20, on commit 285b296. The
ring amplifiers are extracted from their layout and every other block is a schematic. No mismatch
was applied.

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
     - 52.6 MHz, 93.4 degrees
     - 3.44 % (missed)
     - -2.16 % (missed)
     - 2.08 ns
     - 3.5 mV
   * - fs, 1.71 V, -40 C
     - 118 MHz, 85.3 degrees
     - 0.53 % (missed)
     - -0.94 %
     - 1.78 ns
     - 0.5 mV
   * - sf, 1.89 V, 85 C
     - 195 MHz, 87.0 degrees
     - 0.0013 %
     - -0.47 %
     - 1.69 ns
     - 0.5 mV
   * - fs, 1.89 V, 85 C
     - 226 MHz, 86.0 degrees
     - 0.00053 %
     - -0.57 %
     - 1.59 ns
     - 0.5 mV
   * - ss, 1.71 V, -40 C, R and C low
     - 92.4 MHz, 59.7 degrees
     - 0.62 % (missed)
     - -1.45 %
     - 2.13 ns
     - 3.5 mV
   * - ss, 1.71 V, 85 C, R and C low
     - 198 MHz, 76.1 degrees
     - 0.014 %
     - -0.51 %
     - 2.19 ns
     - 1.5 mV
   * - ff, 1.89 V, 85 C, R and C high
     - 174 MHz, 93.2 degrees
     - 0.0051 %
     - -0.60 %
     - 1.47 ns
     - 0.5 mV
   * - ff, 1.71 V, 85 C
     - 145 MHz, 90.0 degrees
     - 0.0019 %
     - -0.60 %
     - 1.76 ns
     - 0.5 mV

What failed:

- Settling at 18 ns misses at each crossing at -40 C: sf (3.44 %), fs (0.53 %) and
  ss with low R and C (0.62 %). The held residue creeps there as it does at ss_cold, and with slow
  NMOS (sf) the settled loop crosses over at only 52.6 MHz.
- The gain misses at sf, -40 C (-2.16 %), where the loop gain at 1 MHz falls to 33 dB.
- The loop margin, the handover and the thresholds hold at every crossing. The least phase
  margin (59.7 degrees) is at ss, -40 C with low R and C.

Against the run of the previous ring amplifier (commit 2ffb1ba), the present one mends ss with low
R and C (3.35 % to 0.62 % settling, -2.97 % to -1.45 % gain) and ff at 1.71 V (gain -1.5002 % to
-0.60 %), but loses sf and fs at -40 C (0.81 % to 3.44 % and 0.18 % to 0.53 % settling, and sf's
gain from -1.24 % to -2.16 %). The cold misses follow the settling miss at ss_cold, so they stand
with the settling row in signoff/pending, and the gain miss at sf, -40 C stands under the crossed
configuration's own key there. The crossings should be run again once the cold settling is mended.
