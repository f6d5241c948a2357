divider bench: ratio sequence from 14 to 23 at 800 MHz tap
* ------------------------------------------------------------------------------
* divider.sp    ratio sequence, pre lead and power of the divider
* ------------------------------------------------------------------------------

.options method=trap klu

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

.param tap_period = 1.25n
.param tap_edge   = 60p

* first fb edge, then the first 21 periods of the pattern and a margin
.param stop       = {500*tap_period}

* ------------------------------------------------------------------------------
* Supplies and tap
* ------------------------------------------------------------------------------

* the divider has a supply of its own, so its power is read alone
vsupply vdd       0 {vdd}
vbench  vdd_bench 0 {vdd}

vtap tap_source 0 pulse(0 {vdd} 0.1n {tap_edge} {tap_edge} {tap_period/2 - tap_edge} {tap_period})
xtap_inverter tap_source 0 0 vdd_bench vdd_bench tap sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Ratio pattern
* ------------------------------------------------------------------------------

afb_bridge [fb] [fb_digital] fb_bridge
.model fb_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* ivlng lists the bits of a vector from its MSB
apattern [fb_digital] [code4 code3 code2 code1 code0] pattern
.model pattern d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/divider_pattern.vvp"]

acode_bridge [code0 code1 code2 code3 code4] [code_analog0 code_analog1 code_analog2 code_analog3 code_analog4] code_bridge
.model code_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

xcode_buffer0 code_analog0 0 0 vdd_bench vdd_bench p0 sky130_fd_sc_hd__buf_2
xcode_buffer1 code_analog1 0 0 vdd_bench vdd_bench p1 sky130_fd_sc_hd__buf_2
xcode_buffer2 code_analog2 0 0 vdd_bench vdd_bench p2 sky130_fd_sc_hd__buf_2
xcode_buffer3 code_analog3 0 0 vdd_bench vdd_bench p3 sky130_fd_sc_hd__buf_2
xcode_buffer4 code_analog4 0 0 vdd_bench vdd_bench p4 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device under test and loads
* ------------------------------------------------------------------------------

xdut tap p0 p1 p2 p3 p4 fb pre vdd 0 divider

* gate load of about 5 fF a unit
.subckt gate_load in vdd_load vss_load
xn vss_load in vss_load vss_load sky130_fd_pr__nfet_01v8 w=1.00 l=0.30 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp vdd_load in vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=1.00 l=0.30 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gate_load

* pump_dac counter clock and 20 um of wire on tap
xtap_load1 tap vdd_bench 0 gate_load
xtap_load2 tap vdd_bench 0 gate_load

* fb: the logic's kit buffer, then the pfd and early_late inputs
xfb_buffer fb 0 0 vdd_bench vdd_bench fb_logic sky130_fd_sc_hd__buf_2
xfb_load1  fb vdd_bench 0 gate_load
xfb_load2  fb vdd_bench 0 gate_load

* pre: the pump_dac counter start
xpre_load  pre vdd_bench 0 gate_load

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.tran {tap_period/25} {stop} 0 {tap_period/25}

.control
set num_threads=1
run

* same list as divider_pattern.sv, fb period k is set by entry k mod 42
compose pattern values 19 14 23 14 23 18 20 17 21 16 22 15 19 19 18 20 21 17 16 22 15 23 14 19 20 18 17 21 22 16 15 19 18 20 23 14 21 17 16 22 15 18
let length = length(pattern)

let half = 0.5*v(vdd)[0]
meas tran tap_first when v(tap)=half rise=20
meas tran tap_last  when v(tap)=half rise=420
let tap_cycle = (tap_last - tap_first)/400

* The first period settles the chain from power-up and is not counted. The
* first half of the pattern holds every ratio from 14 to 23 and both orders
* of 14 and 23 back to back. A failed meas keeps its old value, so each one
* is preset to -1 and checked.
let periods = 21
let first = 2
let last  = first + periods

let count_errors   = 0
let pre_errors     = 0
let fb_high_cycles = 1e3
let found          = 0

let k = first
while k <= last
  let fb_now = -1
  meas tran fb_now when v(fb)=half rise=$&k
  if fb_now < 0
    break
  end
  let found = found + 1
  if k eq first
    let fb_first = fb_now
  end
  let fb_last = fb_now

  if k < last
    let next    = k + 1
    let fb_next = -1
    meas tran fb_next when v(fb)=half rise=$&next
    if fb_next < 0
      break
    end
    let count    = floor((fb_next - fb_now)/tap_cycle + 0.5)
    let expected = pattern[k % length]
    if count ne expected
      let count_errors = count_errors + 1
      echo period $&k counted $&count expected $&expected
    end
  end

  let window   = fb_now - 4*tap_cycle
  let pre_rise = -1
  meas tran pre_rise when v(pre)=half rise=1 td=$&window
  let lead = (fb_now - pre_rise)/tap_cycle
  if abs(lead - 3) > 0.5
    let pre_errors = pre_errors + 1
    echo fb edge $&k pre leads by $&lead cycles
  end

  let fb_fall = -1
  meas tran fb_fall when v(fb)=half fall=1 td=$&fb_now
  let high = (fb_fall - fb_now)/tap_cycle
  if high < fb_high_cycles
    let fb_high_cycles = high
  end

  let k = k + 1
end

if found < last - first + 1
  echo error: found $&found of the expected fb edges
  quit 1
end

* power over the whole pattern
meas tran supply_current avg i(vsupply) from=$&fb_first to=$&fb_last
let divider_mw = -1e3*supply_current*v(vdd)[0]

echo count_errors = $&count_errors
echo pre_errors = $&pre_errors
echo fb_high_cycles = $&fb_high_cycles
echo divider_mw = $&divider_mw
.endc

.end
