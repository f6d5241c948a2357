Control logic
=============

1 Design
--------

The control logic (coufrac_ctrl) sequences start-up, holds the host
registers, runs the modulator and the DAC code, detects lock and trims the
two DAC halves. It has three clock domains. The registers and the sequencer
run on the rising edge of ref. The DAC code, lock detection and trim run on
the falling edge of ref, half a reference period from the edges that move
the early bit, D and the code. The modulator and the band counter run on fb.
Reset is asynchronous and is released by a two-flop synchronizer in each of
the three domains.

The modulator's setting (the integer part in use, the fraction, and the
modulator and dither enables) crosses to fb by a request and acknowledge
handshake. The reference side holds the word still until fb has taken it,
so a multi-bit word never crosses while it changes. D and D_mash cross the
other way without synchronizers, as the architecture intends. They are read
on the falling edge of ref, which lies half a reference period from the fb
edges in lock. Out of lock the DAC is off and a torn read only disturbs a
lock test that is failing already.

2 Vectors
---------

The co-simulation vectors are listed below. The top has no other port.

==============  =====================================================================
bits            content
==============  =====================================================================
in[0]           ref, 40 MHz
in[1]           fb from the divider
in[2]           early, 1 when fb rose before ref, read on the falling ref edge
in[3]           reset, asynchronous, active high
in[4]           host write strobe, sampled on the rising ref edge
in[9:5]         host address
in[33:10]       host data, 24 bits
out[4:0]        divider ratio p0..p4, changes on the fb edge
out[5]          sign, 1 selects the sink half (positive code)
out[6]          dac_en
out[54:7]       th0..th47, registered on the falling ref edge
out[60:55]      ts0..ts5, source trim in use
out[66:61]      tk0..tk5, sink trim in use
out[70:67]      band b0..b3 (band 15 fastest)
out[74:71]      pump code of the band in use
out[75]         en, bias and oscillator enable
out[76]         hold, vctrl held at vmid in BAND
out[100:77]     read data of the host address, registered one ref edge after it
out[108:101]    status bits 7 to 0 (bit 8 is read through the host port)
out[109]        dither bit p now applied
==============  =====================================================================

3 Registers
-----------

The host writes on the rising ref edge while the strobe is high. The read
data shows the register at the host address one rising edge later. The
registers are listed below.

=========  =========  ======  ===========  ==============================================
address    name       width   reset        content
=========  =========  ======  ===========  ==============================================
0          ctrl       4       0            [1:0] mode (0 integer, 1 fractional,
                                           2 cancelled), [2] start, [3] trim hold
1          n_int      5       19           integer part of N, 16 to 20
2          frac       24      0            fraction of N in units of 2^-24
3          trim_src   6       32           source trim preset, reads the trim in use
4          trim_snk   6       32           sink trim preset, reads the trim in use
5          band       5       0            [4] override enable, [3:0] band
6          status     9       0            read only
16 to 31   icp        4 each  ICP_TABLE    pump code of band (address - 16)
=========  =========  ======  ===========  ==============================================

A write is refused, and the range error bit set, for mode 3, for n_int
outside 16 to 20, for n_int 20 while frac is not zero and for a nonzero frac
while n_int is 20, for any bit set above the register's width, for a write to
status and for the unused addresses 7 to 15. A refused write changes no
register. An accepted write of n_int or frac, and a write of ctrl that
changes the mode, restarts the sequencer from BAND. A write of a trim loads
that trim at once, also while the trim runs. Start is a level: clearing it
returns the sequencer to IDLE with en low. Setting it clears the sticky
status bits and the trim alarm.

The status bits are these.

=====  ================================================================
bit    meaning
=====  ================================================================
0      lock, in the mode's running state
1      loss of lock since the last start (sticky)
2      trim alarm (sticky)
3      range error, a refused write since the last start (sticky)
4      time-out error, the sequence stopped after three time-outs
7:5    sequencer state
8      trims valid (section 7)
=====  ================================================================

The status register is nine bits wide, one more than in the register map of
the architecture (section 5), because the trims-valid bit of DR-22 was
added above the eight bits listed there. The co-simulation vector carries
bits 7 to 0 only, so that its width stays 110 bits for every bench that
uses it, and the host reads all nine.

Icarus accepts no array parameter, so under Icarus regs includes a flat copy
of the pump code table (icp_table_flat.svh), which
benches/reset/icp_table_flat.py writes from rtl/icp_table.svh. Yosys and
Verilator include the table itself.

4 Sequencer
-----------

The sequencer's states are listed below with what each drives. The running
state of a mode is INTEGER for mode 0, FRACTION for mode 1 and CANCEL for
mode 2.

=========  =====  ================================================================
state      code   action
=========  =====  ================================================================
IDLE       0      en low, ratio round(N)
BIAS       1      en high for 40 ref cycles
BAND       2      hold high, modulator at the full N without dither, band search
INTEGER    3      modulator off, ratio round(N), wait for lock
FRACTION   4      modulator on, wait for lock
CANCEL     5      modulator, DAC, dither and LMS on at the stored trims, wait for lock
STOPPED    7      after the third time-out, ratio round(N), until a start or restart
=========  =====  ================================================================

Lock in a state short of the running state moves on to the next one. Lock
in the running state sets the lock bit and clears the time-out count. Each
waiting state times out after 320 ref cycles (8 us) and returns to BAND; the
third time-out since the last start, restart or lock stops the sequence in
STOPPED with the time-out bit. CANCEL also times out, which the architecture
does not ask for, so that a cancelled loop that never settles cannot wait
for ever. Loss of lock after lock sets the sticky loss bit and returns to
BAND.

A word whose predicted errors never come close to zero (19.2, 19 + 1/3 or
18 + 1/7, where D - 1/2 stays on a grid that never reaches zero) gives the
trim no sample of the sum of the halves (DR-22). In CANCEL with the trims
not valid and no such sample in 2^16 ref cycles (1.64 ms), the sequencer
runs the modulator at the word plus 2^-10 (less 2^-10 at 20), a step of
39 kHz at the output that the loop follows in lock. It stays there until the
trims are valid and for one further span of 2^16 cycles, at whose end each
trim is loaded with its mean over that span, rounded. It then returns to the
requested word with the trims held. The hold is released by a start, by an
accepted write of the word or the mode, and by a trim preset, which also
clears trims valid, so that the trim at the nearby word starts again.

With the band override set, start runs BIAS and then goes to the mode's
running state with the override band, the stored pump code and the stored
trims, and every later return to BAND goes to the running state instead.
BIAS is never skipped, because the pump's mirrors need most of its 40 cycles
to settle after en rises, and the DAC and the trim loop must not act on a
pump that has no current yet.

5 Band search
-------------

