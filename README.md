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

Every figure below is from the schematic (no block is drawn yet), at the
typical corner unless the row says otherwise, and names the run that made it.
All come from one `signoff run signoff/coufrac.toml` in a clean clone, which
runs every bench at tt, ss and ff. signoff/pending lists what is not met yet.

| figure | value | limit | run |
|---|---|---|---|
| lowest band frequency | 370.6 MHz (366.2 at ss, 380.3 at ff) | at most 640 MHz | schematic, vco bench, `signoff run signoff/coufrac.toml` |
| highest band frequency | 1179.6 MHz (958.3 at ss, 1461.6 at ff) | at least 800 MHz | same run |
| adjacent band overlap | 19.8% least (10.3% at ss) | at least 3% | same run |
| settling of the residual | not met: 3200 ns, the run's length (also at ss and ff) | at most 3000 ns | schematic, settling run of the loop bench (oscillator and divider as fitted stand-ins), `signoff run signoff/coufrac.toml` |
| residual peak to peak, 20 cycles | not met: 251 ps (268 at ss, 225 at ff) | at most 150 ps | same run |
| power of the loop | 3.86 mW | at most 32 mW | schematic, lock run of the loop bench (all transistors), same command |
| fb count against the logged ratios | 0 errors at tt, ss and ff | 0 errors | same run |
| pump against DAC charge after trim | not met: 15.9% worst (ss), 15.2% (tt), 14.2% (ff) | at most 5% | schematic, pump_dac bench, 8 samples a corner, same command |
| output duty cycle | 48.7 to 51.4% | 47 to 53% | schematic, buffer bench, 8 samples a corner, same command |
| divider count over 14 to 23 | 0 errors at tt, ss and ff | 0 errors | schematic, divider bench, same command |

The loop pulls in within about 0.3 us at tt and ss and 1 us at ff, but each
fb edge whose predicted error is near 1.9 cycles (DAC code +45 or +46) leaves
a kick of 150 to 280 ps, so the residual never stays within 75 ps and the lock
rows are open (doc/plots/lock_settle_tt.png, doc/loop.rst). The full
transistor run of the loop (`make loop`) takes longer than 30 minutes a
corner, so CI runs the specification's two-run form in its place. Loop
bandwidth, phase margin, jitter, spur, lock time and the model's agreement
need the loop model, which is not built yet. The same holds for the logic
bench, the reset test and the flow.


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
