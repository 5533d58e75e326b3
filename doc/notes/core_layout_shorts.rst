Shorts met while routing the core
=================================

The core's rows leave on met2 tracks to vertical met3 spines in two
channels beside the column, and the blocks outside the channels (resistors,
MIMs) reach the spines on met4.

Symptom
-------

The first LVS runs of the drawn core reported ``gate_p`` and ``gate_n``
shorted, and then both degeneration resistors with the two ends on one net
(``sp`` joined to ``src_p``, ``sn`` to ``src_n``).

Cause
-----

The far head of each RF gate bias bar sat under C_ex, so its met4 pad
touched the top plate, which joined both gates to ``vb_rf``. The met4 wire
from the bottom plate of C_ex to the ``sp`` spine crossed the outer end of
the li1 resistor, which was stacked up to met4 over its whole contact area.

Fix
---

C_ex is placed beyond the bias bar's outer head. Each end of the li1
resistor is stacked to met3 over its full area but reaches met4 only on one
third (the ``sp`` end at the bottom, the ``src_p`` end at the top), and the
C_ex bottom-plate wire runs at the height of the ``sp`` wire, so the wires
cross the other end on met4 without touching it. Rows with no gate net (the
DAC's dummy rows) also put their bottom tap one track below the gate heads,
which cleared poly.5 and li.3 there.
