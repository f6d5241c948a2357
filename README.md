# coufrac

coufrac is a fractional-N transmit clock IP for the serializer of a 1.6 Gb/s
half-rate serial link, on SKY130 at 1.8 V. It multiplies a 40 MHz crystal clock
to 640 to 800 MHz and delivers it as complementary phases. A second-order MASH
modulator steps the divider between 14 and 23 around N = 16 to 20, and its
phase-error accumulator predicts the error of every feedback edge. A unit-element
charge DAC beside the charge pump removes that predicted error in the same
reference cycle (quantization-error cancellation).

```
 ref 40 MHz ──┬────────────► PFD ── up/dn ──► PUMP ─┐
              │               ▲                     ├─► vctrl ─► LOOP FILTER
              └► EARLY/LATE   │     DAC ◄── code ───┤              │
                   │ early    │      ▲ 4-cycle TSPC │              ▼
                   ▼          │      │ pulse (pre)  │     VCO (3-stage ring, 16 bands)
   host ──► LOGIC ─ ratio ──► DIVIDER 8..31 ◄─ tap ─┴──────────┤
            (MASH + dither + accumulator,                      ▼
             DAC code)                              BUFFER ─► clk_p, clk_n
```

## 1 Results

Every figure below is from the schematic (no block is drawn yet) or from the
model, as its row says, and names the run that made it. The runs were made by
hand while the blocks were repaired: `signoff sim signoff/coufrac.toml BENCH
--corner X` for a block bench, the model bench and the loop bench's forms
(in working copies whose loop bench ran one form).
signoff/pending lists what is not met yet.

