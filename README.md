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
| lowest band frequency | 322.0 MHz at ss | at most 640 MHz | schematic, vco bench fed by the bias cell with the serializer's clock pins as their capacitance, `signoff sim ... vco --corner ss` (2026-12-21) |
| highest band frequency | 910.2 MHz at ss | at least 800 MHz | same run |
| adjacent band overlap | 15.9% least at ss | at least 3% | same run |
| settling of the residual | 1267 ns at tt, 1392 ns at ss, 943 ns at ff | at most 3000 ns | schematic, settling run of the loop bench (oscillator and divider as fitted stand-ins, preset start with vctrl 50 mV high and the reference 0.5 ns early, 1900 ns), `signoff sim ... loop --corner X` by hand on the cells of commit ee88088 (2026-12-21) |
| residual peak to peak, 20 cycles | 56.2 ps at tt, 124.7 ps at ss, 23.8 ps at ff | at most 150 ps | same runs, with the pump_dac cell whose output nodes sit on cascodes |
| model against transistors, reference phase step | 2.56% at tt, 2.95% at ss, 7.07% at ff | at most 20% | schematic step run of the loop bench less its twin without the step, against model/step.py with the loop's parameters measured at the corner, same runs |
| power of the loop | 4.64 mW at tt (3.83 at ss, 5.88 at ff) | at most 32 mW | schematic, lock run of the loop bench (all transistors), same runs |
| fb count against the logged ratios | 0 errors at tt, ss and ff | 0 errors | same runs |
| corrections of the wrong sign | 0 at tt, ss and ff | 0 | same runs, against the fitted static charge offset |
| pump against DAC charge after trim | not met after four attempts (doc/attempts.rst): 12.4% at tt, 16.8% at ss, 9.4% at ff in 8 mismatch samples each, every value above 5% a code of 8 or 24 (5.45% at tt nominal) | at most 5% | schematic, pump_dac bench (trim solved on the slope between codes 8 and 40, codes 8, 24 and 48 of both halves at three control voltages), `signoff sim ... pump_dac --corner X --samples 8` by hand at commit a76a715 |
| pump up against down | 1.05% at tt, 0.61% at ss, 1.84% at ff, worst of 8 mismatch samples | within 2% | same runs |
| DAC window width and centre | 3.999 to 4.045 tap cycles, centre -0.041 to -0.013 | 3.9 to 4.1, centre within 0.25 | same runs, pre from the divider cell |
| Icp x R at code 6 | 0.539 to 0.550 V over corners and crossings | 0.55 V within 10% | schematic, bias bench |
| output duty cycle | 48.7 to 51.4% | 47 to 53% | schematic, buffer bench, 8 samples a corner, the first round's sign-off run (cell unchanged) |
| divider count over 14 to 23, pre three tap cycles ahead | 0 errors at tt, ss and ff | 0 errors | schematic, divider bench |
| bandwidth, each band at the frequencies where band search keeps it | 1.82 to 1.98 MHz at tt, 1.52 to 1.81 at ss, 2.11 to 2.23 at ff | 1.5 to 2.5 MHz | model from the block benches at the corner, model bench following the sequencer's band search, `signoff sim ... model --corner X` by hand at commit a76a715 |
| phase margin | 61.5 degrees least at tt, 61.2 at ss, 61.0 at ff | at least 55 degrees | same runs |
| integrated jitter, 10 kHz to 20 MHz, ss | 10.73 ps (estimate), of which 8.96 ps is the DAC residue measured at the corner | at most 15 ps rms | model estimate from simulated sensitivities and device noise, with each half's window charge against the pump's from the pump_dac deck at the slope-matched trim, `signoff sim ... model --corner ss` by hand at commit a76a715 |
| fractional spur at 39.06 kHz | not met: -34.72 dBc at tt, -32.39 dBc at ss (-37.71 at ff) with the measured DAC residue | at most -35 dBc | model, `signoff sim ... model --corner X`, same commit |
| lock from power-up | 12.9 us at ss | at most 20 us | model, real-number loop around coufrac_ctrl, same run at ss |
| logic bench | 0 of 47 cases fail, 2 listed misses (the stacked static offsets at +10 ps), 2 trim alarm cases | 0 failures | model, `signoff sim ... logic` by hand (2026-12-21) |
| unknown outputs after reset | 0 | 0 | Icarus, benches/reset/reset.py |
| early/late flop offset | within 5.5 ps (-5.17 to +5.47 ps at ss) | within 10 ps | schematic, early_late bench, 8 mismatch samples a corner, `signoff sim ... early_late --corner X` |
| estimated area | 129,000 um2 (device area 57,500 um2) | none | schematic device areas times layout factors, `make area` |

The pump_dac cell steers every DAC unit between its half's output and a
dump, and each half's output node sits on a cascode kept alive by a current
that a matched mirror takes back, so the window switches only the cascode's
drain and the node shares no charge with vctrl. The model bench runs the
pump_dac bench's deck at its corner and takes the DAC's residue from it, so
jitter, spur and cancellation rest on measured window charges and no longer
on an assumed trim accuracy. The logic trims at a nearby word where the
requested word gives no trim sample, and reports trims valid in its status.
The settling run starts from the architecture's preset start (band, pump
code and trims preset, the bias running, vctrl 50 mV from its lock value,
the reference 0.5 ns early, cancelled mode) and settles within 1.4 us at
every corner. The step run, started in lock, is compared with the model as
its residual less that of a twin run without the step. The full transistor
run (`make loop-full`) takes over four CPU hours a corner and has not been
run. Layout and the flow of the logic are not built yet. Three planted
faults (doc/faults.rst) are named in signoff/coufrac.toml.

## 2 Set-up and use

The project needs these tools on the PATH: ngspice 45 (with its d_cosim model
and the Icarus shim), Icarus Verilog 13, Verilator 5, Yosys with read_slang, Python 3.11 with
the packages in requirements.txt, the SKY130 kit under `$PDK_ROOT` (sky130A), and
`signoff`, the sign-off command that judges every row of the specification. Only
a run whose last line reads SIGNOFF PASS is signed off. Until then the last line
reads SIGNOFF OPEN, and signoff/pending lists every item that is not met yet.

Two commands do all the work:

| command | what it does |
|---|---|
| `make loop` | Runs the loop bench at the typical corner in the form that CI runs (the settling run and the reference phase step run with fitted stand-ins for the oscillator and divider, ten reference cycles on transistors, and the model's step response from the loop's parameters at the corner) and writes doc/plots/lock_transient_tt.png. `make loop CORNER=ss` runs another corner. |
| `make test` | Builds the logic and the real-number model and runs the tests (pytest). This is the command that CI runs. |

Other targets serve the design work. `make loop-full` runs the whole
transistor loop for 4 us (over four CPU hours a corner). `make logic-bench`
runs the self-checking logic bench around the real-number models, `make model`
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
