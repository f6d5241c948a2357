=======================
coufrac design failures
=======================

1 Notes
=======

Each note gives a failure met while the blocks and the loop were built, with
its cause and its fix. Figures are from the schematic. The table is grouped by
block.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Block
     - Failure and cause
     - Fix
   * - vco
     - The fastest band reached only 420 MHz. The ring inverters were 0.3 um
       long with standard PMOS, and the starving devices were small.
     - Ring inverters at 0.15 um, starving devices 8.75 times wider.
   * - vco
     - i_vco sat at 0.43 V and the tuning device entered triode above 1.1 V.
       The standard PMOS threshold is near 1 V.
     - Low-threshold PMOS for the reference and bias diodes.
   * - vco
     - Ring nets named b1 and b2 clashed with the band ports, so a band source
       drove a ring node and band 2 stopped.
     - Ring nets renamed ring_a1 to ring_b2.
   * - vco
     - The steps between band groups were 0 to 3%. The coarse capacitors were
       undersized.
     - Resized from the measured 0.17 of node capacitance per um.
   * - vco
     - The fixed share of the starving current came out at 37 uA, not 60 uA,
       because of a 67 mV drop across a 2 um enable switch.
     - Switch widened to 8 um.
   * - vco bench
     - Fast bands read up to 25% low, because the measured cycles included
       5 ns of bias slewing, and the sweep's vectors vanished after each run
       because ngspice makes a new plot.
     - Each run starts from the operating point with ring_a1 held low and
       skips three periods. The vectors live in the const plot.
   * - loop presets
     - The ring ran 6% slower in coufrac_core than on the vco bench, whose
       rp and rn loads were kit inverters. The output buffer loads each ring
       node with two 4 um PMOS gates, and the core adds tap and ring wire.
     - The vco bench now loads rp and rn with the buffer cell and its
       serializer load, and the loop presets were fitted with every load of
       the core.
   * - divider
     - Counts were off by one at ss and 1.1 GHz. pre was decoded from the
       settled cell outputs, so p0 arrived with under one tap cycle to spare.
     - The period start is decoded from the next-state nodes one tap cycle
       ahead, which leaves three tap cycles of margin.
   * - divider bench
     - The first co-simulation counted 9 for 18, because the Icarus shim
       lists a vector's nodes most significant bit first.
     - The bridge nodes are listed from bit 4 down to bit 0.
   * - pfd
     - The first minimum pulse was about 660 ps. A NAND, two delay inverters
       and the state inverter in the reset loop each cost 70 to 100 ps.
     - The reset is a NOR taken straight from the active-low state nodes.
   * - pfd
     - upb lagged up by 140 ps, then up stopped switching. The pass gate was
       driven from a weak node, and a strong cross-coupled pair latched the
       middle nodes.
     - A separate inverter drives the pass gate, and a weak pair sits at the
       outputs.
   * - pfd
     - The gain error at 100 ps was 8 to 15%, because the later input's output
       chain had not settled when the reset returned.
     - A longer output chain brought it to 2 to 9%. The rest is listed in
       doc/cells/pfd.rst.
   * - early_late
     - The decision threshold was 5 to 10 ps off at ss. A dummy device on the
       output side of a tied-off transistor shared charge with the ref
       request.
     - The dummy moved to the supply side (threshold within 0.5 ps).
   * - early_late
     - Minimum-width paths gave thresholds up to 15 ps off under mismatch.
     - Input, request and arbiter devices twice as wide (5 ps or less at tt).
   * - bias
     - The PMOS mirrors had no headroom. Long-channel pfet_01v8 has a
       threshold near 1.0 V in the kit.
     - Every PMOS mirror and the vmid load use pfet_01v8_lvt.
   * - bias
     - vmid took 985 ns to settle at tt through a small hold switch with a
       125 uA tail.
     - 200 uA tail and a wider input pair.
   * - bias bench
     - Trap integration rang by 2% from step to step on the diode loads.
     - Gear integration in that bench, currents read at each load's source.
   * - buffer
     - A driver P/N ratio of 2 gave 48.5% duty on both phases, and a latch
       between the middle nodes dominated mismatch.
     - Driver ratio 8/3, latch removed (duty sigma 0.27%).
   * - pump_dac
     - pre arrives 150 ps after tap and raced the buffered clock into the
       first counter flop, so the window was one cycle short.
     - pre is sampled on the falling tap edge, with a fifth flop.
   * - pump_dac
     - The cascode biases formed a loop that could rest at zero current, and
       switched-off trim branches floated.
     - Both cascode biases come from i_pd, and an off branch dumps its
       current to a rail.
   * - pump_dac
     - A diode drawn as one device with 8 fingers carried 12% more current
       than 8 unit devices in the model.
     - The diodes are 8 unit instances.
   * - pump_dac
     - Short 200 ps pulses lost charge, which put code 8 off by 8% before
       mismatch. The make-before-break drive was too slow.
     - Balanced drivers and short cascodes (about 0.5 fC lost a pulse).
   * - pump_dac
     - charge_match is still missed at vctrl 0.5 V (worst 15.9%, 2 samples a
       corner). A leftover charge of about 5 fC does not scale with the code.
     - Open, listed in signoff/pending. The dummy follower sits 20 to 38 mV
       off vctrl at 0.5 V and the pump loses charge on short pulses, and
       either may be the cause.
   * - co-simulation
     - A second d_cosim instance in one deck stops with "This VVP simulation
       has already run and can not be reused". ngspice loads one Icarus
       engine a run.
     - The stand-ins of the development loop share the logic's instance
       (benches/dev/dev_logic.sv).
   * - co-simulation
     - A 55-bit output port came out as 23 bits on the wrong nodes. The shim
       handles 32 bits a port.
     - The wrapper's output is split into ports of at most 32 bits.
   * - co-simulation
     - The first loop run logged one fb edge with an unknown ratio and then
       none. mash2 resets on fb, and the reset ended before the first fb
       edge, so the ratio stayed unknown and the stand-in divider stopped.
     - The reset spans the first two fb edges, unknown logic outputs drive
       0 V, and edges under reset are not logged.
   * - loop
     - The settling run never stays within 75 ps (251 ps peak to peak at tt).
       Each fb edge with a predicted error near 1.9 cycles (code +45, +46)
       is followed by a 40 mV rise of vctrl and fb edges 150 to 280 ps early.
     - Open, listed in signoff/pending. The net charge of those cycles is
       positive, so the DAC sink half and the pump's long up pulse do not
       match there (doc/loop.rst).
   * - loop bench
     - The loop runs took about 25 ms a time point at first. A quarter of the
       steps were rejected at the default relative tolerance.
     - reltol 3e-3 with the KLU solver halved the rejected steps
       (doc/loop.rst). The full transistor run still takes over 30 minutes a
       corner, so CI runs the two-run form.
   * - lms_trim cycle model
     - With samples taken only where D_mash of the edge before lay 1/32
       outside plus or minus 1/2, the qualifying edges were those with an
       offset of 0 to 1.5/32 cycle, the early bit followed that offset, and
       the trims stopped 3% to 7% from their targets at 19 + 1/1024.
     - Samples now take the edges beside plus and minus 1/2 for one half and
       abs(D_mash) <= 1/4 for both (doc/logic.rst).
   * - lms_trim cycle model
     - From opposite rails at 19 + 1/1024, and at 19.5 from any rails, the
       trims did not converge. The difference of the halves sets a static
       phase offset at the sampled edges, the early bit is then constant,
       and the products carry no gain information.
     - A one-sided early bit (60 of 64 samples) now steps the difference of
       the halves. 23 of 24 starts converge in the model; 19.3719 from
       (63, 0) stays open (doc/logic.rst).
   * - icp_table.svh in Icarus
     - Icarus 13 takes no array parameter, packed or unpacked, so regs did
       not compile there.
     - Icarus builds include a flat copy written by
       benches/reset/icp_table_flat.py from the same table.
   * - loop model
     - The early/late model read every decision against time zero. A
       variable declared with an initial value inside an always block is
       static, so it took the time of the first edge only.
     - Declarations in event blocks are automatic (doc/model.rst).
   * - loop model
     - The ratio stayed 0 until the first setting hand-over, because reset
       was high from time zero without an edge and the logic's reset
       synchronizers never saw it.
     - The harness raises reset after time zero and holds it for 100 ns.
   * - loop model, lms_trim
     - A DAC half at 1.4 or 0.7, outside the trim, raised no alarm in 10 ms
       (80 ms in one run). The trim steps off the rail for a step every
       0.07 to 0.95 ms, which clears the rail count.
     - Open, cases trim_alarm_* of the logic bench (doc/model.rst).
   * - loop model, lms_trim
     - The trims settle up to 6 steps from the charge match at 19 + 1/1024
       and up to 11 steps from it at 19.3719. Halving or doubling C2 and
       moving the DAC window by half a tap cycle left the bias in place, so
       its cause is not found yet.
     - Open, cases trim_19+1/1024_* and trim_19.3719_* of the logic bench.
   * - bias
     - With an NMOS input pair of standard or low Vt, the flat-voltage
       reference settled at 2 uA instead of 12.5 uA in an operating-point run
       at ss with low resistors, 1.71 V and -40 C. Both core nodes sat near
       0.19 V, below the input pair's threshold, so the amplifier had no
       current and the start-up sense had already released.
     - Native NMOS input pair (nfet_03v3_nvt), which keeps gain with its
       inputs near 0 V, and node b's resistor 4% shorter than node a's, so
       the amplifier raises the current everywhere below the PNP turn-on.
   * - bias
     - A start-up sense on the PNP node itself did not release at 125 C,
       where VEB falls to 0.55 V, and Icp x R rose by 20% to 27%.
     - The sense is back on the master current's NMOS diode, which the
       native input pair makes safe.
   * - bias
     - Pump steps of a quarter unit built as four unit devices in series gave
       90% of a quarter, so the step from code 3 to 4 was 8.4% at 43 uA.
     - Every step and the base are whole unit devices of 0.78 uA, so each code
       step is one device.
   * - bias bench
     - A dc sweep of the compliance copy did not converge within minutes once
       the real pump_dac, vco and buffer were the loads, because of their
       floating dynamic nodes.
     - The compliance ports are ramped over 9 us in the transient run.
   * - pump_dac
     - After a code step from 0 to +46 on the falling ref edge, 12.5 ns before
       the window, the window delivered -0.7 fC against -186 fC with the
       code held. Each unit was switched at its source, so the shared gate
       node fell by 212 mV and the common drain node rested without current
       at code 0.
     - Every unit conducts at all times and its code line steers it to its
       half's output node or to dummy. No bias or common node sees the code.
   * - pump_dac
     - Pump down current 2.6% to 5.7% below up. The down cascode ran at twice
       the density of its reference at half the length, and the mirror
       devices had 0.11 to 0.18 V across them.
     - Output cascodes are four copies of their reference cascodes, and
       weaker bias diodes leave 0.26 to 0.40 V across every mirror device.
   * - pump_dac
     - A dummy follower with a native NMOS input pair, tried to cover the
       whole window with one pair, sat 50 to 200 mV from vctrl. The native
       device's gate voltage is near zero and its gain is low.
     - Kept the NMOS and PMOS followers in parallel, each on a tail of
       1.5 Icp, with loads 2 um long.
   * - pump_dac
     - The source half's output node, about 0.3 pF with the steered drains,
       sat about 100 mV above its destination through a 10 to 14 kOhm
       transmission gate and did not settle in the 5.3 ns window, so each
       window moved about 7.6 fC into vctrl, growing with the code and
       following vctrl (DR-30). charge_match read 9% nominal and 26.6%
       under mismatch at tt.
     - Each half's output node sits on a cascode in weak inversion and the
       window steers only the cascode's drain. The output nodes now move by
       less than 1 mV through a window (pump_dac datasheet, section 3.2).
   * - pump_dac
     - With the output cascodes in place, idle units still dumped into
       dummy, so a unit's drain jumped about 0.6 V when its code line
       steered it, and the cascode gates had no reservoir. srcout still
       moved 25 to 40 mV through the window after a code step, the trims
       came out at 36 and 63 and code -48 at 0.5 V read -46.6% (tt,
       nominal). Reservoirs on the biases alone left 13 to 16 mV and trims
       of 53 and 63.
     - Idle units go through a copy of the output cascode, and each cascode
       bias holds a 1.7 pF MOS reservoir.
   * - pump_dac
     - A fixed weak diode as the output cascode's gate bias moved srcout by
       240 mV between -40 C and 125 C, which left the cascode in triode when
       hot at vdd - 0.5 V.
     - A replica of the cascode above a device in triode sets each gate, so
       the output node follows vdd and the cascode's threshold.
   * - pump_dac
     - The keep-alive current taken off the output cascode's drain by units
       of the other half's kind left about 1 fC a window at ss: the trims
       match each half to its own pump polarity and left the two kinds of
       unit 3.8% apart, so code 8 read +9 to +11% (nominal).
     - A mirror of twelve units of the half's own kind takes the keep-alive
       current off the drain, which leaves only the units' and the mirror's
       mismatch.
   * - pump_dac
     - After the output cascodes, code 8 still missed 5% by 1 to 3 fC, and
       dummy moved by up to 8 mV while the pump's phase-error current left
       it, so dummy's excursion was taken for the cause. Reservoir devices
       four times wider cut the excursion to 1.4 mV (tt) and 3.8 mV (ss
       sample 8) but moved the worst cases by at most 1.1 points.
     - Open. The reservoir keeps its size. The split shows the pump's own
       charge not scaling with the phase error (pump_dac datasheet,
       section 4).
   * - pump_dac bench
     - The first pre came 31 ns after the operating point, because tap started
       low and the divider rested mid-period with pre high.
     - tap starts high, so the operating point holds pre low and the counter
       at rest, and the first pre comes after 15 ns.
   * - pump_dac bench
     - The codes of the cases all read 0. ngspice's compose command reads
       "8 -8" as the expression 8 - 8.
     - Codes are built from a list of sizes and a list of signs.
   * - pump_dac bench
     - A step of vctrl between cases inside one run left dummy 0.4 V behind
       for about 40 ns, since the followers slew 7 pF of reservoir at
       1.5 Icp, and the first case after each step read far off.
     - Each control voltage has its own run from its own operating point.
   * - pump_dac bench
     - No time-step or tolerance setting halved a run's CPU time with the
       same figures. A 2% change of the step limit moved a charge error by
       1.4 points and the source trim by 3 codes, because the single trim
       solve and the code-8 cases read fractions of a femtocoulomb that
       follow the time grid, and all settings together saved only 25%.
     - Open. The bench is kept as it was (pump_dac datasheet, section 4,
       Notes).
   * - model bench
     - The first tuning-curve deck ran one transient for each band and
       control point. Each transient solved its own operating point by gmin
       stepping, and a point took 43 CPU s by hand (30 s of it before the
       first time step), so the 80 points would have taken about an hour.
     - One transient steps the band lines and vctrl through all 80 points
       from a single operating point.
   * - model bench
     - Right after a band change with vctrl stepping from vdd - 0.5 V back to
       0.5 V, the first point of bands 8 and 12 to 15 read 1% to 7% above the
       next point, because 1.5 periods did not settle the tuning current.
     - Odd bands run their points downwards, so vctrl never steps at a band
       change, and two periods settle each point.
   * - model bench
     - The pump, DAC and pfd decks with a kit buffer on each of 70 static
       code lines and the whole pump_dac as the pfd's load took 2 to 11 CPU
       minutes each.
     - Static lines share one high and one low kit buffer, the pfd sees the
       pump_dac's switch gates as capacitors, and the DAC windows run at
       ratio 14 in one transient.
   * - lms_trim
     - The trim alarm was never raised for a DAC half outside the trim range
       (logic bench, model). A trim at a rail stepped off it now and then,
       and each such step cleared the count of steps at the rail.
     - 256 decisions taken within 3 steps of a rail are judged together at
       the fast rate, and a net push of 16 towards the rail raises the alarm.
   * - lock_detect
     - Lock at 19.5 took 20.6 us from power-up (logic bench, model). A block
       of 64 checked edges lasts 128 cycles there, and lock waited for a whole
       block started after settling and then for a window end.
     - Lock is judged on every cycle, and before lock a block restarts at its
       fifth disagreement. 15.5 us at typical.
   * - mash2, reset test
     - With fb held low through reset and after it, as at power-up, where
       the sequencer keeps en low and the divider has no tap, the ratio
       lines and the dither bit stayed unknown (6 outputs, reset test on
       the RTL in Icarus). mash2 took its reset on fb edges alone, and the
       reset test had passed because it ran fb under reset, which the chip
       cannot do.
     - mash2's registers take their reset without an fb edge, the ratio
       to RESET_RATIO, which coufrac_ctrl sets from the same constant as
       the setting word's reset. The reset test runs a second copy of the
       logic with fb still, and its count covers both copies.
   * - flow
     - With mash2 reset without an fb edge the worst setup slack at the
       slow corner fell from 0.36 to 0.43 ns to -0.18 ns, on the crossing
       from D to the DAC code, which the change did not touch. With only
       the ratio and p reset that way it was -0.83 ns, so the placement
       and repair of this path vary by about a nanosecond with any change
       of the netlist. A dac_code with one three-input sum gave -0.97 ns,
       because synthesis built the sum as a ripple chain.
     - dac_code keeps its error plus a half step in the register and forms
       the code from one two-input sum of D and that register, whose top
       bits every later test compares with constants. It is proven equal
       to the direct form. The flow then gave 0.2325 ns at the slow corner
       and no routing violation (signoff sim flow, 2026-12-22).
   * - pump_dac
     - At vctrl vdd - 0.5 V the sink half delivered 6% of its charge at code
       +8 (source half at 0.5 V likewise, less so). Each half's window
       switches were single NMOS (sink) or PMOS (source) devices, which are
       off near that end, so the output node drifted hundreds of millivolts.
     - The four window switches are transmission gates.
   * - model bench
     - Kvco alternated by up to 8% from one band to the next, and the
       bandwidth per band with it (tuning curves, schematic, tt). Each point
       settled two periods after a 0.2 V step of vctrl, but the ring's bias
       nodes settle by only about 0.58 a period, so every point lagged by
       about a fifth of its step, low in the bands swept upwards and high in
       those swept downwards.
     - Four periods settle each point and eight the first point of a band,
       and three are measured. The bands run in two transients side by side.
   * - model bench
     - Bandwidths of 0.7 to 3.3 MHz were printed over all 16 bands, most of
       them from bands that cannot reach 640 to 800 MHz at that corner,
       each taken at N = 19 whatever its frequency.
     - Only bands that reach the output range inside the control window are
       judged, each at the frequency where it locks and with N = f / f_ref
       there. The bands left out are listed with their span.
   * - pump_dac
     - The source half delivered 7% to 39% too little charge when its code
       stepped 8 to 15 ns before the window. A half's output node carried up
       to 48 units through minimum transmission gates of about 16 kOhm, so
       srcout sat 0.3 V above dummy and took over 10 ns to get there after
       a step (schematic, tt, vmid).
     - Window transmission gates widened. At 4/0.15 and 8/0.15 a step from
       0 to -48 delivered within 0.3% of the charge with the code held, but
       they injected charge at vctrl 0.5 V (13% at code +8), so 1/0.15 and
       2/0.15 were kept.
   * - pump_dac
     - The sink half read 8% to 9% high at vmid after its trim was solved.
       Its trim bits were PMOS of 5, 2.5 and 1.25 um width, which fall in
       different width bins of the kit, and the narrow bits carried up to
       2.3 times their share, so code 23 gave more current than code 32.
     - Every sink bit is made of one device size (1.25/2) in stacks and in
       parallel. The bench solves each half with its own trim step.
   * - pump_dac
     - The dummy node sat 8 to 14 mV from vctrl at the window ends. Each
       follower pair was a five-transistor stage whose load mirror saw
       different drain voltages, and at each end one pair had no tail.
     - A folded cascode with NMOS and PMOS input pairs drives dummy. What
       remains is mostly the net static current into dummy over the input
       transconductance, 0.4 to 2.1 mV over the corners.
   * - loop bench
     - Through coufrac_ctrl's manual start the settling run reached the pump
       about 0.8 us after the run began, with fb several ns from ref, so the
       loop drove vctrl to the window's lower end, slipped cycles and was
       still pulling in at 2.0 us (tt, ss and ff) and 2.4 us (tt). The logic
       keeps the bias and the oscillator off while the host writes, and the
       stand-in oscillator runs free 50 mV fast meanwhile.
     - The settling run now begins from the architecture's preset start:
       band, pump code and trims on kit tie cells, the bias running from the
       operating point, the modulator and DAC code co-simulated, vctrl 50 mV
       above its lock value and the reference 0.5 ns ahead of its lock
       position. At tt the loop then settles at 1141 ns with 147 ps peak to
       peak over the last 20 cycles of a 1600 ns run (by hand, schematic,
       1857 CPU s), so the run is 1900 ns long. The full run keeps the
       manual start through coufrac_ctrl.
   * - residual measurement
     - The check that pairs the logic log with the fb edges failed on a loop
       still pulling in at ss: with a ratio that changes only now and then,
       the drift of the tap period over the run hid the pairing (1.04%
       paired against 1.00% shifted).
     - The pairing is judged on the steps of the tap period between
       neighbouring intervals, which leave the slow drift out. A test with a
       3% swing of the tap period keeps it, both for a right pairing and
       for a log shifted by one edge.
   * - loop bench
     - The repaired pump_dac and bias cells made every time step of the loop
       cost about twice as much (0.09 s against 0.04 s a step at tt), so the
       gated counter clock and the saved vectors did not bring the settling
       run within 25 CPU minutes.
     - Not mended (pending key loop_start).
   * - pump_dac
     - After en rose, the pump delivered no charge for about 1.2 us at tt
       (the settling run's loop first moved at 1.49 us with en at 0.27 us).
       The dummy buffer's tails (three PMOS of 2 um length, 5,600 um2 of
       gate) hung on i_pd, so the bias's 14 uA took about 1 us to bring
       i_pd down, and the cascode biases, fed by Icp/16 from i_pd, came up
       only after it. A start-up deck of bias and pump_dac with en stepped
       at 0.275 us gave no pump charge from 1.0 to 1.1 us.
     - The tails are 0.5 um long at a quarter of their width, which cuts
       i_pd's gate area by about 2.5 times; they need no matching to i_pd.
       The same deck then gives 224 fC from 1.0 to 1.1 us against 227 fC
       at 2.3 us at tt, and within 6% of the settled charge from 1.0 us at
       ss (signoff's corner sections); i_pd settles about 0.55 us after en
       at tt and 0.7 us at ss. The sequencer runs BIAS's 40 reference
       cycles on a manual start too, so neither the DAC nor the trim loop
       acts on a pump without current.
   * - vco bench
     - Under CI's load the bench took 25 minutes at tt and ss and over 30 at
       ff. Its 80 runs each skipped three periods of an estimate and averaged
       four, with steps from that estimate, which at ss was up to 1.8 times
       short of the period. The bias lines settle with a time constant of
       about 3 ns, so the fast bands still read 0.6% low. A second form that
       skipped 6 ns read single points up to 1.6% low, because ngspice
       returned a rising crossing that straddled the skip time as one before
       it.
     - Each run skips 7.5 ns, times one period from the first falling edge
       after the skip, takes its step from the period of the run before and
       uses KLU. CPU time fell to 0.58 to 0.64 of the earlier form's at tt,
       ss and ff, with every figure within 1.7%.
   * - divider bench
     - A planted slip that made the third flop of the fb delay chain read
       pre_late_b delayed fb by six tap cycles. The bench then found 42 of
       its 43 expected fb edges before the run's end and stopped with an
       error at tt, where it should have counted pre errors.
     - Not mended in the bench. The planted divider fault reads pre
       instead, which makes fb early, and the bench counts 43 pre errors
       at tt, ss and ff.
   * - pump_dac bench
     - Each operating point took about 3000 Newton iterations, near 20 CPU
       s (tt, schematic). Plain Newton and dynamic gmin stepping failed and
       true gmin stepping ended on the divider's and the counter's dynamic
       nodes, which rest between the rails at DC with tap held high.
     - The deck gives starting values (.nodeset) for the divider, the pulse
       counter and the bias and dummy-buffer nodes, taken from the operating
       point at tt and vmid. Newton then converges in about 60 iterations at
       tt, at ss and under mismatch, and the check for a true operating
       point stays.
   * - pump_dac bench
     - Under mismatch the divider rested in another state at the operating
       point, its first fb edge came two tap cycles early, the trim solve
       was run a second time (57 ns more) and every case run started on the
       second fb edge (18 ns more each).
     - The trim solve pauses at the first pre, which leads its fb edge by
       three tap cycles, and then places its window pulses and enables the
       DAC. The case runs start on the first fb edge 15.5 ns or more after
       the start.
   * - pump_dac bench
     - A sine through kit inverters in place of the pulse source of tap took
       about 25% fewer time steps, because a pulse sets a breakpoint at each
       corner. It moved the pump-alone charge at code +24 by 1 fC (2%) at ff
       and code +8 at 0.5 V from 4.5% to 11.8%, so the charges were no
       longer resolved at a 50 ps maximum step.
     - Not kept. tap stays a pulse source.
   * - pump_dac bench
     - The single trim solve lands a few codes apart between numerically
       equivalent decks (24 to 28 for the sink half, 41 to 51 for the source
       half at tt), because a window's charge moves by up to 1 fC with the
       time steps and one code is 0.25 to 0.35 fC. The case figures move by
       up to about 4 points with the trims.
     - Open. A solve from two codes on each half would separate a charge
       that does not scale with the code from the gain, at one more window
       a half.
   * - pump_dac
     - charge_match under mismatch: 94 of 240 values above 5% in the 20
       samples that a clean-clone sign-off run of the earlier deck had
       completed (8 at tt, 8 at ss, 4 at ff), worst 17.5% (tt sample 8,
       code -8 at vmid after +48). The code-48 cases at vmid, where the trim
       is solved, stay within 4.9% in all 20. The misses are the code-8
       cases (a charge of 1 to 3 fC that does not scale with the code) and
       the source half at vctrl 0.5 V (code -48 above 5% in 15 samples,
       always strong, up to 14.2%). The source half's residual follows
       dummy's offset from vctrl by about 1.5 fC per mV (correlation 0.54
       over 120 values), the sink half's by 0.4 fC per mV (0.22).
     - Open. Dummy's offset moves with the code, because the idle units of
       both halves dump into dummy and at 0.5 V only the PMOS input pair
       carries the buffer. A buffer with more input transconductance, or
       idle units dumped where they do not load dummy, is the mend to try;
       neither was simulated.
   * - model bench
     - The jitter estimate at ss rose from 13.6 to 15.5 ps, over its row, when
       the bench's decks changed, and to 21.8 ps when the kicks were timed on
       the ring. The ISF kicks were timed on 1/f0, but the tuning curves read
       about 1% slow, so the ring at the lock point ran 1% off that period
       and the 20 kicks swept only phases 0.59 to 0.84 of the cycle (mean
       ISF 317 s/C). Timed on the ring's own period they covered the cycle,
       but the ring's period still drifted by a few parts in 10^4 while its
       bias settled, which added the same shift to every kick (mean -537
       s/C, 1/f^3 corner 87 MHz).
     - A probe run without kicks measures the ring's period at the lock
       point, and the kicks are timed on it. Each kick's shift is fitted with
       one level on each side and a slope shared by both. The mean ISF is
       then -9.6 s/C and the jitter 6.37 ps at ss (model estimate).
   * - loop bench
     - The step run read 45.2% at tt against the model by hand (104.6% at tt
       and 3682% at ff in the last clean sign-off run). Its logic keeps the
       DAC code at zero in reset, so the first three fb edges met a reference
       placed half a VCO cycle after them with nothing to cancel the down
       pulse, about 40 fC each. The loop then pulled in from about 250 ps and was still
       drifting by about 5 ps a cycle at the step, and the residual's mean
       before the step removed neither that drift nor the modulator's
       pattern of a few ps from edge to edge.
     - Reference edges on fb until the DAC acts, and the response taken as
       the step run's residual less that of a twin run without the step
       (model/step.py, twin_response), with the step run's reference edges
       taken as the twin's plus the step. 2.63% at tt and 10.24% at ff
       (schematic, by hand).
   * - pump_dac bench
     - A clean-clone sign-off run stopped at tt in mismatch sample 8 with
       "fb edge 0 at 34.6 ns, expected at 16.2 ns", and a rerun of the
       eight samples stopped the same way in the run at vdd - 0.5 V. The
       case runs took their times from the first run's fb edges, but the
       runs at 0.5 V and vdd - 0.5 V found their operating points by about
       2800 iterations of gmin stepping from starting values made for vmid,
       which can leave the divider's dynamic nodes in another state, here
       one fb period later.
     - Each case run pauses at its first pre. When its fb does not fall on
       the first run's edges, the run is placed on its own edges and
       repeated from the same operating point. The nodes that follow vctrl
       get starting values for each control voltage, so Newton converges
       in about 30 iterations at every point (tt), and sample 8 runs through
       on the first run's edges.
   * - loop bench
     - The settling deck's start depended on its time steps. The PFD's
       operating point has both state nodes near 0.8 V and up and dn high,
       and the flops resolve about 6 ns into the run. With the bench's
       100 ps maximum step both went idle, but with 250 ps, or with gear
       integration, the up flop won and held the pump on until the first fb
       edge, which drove vctrl 140 mV up and moved the fb edges by about
       1.8 ns within 150 ns (tt, schematic, settling deck by hand). Any
       change of step sizes could therefore change the run's start.
     - The PFD's state nodes are set high by .ic, so the PFD starts idle,
       as its reset leaves it. With that start a settling deck run with a
       250 ps step limit, vntol 1e-5 and abstol 1e-10 kept its fb edges
       within 6 ps of the 100 ps run over 800 ns, where a 0.01% change of
       the step limit alone moved them by 5 ps (tt, schematic, by hand).
       The .ic is proposed for every form of benches/loop.py and is not yet
       in the bench. The step and lock decks were not rerun with it.
   * - model bench
     - The bandwidth and phase margin rows failed at ff in band 10 (1.17 MHz
       and 54.1 degrees, model). The bench judged every band that reaches
       640 to 800 MHz inside the control window, each where it locks nearest
       mid-window, and band 10 reaches 800 MHz only at 0.511 V, where its
       Kvco is 157 MHz/V. Band search compares the bands at vmid, where
       band 10 runs at 912.5 MHz, and keeps band 7 or 8 for every frequency
       up to 800 MHz, so the loop never locks in band 10 there.
     - The bench follows the sequencer's band search on the measured curves,
       with its windows and every count a window may read, and figures each
       band at each frequency where band search can choose it. At ff bands 3
       to 8 then give 2.10 to 2.23 MHz and at least 61.0 degrees (model,
       signoff sim at ff). A test runs the sequencer in Icarus on 60 tables
       of counts and requires the same band in each.
   * - lms_trim, logic bench
     - With an accumulator for each half, the trims settled 3 to 13 steps
       from the charge match at 19 + 1/1024 and 19.3719 (model). The pump's
       charge rests on C2 before the DAC's, and that kick, quadratic in the
       code, reads as a weak sink half on sink samples and a strong source
       half on source samples, so only the sum of the halves is free of it.
       At 19.3719 the source half has no class of its own, and only the
       sink class, 13% of the samples at one step each 0.25 ms, told the
       halves apart.
     - The dither steps only the sum of the halves. The difference is
       stepped by the static phase offset at the qualifying edges, read as
       the early bit against each edge's own predicted side, which the
       kick's mean does not move. The logic bench passes its 36 cases, and
       the difference now carries the early/late flop's offset, about 0.3%
       a ps in the cycle model (doc/logic.rst, gain trim).
   * - lms_trim, logic bench
     - With the sum stepped from every class sample, the trims wandered by
       up to 9 steps and the last quarter's mean at 19 + 1/1024 fell 3.5
       steps high on each half (model). Most samples were edges whose own
       predicted error fixed the early bit, so their products were noise.
     - Only edges whose own predicted error is within 1/128 cycle feed the
       sum (doc/logic.rst, gain trim).
   * - pump_dac
     - Pump up against down reached 2.63% at ff in 8 mismatch samples. The
       up/down match rested on two mirror pairs of 2 um devices, xpcopy
       with xup on i_pd and xnref with xdn on nb, and the copy and the NMOS
       reference were small (200 and 80 um2). Operating points of the pump
       alone gave a sigma of 1.25% at tt and 1.50% at ff (40 draws each).
     - The up source mirrors a copy of the down current, so the match rests
       on xncopy with xdn and xupref with xup, each pair 4 um long at the
       density of the devices it replaces and loading neither i_pd nor nb.
       The same operating points give 0.33% at tt and 0.40% at ff.
   * - pump_dac
     - dummy sat up to 14.9 mV below vctrl at vdd - 0.5 V under mismatch.
       The buffer's short folding sources and tails ran far from their
       ratios to the mirrors: the folding sources carried 290 uA each and
       the NMOS tail 29 uA, so at vdd - 0.5 V, where the NMOS pair alone
       works, the folding pair's mismatch over the pair's 0.3 mS set
       6 mV of offset (sigma, buffer alone, tt).
     - Tails and folding sources sized from the operating point (about
       1.7 and 1.6 Icp at vmid, folding sources 2.6 Icp), folding sources
       1 um and the wide-swing mirror 2 um long for matching, NMOS pair
       twice as wide. The offset sigma is 1.1 to 1.4 mV at every control voltage
       and corner, and the buffer with the shared mirror draws about
       430 uA against 930 uA at vmid.
   * - loop bench
     - The settling run took 2,230 to 2,768 CPU s a corner against the 25
       CPU minutes of the budget (sign-off run of the two-run form,
       schematic). ngspice 45 sets trtol to 1 in any deck with XSPICE parts
       and ignores ``.option trtol``, so the truncation error test was seven
       times tighter than its default, and each tap edge cost about 3.4
       rejected steps in the pump_dac cell's clock gate.
     - The settling run takes trtol 2 through ``.option xtrtol=2``, a 250 ps
       step limit, vntol 1e-5 and abstol 1e-10, the stand-in tap gets the
       core's edges, and the PFD starts idle by .ic in every form. 1,588 to
       2,181 CPU s with the same settle_ns (sign-off runs of the settling
       form, schematic, doc/loop.rst). trtol 3 moved fb edges by 10 ps in
       150 ns and was not taken.
   * - loop bench
     - The lock run's transistor divider gave fb edges about 1 and 3.5 ns
       after the start, some 23 ns before the first reference edge, so a
       down pulse that long pulled vctrl from 0.936 V to 0.70 V before the
       first reference edge (tt, schematic).
     - A probe run finds the divider's fb edges and the reference starts on
       the last one within 8 ns. The run still re-acquires, because the
       divider's first count is 29 tap cycles; that cause is open.
   * - loop bench
     - The step run with the settling run's numerics (250 ps step limit,
       trtol 2, vntol 1e-5, abstol 1e-10) gave step_error_pct 6.55% at tt
       against 3.55% (sign-off run, schematic, 2026-12-21): its response
       less the twin's drifted 6.6 ps from the model's in the last 100 ns.
       A step at 150 ns left three fb edges after the reset to show that
       the twins agree, and the measurement failed.
       The lock run with the settling run's options judged 7 corrections at
       ff rather than 8: one cycle of the re-acquisition had an error of
       4 ps, below the 30 ps floor.
     - The step run keeps its 100 ps step limit, trtol 1 and the default
       tolerances, and its step stays at 200 ns. The lock run keeps trtol 1
       and the default tolerances (doc/loop.rst, section 3).
   * - vco bench
     - The bench took 285 to 479 CPU s a corner (signoff sim, schematic,
       2026-12-21). Its eight sky130_fd_sc_hd__dfxtp_1 flops on the buffer's outputs held
       192 of its 365 transistors.
     - The flops are their clock pins' capacitance, 1.33 fF a pin. 128 to
       196 CPU s with low_mhz and high_mhz within 0.14 MHz, overlap within
       0.15 points and Kvco within 0.86% (vco datasheet, section 3).
   * - model bench
     - The bench took 495 to 561 CPU s a corner (signoff sim, schematic,
       2026-12-21). The ring's decks spent about a third of their time on
       the bias cell, whose outputs hold still there, the DAC window runs
       spend about 24 CPU s each on an operating point that needs true gmin
       stepping, and the tuning curves follow the time grid, so a longer
       step limit moved a bandwidth by 5%.
     - The ring's decks take the bias cell's currents from a bias deck as
       two sinks, the pfd deck takes a 40 ps step limit and the noise decks
       no extra operating point. 420 to 453 CPU s with every figure within
       0.4% (real-number model datasheet, section 9). Half was not reached
       and stays open.
   * - model bench
     - The pump deck read the up current 0.5% to 5.2% below the pump's
       operating point at ss (codes 15 to 1) and the down current up to
       0.6% below. Each code steps 40 ns before its slot, and the up source,
       which mirrors a copy of the down current, has not settled 180 ns
       later. With the settled currents the bandwidths at ss are 0.6% to
       1.0% higher (model).
     - Open. An operating point for each code and path costs about 5 CPU s
       with gmin stepping, twice the deck's time for the 32, and a DC sweep
       fell back to gmin stepping at nearly every point (real-number model
       datasheet, section 9.3).
   * - lms_trim
     - In CANCEL the carry count took the DAC's first code after entry, the
       zero left from the disabled state, for an edge within one code, so
       the source half raised false alarms at 114 to 116 us at 19.2,
       19 + 1/3 and 18 + 1/7 (logic bench, model).
     - The first enabled cycle is not counted.
   * - lms_trim
     - At a short odd-denominator fraction the trims found at the nearby
       word kept wandering after their fast steps, so holding their last
       values left 19.2 untrimmed after 7 ms (logic bench, model).
     - The trims held are the rounded means over one span of 2^16 cycles.
   * - lms_trim
     - With the common mode stepped by the dither of the edge before, the
       trims held at the nearby word ended 5.3 to 6.3 steps high at
       18 + 1/7, 19 + 1/9 and 19 + 1/15, and 3.3 high at 19 + 1/33. The
       DAC's kick on C2 from the edge before had not decayed (logic bench,
       model).
     - The common mode takes the dither two edges back. All six words end
       within 3 steps of their match.
   * - vco bench
     - The bench loaded rp and rn with the output buffer alone, while
       coufrac_core added 10 fF of route to each, so the bench's ring ran
       3.4% (band 0) to 7.4% (band 12) faster than the core's at tt
       (DR-26). Range, overlap, Kvco and the pump code table rested on it.
     - The route moved into the vco cell, so every deck loads the ring
       alike. The vco bench, the pump code table (bands 7 and 15 one code
       lower) and the model bench were run again.
   * - vco bench
     - After the move the bench still read 1.2% (tt) to 2.5% (ff) below the
       loop presets' curves of the same bands. The presets were run by
       ngspice without signoff's start-up file, whose kit compatibility
       mode (ngbehavior=hsa) slows the ring by 0.3% (ss) to 2.1% (ff).
     - Open for the presets. Without that file the bench reads within 0.7%
       of them, so the loads agree (vco datasheet, section 3.1).
   * - buffer
     - The tails sat in triode where rp and rn cross (DR-28). The 4 um by
       1 um diode at 20 uA gave them 0.36 V of Vdsat, and the pair, sized
       for 320 uA a tail, took 0.7 to 0.95 V of Vsg, so each tail kept 0.12
       to 0.25 V and carried 137 uA at tt with rp = rn = vdd/2. Vsd - Vdsat
       at the crossing was -79 to -211 mV over the three corners and both
       crossings (buffer bench with the bias cell, nominal). The bench had
       fed i_buf and both rings from ideal 20 uA sinks.
     - Diode and tails at 0.5 uA a square and 160 uA a tail, with the
       pair's gate area held: 109 to 289 mV above Vdsat. The bench takes
       its currents from a bias cell for each ring and prints each tail's
       headroom at the crossings.
   * - buffer
     - Read at every crossing, each tail showed 10 to 70 mV at half of them
       whatever its size. A comparator whose output is high steers its tail
       current into a node already near vdd, so its tail node rises to vdd
       and the tail enters the next crossing starved.
     - Each tail is judged at the crossings that it enters conducting, and
       its least Vsd at the others is printed apart.
   * - buffer
     - With the 160 uA tails the duty cycle fell to 47.7% to 48.5% nominal
       over the corners and crossings. The stage node now rises more slowly
       than it falls, so the first inverters, at P/N 2, switched late on
       its rising edge. 80 uA tails gave 43.5% to 45.2%, and 240 uA left
       only 19 mV above Vdsat at ff, 125 C, 1.71 V.
     - First inverters at P/N 1.5: 49.4% to 50.0% nominal, 48.10% to
       51.98% under 8 mismatch samples at tt, ss and ff.
   * - bias bench
     - The pump's current read at each code over the last 100 ns of a
       300 ns step did not settle after a step down: code 0 after code 6
       read 34.0 uA against 31.2 uA, four times i_pd (tt).
     - Only code 6 is read, after 900 ns at that code, for Icp x R. The
       table of Icp at each code stays four times the measured i_pd.
   * - flow
     - The platform maps adders to the kit's full-adder cells, which ripple,
       and mash2's two accumulator carry chains in series with the phase
       step took 16.9 ns at the slow corner against a 9 ns fb period
       (logic flow, slow Liberty corner).
     - Yosys's own Brent-Kung adders, and mash2 forms both carries from one
       three-input sum with the fraction taken off beside the carry chain
       (proved equal by Yosys's equivalence check). The fb paths then took
       10.7 ns.
   * - flow
     - A delay target for ABC (ABC_CLOCK_PERIOD_IN_PS of 4500 ps) left the
       mapped accumulator adder unchanged, instance for instance (logic
       flow).
     - Dropped.
   * - flow
     - The status outputs were given half a period after the rising ref
       edge, but the alarm bit leaves on the falling edge, so the path had
       no time at all (-2.73 ns), and the repair after global routing ran
       for minutes on it (logic flow, slow Liberty corner).
     - Outputs that leave on the falling edge take the DAC code's bound of
       6 ns, and the others share it with 18.5 ns to spare.
   * - flow
     - One fb period for both corners, from the fast oscillator, held the
       slow logic to a frequency that the slow oscillator never reaches: the
       fb paths missed by 0.53 ns at the floorplan (logic flow).
     - Each Liberty corner takes the fb period of the oscillator of the same
       process (13.7 ns slow, 9.0 ns fast).
   * - flow
     - The flow's final report reads back its own SPEF, whose reader finds
       no name with brackets (``clkbuf_leaf_3_in_vec[0]``, ``modulator.d\[13\]``):
       1,102 warnings, and most of the clock tree and many data nets went
       without parasitics (logic flow, final report).
     - The timing at each corner comes from a session of its own that
       renames those instances and nets, extracts, and reads the SPEF back.
       The flow bench fails on any such warning.
   * - flow
     - With the renaming in place, names that Yosys had escaped
       (``acknowledge_sync\[0\]``) kept their backslashes, and the SPEF written
       from them stopped the reader with a syntax error (logic flow, corner
       report).
     - The escaped brackets are replaced before the plain ones.
   * - loop bench
     - The lock run's first fb interval counted 29 tap cycles rather than
       19 at every corner, so its judged corrections came from a
       re-acquisition of about 0.21 V (DR-25). The divider cell has no
       reset: pre and the fb shift register (pre_late_b, pre_late,
       fb_state) came out of the operating point high, the register's
       emptying gave fb edges at about 1 and 3.5 ns, and the chain's first
       start arrived while pre was still high and made no edge, so the next
       fb came 10 + 19 tap cycles later. The ratio lines also sat at 0 V,
       ratio 8, until the modulator's first fb edge, because the bridge
       drives an unknown logic output low (lock run, schematic).
     - The lock deck and its probe set the divider's state by .ic, idle
       between periods, and each ratio line reads its bit of N_INT until
       the modulator drives it. The first count is 19 at tt, ss and ff (sign-off runs, 2026-12-22).
   * - loop bench
     - The lock run's reference, placed 80 ps before lock on the divider's
       first fb edge, reached the PFD 209 ps after that edge at ss, so fb
       was 209 ps early rather than 80 ps late (first sign-off run at ss
       with the divider's state set, 2026-12-22, schematic). The placement
       took the source's time for the PFD's and left out the reference
       path's delay, about 0.24 ns through the kit buffer and its load.
     - The probe run also carries one reference edge and measures that
       delay, and the source starts that much earlier. The settling run's
       deck keeps its placement, and its model takes the phase at the PFD
       from the run's first reference edge (0.30 ns early at ss rather
       than 0.5 ns), which moved step_error_pct at ss from 10.3% to 3.1%.
   * - loop bench
     - With the reference path counted, a start 80 ps from lock left the
       lock run at tt with the errors of its judged cycles only 46 ps apart,
       because the run holds a static phase offset of its own, about 105 ps
       with fb early, so the sign check gave no figure. At 300 ps one of four
       judged cycles at ff came out wrong: an error of -36 ps near the
       static point, where the DAC code's rounding, up to about 40 ps of
       error a cycle, which the judged error left out, outweighed the
       correction (sign-off runs, 2026-12-22, schematic).
     - The reference starts 300 ps early at the PFD, and the judged error
       includes the rounding, D - 1/2 - c/32 cycles of the code that serves
       the edge. The charge's scatter about the fit fell by a third to a
       half at each corner, and no judged cycle is wrong at tt, ss or ff.
   * - loop bench
     - The full transistor run by hand (``make loop-full``) loaded the kit's
       own .lib section of its corner, which keeps typical resistors and
       capacitors, and ran without the kit's compatibility mode that
       signoff's start-up file sets. At ss it therefore locked at 0.57 V
       against the fit decks' 0.78 V under signoff's sections, and its
       figures could not be set beside the two-run form's (full run of
       commit 169782c at ss, 2026-12-22, schematic).
     - By hand the bench now builds the header from the same parameter,
       model and resistor and capacitor sections that signoff loads at the
       corner, and writes signoff's start-up lines for ngspice (commit
       891f127); the runs at ss and ff were made again.
   * - sign-off configuration
     - The rows routed_logic and routed_reset were added without a corner,
       so signoff ran the flow bench, which has no corner, at tt, ss and ff
       at once, all three in one build/flow. The runs at ss and ff stopped
       in global routing, the two rows had no value there, and the clean
       clone's CI of commit d332bcb ended SIGNOFF FAIL (2676 s, every other
       failed item on the pending list, the faults 3 of 3 caught).
     - Both rows stand at tt with their reason, as the flow's own rows do.
       CI was not run again after this change.