| figure | value | limit | run |
|---|---|---|---|
| lowest band frequency | 312.4 MHz at ss | at most 640 MHz | schematic, vco bench fed by the bias cell, the ring's route to the buffer in the vco cell and the buffer with saturated tails, `signoff sim ... vco --corner ss` (2026-12-22) |
| highest band frequency | 860.1 MHz at ss | at least 800 MHz | same run |
| adjacent band overlap | 16.1% least at ss (14.5% fast and hot) | at least 3% | same run, and a hand copy of its deck at the crossing |
| settling of the residual | 1267 ns at tt, 1418 ns at ss, 968 ns at ff | at most 3000 ns | schematic, settling run of the loop bench (oscillator and divider as stand-ins fitted in the run by three decks of the whole core, vctrl 50 mV above the fitted lock voltage, the reference about 0.3 ns early at the PFD, 1900 ns), `signoff sim ... loop --corner X` at tt on the bench of commit 417773e and at ss and ff on commit 891f127 (2026-12-22) |
| residual peak to peak, 20 cycles | 58.0 ps at tt, 133.6 ps at ss, 18.2 ps at ff | at most 150 ps | same runs |
| model against transistors, settling from a phase and frequency step | 2.72% at tt, 3.80% at ss, 6.16% at ff | at most 20% | the settling run's residual against model/step.py started from the same phase and vctrl offset, with the loop's parameters measured at the corner, same runs |
| power of the loop | 4.44 mW at tt (3.66 at ss, 5.51 at ff) | at most 32 mW | schematic, lock run of the loop bench (all transistors, started in lock with the divider's state set), same runs |
| first fb count of the lock run | 19 at tt, ss and ff | the ratio, 19 | same runs |
| fb count against the logged ratios | 0 errors at tt, ss and ff | 0 errors | same runs |
| corrections of the wrong sign | 0 at tt, ss and ff | 0 | same runs, with the DAC code's rounding in the judged error |
| whole transistor loop, 4 us, from the host's writes | residual 244.6 ps at tt (not settled before the step), 114.8 ps at ss (settled at 2125 ns), 150.4 ps at ff (not settled before the step); power 4.54, 3.60 and 5.46 mW | none, a record | schematic, `make loop-full` by hand at tt (commit 169782c) and at ss and ff (commit 891f127), 2026-12-22, doc/loop.rst section 7 |
| pump against DAC charge after trim | not met after four attempts (doc/attempts.rst): 12.4% at tt, 16.8% at ss, 9.4% at ff in 8 mismatch samples each, every value above 5% a code of 8 or 24 (5.45% at tt nominal) | at most 5% | schematic, pump_dac bench (trim solved on the slope between codes 8 and 40, codes 8, 24 and 48 of both halves at three control voltages), `signoff sim ... pump_dac --corner X --samples 8` by hand at commit a76a715 |
| pump up against down | 1.05% at tt, 0.61% at ss, 1.84% at ff, worst of 8 mismatch samples | within 2% | same runs |
| DAC window width and centre | 3.999 to 4.045 tap cycles, centre -0.041 to -0.013 | 3.9 to 4.1, centre within 0.25 | same runs, pre from the divider cell |
| Icp x R at code 6 | 0.540 to 0.551 V over corners and crossings | 0.55 V within 10% | schematic, bias bench, the pump's up current into vctrl held at vmid (4.000 times i_pd at tt), `signoff sim ... bias --corner X` and hand copies of its deck at the crossings (2026-12-22) |
| output duty cycle | 48.10 to 51.98% | 47 to 53% | schematic, buffer bench biased by a bias cell for each ring, 8 mismatch samples a corner, `signoff sim ... buffer --corner X --samples 8` (2026-12-22) |
| buffer tail above Vdsat | 80 to 340 mV | at least 0 mV | same runs |
| divider count over 14 to 23, pre three tap cycles ahead | 0 errors at tt, ss and ff | 0 errors | schematic, divider bench |
| bandwidth, each band at the frequencies where band search keeps it | 1.80 to 1.94 MHz at tt, 1.502 to 1.68 at ss, 2.09 to 2.16 at ff | 1.5 to 2.5 MHz | model from the block benches at the corner, model bench following the sequencer's band search, `signoff sim ... model --corner X` by hand on the cells of commit 85da8a6 (2026-12-22) |
| phase margin | 61.5 degrees least at tt, 61.4 at ss, 60.8 at ff | at least 55 degrees | same runs |
| integrated jitter, 10 kHz to 20 MHz, ss | 11.76 ps (estimate), of which 10.17 ps is the DAC residue measured at the corner | at most 15 ps rms (stretch 11 ps, missed) | model estimate from simulated sensitivities and device noise, with each half's window charge against the pump's from the pump_dac deck at the slope-matched trim, same run at ss |
| fractional spur at 39.06 kHz | not met: -34.63 dBc at tt, -31.58 dBc at ss (-37.78 at ff) with the measured DAC residue | at most -35 dBc | model, same runs |
| lock from power-up | 13.7 us at ss (13.7 at tt, 12.9 at ff) | at most 20 us | model, real-number loop around coufrac_ctrl, `signoff sim ... model --corner tt,ss,ff` on the present logic (2026-12-22) |
| logic bench | 0 of 47 cases fail, 2 listed misses (the stacked static offsets at +10 ps), 2 trim alarm cases | 0 failures | model, `python3 benches/logic/run.py` with the table and typical curves of commit 85da8a6 (2026-12-22) |
| unknown outputs after reset, with fb running and with fb held still as at power-up | 0 in each case | 0 | Icarus, benches/reset/reset.py |
| logic setup and hold slack | 0.233 ns setup at the slow corner, 0.107 ns hold at the fast corner, 5% derate | at least 0 ns | extracted routed layout of coufrac_ctrl, stock OpenROAD flow on sky130hd, each Liberty corner timed in its own session, `signoff sim ... flow` (2026-12-22) |
| violations after detailed routing | 0 | 0 | same run |
| routed netlist, logic bench and reset test | 0 of 47 cases fail (2 listed misses), 0 unknown outputs with fb running and with fb still | 0 | same run, the flow's final Verilog mapped with the kit's Liberty |
| early/late flop offset | within 5.5 ps (-5.17 to +5.47 ps at ss) | within 10 ps | schematic, early_late bench, 8 mismatch samples a corner, `signoff sim ... early_late --corner X` |
| estimated area | 129,500 um2 (device area 57,640 um2) | none | schematic device areas times layout factors, `make area` |

The pump_dac cell steers every DAC unit between its half's output and a
dump, and each half's output node sits on a cascode kept alive by a current
that a matched mirror takes back, so the window switches only the cascode's
drain and the node shares no charge with vctrl. The model bench runs the
pump_dac bench's deck at its corner and takes the DAC's residue from it, so
jitter, spur and cancellation rest on measured window charges and no longer
on an assumed trim accuracy. The logic trims at a nearby word where the
requested word gives no trim sample, and reports trims valid in its status.
The settling run starts from the architecture's preset start (band, pump
code and trims preset, the bias running, vctrl 50 mV above its lock value,
the reference early, cancelled mode), with the oscillator and divider as
stand-ins that the bench fits in the same run at its corner, and settles
within 1.5 us at every corner. The model is compared with that run from the
same start. The lock run starts in lock with the divider's state set and its
ratio lines driven, and its first count is the ratio. The full transistor
run (`make loop-full`) was run once at each corner (doc/loop.rst section 7).
The control logic is placed and routed by the stock OpenROAD flow
(doc/flow.rst), and its routed netlist passes the logic bench and the reset
test. The pump_dac layout is not drawn yet. Three planted faults
(doc/faults.rst) are named in signoff/coufrac.toml.

