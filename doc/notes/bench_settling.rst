Bench records taken before the LO settled
=========================================

Symptom
-------

The first ``conversion`` bench gave 10.9 dB at tt, while the ``startup``
bench measured 9.9 dB on the same circuit after its own calibration.

Cause
-----

Each ``conversion`` level started from an operating point with the LO at
0 V and was recorded 60 ns later. The LO shifts the DC operating point
(see the note on the tail current with the LO running), and that shift
takes longer than 60 ns, so the records saw a tail current that had not
yet fallen to its final value.

Fix
---

The five levels now run in one transient. The lowest level settles for
240 ns with the LO on, and every later step for 60 ns. The ``power`` bench
also settles for 240 ns. The gain record of the ``noise`` bench settles for
100 ns, by which its gain has moved to within 0.001 dB of its value at
240 ns.
