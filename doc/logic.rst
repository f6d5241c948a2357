Modulator and DAC code logic
============================

1 Design
--------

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

2 Timing
--------

The ratio and D leave on the same fb edge. The divider counts the ratio
presented after fb edge n from edge n to edge n+1, so D taken at edge n
already includes that interval and predicts edge n+1. The code for that edge
is taken half a reference period later, on the falling edge of ref, when D is
stable in lock, and it is held until the next falling edge, which covers the
DAC pulse around edge n+1. Out of lock the two clocks are unrelated and a
code can be taken from a D in transition, so the DAC is enabled only in
cancelled mode.

3 Ports
-------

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

4 Registers
-----------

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

5 Co-simulation wrapper
-----------------------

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

6 Verification
--------------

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
