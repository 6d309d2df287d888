Crossed corners
===============

The four locked corners put process, supply and temperature together in the worst way for most
blocks, but not for every one. sweeps/crossed.toml adds the crossings that the specification's
ranges allow: the skewed processes (sf, fs) at 1.71 V and -40 C and at 1.89 V and 85 C, slow
transistors with low resistors and capacitors, fast transistors with high ones, and fast
transistors at 85 C with 1.71 V. Each block's shortest bench ran once at each of them, outside
CI, with the commands of ``make crossed`` (here three at a time) on 2026-12-21, on the design of
commit fbbc3bb (the correction delivered from VCM and the analog held down in reset). The runs
that started last took the clock driver of commit 7c99239, whose smaller clock gate moved no edge
of the clock bench by more than 0.3 ps. The ring amplifiers are extracted from their layout and
every other block is a schematic. No mismatch was applied.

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
     - 50.4 MHz, 92.7 degrees
     - 3.51 % (missed)
     - -2.74 % (missed)
     - 2.08 ns
     - 3.3 mV
   * - fs, 1.71 V, -40 C
     - 114 MHz, 86.3 degrees
     - 0.51 % (missed)
     - -0.90 %
     - 1.78 ns
     - 0.8 mV
   * - sf, 1.89 V, 85 C
     - 189 MHz, 86.3 degrees
     - 0.0037 %
     - -0.47 %
     - 1.69 ns
     - 0.8 mV
   * - fs, 1.89 V, 85 C
     - 219 MHz, 85.5 degrees
     - 0.0011 %
     - -0.57 %
     - 1.59 ns
     - 0.3 mV
   * - ss, 1.71 V, -40 C, R and C low
     - 90.3 MHz, 61.1 degrees
     - 0.66 % (missed)
     - -1.47 %
     - 2.13 ns
     - 3.3 mV
   * - ss, 1.71 V, 85 C, R and C low
     - 192 MHz, 76.1 degrees
     - 0.0058 %
     - -0.50 %
     - 2.19 ns
     - 1.3 mV
   * - ff, 1.89 V, 85 C, R and C high
     - 168 MHz, 92.2 degrees
     - 0.0068 %
     - -0.60 %
     - 1.47 ns
     - 0.3 mV
   * - ff, 1.71 V, 85 C
     - 141 MHz, 89.3 degrees
     - 0.0035 %
     - -0.60 %
     - 1.76 ns
     - 0.3 mV

What failed:

- Settling at 18 ns misses at each crossing at -40 C: sf (3.51 %), fs (0.51 %) and
  ss with low R and C (0.66 %). The held residue creeps there as it does at ss_cold, and with slow
  NMOS (sf) the settled loop crosses over at only 50.4 MHz.
- The gain misses at sf, -40 C (-2.74 %), where the residue has not settled by the read, and at
  ss, -40 C with low R and C it is -1.47 %, within 0.03 % of the row.
- The loop margin, the handover and the thresholds hold at every crossing. The least phase
  margin (61.1 degrees) is at ss, -40 C with low R and C.

Against the runs of 2026-12-20 (commit 285b296, the correction that integrated in P1 and drove
its capacitors in P2), the new correction moves settling little at the crossings (sf, -40 C
3.44 % to 3.51 %, fs, -40 C 0.53 % to 0.51 %, ss with low R and C 0.62 % to 0.66 %), and the gain
at sf, -40 C from -2.16 % to -2.74 % and at ss with low R and C from -1.45 % to -1.47 %. The
correction is now complete at the read, so what is left at the cold crossings is the ring
amplifier's own creep, as at ss_cold. The cold misses follow the settling miss at ss_cold, so
they stand with the settling row in signoff/pending, and the gain miss at sf, -40 C stands under
the crossed configuration's own key there.
