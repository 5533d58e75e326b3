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