BAND holds vctrl at vmid and runs the modulator at the full N, so the fb
rate of a band at the target frequency equals the reference rate. Each step
settles for 4 ref cycles from the band change and then counts fb edges over
a window of 32 ref cycles (64 for the last two steps). The sequencer sends
the next request on the cycle that moves the band, and the window reaches
the fb side two fb edges after it opens, so the counter waits one ref cycle
after the request to give those 4 cycles. Steps 0 to 3 set the band bits from the top,
keeping a bit while its count is below the window length (too slow). Step 4
measures the other band of the bracket left by step 3 and keeps the band
whose count is nearer the window length, the step-3 band on a tie.

The counter runs on fb inside a window synchronized from ref (two flops),
because a ref-clocked count of fb aliases. It hands the count back through
a synchronized toggle, and the count is stable from the window's close until
the next window opens. An fb that never answers within 15 ref cycles reads
as a count of 0.

Each step also spends about 6 ref cycles on the fb synchronizer and the
reply, so BAND took 266 ref cycles (6.65 us) in the stub-loop testbench (RTL
in Icarus), against 244 cycles (6.1 us) in the architecture's lock-time
budget. It took 284 cycles while the sequencer waited a cycle before each
request and the counter waited 4 cycles after it.

6 Lock detection
----------------

An 8-bit Gray counter on fb is sampled on the falling ref edge through two
flops. Every 32 ref cycles the fb edges of the window are compared with 32.
Lock needs two consecutive exact windows. After lock, a window that differs
by two or more is loss of lock, and so is a change of two in the running fb
minus ref count, which is never cleared while the state runs.

In FRACTION and CANCEL the predicted error e of each edge is D less 0 or
1/2 cycle. On edges with abs(e) >= 1/8 the early bit must equal the sign of
e (early when e is negative). Lock needs at least 60 agreements in a block
of 64 such edges, and a block with fewer than 48 after lock is loss of lock.
A 64-cycle frame with fewer than 16 such edges marks the next frame as
sparse, and there lock and loss come from the counts alone. The detector is
cleared for one ref cycle at every state entry.

Lock is judged on every falling edge from the last two completed windows and
the last completed block, so that a block ending between window ends does not
wait for the next window end. Before lock, a block that has met its fifth
disagreement can no longer reach 60 and starts again at once, so that the
first good block begins as soon as the loop has settled. After lock the
blocks run whole and judge loss as above. At 19.5 the predicted error passes
1/8 cycle on only half of the edges, so a block lasts 128 reference cycles,
and waiting for whole blocks cost 20.6 us of lock time from power-up in the
logic bench (FRACTION alone took 7.2 us after a settling of 1.4 us).

The Gray count is sampled safely only while fb runs no faster than ref, so
that it changes by at most one code between falling edges. Faster fb occurs
only out of lock, where a torn sample can make one window read wrong, and
lock still needs two exact windows in a row.

7 Gain trim
-----------

lms_trim runs on the falling ref edge in CANCEL. A qualifying edge is an
edge whose code is within -1 to +1. Two sign-sign accumulators act on the
trims: the common-mode accumulator raises or lowers both trims together, and
the difference accumulator raises one and lowers the other. Neither steps a
half on its own.

The common-mode accumulator takes the early bit of a qualifying edge,
multiplied (as plus and minus one) by the dither p of the edge two back. That
edge must belong to one of the classes in the table below by its D_mash (m),
and the qualifying edge's own predicted error D - 1/2 must lie within 1/128
cycle. Elsewhere the early bit is set by that error, so the product carries
noise and no gain information.

======================  ===========  ===========================================
m of the edge two back  class        reason
======================  ===========  ===========================================
m >= 1/2 - 1/32         sink         p moves that code between about 0 and +32
m <= -1/2 + 1/32        source       p moves that code between about -32 and 0
abs(m) <= 1/4           both         p moves the code across zero, both halves
otherwise               none         p mixes the halves at unequal weights
======================  ===========  ===========================================

Every class steps both trims, because the pump's charge rests on C2 before
the DAC's (architecture, quantization-error cancellation). The phase kick
that this gives is quadratic in the code, so on the sampled edges the dither
moves it exactly as it moves a gain error of the half that acts. One edge
back it reads as a weak sink half on sink samples and as a strong source
half on source samples, and only the sum of the halves is free of it
(section 7.3). Two edges back the kick on C2 has mostly decayed, while the
charge that a gain error leaves reaches the edge through the filter's
integrator. With the dither of the edge before, the sum settled 5.3 to 6.3
steps high at three of the words of section 7.4, where the word's codes
weigh the classes unequally, and it is taken two edges back since.

The difference accumulator takes every qualifying edge. The loop nulls the
mean charge that the halves leave in each reference cycle through a static
phase offset, late when the sink half is the stronger. The mean kick is a
phase step in every cycle, which the filter's integrator takes up like a
frequency error without a static offset. The static offset therefore
measures the difference of the halves and not the kick. Each qualifying edge
votes the early bit (+1 late, -1 early) less the sign of its own predicted
error (0 when that error is exactly zero), which gives 0 where the bit shows
the predicted side and 1 or 2 of the offset's sign where it does not. A
positive sum lowers the sink trim and raises the source trim.

Each accumulator steps by the sign of its sum, every 8 samples for its first
64 steps and every 64 samples after that. Both step every 8 samples at all
times while either trim is within 3 steps of a rail (0 to 3 or 60 to 63), so
that a half that cannot converge is judged within milliseconds. Decisions of
both accumulators in one cycle add. A step falls due when the sample count
reaches its bound or passes it, and both counters and sums clear whenever
the rate of either accumulator changes (DR-24). An equality test with the
counter of the other accumulator left standing made that counter run past
its new bound of 8 to 127 and wrap, so that the next step came 113 samples
late in the unit test of the rate change (tests/rtl/tb_lms_trim.sv, against
9 samples with the rule above).

The trims are valid (status bit 8) once both accumulators have made their
64 fast steps since the last start or trim preset. A later return to BAND
does not clear the bit.

The common-mode and difference rule is a design change that the
architecture does not describe (it asks for an accumulator for each half).
It is kept for review with its case, the trim cases of the logic bench under
the rule for each half (section 7.3). The difference is observable wherever
an edge qualifies, so at 19.5 both halves converge, not only their sum. It
also carries every static phase offset that does not come from the halves,
above all the early/late flop's offset. In the cycle model a flop offset of
10 ps left the source and sink halves at about +1.0% and -2.0% at
19 + 1/1024 and 19.3719 with 4.5 ps of kick, so the difference moves by
about 0.3% a ps (model run, 34 s of CPU). The model bench measured the
flop's offset at -0.36, -0.42 and 0.00 ps at tt, ss and ff (schematic, no
mismatch), about 0.1% of difference. Under mismatch the early/late datasheet
found thresholds 2 to 10 ps from zero in four samples, which would move the
halves apart by up to about 3%. In the logic bench a flop offset of 10 ps (a copy
of the typical parameters with early_offset_ps = 10, not kept) left the
trims at 44.3 and 24.9 from (63, 0) at 19 + 1/1024, the source trim 5.6
steps from its match. The rule for each half did not depend on the flop's
offset except at 19.5, but carried about 4% between the halves from the
kick at 19 + 1/1024.

