Trim SAR
========

The trim SAR sets the 6-bit load DAC code at start-up so that the IF offset
is cancelled before the RF input is unmuted. It runs from the 20 MHz clock
and holds ``trim`` at 32 with ``mute`` asserted while ``rst_n`` is low.
The release of ``rst_n`` goes through a two-flop synchroniser.

Counting rising clock edges after the release of ``rst_n``, the search runs
as follows.

========  =====================================================
Edge      Action
========  =====================================================
1, 2      synchroniser fills
3         state machine leaves reset (IF settles at code 32)
4         bit 5 on trial, comparator clock enabled
5 to 9    previous bit kept or cleared, next bit on trial
10        bit 0 kept or cleared, ``done`` set, ``mute`` cleared
========  =====================================================

A bit is kept when ``comp`` is 1, because a positive offset needs a higher
code. The comparator clock is the inverted clock gated by a register, so it
pulses six times per search and stays low after ``done``. The state code is
4 bits wide, and the seven codes that the search does not use return to
reset.

Place and route
---------------

We take the SAR through the stock OpenROAD-flow-scripts flow on sky130hd
with ``make flow``, and the ``flow`` bench of ``signoff/mixer.toml`` runs the
same script (``flow/flow.py``). The flow's settings are in
``flow/config.mk`` and its constraints in ``flow/constraint.sdc``. Synthesis
reads the SystemVerilog through the slang frontend that is built into Yosys.
The flow repairs timing at a slow and a fast corner of the kit's standard
cells, with a 5% derate on every delay and a hold margin of 0.2 ns.

The port delays count from the ``clk`` pin. The comparator is clocked from
that pin through ``comp_clk``, and the DAC and the mute have no clock, so the
SDC is not read again after the clock tree is built. The constraints assume
the following.

=============  ===========================================================
port           constraint
=============  ===========================================================
``clk``        50 ns period
``comp_clk``   generated clock, the inverse of ``clk`` through the gate
``comp``       valid 0 to 20 ns after ``comp_clk`` rises
``rst_n``      0 to 25 ns after the rising edge of ``clk``
``trim``       valid 5 ns after the rising edge, so the IF settles before
               the comparator evaluates (also ``mute`` and ``done``)
all inputs     driven by a kit buf_2
all outputs    10 fF, the input of the kit buffer at the analog pin and its
               wire
=============  ===========================================================

The slow corner is the kit's ss view at -40 C and 1.60 V. At this supply it
is slower than the view at 100 C, and it gave 0.34 ns less setup slack on the
same layout. The fast corner is the ff view at -40 C and 1.95 V, which left
less hold slack than the one at 100 C.

The script times the routed block with its extracted parasitics once with
both corners in the flow's own session and again with one corner loaded at
a time, and reports the worst of the three. The result is below.

=================  =========  =========  ===========
slack (ns)         slow       fast       both loaded
=================  =========  =========  ===========
setup              2.39       4.23       2.39
hold               0.45       0.21       0.21
=================  =========  =========  ===========

The detailed router leaves no violation.

The die is 60 um by 60 um. Its 129 cells, of which 15 are flops and 30 are
taps, fill 41% of the core. The least setup slack is on the ``trim`` and
``mute`` outputs against their 5 ns budget, and the least hold slack is
between the two synchroniser flops. One run takes 82 s of CPU time (81 s of wall time) on one thread.

Not checked
-----------

- Synthesis maps ``comp_clk = ~clk & evaluate`` to a ``nor2b_1``, and
  OpenSTA infers no clock-gating check for that cell. No report shows that
  the enable changes only while the gate's output is held low. On the first
  layout the margin was about 0.3 ns at the fast corner, estimated by hand
  from the flow's reports, and it has not been checked on the final layout.
- The kit's KLayout DRC deck fixes four threads, so it was not run on the
  SAR's GDS. One run of Magic's full DRC on the final GDS showed no error,
  and that check is not part of the bench.
- The padding around ``conb_1`` that ``signoff help closing`` gives for
  npc.2 is not applied, since no KLayout DRC run has shown the rule.

Problems met
------------

Synthesis dropped the recovery from unused state codes
    Yosys found the state register as an FSM and recoded it to one-hot with
    its ``auto`` encoding. The nine one-hot flops have no unused binary
    codes, so the default branch no longer covers a corrupted state. We put
    ``fsm_encoding = "none"`` on the state register, and synthesis now keeps
    the 4-bit code (15 flops in all).

Reset at time zero was missed in co-simulation
    The Icarus shim of ``d_cosim`` writes the first input values before the
    ``always`` blocks wait for their edges, so a ``rst_n`` that is low from
    time zero produces no falling edge. The outputs then stay at the
    initial 0 of ``d_cosim`` (``mute`` low, ``trim`` 0) until the first
    rising clock edge resets the flops through their clocked path. Benches
    must start ``rst_n`` high and pull it low within the first nanosecond,
    after which the asynchronous reset acts at once.

A first rise of an output was lost in co-simulation
    ngspice's ``d_cosim`` compares each output change with a record that it
    never initialises, so the first rise of ``trim4`` to ``trim0``,
    ``done`` or ``comp_clk`` was dropped whenever stale memory held a high,
    which made the start-up run depend on the run folder and the
    environment. d_cosim now runs ``rtl/trim_sar_cosim.sv``, a
    simulation-only top that steps every output through z, high and low in
    its first 3 ps, and the decks gate that prelude off until 1 ns
    (``doc/notes/startup_repeatability.rst``).

The stock flow buffered the ports with a delay cell
    OpenROAD's ``buffer_ports`` picked ``clkdlybuf4s15_1`` for all 11 port
    buffers, which adds about 0.5 ns with a slow edge, and Magic's full DRC
    style gave 22 licon.8a markers inside them. ``BUFFER_PORTS_ARGS``
    now asks for ``buf_2``, and the GDS is then clean in Magic.
