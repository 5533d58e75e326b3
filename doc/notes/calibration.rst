Offset calibration bench
========================

The ``calibration`` bench judges the start-up trim over many more mismatch
draws than a transistor run can afford. It measures the spreads of the
mixer on 16 mismatched transistor instances, then runs the Verilog-A model
with the SAR through ``d_cosim`` on 200 seeded draws from those spreads.
signoff runs it once per corner and sample (``kettlemixer/calibration.py``).

Measured instances
------------------

Each of the 16 mixer instances (extracted core, comparator, mute, match
and coils) is a short ngspice run of its own on the sample's header, with
the mismatch seed moved on by 1,000 for every instance after the first, so
the 16 runs are 16 draws at the sample's corner. A run solves code 32, each
bit toggled, 0 and 32 again, as the ``trim`` deck does, and
``kettlemixer/trim.py`` turns the levels into the instance's balance offset
and six group weights. The code sources are altered between operating
points and the circuit is never reparsed, so the repeat at code 32 must
agree to 1 uV. Two more operating points, with and without a 10 uA probe
current, give the IF common mode and differential resistance.

The 16 comparators share one small deck on the sample's own seed. Each is
fed from the mean IF common mode of the 16 mixers through half of their
mean IF resistance a side, with the 1 pF load across, and all 16 halve
their own interval on each of 12 trials of 40 ns, so the flip point is
known to 10 uV. A trial that leaves ``comp`` at no held logic level, an
offset at the end of the +/-20 mV span, or pins more than one interval
from the flip point fails the bench. The instance runs and the draws run
on four workers side by side, each in a folder of its own.

Model draws
-----------

Each draw takes a balance offset and a comparator offset from normal
distributions with the means and sample sigmas of the 16 instances. The
group weights are drawn as ``w_j = mean_j + N(0, sqrt(2^j) * sigma_u)``,
with the unit sigma ``sigma_u`` pooled from the groups' variances over
``2^j``. The generator is seeded from the sample's seed and the corner name.

The gain, IF resistance and capacitance, common mode, mute depth and LO
ripple come from the transistor loop deck (``benches/loop.sp``) at the same
corner and seed. ``c3`` is 0, as the tone is at -40 dBm. Volts at the IF are
turned into the model's differential currents through ``r_if`` in parallel
with the 2 kohm load, so the model's DC offset and weights equal the
measured ones. The muted record of every draw is checked against its drawn
offset to 20 uV.

A draw is one ngspice process, because Icarus runs once per process. It
has the clock, reset, tone, LO and IF load of the ``startup`` bench, and the
bridges drive the model's pins through 200 ohm into a few femtofarads, as
no kit cells are loaded. The transient runs to 1447 ns, which is the 16th
clock edge after the release, plus 20 ns of settling and one 22.2 ns
record, so every search within the budget is measured. A draw in which
``done`` never rises fails the bench.

=======================  ===================================================
figure                   definition
=======================  ===================================================
``residual_offset_mv``   largest IF DC magnitude over one record after
                         ``done``, over the 200 draws
``cycles``               longest count of rising clock edges from the
                         release of ``rst_n`` to ``done``
``offset_before_mv``     largest IF DC magnitude at code 32 with the mute on,
                         over one record before the release
``lsb_mv``               mean over the draws of the span of the six weights
                         over 63
=======================  ===================================================

Time step of the draws
----------------------

The 1755 MHz product at the IF sets the step. One draw, taken from the
spreads of a first 16-instance run at tt with preliminary loop values
(gc 12 mS, r_if 900 ohm), gave these residuals against the maximum step,
and first used 20 ps. Two more draws moved by under 1 uV from 5 ps to 20 ps.

==========  ==============  ===========
max step    residual        CPU
==========  ==============  ===========
5 ps        +1.98703 mV     8.5 s
10 ps       +1.98714 mV     4.3 s
20 ps       +1.98782 mV     2.7 s
30 ps       +1.98101 mV     1.8 s
50 ps       +1.93024 mV     1.1 s
==========  ==============  ===========

Cost of the 16 instances
------------------------

