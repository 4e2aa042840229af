Where a near read's energy goes
===============================

A near read costs the supply energy of a cycle in which port A reads a near register, less that of
an idle cycle. The energy bench (``signoff sim signoff/mbak.toml energy --corner tt``, about 70 CPU
seconds) splits it on the model bench's circuit: one bit column with the whole periphery, the other
15 columns as gate loads and wire on the shared lines. Every periphery block and every block of the
column has a supply of its own, and each of port A's lines (wordlines, decoder enable, pren_n,
pref_n, footn, footf, split, latch_clk) and the data pin sits behind a source in series at its
driver. A line's energy is vdd times the charge that its driver pushes into it, and a block's row is
its supply energy less the lines that it drives. The column's share counts for 16 columns, 13
reading a zero and 3 a one, which is the near energy word of the macro bench (81% zeros). Each
measured cycle follows one of its own kind, as in a stream of reads, so the decoder enable and the
address latches, which change only between an idle and a read cycle, cost nothing here.

The bench's total agrees with the model bench's near read energy on the same circuit. The macro
bench, which simulates all 16 columns and the logic, gives about 0.015 pJ more.

Table
-----

Energy of one near read in pJ at tt, each column from one run of the energy bench outside CI, on
the circuits of commits 2185de1, 718f0b6, acf6c0a and df99f04 in turn (the bench itself was added
after 2185de1, and its first run also dropped from spice/mbak.sp a wire estimate that the drawn far
segment already carried on its own control lines). "Signed off" is
the tree as signed off (far segment drawn at the 21.04 um pitch, near segment, read_out and write
driver schematic with estimated wire). "Drawn" is the column drawn at 8.1 um with every block of it
extracted, read_out and the write driver in their first drawings at 10 um. "Drivers" adds wordline
drivers, their gates and header sized to the drawn wordline. "Read out" is the tree as it stands:
read_out and the write driver redrawn at the column's pitch, with a smaller local clock pull-up in
read_out.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Group
     - Signed off
     - Drawn
     - Drivers
     - Read out
   * - wordline (16 columns of wire and read stack gates)
     - 0.257
     - 0.056
     - 0.055
     - 0.055
   * - decoder A, less its wordline
     - 0.093
     - 0.094
     - 0.060
     - 0.060
   * - read_ctrl A, less its lines
     - 0.118
     - 0.119
     - 0.119
     - 0.119
   * - pren_n line
     - 0.037
     - 0.048
     - 0.048
     - 0.048
   * - footn line
     - 0.051
     - 0.083
     - 0.084
     - 0.083
   * - latch_clk line
     - 0.061
     - 0.156
     - 0.156
     - 0.089
   * - near segments, 16 columns (bitline precharge, keeper)
     - 0.105
     - 0.098
     - 0.097
     - 0.097
   * - read_out A, 16 columns, less the pin
     - 0.106
     - 0.235
     - 0.236
     - 0.156
   * - data pins, 10 fF each
     - 0.046
     - 0.044
     - 0.045
     - 0.045
   * - clock_gen
     - 0.024
     - 0.025
     - 0.018
     - 0.017
   * - input latches
     - 0.027
     - 0.026
     - 0.025
     - 0.025
   * - every other block and line
     - -0.003
     - -0.004
     - -0.001
     - -0.001
   * - **near read**
     - **0.922**
     - **0.982**
     - **0.943**
     - **0.795**
   * - idle cycle, for reference
     - 0.894
     - 0.893
     - 0.801
     - 0.801

The narrow pitch took 0.20 pJ off the wordline, as planned, but the first read_out drawing gave back
more than half of it. Its latch clock crossed the column on Metal2 with 5.07 fF of wire a column,
against 1 fF estimated, and its local clock node carried 4 fF. The foot and precharge lines of the
near segment carry 2.4 and 1.45 fF a column, also above the estimate, and cost 0.043 pJ more than
on the signed-off tree. Resizing the wordline drivers to their new load saved 0.034 pJ in the
decoder, and redrawing read_out at the column's pitch 0.147 pJ in read_out and its clock line.

The three steps after the drawing are the three recorded attempts at the 0.8 pJ stretch target. The
macro bench, which simulates all 16 columns with the logic, gave 0.784 pJ for the last (pattern 4 at
tt, ``signoff sim signoff/mbak.toml macro --corner tt --at pattern=4``, a run of this tree outside
CI), so the stretch target is met on the drawn column.

What is left is spread out. read_ctrl's internal stages and output drivers, the near foot and
precharge lines and read_out's latch are each near 0.1 pJ, and the wordline is now under 0.06 pJ.
