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
--corner X` for a block bench, `python3 benches/loop.py --form two-run
--corner X` for the loop bench, and `python3 benches/model.py --corner X` for
the model bench (with the kit's typical resistor sections at ss and ff).
signoff/pending lists what is not met yet.

| figure | value | limit | run |
|---|---|---|---|
| lowest band frequency | 322.2 MHz at ss | at most 640 MHz | schematic, vco bench fed by the bias cell, `signoff sim ... vco --corner ss` |
| highest band frequency | 907.9 MHz at ss | at least 800 MHz | same run |
| adjacent band overlap | 15.8% least at ss | at least 3% | same run |
| settling of the residual | not met: not settled within the run at tt, ss and ff | at most 3000 ns | schematic, settling run of the loop bench (oscillator and divider as fitted stand-ins, coufrac_ctrl started through its registers), 2400 ns at tt and 2000 ns at ss and ff |
| residual peak to peak, 20 cycles | not met: 812 ps at tt, 2318 ps at ss, 936 ps at ff | at most 150 ps | same runs |
| power of the loop | 4.07 mW at tt (3.40 at ss, 4.49 at ff) | at most 32 mW | schematic, lock run of the loop bench (all transistors) |
| fb count against the logged ratios | 0 errors at tt, ss and ff by hand; at ss under signoff's corner sections the lock run starts out of lock and cannot be judged | 0 errors | same runs, and the clean-clone `signoff run` of this round |
| corrections of the wrong sign | 0 of 10 at tt, ss and ff | 0 | same runs, against the fitted static charge offset |
| pump against DAC charge after trim | not met: 6.5% at tt, 8.2% at ss, 4.5% at ff (10.7% at tt in 2 mismatch samples) | at most 5% | schematic, pump_dac bench, one nominal run a corner and `--samples 2` at tt |
| pump up against down | 0.08 to 1.27% nominal, not met under mismatch: 2.5% in one of 2 samples at tt | within 2% | same runs |
| DAC window width and centre | 4.006 to 4.032 tap cycles, centre -0.042 to -0.019 | 3.9 to 4.1, centre within 0.25 | same runs, pre from the divider cell |
| Icp x R at code 6 | 0.539 to 0.550 V over corners and crossings | 0.55 V within 10% | schematic, bias bench |
| output duty cycle | 48.7 to 51.4% | 47 to 53% | schematic, buffer bench, 8 samples a corner, the first round's sign-off run (cell unchanged) |
| divider count over 14 to 23, pre three tap cycles ahead | 0 errors at tt, ss and ff | 0 errors | schematic, divider bench |
| bandwidth, bands usable at the corner | not met: 1.67 to 1.98 MHz at tt, 1.65 to 1.80 at ss, 1.16 to 2.21 at ff (band 12) | 1.5 to 2.5 MHz | model from the block benches at the corner, model bench in the clean-clone `signoff run` of this round |
| phase margin | not met: 53.9 degrees at ff in band 12 (58.5 by hand with typical sections); 61.3 least at tt and ss | at least 55 degrees | model bench in the clean-clone `signoff run` of this round, and by hand |
| integrated jitter, 10 kHz to 20 MHz, ss | 13.6 ps (estimate) | at most 15 ps rms | model estimate from simulated sensitivities and device noise, model bench at ss in the same signoff run |
| fractional spur at 39.06 kHz | -61.5 dBc worst (tt) | at most -35 dBc | model bench |
| lock from power-up | 15.8 us worst (tt) | at most 20 us | model, real-number loop around coufrac_ctrl |
| logic bench | not met: 4 of 36 cases fail | 0 failures | model, `make logic-bench` |
| unknown outputs after reset | 0 | 0 | Icarus, benches/reset/reset.py |
| estimated area | 73,000 um2 (device area 38,800 um2) | none | schematic device areas times layout factors, `make area` |

The repaired pump_dac steers every DAC unit between the output and a dump
instead of switching it, so a code step no longer starves the DAC, and the
lock runs on transistors count and correct right at every corner. The
settling runs still fail their rows: coufrac_ctrl now drives the loop and,
started through its registers, keeps the bias and the oscillator off while the
host writes, so the pump starts about 0.8 us into the run from an arbitrary
phase, slips cycles and is still pulling in at the run's end (doc/loop.rst,
doc/plots/lock_settle_tt.png). The full transistor run (`make loop-full`) takes
over four CPU hours a corner and has not been run. Layout and the flow of the
logic are not built yet.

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
| `make loop` | Runs the loop bench at the typical corner in the form that CI runs (the settling run with fitted stand-ins for the oscillator and divider, and ten reference cycles on transistors, side by side) and writes doc/plots/lock_transient_tt.png. `make loop CORNER=ss` runs another corner. |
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
| doc/ | the datasheet (doc/datasheet.rst), datasheet sections of each block, the loop, logic and model, the design review table and the design failures |
