Balance of the paired nets in the drawn core
============================================

The core is drawn mirror-symmetric about a vertical axis with the p side on
the left. Its rows leave on met2 tracks to met3 spines in a channel on each
side, and the paired nets (``gate``, ``sp``/``sn``, ``src``, ``drain``,
``lop``/``lon``, ``if``) sit at mirrored places in the two channels.

Symptom
-------

In the first assembly the extracted capacitance to vss differed by 40% on
``drain_p`` against ``drain_n``, by 14% on the IF pair and by 13% on
``lop`` against ``lon``, although every pair's devices were interleaved.

Cause
-----

- The spines of a pair sat at different places in the two channels, and
  ``if_p`` and ``if_n`` left the core from one channel.
- The quad was one row, so ``drain_n`` and ``lon`` always had the outermost
  track next to the vss tap.
- The MIMs on the right were drawn unmirrored, with their met3 tab towards
  the channel instead of towards the ring.
- A bias spine that crosses the wire of only one IF node (``nbias`` and
  ``vdd`` ran up the right channel alone) takes about 2 fF of that node's
  capacitance to vss in Magic's extraction and hands it to the bias net.

Fix
---

- The paired spines take one order on both sides, and each side's own bias
  nets run inside them, padded to the same width. ``vb_rf``, ``vb_lo``,
  ``vdd`` and ``nbias`` have a spine on both sides, joined through the row
  tracks rather than by met4 across the column.
- The quad is split into two rows. The upper one swaps the drains and IF
  nodes and reverses its track order, so each net of a pair holds each track
  position once.
- The right-hand MIMs are drawn as mirror images of the left-hand ones.
- The loads take ``if_p`` on their left heads and ``if_n`` on their right
  heads, and both IF spines rise to the top edge either side of the axis.
  The trim DAC's rows sit right of them and its channel left, so every DAC
  track crosses both IF spines.

After the change every pair agrees within 1.5%, both in capacitance to vss
and in the total of its coupling capacitors.