## 2 Set-up and use

The project needs these tools on the PATH: ngspice 45 (with its d_cosim model
and the Icarus shim), Icarus Verilog 13, Verilator 5, Yosys with read_slang, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 with
the packages in requirements.txt, the SKY130 kit under `$PDK_ROOT` (sky130A), and
`signoff`, the sign-off command that judges every row of the specification. Only
a run whose last line reads SIGNOFF PASS is signed off. Until then the last line
reads SIGNOFF OPEN, and signoff/pending lists every item that is not met yet.

Two commands do all the work:

| command | what it does |
|---|---|
| `make loop` | Runs the loop bench at the typical corner in the form that CI runs (three fit decks of the whole core, the settling run with the stand-in oscillator and divider fitted from them, ten reference cycles on transistors started in lock, and the model's settling from the same start with the loop's parameters at the corner) and writes doc/plots/lock_transient_tt.png. `make loop CORNER=ss` runs another corner. |
| `make test` | Builds the logic and the real-number model and runs the tests (pytest). This is the command that CI runs. |

Other targets serve the design work. `make loop-full` runs the whole
transistor loop for 4 us (about 1.2 to 1.5 CPU hours a corner). `make logic-bench`
runs the self-checking logic bench around the real-number models, `make flow`
runs the stock OpenROAD flow of the logic with its slack and the routed
netlist's logic bench and reset test (doc/flow.rst), `make model`
builds that model, and `make area` prints the device-area estimate of every
cell. `make signoff` runs `signoff run` on every configuration in signoff/, as
CI does, and `signoff sim signoff/coufrac.toml BENCH --corner tt` runs one
bench at one corner while designing. `make dev-loop STAGE=...` runs the
development loop with behavioural stand-ins (doc/loop.rst).

## 3 Layout of the tree

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and coufrac_core.spice, which ties them together |
| rtl/ | synthesisable SystemVerilog of the control logic, coufrac_ctrl and its modules |
| model/ | real-number SystemVerilog models of the analog blocks with the loop harness around the logic, and the Python loop analysis and noise budget |
| benches/ | ngspice benches of the blocks, the loop bench and its co-simulation wrappers, the model bench, the logic bench and the reset test |
| tools/ | measurements used by the benches, the pump code table, the loop presets, the area estimate and plots |
| tests/ | pytest tests, with inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the datasheet (doc/datasheet.rst), datasheet sections of each block, the loop, logic and model, the design review table, the planted faults (doc/faults.rst), the attempts on missed rows (doc/attempts.rst) and the design failures |
