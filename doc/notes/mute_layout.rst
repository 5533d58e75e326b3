Drawn RF mute
=============

The mute is drawn as a cell of its own, 45.8 um by 60.3 um (2,760 um2).
The two port shunts sit side by side along the top edge, which faces the
port. The rf_n shunt is drawn right of the vertical axis, and the rf_p shunt
is its mirror image. The transmission gate and the mute inverter are stacked
on the axis below them, bottom up: gate NMOS, gate PMOS, inverter PMOS and
inverter NMOS. Their tracks leave on met2 to met3 spines in one channel on
each side. The channels are mirrored, and ``gate_p`` and ``gate_n`` are the
outermost spines, so each RF gate leaves on its own side.

.. image:: ../rf_mute.png

========== ======== ===============================================
pin        layer    place
========== ======== ===============================================
rf_p, rf_n met4     plate over each shunt, out to the top edge
gate_p     met3     outer left spine, bottom edge
gate_n     met3     outer right spine, bottom edge
mute       met3     left channel, bottom edge
vdd, vss   met3     left channel, bottom edge
========== ======== ===============================================

Each shunt is one row of 40 fingers of 8 um with its p-taps on ``vss``. The
drains go up on met1 stubs, each with three via1, to a 1 um met2 track. A
met4 plate covers the whole track through via2 and via3 arrays and runs on
over the source tap to the edge, so the port current drops straight to each
drain stub without running along the track. The sources land on a 1.6 um tap strip that is
doubled on met3, and the two taps are joined across the axis between the
rows' own straps. Extraction is capacitance only, so the wire resistance in
series with the 2 ohm shunts was estimated from sheet resistances instead:
about 0.12 ohm a side along the source tap, and far less in the port plate.

Each device of the transmission gate is two diffusion islands that start on
opposite nets, so ``gate_p`` and ``gate_n`` carry the same junction area.

Off capacitance
---------------

Taken at tt and 900 MHz with the mute off, the port nodes at 0 V and the RF
gates at 1.17 V, on the mute alone.

============================== ========= =========
node                           schematic extracted
============================== ========= =========
rf_p (and rf_n), to everything 229.6 fF  303.3 fF
gate_p, to everything          51.0 fF   88.1 fF
between gate_p and gate_n      0.06 fF   21.9 fF
============================== ========= =========

At the port, 70 fF of the 74 fF that extraction adds is to ``vss``, mostly
between the drain and source columns inside each shunt, and 5 fF is to
``mute``. ``gate_p`` carries 15.4 fF of wiring to other nets and ``gate_n``
12.0 fF, because only the left channel's spines run down to the pins.

S11
---

S11 at 900 MHz of the whole mixer with the extracted core, and the mute as
schematic or extracted. The last row is the slow and hot crossing (ss, 85 C,
1.62 V, high resistors).

============== ========= =========
corner         schematic extracted
============== ========= =========
tt             -18.91 dB -16.42 dB
ss_cold        -13.73 dB -12.14 dB
ff_hot         -22.38 dB -25.68 dB
ss at 85 C     -13.18 dB -11.51 dB
============== ========= =========

Mute depth
----------

The start-up bench with the drawn mute and no mismatch gave a fall of the
45 MHz IF tone of 42.7 dB at tt, 40.3 dB at ss_cold and 44.9 dB at ff_hot.

Design failures
---------------

Overlapping via2 cuts
~~~~~~~~~~~~~~~~~~~~~

The first DRC run failed via2.1a and via2.2 at the inner end of each shunt.
The met3 layer over the source tap started on the tap's strap, so its via2
array fell across the strap's own array. The met3 now starts at the strap's
outer edge.

S11 with the gate short at full width
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the gate short drawn at the schematic's 160 um PMOS and 40 um NMOS, S11
was -13.31 dB at tt, -10.27 dB at ss_cold and -18.71 dB at ff_hot, and
-9.67 dB at the slow and hot crossing. The input turned inductive
(+67 ohm against +47 ohm with the schematic mute at ss_cold).

The cause is 38.4 fF between ``gate_p`` and ``gate_n``, which the schematic
does not have. The source and drain columns of each finger (li1 and met1
over the whole 10 um finger) face each other across the gate, about
0.19 fF per um of device width. Removing that one capacitor from the
extracted netlist gave -12.38 dB at ss_cold, while removing every other
capacitor of the gate nets gained only 0.38 dB.

The coupling could not be drawn away. With the ``gate_n`` columns of the
PMOS taken up on met2 over short met1 pads, it fell only from 29.5 fF to
24.8 fF, and a wider finger pitch adds about as much junction capacitance as
it saves. The devices were narrowed instead. The trials at ss_cold were:

============ ============ ========== ==========
PMOS         NMOS         ss_cold    ss at 85 C
============ ============ ========== ==========
160 um       40 um        -10.27 dB  -9.67 dB
160 um       20 um        -10.79 dB  -10.17 dB
120 um       40 um        -11.04 dB  -10.42 dB
100 um       40 um        -11.53 dB  -10.90 dB
120 um       20 um        -11.61 dB  -10.98 dB
80 um        40 um        -11.89 dB  -11.26 dB
100 um       20 um        -12.14 dB  -11.51 dB
80 um        20 um        -12.52 dB  -11.90 dB
============ ============ ========== ==========

We kept a 100 um PMOS and a 20 um NMOS, the widest of the pairs tried that
holds -12 dB at ss_cold. At tt the mute depth fell from 46.1 dB at full width to 42.7 dB,
and the conversion gain of that run rose from 12.08 dB to 12.58 dB.

Run folders
-----------

All under ``build/work/mute/``:

- ``s11_tt``, ``s11_ss_cold``, ``s11_ff_hot``, ``s11_ss_hot``: the drawn mute.
- ``base2_s11_*``: the same with the schematic mute.
- ``v1_s11_*``, ``exp_*``: the full-width gate short, and its extracted
  netlist with capacitors taken out.
- ``probe/``: the width trials and the PMOS-alone extractions.
- ``offcap_final_tt``, ``offcap_final_tt_sch``: off capacitance.
- ``st1/run_tt``: start-up at full width. ``probe/p100n20/startup_tt`` and
  ``st2/run_ss_cold``, ``st2/run_ff_hot``: start-up at the drawn widths.

The sign-off run of the mute's own configuration is in
``build/signoff/rf_mute/``.
