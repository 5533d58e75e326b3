Balance point of the start-up bench
===================================

The ``startup`` bench prints the IF offset at code 32 with the LO at balance
(``offset_balance_mv``) beside the offset it records with the LO running
(``offset_before_mv``). Both must come from one mismatch draw, because the kit
draws mismatch in netlist order and another deck on the same seed gets other
draws.

Symptom
-------

With an ``op`` ahead of the transient in the same deck, the transient printed
"This VVP simulation has already run and can not be reused" and the SAR had
no ports, so ``done`` never rose.

Cause
-----

Icarus's ``libvvp`` runs a single simulation in a process. The operating
point already started it through ``d_cosim``, and ``reset`` does not reload
it.

Fix
---

The deck writes a copy of itself with ``balance`` set and its ``shell`` line
removed, and runs it in a second ngspice before the transient. The copy
solves the operating point and writes ``balance.raw``, which the deck loads
and checks (supply up, code 32, mute on) before it prints the figure. The
copy has the same seed and device order, so it gets the same draw: at tt,
sample 1, it gave -4.545 mV, as the failed single-process run had. Sources
carry their full DC value for the operating point and keep their 0 V ramps
in the transient, and two hold sources, 0 V in the transient, lift ``trim5``
and ``mute`` at the operating point.

The transient figures (cycles, offsets, gain, mute depth) of both tt samples
were unchanged to every printed digit.

=========  ===================  ==================
tt sample  offset_balance_mv    offset_before_mv
=========  ===================  ==================
1          -4.545               -8.757
2          +1.271               +0.879
=========  ===================  ==================
