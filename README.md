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
| settling of the residual | 1266 ns at tt, 1418 ns at ss, 991 ns at ff | at most 3000 ns | schematic, settling run of the loop bench (oscillator and divider as fitted stand-ins, preset start with vctrl 50 mV high and the reference 0.5 ns early, 1900 ns), `signoff sim ... loop --corner X` with the settling form |
| residual peak to peak, 20 cycles | 60.5 ps at tt, 140.0 ps at ss, 25.7 ps at ff | at most 150 ps | same runs, with the present pump_dac cell |
| model against transistors, reference phase step | 3.55% at tt, 4.10% at ss, 9.43% at ff | at most 20% | schematic step run of the loop bench less its twin without the step, against model/step.py with the loop's parameters measured at the corner, in the clean-clone CI run of 2026-12-20 (`.ci/run`, the present bench and pump_dac cell) |
| power of the loop | 4.59 mW at tt (3.78 at ss, 5.81 at ff) | at most 32 mW | schematic, lock run of the loop bench (all transistors), `signoff sim ... loop` with the lock form |
| fb count against the logged ratios | 0 errors at tt, ss and ff | 0 errors | same runs, under signoff's corner sections with the presets refitted to them |
| corrections of the wrong sign | 0 of 8 at tt, ss and ff | 0 | same runs, against the fitted static charge offset |
| pump against DAC charge after trim | not met after three attempts (doc/attempts.rst): 26.6% at tt, 22.3% at ss, 23.2% at ff in 8 mismatch samples each (8.9% at tt nominal) | at most 5% | schematic, pump_dac bench, `signoff sim ... pump_dac --corner X --samples 8` |
| pump up against down | 0.98% at tt, 0.43% at ss, 1.74% at ff, worst of 8 mismatch samples | within 2% | same runs |
| DAC window width and centre | 3.993 to 4.032 tap cycles, centre -0.046 to -0.007 | 3.9 to 4.1, centre within 0.25 | same runs, pre from the divider cell |
| Icp x R at code 6 | 0.539 to 0.550 V over corners and crossings | 0.55 V within 10% | schematic, bias bench |
| output duty cycle | 48.7 to 51.4% | 47 to 53% | schematic, buffer bench, 8 samples a corner, the first round's sign-off run (cell unchanged) |
| divider count over 14 to 23, pre three tap cycles ahead | 0 errors at tt, ss and ff | 0 errors | schematic, divider bench |
| bandwidth, each band at the frequencies where band search keeps it | 1.83 to 1.99 MHz at tt, 1.51 to 1.81 at ss (with the present pump_dac cell), 2.12 to 2.23 at ff | 1.5 to 2.5 MHz | model from the block benches at the corner, model bench following the sequencer's band search, `signoff sim ... model --corner X` |
| phase margin | 61.6 degrees least at tt, 61.2 at ss, 61.0 at ff | at least 55 degrees | same runs |
| integrated jitter, 10 kHz to 20 MHz, ss | 6.37 ps (estimate) | at most 15 ps rms | model estimate from simulated sensitivities and device noise, `signoff sim ... model --corner ss` |
| fractional spur at 39.06 kHz | -61.8 dBc at ss | at most -35 dBc | same run |
| lock from power-up | 12.9 us at ss | at most 20 us | model, real-number loop around coufrac_ctrl, same run |
| logic bench | 0 of 36 cases fail, 2 trim alarm cases | 0 failures | model, `signoff sim ... logic` |
| unknown outputs after reset | 0 | 0 | Icarus, benches/reset/reset.py |
| estimated area | 111,000 um2 (device area 51,500 um2) | none | schematic device areas times layout factors, `make area` |

The repaired pump_dac steers every DAC unit between the output and a dump
instead of switching it, so a code step no longer starves the DAC, and the
lock runs on transistors count and correct right at every corner. The
settling run starts from the architecture's preset start (band, pump code
and trims preset, the bias running, vctrl 50 mV from its lock value, the
reference 0.5 ns early, cancelled mode) and settles within 1.5 us at every
corner. The step run, started in lock, is compared with the model as its
residual less that of a twin run without the step. The full transistor run
(`make loop-full`) takes over four CPU hours a corner and has not been run.
Layout and the flow of the logic are not built yet. Three planted faults
(doc/faults.rst) are named in signoff/coufrac.toml.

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
