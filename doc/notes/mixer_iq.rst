Quadrature variant on the schematic core
========================================

``mixer_iq`` shares the transconductor, the tail bias, the match, the coils
and the mute with ``mixer``, and hangs two quads on the pair's drains, one
on the I LO and one on the Q LO. Each quad has its own ``loads_iq``,
``trim_dac_iq`` and comparator. The core is not drawn yet, so its
schematic carries wire loads taken from ``mixer_core``'s extraction. The
figures below are from scratch runs of ``signoff sim`` on the tree of commit
84de6e1 unless a line names another.

Sizing
------

- Four gates share each drain node, so each path conducts in quarter-cycle
  windows and carries half the branch current on average. Each load is two
  parallel ``res_high_po_1p41`` bars of L 5.6 um, about 780 ohm a side, so
  the DC drop is 0.50 V against the mixer's 0.56 V, and R_eff is 438 ohm
  (see the slow and hot crossing below). In the CI run at 5102205 the gain
  of each path is 11.44, 11.05 and 10.93 dB at tt, ss_cold and ff_hot,
  0.9 to 1.3 dB under ``mixer`` on its extracted core, where the switching
  fundamental and R_eff had promised 0.2 to 0.4 dB above it less 0.3 dB for
  the common-mode capacitors. The rows hold with 2.9 dB to spare, and with
  0.7 dB at the slow and hot crossing.
- A 1 pF MIM from each IF node to vdd holds the IF common mode against the
  1.71 GHz current that the two paths hand back and forth. The conversion
  bench prints the smallest drain-source voltage of the eight quad devices
  over one LO cycle at -40 dBm.
- The quads are ``switching_quad`` as in ``mixer`` (W 64 um, L 0.45 um,
  nfet_01v8_lvt). Each device now carries a quarter of the branch current
  on average, and ``vb_lo`` feeds both quads' bias resistors, which carry
  no DC.

Slow and hot crossing
---------------------

Symptom
   With loads of 864 ohm a side, the mixer's drop, ``make crossings_iq``
   gave 7.77 dB of gain in each path at ss, 85 C, 1.62 V with high
   resistors, under the 8 dB row, with 163 mV left across the quad. The
   three sign-off corners had given 11.2 dB or more.

Cause
   The mixer loses 1.9 dB between ss_cold and that crossing, from the
   pair's gm. The variant lost 3.5 dB, because its quads also leave
   saturation: the quarter-cycle windows put the whole branch current into
   one load at a time, and what the common-mode MIM leaves of the dip comes
   on top of the DC drop.

Fix
   Loads of 780 ohm a side (bars of L 5.6 um in place of 6.4 um) lift the
   IF common mode by about 50 mV. The crossing then gives 8.69 dB with
   219 mV across the quad, while tt falls from 11.82 to 11.44 dB and
   ss_cold from 11.23 to 11.05 dB (scratch runs on the tree of commit
   6c7ceee with the new loads). The crossing is held in CI as rows at
   ss_cold with the temperature at 85 C, as in the mixer.

DAC units
---------

Symptom
   With units of W 1 um and L 6.2 um (1.55 times less current than the
   mixer's, as planned for R_eff of 460 ohm), eight mismatch draws at ff,
   -20 C, 1.98 V with high resistors gave a step of up to 1.44 mV, against
   the 1.5 mV that the trim allows. The tt step was 1.18 mV on two draws.

Cause
   The step is 2 I_unit R_eff. The plan's ratio took the nominal step of
   the mixer as its base, while the mixer's largest step at that crossing
   is 1.44 mV already, and the unit mirror has the same spread here.

Fix
   The units are L 6.8 um, 1.7 times less current than the mixer's. With
   the loads at 864 ohm the 30 draws at the crossing gave 1.13 to 1.32 mV,
   and the lower loads take the step down by about 5% more
   (``doc/crossings.rst``).

Wire loads against the extraction
---------------------------------

``spice/wire_load.spice`` is typed out by ``python -m kettlemixer.wireload``
from ``signoff extract signoff/mixer_core.toml mixer_core``. It holds the
capacitances of the nets that the variant shares with ``mixer_core``
(gates, sources, drains, tail) and, once for each quad, those of the quad's
LO and IF nets. Inner nets a few ohms from a pin (the pair's sources behind
the 8 ohm R_deg) or behind a large MIM (the quad gates behind the LO
coupling) stand for that pin, and bias nodes count as ground.

``make wire_load_check`` runs the mixer's conversion and s11 benches at
ss_cold on the extracted core and on its schematic carrying the same wire
loads:

===========================  =============  ====================  ==========
figure at ss_cold            extracted      schematic with loads  difference
===========================  =============  ====================  ==========
conversion gain              12.325 dB      12.333 dB             +0.008 dB
input P1dB                   -14.692 dBm    -14.653 dBm           +0.04 dB
S11 at 900 MHz               -12.142 dB     -11.958 dB            +0.18 dB
gain, ss at 85 C             10.405 dB      10.419 dB             +0.014 dB
S11, ss at 85 C              -11.506 dB     -11.325 dB            +0.18 dB
===========================  =============  ====================  ==========

The schematic with the loads reads within 0.2 dB of the extraction, and
on the safe side for S11, so the variant's schematic figures are read as
they are. The variant's drains carry two quads, whose extra wiring is
estimated from the one quad of ``mixer_core`` until the core is drawn.

Tie cell in the bench fixture
-----------------------------

Symptom
   On the second mismatch draw at tt and at ff_hot the image bench's IF
   outputs never settled. Both paths carried a tone of about 2 mV near
   100 MHz, ``trim_i4`` spiked to 1.78 V and ``comp_clk`` to 0.41 V.

Cause
   The fixture tied its static controls with the kit's
   ``sky130_fd_sc_hd__conb_1``. Its two resistors are ``res_generic_po``
   bars of 0.48 by 0.045 um, which the kit's mismatch model gives a sigma
   of about 80%, so about one draw in nine makes one negative. A negative
   resistor feeding a buffer input rings in the transient.

Fix
   ``bench_fixture_iq`` and ``benches/trim_iq.sp`` tie the buffers' inputs
   with ideal sources. The first draw, whose resistors are positive, gives
   the same figures to four digits. The mixer's own decks keep the tie
   cell: its resistors come first in those netlists, so taking it out
   would change every draw of every sampled row. We checked its effect on
   the current draws instead. The comparator bench gives the same 30
   offsets at tt and at ff_hot with ideal ties, and the calibration's loop
   deck, rerun with ideal ties in the six run folders of an earlier
   calibration run, moves the differential IF by at most 1 uV.

Simulation step
---------------

The transient benches of the variant take a 20 ps step, where the mixer's
take 10 ps, since they are priced into CI beside the mixer's. On the
same runs, the conversion at ss_cold moved by 0.007 dB in gain, 0.03 dB in
P1dB and 3 mV in the smallest quad Vds; the start-up at tt kept its codes,
its offsets within 0.002 mV and its gains within 0.016 dB; the image
rejection at tt moved by 0.01 dB on both draws and stayed at 103.9 dB with
no mismatch.

Start-up logic
--------------

``trim_sar_iq`` ORs the two SARs' comparator clocks. Each ``trim_sar`` has
its own reset synchroniser, so a release near a clock edge can leave one
search a cycle behind the other, and the OR still gives both their six
evaluations. The extra pulse falls in the other path's settle or finish
state, which ignores it. The flow's synthesis merges the two synchronisers,
so on silicon the searches start together. The testbench forces a one-cycle
lag on every third draw to cover the case where they stay apart.