The first version of the bench put the 16 instances in one deck, as the
architecture describes, with the comparator search inside it.

ngspice gives every kit transistor its own copy of the model's 48 size
bins, and it finds a transistor's bin by walking the whole model list. The
time to read the deck therefore grows with the square of the transistor
count, and the extracted core holds 348 transistors against 112 in the
schematic. We read decks of 2 to 16 instances at tt.

==========  ============  =============
instances   read (s)      memory (GB)
==========  ============  =============
2           9             0.8
4           42            1.6
8           201           3.1
16          882           4.7 to 6.1
==========  ============  =============

The whole run with 16 instances took 1,810 s to 1,911 s of CPU: 882 s to
read the deck, about 30 s for each of the 11 operating points (each one
needs gmin stepping) and about 40 s for each 40 ns trial. A DC sweep that
stepped the codes from one point to the next gave wrong levels at all but
the last point, so the codes stay as separate operating points. With the
loop deck (34 s) and the draws (2.6 s each), a sample takes about 2,500 s
of CPU against the 300 s planned.

The instances are therefore separate runs, and the comparators are
searched in a deck of their own. With the final loop values, a draw of the
tt sample's worst residual gave 3.4614 mV at a 20 ps step, 3.4346 mV at
50 ps and 3.4613 mV at 100 ps, so the draws now use 100 ps (0.7 s each).
The step moves a residual by tens of microvolts as the LO ripple's phase at
each decision moves. In the release run a sample took 68 s to 115 s of CPU
for its instances and about 140 s for its 200 draws.

Spread of the group weights
---------------------------

Over 16 instances the six groups spread by the same 4% of their weight,
from bit 0 to bit 5. The groups of one instance share its bias mirror and
loads, so a common scale moves all six together, and the variance does not
grow as ``2^j``. Pooled from the raw weights, the unit sigma is 166 uV
(13% of bit 0) at tt, sample 1. With each instance's own step divided out,
it is 1.2% of a step (about 15 uV), and the step itself has a sigma of
51 uV. The largest major-carry error among the 16 instances is 0.18 step,
as the ``trim`` rows find, while draws at 166 uV give the mid-scale carry a
sigma of about one step. The draws therefore take the two apart: each
draw's step comes from the spread of the instances' steps, and its units
spread about that step by the unit sigma in steps. The bench prints the
step's mean and sigma and the unit sigma in steps. Pooled, the residual had
been pessimistic.

Results
-------

The datasheet holds the figures of the release run for every corner and
sample, and a histogram of the offsets before and after the search over
all 1,200 draws.

The draws run the SAR through d_cosim, which in the release run at aeacc3b
could drop an output's first rise (``doc/notes/startup_repeatability.rst``).
In the release run at 5fc39b6, with the fix and with the release of
``rst_n`` moved from 615 ns to 515 ns, the worst residual of each sample
moved by 0.005 mV to 0.25 mV (ss_cold sample 1: 3.55 mV to 3.30 mV), and the
worst of all stayed at 5.30 mV (ff_hot). The two changes were made
together, so the runs do not divide the shift between them.

In the release run at ce826c2 the worst residual was 3.23 mV (ff_hot). The
draws were split into scale and unit spread in the same change that cut the
DAC's unit current by 11% and, with the drawn comparator, the comparator's
offset sigma from about 1.0 mV to about 0.65 mV, so that run does not divide
the fall between the three. At tt, sample 1, a scratch run with the split
draws, the lower unit current and the comparator's schematic before its
resize gave 4.47 mV. No pooled run was made on the same instances, so the
split's own share of the fall is not measured.

Comparator search range
-----------------------

The planted fault that leaves one comparator input unit undrawn first
stopped the bench instead of failing its row: at ff_hot the faulty
comparator's offset is about +20 mV, outside the +/-20 mV search of the
sixteen comparators, and the bench exits when a flip point lies outside
its search. The search now spans +/-80 mV in 14 halvings, with the same
10 uV resolution as before, so a systematic offset of that size is
measured. With the fault, the sixteen comparators read +12 to +20 mV and
the residual reaches 14.5 to 23.5 mV, so ``residual_offset`` fails at every
corner.