Trim hold freezes the trims and the accumulators. The trims clamp at 0 and
63. The dither runs only in CANCEL, and only while an edge within 1/16 cycle
of abs(D_mash) = 1/2 has been seen in the last 4096 ref cycles, because no
other edge can qualify. The record of edges starts afresh whenever the
modulator is off (INTEGER comes between every band search and FRACTION), so
that a candidate of an earlier word does not count. Near an integer N the
dither therefore stays off and the trims hold, and at a short
odd-denominator fraction they hold until the trim moves to the nearby word
(section 4).

The alarm is raised for a trim that sits at a rail, or for a half that
carries code in more than 409 of 4096 ref cycles and is never followed in
them by an edge with a code within -1 to +1. That count runs whether the
dither runs or not (DR-22), and it runs only while the trims are neither
held by the host nor kept after a trim at the nearby word. A span in which
no edge comes within one code of zero is not judged, because such a word
gives no sample to either half (near an integer N, and at a short
odd-denominator fraction before the trim moves to the nearby word). The
earlier count, kept only while the dither ran and satisfied only by a class
sample of the half, raised the alarm at about 115 us at 19 + 1/9 and
19 + 1/15 in the design review. The first code after CANCEL's entry is the
0 left from the disabled DAC, so the first cycle is not counted as an edge
within one code. Counted, it raised the alarm at 114 to 116 us at 19.2,
19 + 1/3 and 18 + 1/7 in the logic bench. A trim sits at a rail when,
of 256 decisions taken while it is within 3 steps of that rail, those whose
net move of that trim goes towards the rail outnumber those going away from
it by at least 16. Decisions taken further away are not counted, and a
preset write restarts the count. A half beyond the trim range does not hold
its trim on the rail, because noise steps it off now and then. A rule that
cleared its count on every step off the rail never fired, and 256 steps at
the slow rate would have taken about 60 ms. In the logic bench the alarm
rose at 1.33 ms for the sink half at 1.4 and at 1.18 ms for the source half
at 0.7 (model, typical parameters, with noise, 19 + 1/1024; run of section
7.4), where the rule for each half took 5.2 and 4.3 ms.

7.1 Cycle model
~~~~~~~~~~~~~~~

The rules come from tools/lms_cycle_model.py, a reference-cycle model of the
modulator, dither and code (bit for bit as the RTL) in a type-II loop (gains
0.217 and 0.0105 a cycle, 1.5 ps of VCO phase noise a cycle) with native gain
errors of -4% (source) and +6% (sink) at trim 32. ``--kick-ps`` adds the
pump-before-DAC kick as a phase step of the given size at a code of 32,
quadratic in the code.

The table gives the mean gain error of the source and sink halves, in
percent, over the last quarter of 400,000 reference cycles (10 ms) from each
pair of starting trims, and in brackets the worst error of either half in
that quarter, with seed 20261220 and no flop offset, without the kick and
with 4.5 ps of kick (model run, 92 s of CPU for each of the two tables). A
start passes when both means are within 1.5% and the worst within 4% (the
sum alone at 19.5).

===============  =====  ==================  ==================  ==================  ==================
word             kick   from (0, 0)         from (63, 63)       from (0, 63)        from (63, 0)
===============  =====  ==================  ==================  ==================  ==================
19 + 1/1024      0      +0.1, +0.1 (2.0)    +0.1, +0.2 (2.0)    +0.1, +0.2 (2.0)    +0.1, +0.2 (2.0)
19 + 1/1024      4.5    -0.2, -0.1 (2.0)    +0.1, +0.2 (2.0)    -0.1, +0.1 (2.0)    -0.1, +0.1 (2.0)
19.5             0      -0.1, +0.1 (1.6)    0.0, -0.2 (1.4)     0.0, -0.2 (1.4)     0.0, -0.2 (1.4)
19.5             4.5    -0.1, +0.1 (2.0)    -0.1, +0.1 (2.0)    +0.1, -0.1 (1.4)    +0.1, -0.1 (1.4)
19.3719          0      -0.2, -0.4 (2.0)    +0.1, -0.2 (2.0)    -0.2, -0.4 (2.0)    -0.2, -0.4 (2.0)
19.3719          4.5    0.0, -0.1 (2.0)     0.0, -0.1 (2.0)     0.0, -0.1 (2.0)     0.0, -0.1 (2.0)
16 + 2^-24       both   held, dither off    held, dither off    held, dither off    held, dither off
19 + 1 - 2^-24   both   held, dither off    held, dither off    held, dither off    held, dither off
20               both   held, dither off    held, dither off    held, dither off    held, dither off
===============  =====  ==================  ==================  ==================  ==================

Every start passes. At 19.3719 no edge before a qualifying edge lies near
D_mash = -1/2, so the source half has no class of its own, and the
difference accumulator carries it.

The cycle model now also takes the common mode from the dither two edges
back, clears both counters when the rate of either changes and counts the
carry alarm as the logic does (section 7), and its tests
(tests/test_logic_cycle_model.py) pass with those rules. The tables above
were made before those changes, with the dither of the edge before, and
were not run again.

Four rules were tried before and dropped, each with the model's figures in
runs of the same length. A guard band of 1/32 outside plus and minus 1/2 kept
only the edges whose own offset was 0 to 1.5/32 cycle, the early bit followed
that offset, and the trims stopped 3% to 7% from their targets. An
accumulator for each half without any difference step left the halves near
their rails from opposite rails at 19 + 1/1024, and the sum stopped at -3.4%
at 19.5. An accumulator for each half with a difference step on a one-sided
early bit (60 or more of 64 samples) passed 23 of 24 starts without the kick,
but 19.3719 from (63, 0) ended at +2.5% and -1.5% (worst 5.6%), and with
4.5 ps of kick the means at 19 + 1/1024 moved from -0.7% and -0.5% to -2.3%
and +2.0% (source and sink), the direction and size of the logic bench's
bias. The common-mode and difference rule without the 1/128 cycle limit on
the common-mode samples converged in the cycle model but wandered by up to 9
steps in the logic bench (section 7.2).

The mean product of each class against a fixed gain error of one half, the
other at 0%, is given below for 19 + 1/1024 (100,000 cycles a point, same
seed, ``lms_cycle_model.py --correlation``, 19 s of CPU, run with the rule
for each half). The products do not depend on the rule. The product changes
sign at zero error for the half's own class, the other class stays within
0.05, and it falls again at 20% because the difference of the halves then
holds the early bit nearly constant.

