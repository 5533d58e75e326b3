Quad gate bias headroom at ss_cold
==================================

The quad gates are biased from ``vb_lo``, which a PMOS mirror output feeds
into a diode-connected replica of one quad device.

Symptom
-------

With nfet_01v8 at L 0.15 in the quad, the gm/ID tables put the quad's Vgs
near 0.85 V at ss_cold (gm/ID 15, source at 0.5 V, plus body effect). That
places ``vb_lo`` near 1.45 V at 1.62 V, which leaves the PMOS source
0.17 V and drives it out of saturation.

Cause
-----

The stack under the quad (tail, RF pair) needs about 0.5 V, and the high
Vt of the short nfet_01v8 comes on top of it.

Fix
---

The quad uses nfet_01v8_lvt at L 0.45 (W 64 um, nf 8). Its Vgs at the same
current density is about 0.15 V lower, and the operating point puts
``vb_lo`` at 1.35 V at ss_cold, 1.62 V (scratch operating-point run of the
core, three corners), which leaves the PMOS 0.27 V. The RF pair stays on
nfet_01v8.
