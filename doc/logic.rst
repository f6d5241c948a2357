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
out[108:101]    status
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
6          status     8       0            read only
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
=====  ================================================================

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

lms_trim runs on the falling ref edge in CANCEL. A sample is an edge whose
code is within -1 to +1. Its early bit is multiplied (as plus and minus one)
by the dither p of the edge before, and the edge before also decides the
accumulator by its D_mash (m) in the table below.

======================  ===========  ===========================================
m of the edge before    accumulator  reason
======================  ===========  ===========================================
m >= 1/2 - 1/32         sink         p moves that code between about 0 and +32
m <= -1/2 + 1/32        source       p moves that code between about -32 and 0
abs(m) <= 1/4           both         p moves the code across zero, both halves
otherwise               none         p mixes the halves at unequal weights
======================  ===========  ===========================================

Each accumulator steps its trim (both trims for the middle class) by the sign
of the sum of its products, every 8 samples for the first 64 steps and every
64 samples after that. A trim within 3 steps of a rail (0 to 3 or 60 to 63)
steps every 8 samples at all times, so that a half that cannot converge is
judged within milliseconds (the middle class does so when either trim is
there).

The difference step below is a design change that the architecture does not
describe. It is kept for review with its case. A one-sided early bit carries no gain information. The difference of the two
halves' errors sets a static phase offset at the sampled edges (about a
quarter of the difference, in cycles, at 19.5), and where that offset exceeds
the spread of the edges' own requantization offset (0 at 19.5, up to 1.5/32
cycle elsewhere) the early bit is constant and the products only add noise.
Every 64 samples of any class therefore also step the difference of the
halves: 60 or more early samples raise the sink trim and lower the source
trim by one, 4 or fewer do the opposite. Near the optimum the early bit is
balanced and this step is idle. Its case is the cycle model of section 7.1
without it: from opposite rails at 19 + 1/1024 both halves stayed near their
rails, and the sum stopped at -3.4% at 19.5.

Trim hold freezes the trims and the accumulators. The trims clamp at 0 and
63. The dither runs only in CANCEL, and only while an edge within 1/16 cycle
of abs(D_mash) = 1/2 has been seen in the last 4096 ref cycles, because no
other edge can qualify. The record of edges starts afresh whenever the
modulator is off (INTEGER comes between every band search and FRACTION), so
that a candidate of an earlier word does not count. Near an integer N the
dither therefore stays off and the trims hold.

The alarm is raised for a trim that sits at a rail, or for a half that
carries code in more than 409 of 4096 ref cycles and gets no sample in them
(the middle class counts for both halves). A trim sits at a rail when, of 256
decisions taken while it is within 3 steps of that rail (its own class, or
else the middle class), those towards the rail outnumber those away from it
by at least 16. Decisions taken further away are not counted, and a preset
write restarts the count. A half beyond the trim range does not hold its
trim on the rail: in the logic bench the sink half at 1.4 times its nominal
gain is only 12% strong with its trim at 0, its early bit is nearly
one-sided, the dither correlation is about -0.08, and the trim steps off the
rail to 1 or 2 now and then. A rule that cleared its count on every step off
the rail never fired, and 256 steps at the slow rate would have taken about
60 ms. With this rule the alarm rose at 5.2 ms for the sink half at 1.4 and
at 4.3 ms for the source half at 0.7 (model, typical parameters, with
noise, 19 + 1/1024).

7.1 Cycle model
~~~~~~~~~~~~~~~

The rules come from tools/lms_cycle_model.py, a reference-cycle model of the
modulator, dither and code (bit for bit as the RTL) in a type-II loop (gains
0.217 and 0.0105 a cycle, 1.5 ps of VCO phase noise a cycle) with native gain
errors of -4% (source) and +6% (sink) at trim 32. Two rules were tried
first and dropped. A guard band of 1/32 outside plus and minus 1/2 kept only
the edges whose own offset was 0 to 1.5/32 cycle, the early bit followed that
offset, and the trims stopped 3% to 7% from their targets. Without the
difference step, the halves stayed near the rails from opposite rails at
19 + 1/1024 and the sum stopped at -3.4% at 19.5 (runs of the same length).

The table gives the mean gain error of the source and sink halves, in
percent, over the last quarter of 400,000 reference cycles (10 ms) from each
pair of starting trims, and in brackets the worst error of that quarter,
with seed 20261220 and no flop offset (model run, 50 and 41 s of CPU for the
two halves of the table). A start passes when both means are within 1.5% and
the worst within 4% (the sum alone at 19.5).

===============  ==================  ==================  ==================  ===================
word             from (0, 0)         from (63, 63)       from (0, 63)        from (63, 0)
===============  ==================  ==================  ==================  ===================
19 + 1/1024      +1.2, -0.9 (3.3)    +1.2, -0.9 (3.3)    +1.2, -0.9 (3.3)    +1.2, -0.9 (3.3)
19.5 (sum)       +0.1, -0.1 (1.3)    +0.1, -0.1 (1.3)    +0.1, -0.1 (1.3)    +0.1, -0.1 (1.3)
19.3719          0.0, +0.2 (3.4)     +0.5, +0.1 (3.4)    -1.1, -0.4 (2.8)    +2.5, -1.5 (5.6)
16 + 2^-24       held, dither off    held, dither off    held, dither off    held, dither off
19 + 1 - 2^-24   held, dither off    held, dither off    held, dither off    held, dither off
20               held, dither off    held, dither off    held, dither off    held, dither off
===============  ==================  ==================  ==================  ===================