=========  ====================  ====================
error      source half in error  sink half in error
           (source samples)      (sink samples)
=========  ====================  ====================
-20%       +0.218                +0.194
-10%       +0.262                +0.258
0%         +0.001                -0.017
+10%       -0.172                -0.200
+20%       -0.092                -0.098
=========  ====================  ====================

7.2 Logic bench trim cases
~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic bench (benches/logic/run.py) closes the loop around the block
models with the typical parameters, the source half at 0.96 and the sink
half at 1.05 of nominal gain, and oscillator noise. Its charge match is a
source trim of 38.7 and a sink trim of 24.4. A case passes when the mean of
each trim over the last quarter of 8 ms is within 3 steps of its match. The
table gives the four rules that were run, with the mean trims (source,
sink) from each rail (model, typical parameters, seed 1). The last row is
the rule in use, run with the rest of this section's changes (the run of
section 7.4).

===============================  ==============  ==============  ==============  ==============  ========
rule                             19 + 1/1024     19 + 1/1024     19.3719         19.3719         failures
                                 from (0, 63)    from (63, 0)    from (0, 63)    from (63, 0)    of 36
===============================  ==============  ==============  ==============  ==============  ========
each half, one-sided difference  37.1, 31.0      37.8, 30.1      36.5, 35.7      46.2, 11.0      4
common mode on every class       42.2, 27.8      42.2, 27.8      38.9, 24.4      38.9, 24.4      2
sample, difference by offset
the same, common mode within     39.7, 25.3      39.7, 25.3      38.5, 23.9      38.5, 23.9      0
1/128 cycle of the edge's own
predicted error
the same, common mode from the   39.7, 25.5      39.7, 25.5      38.8, 24.7      38.8, 24.7      0
dither two edges back
===============================  ==============  ==============  ==============  ==============  ========

Under the second rule the trims wandered by up to 9 steps from the match
(the sum of both between 57 and 79 from 0.25 ms on at 19 + 1/1024, against
63.1), because most
common-mode samples were edges whose own predicted error fixed the early
bit. The mean of the last quarter then fell 3.5 steps high on each half. The
third rule keeps the edges within 1/128 cycle (about 10 ps), which are a
sixth of the qualifying edges at 19 + 1/1024. Both starts end on the same
trims at each word because the trims meet and follow the same sequence from
then on. With the step rule of DR-24 and the carry count of DR-22 the third
rule ended at 40.3 and 26.2 at 19 + 1/1024 and at 38.4 and 24.3 at 19.3719
from both starts.

The third rule was also run with other seeds of the harness, which change
the oscillator noise. The table gives the mean trims (source, sink) of the
last quarter (model, typical parameters, one start, the other start giving
the same trims).

======  ==============  ==============
seed    19 + 1/1024     19.3719
======  ==============  ==============
1       39.7, 25.3      38.5, 23.9
2       39.1, 24.5      40.1, 25.4
3       40.2, 25.8      39.0, 24.6
4       40.8, 26.2      38.7, 24.0
5       40.8, 26.4      39.7, 25.1
======  ==============  ==============

Every trim lies within 2.1 steps of its match. At 19 + 1/1024 both halves
sit 0.4 to 2.1 steps high (1.3 on average, about 0.8%), a bias of the sum
that the cycle model does not show. The trims do not rest on their means. In
the last quarter of the seed 1 runs from (63, 0), sampled every 20 us, the
source trim spanned 38 to 43 and the sink trim 23 to 28 at 19 + 1/1024, and
35 to 43 and 21 to 27 at 19.3719, up to 4.3 steps (about 2.7%) from the
match. The jitter budget takes the DAC's residue at the trim of matched
slope from the pump_dac deck and does not carry this wander. From the rails both trims first came within 3 steps of their match
0.21 ms (from (63, 0)) and 0.31 ms (from (0, 63)) after the start at
19 + 1/1024, and 0.43 and 0.25 ms at 19.3719 (seed 1, trims read every
10 us, lock at about 14 us included, model).

