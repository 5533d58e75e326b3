Noise estimate
==============

The mixer's SSB noise figure is estimated from ``.noise`` with the quad at
balance and its commutation taken as ideal. The estimate counts the
transconductor (with its match, coils, R_deg and gate bias) and the loads
(with the DAC), and leaves the quad's own devices out. The ``noise`` bench
prints it as ``nf_ssb_db``, which the specification's stretch row
``noise_figure`` holds to 12 dB at tt, ss_cold and ff_hot. Beside it the
bench prints a quasi-static average over the LO cycle that counts the quad,
run on the schematic core. That figure gates nothing.

The bench is a command bench (``kettlemixer.noise``). Its estimate runs on
the cells of the configuration, so in ``mixer.toml`` on the extracted core,
and its cycle decks run on the core's schematic files with the other cells
as the configuration supplies them.

Estimate with the quad at balance
---------------------------------

Both LO sources are 0 V at the operating point, so the quad sits at
balance. ``.noise`` is run twice with a single floating source across the
100 ohm port, and ngspice writes the density of every device:

- at the drains of the RF pair (900 MHz), ``v(drain_p, drain_n)``, and
- at the IF pins (45 MHz), ``v(if_p, if_n)``.

The quad is sorted out of both by model and terminal nets, never by
instance name, because the extracted netlist renumbers its devices. A quad
finger is an ``nfet_01v8_lvt`` with either diffusion terminal on an IF pin.
Magic writes drain and source in either order, and 16 of the extracted
quad's 32 fingers have the IF net as their source. The LO replica and the
dummies are also ``nfet_01v8_lvt`` but have no IF terminal, and the DAC's
switches touch the IF pins but are ``nfet_01v8``. The sort reads the
hierarchy from the deck that ran and its includes, resolves every terminal
to the top level, and matches each ngspice noise vector to the device whose
instance path holds it. The post fails unless:

- the sorted quad holds 4 x 64 um = 256 um of width,
- every quad device has a noise vector,
- every noise vector belongs to a device of the netlist, and
- the device densities add up to ngspice's total within 0.1%.

With F_tc the drain density less the quad's over the source resistors'
density, and S_load the IF density less the quad's,

    F = 2 (1 + (F_tc - 1) k) + S_load / (CG^2 k_B T R),   R = 100 ohm

where CG is the conversion gain from a -40 dBm transient of the same deck
(100 ns of settling, one IF period recorded). The factor 2 is the source
noise of the signal and the image, which the narrow-band match passes
alike. The fold factor k is pi^2/8, the value for a square-wave LO. The
quasi-static transfer of the cycle check below has a third harmonic of only
0.16 to 0.21 of its fundamental, which gives k of 1.03 to 1.04, so pi^2/8 is
an upper value and the estimate errs high by about 0.4 dB.

Cycle average on the schematic core
-----------------------------------

The cycle check counts the quad over one LO period. A transient of the
whole mixer with the LO on and the RF off gives the quad's two gate
waveforms, and 32 equal instants of the period after 30 ns of settling are
taken from it. The deck for the instants replaces ``vb_lo`` at each gate's
bias resistor with a source of its own (``vheld_lop``, ``vheld_lon``), so
the gates are held at each instant's values through their bias resistors,
as a DC LO would hold them. The extracted core has no place for those
sources, so this check runs on the schematic core, and its log says so.

At balance (both gates at the mean of the waveforms) the deck gives the
drain densities at 900 MHz, the IF densities at 45 MHz and the drain
impedance from a differential current injected at the drains. At each
instant it gives the IF densities and the transfer H_i from the injected
drain current to the IF at 45 MHz. Then:

- The drain noise of the RF path is white across the LO harmonics, so it
  folds to the IF as ``mean(|H_i|^2)`` times its own density, and the fold
  factor against one sideband of the fundamental H_1 is
  ``k = mean(|H_i|^2) / (2 |H_1|^2)``.
- The source's drain current density is its drain voltage density over the
  squared drain impedance, and ``|H_1|^2`` times it is the IF density of one
  sideband of the source, which stands for CG^2 k_B T R.
- The quad's IF density is averaged over the instants.
- The other devices' IF density is taken at balance. Off balance it also
  holds the RF path's own noise near 45 MHz passed straight through the
  frozen quad (10 to 19 times the balance value), which commutation
  cancels because the transfer's mean over the period is zero.

``nf_cycle_db`` uses the cycle's quad density, and ``nf_balance_ceiling_db``
the quad's density at balance over the whole cycle, both with F_tc from the
drains less the quad, so the RF path is counted once.

Known errors of the cycle check:

- The finite LO slope is left out. Each instant is a DC solution.
- The switch pair's noise folding through the drain-node capacitance is
  left out, since the quad's density is read at 45 MHz only.
- The transfer is read at 45 MHz, so the drain capacitance's loss at 900 MHz
  is not in ``|H_1|``. The quasi-static conversion gain is 14.0 dB at tt against
  13.4 dB from the transient of the schematic core, which makes the load and
  quad term about 15% (0.2 dB) low.

All three make its quad term low. Thirty-two instants agree with 16 and 64
within 0.003 dB, and 60 ns of settling moves the figure by 0.01 dB.

Results
-------

Each figure comes from one run of the bench with the extracted core in a
scratch copy of ``mixer.toml`` (``signoff sim ... noise --corner C -j 1``).
``nf_ssb_db`` is the estimate on the extracted core, and the other two are
the cycle check on the schematic core.

=======  =========  ===========  =====================  =====  ===========================
corner   nf_ssb_db  nf_cycle_db  nf_balance_ceiling_db  CPU s  run folder
=======  =========  ===========  =====================  =====  ===========================
tt       8.76       8.72         10.64                  29.8   ``build/work/noise/tt``
ss_cold  9.21       8.93         10.85                  31.3   ``build/work/noise/ss_cold``
ff_hot   8.69       9.02         11.05                  30.2   ``build/work/noise/ff_hot``
=======  =========  ===========  =====================  =====  ===========================

The estimate takes about 17 s of a run and the cycle check about 10 s, each
on one ngspice thread. The estimate's terms at tt are 2.00 for the source,
4.41 for the transconductor (F_tc = 2.79) and 1.09 for the loads, with a
conversion gain of 12.71 dB. The quad makes 41 to 43% of the drain density
and 85 to 88% of the IF density at balance. On the schematic core the
estimate is 8.43 dB at tt. With k from the cycle's transfer in place of
pi^2/8, the estimate would read 8.32, 8.77 and 8.26 dB.

Problems met
------------

Quad counted twice
    The earlier bench took the whole drain density and the whole IF density
    and printed 12.9 to 13.5 dB. At balance the quad is 42% of the first and
    87% of the second, so it was counted in both, each time at the worst
    point of its cycle. The sort now leaves it out of both.

RF path noise off balance
    The first cycle average took every device's IF density at each instant.
    Off balance the frozen quad passes the RF path's own noise near 45 MHz
    (the gate bias resistors and the pair) straight to the IF, which real
    commutation cancels. The other devices' density is now taken at balance.

Core supplied in schematic form
    Under ``--schematic`` the configuration's netlist already defines the
    core's subcircuits, and the held quad could not be placed. The core's
    subcircuits are now always taken from the schematic files and dropped
    from the configuration's netlist.

Tolerance of a test
    A comparison of densities with pytest's default tolerance accepted a zero
    quad density against 1.8e-18 V^2/Hz, because the default absolute
    tolerance is 1e-12. Every density comparison now sets ``abs=0``.