The starts that converge reach the same trims (41 and 22 at 19 + 1/1024), so
their rows agree. 19.3719 from (63, 0) fails.

The same runs with a 10 ps flop offset, and with seed 7, give the same
picture (23 of 24 starts pass, 19.3719 from (63, 0) fails with means of
+2.7% and -2.3%, and of +2.1% and -1.3%). At 19.3719 the source half gets
only middle-class samples, which weigh the halves 0.37 to 0.63, and over
800,000 cycles from (63, 0) its error wanders by up to 4.6% about a mean
near zero. At 19.5, where the difference of the halves is not observable,
the difference step drives the static phase offset at the sampled edges to
zero, so with a flop offset the difference settles where it cancels that
offset (+1.3% and -1.4% at 10 ps).

The mean product of each class against a fixed gain error of one half, the
other at 0%, is given below for 19 + 1/1024 (100,000 cycles a point, same
seed, ``lms_cycle_model.py --correlation``, 19 s of CPU). It changes sign at
zero error for the half's own class, the other class stays within 0.05, and
it falls again at 20% because the difference of the halves then holds the
early bit nearly constant, which the difference step removes first.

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

The convergence at 19.3719 from (63, 0) and the wander of up to 3% to 5%
stay open against the 1% that the jitter budget assumes for the trim.

The table above has no phase kick from the pump's charge resting on C2
before the DAC's (architecture, quantization-error cancellation). The kick
is quadratic in the code, so the dither moves it exactly as it moves a gain
error of the half that acts: it adds to the sink half's apparent error and
subtracts from the source half's, and only the sum of the halves stays free
of it. ``--kick-ps`` adds it to the model. With 4.5 ps at a code of 32, about
the harness's figure at typical, the means at 19 + 1/1024 moved from -0.7%
and -0.5% to -2.3% and +2.0% (source and sink, 200,000 cycles from each of
the four starts, seed 20261220, model run, 10 s of CPU each), which is the
direction and size of the logic bench's bias (doc/model.rst, findings). No
rule of the present trim separates the kick from the difference of the
halves, so this stays open.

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

10 Modulator and code ports
---------------------------

The modulator has the following ports.

============  =========  ======  ==================================================
port          direction  width   function
============  =========  ======  ==================================================
fb            in         1       clock, rising edge
reset         in         1       synchronous reset, active high
modulator_en  in         1       0 gives ratio = n_int and D = 0
dither_en     in         1       adds the LFSR dither to ratio and D
n_int         in         5       integer part of N, 16 to 20
frac          in         24      fractional part of N in units of 2^-24
ratio         out        5       divider ratio p4..p0
d             out        27      D, signed, 24 fractional bits
d_mash        out        27      D less the dither, signed, 24 fractional bits
p             out        1       dither bit p[n] included in D
============  =========  ======  ==================================================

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

Every register below is cleared by reset. The modulator's registers other
than the LFSR are also cleared while modulator_en is low.

=============  ======  ============  =============================================
register       width   reset         content
=============  ======  ============  =============================================
first_sum      24      0             first accumulator
second_sum     24      0             second accumulator
second_carry   1       0             c2[n-1]
lfsr           15      0x2B6D        dither source, steps while dither_en is high
p              1       0             p[n-1] for the next edge
d              27      0             phase-error accumulator
ratio          5       n_int         divider ratio
error          20      0             requantization error, units of 2^-19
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
  the predicted error at 19 + 1/1024, and lock on the counts alone at
  16 + 2^-24 in cancelled mode with the dither off and no alarm (38 of 38
  checks pass). In its last run BAND took 266 cycles, lock came 502 ref
  cycles (12.6 us) after start, and loss of lock at 1% came in 185 cycles.
* tests/rtl/tb_lms_trim.sv drives lms_trim alone. It checks each class, the
  step every 8 samples, the gear shift to 64 samples after 64 steps, hold,
  the rail alarm after 256 decisions at a rail, an alarm for a trim that
  steps off its rail one decision in four and none for balanced decisions
  near a rail, the alarm for a half that carries code without samples and
  none below 10%, the dither request and the preset loads, the step of the
  difference on a one-sided early bit, the clamp at 63 and the request
  dropped when the modulator stops (28 of 28 checks pass).
* benches/reset/reset.py compiles coufrac_ctrl alone with
  benches/reset/reset_tb.sv. Reset rises while every other input is
  unknown, ref and fb then run for four cycles under reset and eight after
  it, and the test prints the number of out_vec bits that are x or z. It
  prints unknown_outputs = 0, and 35 when reset is never applied.
* Yosys (read_slang, synth -top coufrac_ctrl) maps every module with no
  latch: 4275 cells, of which 820 are flip-flops (make build/rtl/synth.ok).

The stub loop's early bit is ideal, so these runs check the logic's
sequences only. The loop behaviour of the band search, lock detection and
trim is left to the logic bench around the block models.