The rule in use (common mode from the dither two edges back) was run from
(63, 0) with the same seeds (model, typical parameters, 8 ms, trims read
every 10 us, by hand on the bench's binary, 2026-12-21). Its mean trims over
the last quarter lay at 39.7 to 41.0 and 25.1 to 26.6 at 19 + 1/1024 and at
38.0 to 39.5 and 24.0 to 25.0 at 19.3719, within 2.3 steps of the match.
The trims in that quarter came up to 3.3 to 5.3 steps from the match at
19 + 1/1024 and 2.7 to 4.3 steps at 19.3719, and both first came within
3 steps of their match 0.21 to 0.44 ms (19 + 1/1024) and 0.13 ms (19.3719)
after the start, lock at about 14 us included.

A variant with an accumulator for each half was also run in the logic bench
and is not adopted. Its classes and products use the dither of the edge two
before the qualifying edge, with the 1/128 cycle limit, and the difference
accumulator above steps only when its sum exceeds 2 of 8 or 16 of 64 votes.
The products were measured first with the trims held (4 ms, noise, model,
a copy of the harness that also counts products two edges back, not kept).
With both halves at nominal gain and trim 32 the mean products, which are
kick and other bias alone, were +0.020 (sink) and -0.037 (source) one edge
back and +0.011 and -0.006 two edges back. Moving the sink trim 8 steps up
changed the sink product by -0.046 one edge back and by -0.076 two edges
back. Two edges back the bias is therefore about a step or less on each
half, against 3 to 6 steps one edge back, and the gain signal is 1.65 times
larger. The
variant passed all 36 cases of the logic bench (alarms at 1.46 and 1.23 ms),
its trims at seeds 1 to 5 lay within 2.0 steps of the match, and with the
early/late offset at +10 and -10 ps they lay within 2.7 steps (source trim
40.3 and sink trim 27.1 at worst), where the adopted rule left the source
trim 5.6 steps off at +10 ps. The cause of the smaller bias two edges back
is not found, and the cycle model, whose filter has no memory on C2, cannot
show it, so the variant stays a lead for the next change of the rule. The
common mode now takes the dither two edges back (section 7), and the
difference is still stepped by the static offset (section 7.5).

7.3 Trims for each half at 19 + 1/1024 and 19.3719
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Under the rule for each half the trims settled 3 to 13 steps from the charge
match. The mean fb-minus-ref phase of the sampled edges after a dither of 1,
less that after a dither of 0, was -3.6 ps on sink samples and +4.0 ps on
source samples with the trims held at 32 and both halves at nominal gain (no
noise, 1 ms at 19 + 1/1024, model), and -0.95 and +1.4 ps with the window
moved onto the pump pulse, which has no kick (doc/model.rst, findings). A 1%
gain error moves the sink figure by about 1.3 ps, so the kick reads as about
2% of gain on each half. With the trims held at their match (39 and 24) and
noise, the sink samples' mean product was +0.023 and the source samples'
-0.043 over 4 ms (model), so the sink trim rose and the source trim fell. At
19 + 1/1024 the sink trim ended 6 steps above its match and the source trim
1 to 2 below it.

At 19.3719 the halves ended at 36.5 and 35.7 from (0, 63) and at 46.2 and
11.0 from (63, 0). The decisions of each class were traced with a copy of the
rule that printed them (not kept in the project). At that word the edge
before a qualifying edge has D_mash of -1/4 to 0 (87% of the samples) or
+3/4 to +1 (13%), never near -1/2. The source half therefore had no class of
its own, and the middle class weighed it at about 0.7 and the sink half at
about 0.3 and stepped both. Only the sink class told the halves apart. It got
1,960 samples in 8 ms, so it made its 64 fast steps in the first 1.3 ms and
one step each 0.25 ms after them, while the middle class stepped 6 times as
often. Its samples carried little: with the trims held at 46 and 11 (the
sink half 8% weak) its mean product was +0.065, against +0.040 at the match
(3 ms each, model), where the kick alone makes the sink look weak. The
difference step fired only when 60 of 64 early bits were one-sided.

The trace from (63, 0) is summarized below as the trims at the end of each
interval and the net steps of each class in it, with the number of
decisions in brackets (middle class +1 raises both trims, difference +1
raises the sink trim and lowers the source trim).

=============  ===========  ============  ==============  ============
interval (ms)  trims        sink class    middle class    difference
=============  ===========  ============  ==============  ============
0 to 0.4       62, 23       0 (12)        +15 (75)        +6 (6)
0.4 to 1       55, 23       +7 (18)       -7 (20)         0 (0)
1 to 2         55, 18       -7 (31)       +1 (25)         +1 (1)
2 to 4         48, 14       +1 (9)        -6 (51)         +1 (1)
4 to 6         45, 9        -4 (8)        0 (51)          +1 (1)
6 to 8         50, 16       +2 (8)        +4 (52)         0 (0)
=============  ===========  ============  ==============  ============

The middle class and the difference step lifted the sink trim to 23 in the
first 0.4 ms while the source trim stayed near 63, and the middle class then
brought both down together until its 0.7 and 0.3 weights balanced a source
half 6% to 8% strong against a sink half 5% to 8% weak. From there only the
sink class could move the difference, and its 25 decisions of the last 6 ms
came to a net -1 step. From (0, 63) the difference step (21 times in
the first 1 ms) took the sink trim down to 26 with the source trim at 16,
and the middle class then lifted both trims by 12 steps in 2 to 8 ms to
raise the source half, which carried the sink trim 10 steps past its match. The split is the difference of the
halves left where each start's path put it, because the one class that saw
it was slow, weak and biased by the kick.

7.4 Trims at short odd-denominator fractions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Six cases of the logic bench run the words of DR-22 in cancelled mode from
the reset trims of 32, with the source half at 0.96 and the sink half at
1.10 of nominal gain and oscillator noise, for 12 ms. Their charge match is
a source trim of 38.7 and a sink trim of 17.5. A case passes when the trims
over the last quarter of the run are within 3 steps of their match, no alarm
has been raised, and at the end the trims are valid and the modulator runs
the requested word. The next table gives the times at which the trim moved
to the nearby word, at which the trims became valid and at which the held
means were loaded, with the trims over the last quarter (model, typical
parameters, seed 1, ``python3 benches/logic/run.py``, 2026-12-21, 2 jobs).

===========  ==========  ===========  ==========  ==============  ========  =======
word         nearby      valid        held        trims           result    CPU
             from (ms)   from (ms)    from (ms)   (source, sink)
===========  ==========  ===========  ==========  ==============  ========  =======
19.2         1.650       3.240        4.879       37, 16          passed    15.1 s
19 + 1/3     1.652       3.337        4.976       39, 17          passed    15.3 s
18 + 1/7     1.650       3.356        4.995       39, 18          passed    12.8 s
19 + 1/33    1.651       5.364        7.002       40, 18          passed    12.7 s
19 + 1/9     1.651       7.719        9.358       40.9, 19.8      passed    12.9 s
19 + 1/15    1.650       6.208        7.846       39, 17          passed    13.8 s
===========  ==========  ===========  ==========  ==============  ========  =======

At 19 + 1/9 the means were loaded after the last quarter began, so its
figure mixes the trim at the nearby word with the held means. A seventh case
runs 20 from the trims of 32 with the halves at 0.96 and 1.05 for 9 ms,
where the nearby word is 20 - 2^-10. The trim moved there at 1.650 ms, the
trims were valid at 3.198 ms and held at 39 and 25 from 4.837 ms (match 38.7
and 24.4), with no alarm, and it passed (10.5 CPU s). The fast steps take
1.6 to 6.1 ms after the move at these words, because few edges come within
1/128 cycle of their own predicted error there.

With the common mode taken from the dither of the edge before (section 7),
the same six cases held no alarm and valid trims, but the trims held at
18 + 1/7, 19 + 1/9 and 19 + 1/15 were 44 or 45 and 23 (5.3 to 6.3 steps
high), and at 19 + 1/33 42 and 20, so those four cases failed. Without the
means, the trims held were the last values of the fast steps, which wander
by a few steps over milliseconds. Two other changes of the common-mode
samples were run on the whole bench with the dither of the edge before and
not kept. With the middle class alone, the sum got no sample in 2^16 cycles
even at 19 + 1/1024, so the trims moved to the nearby word there too, and
they never became valid within 12 ms at five of the six words. With sink and
source samples taken only in turn (so that the kick, which they read with
opposite signs, would cancel), the trims never became valid within 12 ms at
four of them. Under both neither alarm case raised the alarm within 10 ms.

7.5 Static offsets
~~~~~~~~~~~~~~~~~~

The difference of the halves is still stepped by the static phase offset, so
it carries the early/late flop's offset and the pump's up/down mismatch over
the reset overlap (DR-23). Four cases of the logic bench stack the measured
extremes: an early/late offset of +10 or -10 ps, the down current 2.6% above
the up current at every pump code and a PFD reset of 262 ps, in a copy of
the typical parameters that the bench writes into the case's folder. The
halves are at 0.96 and 1.05 of nominal gain, and the trims run from 32 for
4 ms with noise. With the down current raised the match is a source trim of
40.8 and a sink trim of 22.4. A case passes when the mean of each trim over
the last quarter is within 2% of its match. The figures are given in the
next table (model, the run of section 7.4).

============  ======  ===============  ===============  ===========  ======
word          offset  source half      sink half        result       CPU
============  ======  ===============  ===============  ===========  ======
19 + 1/1024   +10 ps  46.8, +3.73%     20.5, -1.18%     listed miss  4.3 s
19 + 1/1024   -10 ps  40.5, -0.18%     22.9, +0.30%     passed       4.3 s
19.3719       +10 ps  45.1, +2.70%     19.1, -2.07%     listed miss  4.3 s
19.3719       -10 ps  40.5, -0.17%     23.5, +0.67%     passed       4.5 s
============  ======  ===============  ===============  ===========  ======

With the common mode from the dither of the edge before, the same cases
ended at +0.86% and -3.72%, -1.06% and -0.28%, +2.28% and -2.52%, and
-0.32% and +0.60% (source and sink, in the order of the table). The pump's
terms alone (offset 0) left 44.1 and 22.1 (+2.06% and -0.20%) at
19 + 1/1024 and 42.1 and 20.5 (+0.82% and -1.21%) at 19.3719. At the
largest offset that the early_late cell shows under mismatch (+5.5 ps, eight
samples at the slow corner, its datasheet) the halves ended at 45.1 and 20.7
(+2.65% and -1.10%) and at 44.4 and 19.9 (+2.24% and -1.60%), and at
-5.5 ps at 42.7 and 23.2 (+1.19% and +0.46%) and at 40.2 and 21.2 (-0.37%
and -0.76%) (model runs by hand on the bench's binary with the same
parameter copies, 4 ms each). The stacked offsets therefore raise the sum
of the halves by 3 to 4 steps as well as moving their difference, and the
source half carries most of the miss.

Three rules were tried for the difference, with the common mode from the
dither of the edge before, and not kept, and two more with the common mode
two edges back.

* The balance learned in FRACTION, as the architecture asks, was not built.
  FRACTION lasts about 2 us (80 reference cycles) of the 13.7 us lock at
  19 + 1/1024 in the logic bench, and on about one edge in twelve D lies
  within 3/64 cycle of zero, so FRACTION gives about 7 samples. A 10 ps
  offset makes a vote other than zero on about one sample in twelve, so
  those samples cannot resolve it, and holding FRACTION for enough samples
  would take the lock time past its 20 us limit. The pump's pulses in
  FRACTION also widen with D, and the up/down mismatch over them adds about
  6 ps of static offset (2.6% of a mean half pulse of about 0.25 ns) that
  CANCEL, where each half cancels its own pump direction, does not have.
* A balance learned in integer lock, where every edge is due on time, with a
  dwell of 64 cycles after INTEGER's lock and sign steps of 1/1024 and then
  1/4096 cycle. The early bit there gives only the sign of the static phase,
  because nothing spreads the edges across the threshold, and the balance ran
  to -30, -49 and +49 ps while the phase was still settling from band search.
  The trims ended 3% to 12.7% off their match in the stacked cases, the four
  trim cases of section 7.2 failed (source trims of 46.1 and 47.8), and lock
  came 1.5 to 2.1 us later.
* The difference from the dither correlation two edges back, on edges whose
  edge two back was a sink or a source sample. The runs at +10 and -10 ps
  ended on the same trims, so the static offsets did not move it, but at
  19.3719 the halves ended at -12.0% and +5.5% from 32, and from (63, 0) at
  trims of 56.4 and 5.7. At 19 + 1/1024 they ended at +2.1% and +1.0%.
  Run again with the common mode two edges back as well, it drove the
  trims towards opposite rails at both words and failed 11 cases of the
  bench, both alarm cases among them. With a tracked static phase added
  (the offset votes stepping a digital threshold by 1/4096 cycle, against
  which each edge's side and closeness were judged), the four stacked cases
  ended within 1.6% of their match on both halves, but the trims still ran
  to opposite rails from (0, 63) at 19 + 1/1024, from both rails at 19.3719
  and at 19 + 1/15, the trims did not become valid at 19.2 and 19 + 1/3, and
  13 cases failed, both alarm cases among them.
* The same tracked static phase and difference two edges back, but only
  once the trims are valid, with the difference stepped by the static
  offset before that so that the fast steps converge from the rails. All
  four stacked cases then ended within 1.7% of their match on both halves
  (+0.61% and +1.35%, +0.51% and +0.94%, +1.55% and -1.66%, -1.68% and
  +1.05% in the order of the table), and the cases of section 7.4 and the
  trim cases at 19 + 1/1024 and 19.3719 passed (the sink trim 3.0 steps high
  at 19 + 1/1024). At 19.5, where only the sum of the halves is observable,
  the difference took the source trim to 7 and 8 and both cases there
  failed, so it is not kept. Taking the sink and source samples of that
  difference in turn, so that an error of the sum would cancel in it, did
  not help: at 19.5 the trims ran to opposite rails and raised the alarm,
  and the stacked case at 19.3719 and +10 ps missed with the source half at
  +3.34%. It is the lead for the next change of the rule, which needs a
  difference that holds where it cannot be observed.

The early_late cell's offset under mismatch is held within plus and minus
10 ps, the offset that these cases stack, by a row of its own with eight
mismatch samples.

8 Modulator and DAC code
------------------------

The modulator (mash2) runs on the rising edge of fb. It is a MASH 1-1 on a
24-bit fraction F. The first accumulator adds F and gives the carry c1, the
second adds the first one's new sum and gives the carry c2, and the modulator
output is y[n] = c1[n] + c2[n] - c2[n-1], from -1 to +2. In cancelled mode a
one-bit dither p from a 15-bit LFSR (x^15 + x^14 + 1, seed 0x2B6D at reset) is
added as p[n] - p[n-1]. The divider ratio is therefore::

    ratio[n] = n_int + y[n] + p[n] - p[n-1],

which stays within 14 to 23 for n_int from 16 to 20.

The phase-error accumulator adds ratio[n] - n_int - F/2^24 on every fb edge
in two's complement with 24 fractional bits. Its value D is the expected
phase error of the next fb edge in VCO cycles, positive when fb is late, and
equals D_mash + p with D_mash within -1 to +1. "A Fractional-N PLL for
SONET-Quality Clock-Synthesis Applications" takes this estimate from the
first integrator of its modulator (in its description of the cancellation
DAC). Here it is a separate exact sum, so that the dither and changes of word
or mode leave it consistent with the ratios issued. With the modulator off
the accumulators are cleared, the ratio is n_int and D is 0.

The code logic (dac_code) runs on the falling edge of ref. It requantizes D
to 1/32 cycle with first-order error feedback::

    v = 32 (D - 1/2) + e[n-1],   c = floor(v + 1/2) limited to -48..+48,   e[n] = v - c.

The arithmetic is exact in units of 2^-19, so 32 D is the accumulator word
itself. The constant half cycle keeps the code within the 48 units of each
half and only sets the loop's static phase offset. On overload the error is
held within plus and minus one half so that the feedback cannot wind up. The
code leaves as a sign (1 for c > 0, which selects the sink half) and a
thermometer th0..th47 of the magnitude of c with th0 first. With the DAC
disabled the code, the thermometer and the error are cleared.

9 Modulator timing
------------------

The ratio and D leave on the same fb edge. The divider counts the ratio
presented after fb edge n from edge n to edge n+1, so D taken at edge n
already includes that interval and predicts edge n+1. The code for that edge
is taken half a reference period later, on the falling edge of ref, when D is
stable in lock, and it is held until the next falling edge, which covers the
DAC pulse around edge n+1. Out of lock the two clocks are unrelated and a
code can be taken from a D in transition, so the DAC is enabled only in
cancelled mode.

D crosses from fb to the falling ref edge within the 8.5 ns bound of the
logic flow's constraints (Logic flow document, section 3). dac_code therefore
keeps the error plus a half step in its register, from 0 to 2^19 - 1, and
forms v + 1/2 as one two-input sum of D and that register. The sum's top
nine bits are c + 16 before the limit and its low nineteen bits the next
register value, so the limit, the sign and each thermometer line compare
those top bits with constants, and the sum's carry chain is the only adder
on the path. tests/test_dac_code_equivalence.py proves the block equal to
the direct form of section 8 (tests/cases/logic/dac_code_direct.sv) by
Yosys's temporal induction from reset over every input sequence, and shows
that a thermometer line one step off or a wrong reset of the register
fails the proof.

10 Modulator and code ports
---------------------------

The modulator has the following ports.

============  =========  ======  ==================================================
port          direction  width   function
============  =========  ======  ==================================================
fb            in         1       clock, rising edge
reset         in         1       reset, active high (section 11)
modulator_en  in         1       0 gives ratio = n_int and D = 0
dither_en     in         1       adds the LFSR dither to ratio and D
n_int         in         5       integer part of N, 16 to 20
frac          in         24      fractional part of N in units of 2^-24
ratio         out        5       divider ratio p4..p0
d             out        27      D, signed, 24 fractional bits
d_mash        out        27      D less the dither, signed, 24 fractional bits
p             out        1       dither bit p[n] included in D
============  =========  ======  ==================================================

The parameter RESET_RATIO (19) is the ratio under reset. It must equal the
n_int that the modulator is given under reset, so that the first fb edge
keeps the ratio. coufrac_ctrl sets both from one constant, and the lock run's
wrapper sets it to N_INT.

The code logic has the following ports.

============  =========  ======  ==================================================
port          direction  width   function
============  =========  ======  ==================================================
ref_clock     in         1       ref, falling edge
reset         in         1       synchronous reset, active high
enable        in         1       DAC enable from the mode
d             in         27      D from the modulator
code          out        7       signed code c, -48 to +48
sign          out        1       1 selects the sink half (c > 0)
th            out        48      thermometer of abs(c), th[0] first
dac_en        out        1       enable, registered with the code
============  =========  ======  ==================================================

11 Modulator and code registers
-------------------------------

Every register below takes its reset value while reset is high. The ratio
and p are outputs of the logic, so they take it at once, without an fb
edge, because fb stands still while the ring is parked in reset and in
IDLE. The modulator's other registers take it on an fb edge. Its reset,
reset_fb, holds for the first two fb edges after reset falls, so they are
cleared on the ring's first edge in BIAS, before any state that reads them.
The code logic's registers take their reset on the falling ref edge. The
modulator's registers other than the LFSR are also cleared while
modulator_en is low, when the ratio follows n_int.

=============  ======  ============  =============================================
register       width   reset         content
=============  ======  ============  =============================================
first_sum      24      0             first accumulator
second_sum     24      0             second accumulator
second_carry   1       0             c2[n-1]
lfsr           15      0x2B6D        dither source, steps while dither_en is high
p              1       0             p[n-1] for the next edge
d              27      0             phase-error accumulator
ratio          5       RESET_RATIO   divider ratio
error_biased   19      2^18          requantization error plus a half step, 2^-19
code           7       0             code c
sign           1       0             half select
th             48      0             thermometer lines
dac_en         1       0             DAC enable
=============  ======  ============  =============================================

12 Loop co-simulation wrapper
-----------------------------

The bench module loop_logic in benches/loop_logic.sv puts both blocks behind
one input and one output vector for the d_cosim model of ngspice with Icarus.
Its parameters are set at compile time, for example
``iverilog -g2012 -P loop_logic.MODE=1 -o build/cosim/loop_logic.vvp
benches/loop_logic.sv rtl/mash2.sv rtl/dac_code.sv``. A word outside 16 to
20 or an unknown mode stops the compilation.

=========  =======  ===============================================================
parameter  default  meaning
=========  =======  ===============================================================
N_INT      19       integer part of N
FRAC       16384    fractional part in units of 2^-24 (1/1024)
MODE       2        0 integer, 1 fractional, 2 cancelled (modulator, dither and DAC)
=========  =======  ===============================================================

The input vector is in[2:0] = {reset, fb, ref} and the output vector is
out[54:0] = {th[47:0], dac_en, sign, p4..p0}. The Icarus shim of d_cosim maps
each port's node list most significant bit first, so the a-device lists the
nodes in that order.

::

    .model logic d_cosim delay=10p simulation="ivlng" sim_args=["build/cosim/loop_logic.vvp"]
    alogic [reset fb ref] [th47 th46 ... th0 dac_en sign p4 p3 p2 p1 p0] logic

The shim handles at most 32 bits a port, so out leaves the module as two
ports, out_high (out[54:32]) and out_low (out[31:0]), whose node lists join
into the single list above. The model's own output delay is 1 ns unless
delay is set. The shim drives every input from x to 0 at time zero, which
Icarus sees as a falling edge of ref, and the wrapper logs no code for it.

The wrapper writes logic.log in the working directory. Each rising fb edge
gives a line ``fb <index> <ratio> <D>``, where D is the prediction for the
next fb edge in VCO cycles with 12 decimals, and each falling ref edge gives
a line ``code <index> <c>``. Both indices count from 0.

13 Modulator verification
-------------------------

tests/rtl/tb_mash2_dac_code.sv is a self-checking Icarus testbench, run by
``python3 -m pytest tests/test_rtl.py``. It checks a known ratio and D
sequence at 19 + 1/2, the exact mean ratio over whole periods at six
fractions, D against the running sum of ratio - N in fractional and cancelled
modes and across changes of word and dither, the ratio within 14 to 23 at
16 + 2^-24, 16 + 1 - 2^-24, 20 + 1 - 2^-24 and 19 + 1/1024, the code within
-48 to +48 and within one step of 32 (D - 1/2), the error sum within one half
step, the thermometer and sign, reset, integer mode and known codes with
overload. Every check passes (61 of 61, RTL in Icarus 13.0).

The wrapper was run once in ngspice 45 at 19 + 1/1024 in cancelled mode over
4104 reference cycles, with ref and fb from pulse sources through
adc_bridge and the outputs through dac_bridge. The results are given in the
table below (RTL co-simulation, not a circuit figure).

====================================================  ==========================
figure                                                value
====================================================  ==========================
mean ratio over 4096 fb cycles                        19 + 1/1024 exactly
ratio range                                           17 to 21
D range (cycles)                                      -0.956 to +1.969
code range                                            -47 to +47
largest abs(c - 32 (D - 1/2))                         0.969
output change after the fb or ref edge                16 to 41 ps
====================================================  ==========================

14 Control logic verification
-----------------------------

The following runs were made on the RTL (Icarus 13, Yosys 0.69); none of
them is a circuit figure.

* tests/rtl/tb_coufrac_ctrl.sv drives coufrac_ctrl around a stub loop whose
  band b runs at 500 MHz times 1.07^b and whose fb follows ref by 1 ns once
  released. It checks the reset values, eight refused writes, the frac and
  n_int cross-checks, start through BIAS (40 cycles), BAND (band 6 of the
  stub at 760 MHz), INTEGER, FRACTION and CANCEL with lock 583 ref cycles
  (14.6 us) after start, the dither in CANCEL, loss of lock at 1% in 119
  cycles with its sticky flag and relock, a restart on a write of n_int, the
  third time-out into STOPPED, a manual start with the band override,
  round(N) in integer mode, loss of lock when the early bit disagrees with
  the predicted error at 19 + 1/1024, lock on the counts alone at
  16 + 2^-24 in cancelled mode with the dither off and no alarm, and the
  status register's bit 8 low with bits 7 to 0 equal to the vector's status
  (40 of 40 checks pass, 2026-12-21). In its last run BAND took 266 cycles, lock came 502 ref
  cycles (12.6 us) after start, and loss of lock at 1% came in 185 cycles.
* tests/rtl/tb_lms_trim.sv drives lms_trim alone, with the early bit set
  from the trim's own history registers. It checks the common mode from sink
  and source samples in both directions, the 1/128 cycle limit on the edge's
  own predicted error, no sample after an edge of neither class, code 2
  against code 1, the difference vote for an early bit where the edge is due
  late and a late bit where it is due early, hold, the gear shift to 64
  samples after 64 steps, the clamps at 0 and 63, the rail alarm after 256
  decisions at the rails, an alarm for trims that step off their rails one
  decision in four and none for balanced decisions near the rails, the alarm
  for a half that carries code while the edges within one code follow the
  other half's codes alone (with the dither off), none where no edge comes
  within one code, none where the half's codes are followed by such edges
  and none below 10%, trims valid after the fast steps of both accumulators
  and cleared by a preset, the rate change in both directions (the next step
  9 samples after a change to the fast rate, where an equality test with the
  counter left standing gave 113, and 65 after a change to the slow rate),
  the quiet of the sum after 2^16 cycles, the rounded means of a span, the
  dither request and the preset loads (37 of 37 checks pass, 2026-12-21).
* benches/reset/reset.py compiles two copies of coufrac_ctrl with
  benches/reset/reset_tb.sv. Reset rises while every other input is
  unknown, ref then runs for four cycles under reset and eight after it,
  and the test prints the number of out_vec bits that are x or z in each
  copy and their sum. In the copy fb_running fb runs with ref throughout.
  In the copy fb_still fb is held low throughout, as at power-up, where the
  sequencer keeps en low and the divider has no tap. It prints
  unknown_outputs = 0 (0 in each case), and 35 in each case when reset is
  never applied (2026-12-22).
* Yosys (read_slang, synth -top coufrac_ctrl) maps every module with no
  latch: 4881 cells, of which 894 are flip-flops, by the command of
  make build/rtl/synth.ok (2026-12-22).
* The logic bench (``python3 benches/logic/run.py``, 2 jobs, 2026-12-22)
  ran 47 cases: 45 passed, none failed, and 2 are listed misses (section
  7.5), with trim_alarm_cases = 2, in 217.8 CPU s of runs after the
  Verilator build, beside other jobs on the machine. With the ratio known
  from reset, the model's first divider period before the first fb edge is
  19 tap cycles, where an unreset ratio read as 0 gave 8. That moves the
  band search's windows, so lock times moved by up to one 32-cycle window
  (0.8 us) either way and the listed misses' source half from +3.38% to
  +3.52% and from +2.79% to +2.93%. The dac_code of section 9 left every
  case's figures as they were with the direct form.

The stub loop's early bit is ideal, so these runs check the logic's
sequences only. The loop behaviour of the band search, lock detection and
trim is left to the logic bench around the block models.

15 Routed netlist
-----------------

The logic is routed on sky130hd by the stock OpenROAD flow (Logic flow
document), and the flow bench runs the logic bench and the reset test again
on the routed netlist in place of the RTL. Yosys reads the flow's final
netlist (6_final.v) with each cell's function and flip-flop from the kit's
typical Liberty file, flattens it, and writes a netlist of its own gates and
registers, which Verilator and Icarus both take. Nothing is optimised on the
way beyond removing unused wires. The logic bench's harness reads three
inner nets of coufrac_ctrl (trims_valid, nearby and trims_kept), which the
flow keeps under their hierarchical names (control.nearby), so the bench
gives each its plain name and fails if one is missing. Both benches take the
netlist by a --netlist option, and the logic bench then builds in
build/logic-netlist.

The runs are zero-delay, so they check the routed block's function, and its
timing rests on the flow's static analysis. The next table compares the
logic bench on the RTL (``python3 benches/logic/run.py --jobs 3``) with the
same bench on the routed netlist in the signoff run of the flow
(``signoff sim signoff/coufrac.toml flow``), both on 2026-12-22 with the
same parameters and pump code table, beside other work on the machine.

=====================================  ==================  ==================
figure                                 RTL                 routed netlist
=====================================  ==================  ==================
cases                                  47                  47
passed                                 45                  45
failures                               0                   0
listed misses (section 7.5)            2                   2
trim_alarm_cases                       2                   2
CPU time of the case runs              186.7 s             405.9 s
unknown outputs after reset, fb        0                   0
running
unknown outputs after reset, fb        0                   0
still
=====================================  ==================  ==================

Every case printed the same figures on the routed netlist as on the RTL
(every line of each case's log but its CPU time). The routed netlist has
894 flip-flops, as the RTL's synthesis.

mash2 forms its two carries from one three-input sum and takes the fraction
off D beside the carry chain, for the fb domain's timing (Logic flow
document, section 5). Yosys proved the new module equal to the old one, and
the RTL runs above are of the new module.
