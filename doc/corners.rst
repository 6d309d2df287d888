Crossed corners
===============

The four locked corners put process, supply and temperature together in the worst way for most
blocks, but not for every one. sweeps/crossed.toml adds the crossings that the specification's
ranges allow: the skewed processes (sf, fs) at 1.71 V and -40 C and at 1.89 V and 85 C, slow
transistors with low resistors and capacitors, fast transistors with high ones, and fast
transistors at 85 C with 1.71 V. Each block's shortest bench ran once at each of them, outside
CI, with the commands of ``make crossed`` (here eight at a time) on 2026-12-21, on the design of
commit de9e8ec, the first with the next stage built from the stage's own cells. Two things have
changed since. Three mismatch runs hung in their transient operating point (sf at -40 C, and
both ff crossings), which is why the next stage's comparator front ends now sample VREFP and
VREFN in place of a ladder's taps (Design notes, section The stage on its real load), and those
three have not been run again. The runs also had the faster P1B driver that was later reverted,
so the clock and mismatch columns describe that driver, while the loop and threshold columns,
whose benches drive their phases from ideal sources, hold for the design as it is. The clock and
mismatch benches have not been rerun at the crossings on the final driver. The ring amplifiers
are extracted from their layout and every other block is a schematic. No mismatch was applied.

The benches, and what they hold:

- ``loop``: ring amplifiers, deadzone bias, MDAC in P2, correction and the next stage, AC at the
  settled bias.
- ``mismatch``: the residue path (logic, clock driver, MDAC, ring amplifiers, bias, correction)
  with one 1.2 V step pair and a D = 0 gain pair on the next stage, here at its nominal draw.
- ``clock``: the whole stage with its logic and the next stage, inputs at VCM, probing the
  phases at the switches' own gates.
- ``threshold``: the ladder and the six comparator slices, at the nominal draw.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop crossover, phase margin
     - Settling at 18 ns (limit 0.2 %)
     - Gain error (limit 1.5 %)
     - Handover (limit 1 ns), worst edge
     - Worst threshold error
   * - sf, 1.71 V, -40 C
     - 42.3 MHz, 83.3 degrees
     - not measured (operating point hung)
     - not measured
     - 2.03 ns, 174 ps
     - 3.3 mV
   * - fs, 1.71 V, -40 C
     - 67.6 MHz, 81.0 degrees
     - 0.0027 %
     - -0.54 %
     - 1.72 ns, 135 ps
     - 0.8 mV
   * - sf, 1.89 V, 85 C
     - 170 MHz, 83.1 degrees
     - 0.0085 %
     - -0.47 %
     - 1.63 ns, 147 ps
     - 0.8 mV
   * - fs, 1.89 V, 85 C
     - 199 MHz, 80.8 degrees
     - 0.0029 %
     - -0.57 %
     - 1.53 ns, 154 ps
     - 0.3 mV
   * - ss, 1.71 V, -40 C, R and C low
     - 59.8 MHz, 62.2 degrees
     - 0.141 %
     - -0.85 %
     - 2.06 ns, 167 ps
     - 3.3 mV
   * - ss, 1.71 V, 85 C, R and C low
     - 154 MHz, 68.6 degrees
     - 0.012 %
     - -0.51 %
     - 2.12 ns, 175 ps
     - 1.3 mV
   * - ff, 1.89 V, 85 C, R and C high
     - 154 MHz, 88.7 degrees
     - not measured (operating point hung)
     - not measured
     - 1.42 ns, 146 ps
     - 0.3 mV
   * - ff, 1.71 V, 85 C
     - 127 MHz, 84.9 degrees
     - not measured (operating point hung)
     - not measured
     - 1.70 ns, 165 ps
     - 0.3 mV

What failed and what is open:

- Every crossing that was measured meets settling and gain. The slowest, ss at -40 C with low R
  and C, reads 0.141 % at 18 ns, and fs at -40 C, which missed on the lumped load, reads
  0.0027 %.
- Settling and gain at sf, -40 C, the worst crossing on the lumped load (3.51 % and -2.74 %), are
  not measured on the real load, so they stay open in signoff/pending under the crossed
  configuration's key, as do both ff crossings.
- The loop margin, the handover, the edges and the thresholds hold at every crossing. The least
  phase margin (62.2 degrees) is at ss, -40 C with low R and C, and sf at -40 C has the lowest
  crossover (42.3 MHz).

On the lumped next stage (runs of commit fbbc3bb) settling missed at every crossing at -40 C:
sf 3.51 %, fs 0.51 % and ss with low R and C 0.66 %, and the gain missed at sf, -40 C (-2.74 %).
The real load took out the slow tail at fs and at ss with low R and C, as it did at ss_cold.
