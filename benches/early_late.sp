early_late bench: decisions on 20 ps and 1 ns leads and lags, decision offset
* ------------------------------------------------------------------------------
* early_late.sp    decisions, clock-to-output delay and offset of early_late
* ------------------------------------------------------------------------------

.options method=trap

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------

* fb skew against ref at the pins, positive when fb is late. Cycle 0 settles the
* flop, then the cases alternate so that every cycle flips early:
* lead 20 ps, lag 20 ps, lead 1 ns, lag 1 ns, three cycles each.
.param skew0  = 1n
.param skew1  = -20p
.param skew2  = 20p
.param skew3  = -20p
.param skew4  = 20p
.param skew5  = -20p
.param skew6  = 20p
.param skew7  = -1n
.param skew8  = 1n
.param skew9  = -1n
.param skew10 = 1n
.param skew11 = -1n
.param skew12 = 1n

* driver mismatch, measured by the first run and taken out by the second
.param trim = 0

.param period = 25n
.param start  = 5n
.param edge   = 100p
.param high   = 8n
.param edge0  = {start +  0*period + skew0  + trim}
.param edge1  = {start +  1*period + skew1  + trim}
.param edge2  = {start +  2*period + skew2  + trim}
.param edge3  = {start +  3*period + skew3  + trim}
.param edge4  = {start +  4*period + skew4  + trim}
.param edge5  = {start +  5*period + skew5  + trim}
.param edge6  = {start +  6*period + skew6  + trim}
.param edge7  = {start +  7*period + skew7  + trim}
.param edge8  = {start +  8*period + skew8  + trim}
.param edge9  = {start +  9*period + skew9  + trim}
.param edge10 = {start + 10*period + skew10 + trim}
.param edge11 = {start + 11*period + skew11 + trim}
.param edge12 = {start + 12*period + skew12 + trim}

* ------------------------------------------------------------------------------
* Supply and drivers
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}

vref ref_source 0 pulse(0 {vdd} {start} {edge} {edge} {period/2 - edge} {period})
xref_buffer ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2

* inverted, the kit inverter turns it into fb
vfb fb_source 0 pwl(0 {vdd}
+ {edge0}  {vdd} {edge0  + edge} 0 {edge0  + high} 0 {edge0  + high + edge} {vdd}
+ {edge1}  {vdd} {edge1  + edge} 0 {edge1  + high} 0 {edge1  + high + edge} {vdd}
+ {edge2}  {vdd} {edge2  + edge} 0 {edge2  + high} 0 {edge2  + high + edge} {vdd}
+ {edge3}  {vdd} {edge3  + edge} 0 {edge3  + high} 0 {edge3  + high + edge} {vdd}
+ {edge4}  {vdd} {edge4  + edge} 0 {edge4  + high} 0 {edge4  + high + edge} {vdd}
+ {edge5}  {vdd} {edge5  + edge} 0 {edge5  + high} 0 {edge5  + high + edge} {vdd}
+ {edge6}  {vdd} {edge6  + edge} 0 {edge6  + high} 0 {edge6  + high + edge} {vdd}
+ {edge7}  {vdd} {edge7  + edge} 0 {edge7  + high} 0 {edge7  + high + edge} {vdd}
+ {edge8}  {vdd} {edge8  + edge} 0 {edge8  + high} 0 {edge8  + high + edge} {vdd}
+ {edge9}  {vdd} {edge9  + edge} 0 {edge9  + high} 0 {edge9  + high + edge} {vdd}
+ {edge10} {vdd} {edge10 + edge} 0 {edge10 + high} 0 {edge10 + high + edge} {vdd}
+ {edge11} {vdd} {edge11 + edge} 0 {edge11 + high} 0 {edge11 + high + edge} {vdd}
+ {edge12} {vdd} {edge12 + edge} 0 {edge12 + high} 0 {edge12 + high + edge} {vdd})
xfb_inverter fb_source 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------------------------

xdut ref fb early vdd 0 early_late
xlogic_buffer early 0 0 vdd vdd early_buffered sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1

* driver calibration on the settling cycle
tran 1p 12n 0 4p
let half     = v(vdd)[0]/2
let missing  = 1e30
let ref_rise = missing
let fb_rise  = missing
meas tran ref_rise when v(ref)=$&half rise=1 td=2n
meas tran fb_rise  when v(fb)=$&half  rise=1 td=2n
let calibrated = 1
if ref_rise >= missing
  let calibrated = 0
end
if fb_rise >= missing
  let calibrated = 0
end
set calibrated = "$&calibrated"
let trim_value = ref_rise + 1n - fb_rise
set trim_text = "$&trim_value"
alterparam trim = $trim_text
reset

* all cycles
tran 1p 335n 0 4p
let half     = v(vdd)[0]/2
let missing  = 1e30
let failed   = 1 - $calibrated
let wrong    = vector(13)*0
let delay    = vector(13)*0
let applied  = vector(13)*0
let cycle = 1
while cycle < 13
  let window   = 5n + cycle*25n - 3n
  let ref_rise = missing
  let ref_fall = missing
  let fb_rise  = missing
  let moved    = missing
  let read     = missing
  let held     = missing
  meas tran ref_rise when v(ref)=$&half rise=1 td=$&window
  meas tran ref_fall when v(ref)=$&half fall=1 td=$&window
  meas tran fb_rise  when v(fb)=$&half  rise=1 td=$&window
  meas tran moved    when v(early)=$&half cross=1 td=$&ref_rise
  let read_time = ref_fall
  let hold_time = ref_rise + 24.9n
  meas tran read find v(early) at=$&read_time
  meas tran held find v(early) at=$&hold_time
  * a failed measure leaves its sentinel
  let found = ref_rise
  if ref_fall > found
    let found = ref_fall
  end
  if fb_rise > found
    let found = fb_rise
  end
  if moved > found
    let found = moved
  end
  if read > found
    let found = read
  end
  if held > found
    let found = held
  end
  if found >= missing
    let failed = 1
  end
  let applied[cycle] = fb_rise - ref_rise
  let delay[cycle]   = moved - ref_rise
  let expected = 0
  if applied[cycle] < 0
    let expected = 1
  end
  if abs(read/(2*half) - expected) > 0.5
    let wrong[cycle] = 1
  end
  if abs(held/(2*half) - expected) > 0.5
    let wrong[cycle] = 1
  end
  let cycle = cycle + 1
end

* report, or nothing if a measure failed
if failed = 0
  let wrong_decisions = 0
  let first = vector(4)
  let first[0] = 1
  let first[1] = 2
  let first[2] = 7
  let first[3] = 8
  let case = 0
  while case < 4
    let cycle      = first[case]
    let trio       = vector(3)*0
    let trio[0]    = wrong[cycle]
    let trio[1]    = wrong[cycle + 2]
    let trio[2]    = wrong[cycle + 4]
    let case_wrong = vecmax(trio)
    let trio[0]    = delay[cycle]
    let trio[1]    = delay[cycle + 2]
    let trio[2]    = delay[cycle + 4]
    let case_delay = vecmax(trio)*1e12
    let applied_ps = applied[cycle]*1e12
    let wrong_decisions = wrong_decisions + case_wrong
    echo "applied_ps = $&applied_ps"
    echo "clk_to_early_ps = $&case_delay"
    let case = case + 1
  end
  echo "wrong_decisions = $&wrong_decisions"
else
  echo "early_late bench: a measure failed, no figures"
end

* Decision threshold by bisection of cycle 1's skew, early low from cycle 0,
* seven trials from 20 ps each way. offset_ps is the fb lead at the pins at
* which early flips, as the model's early_offset_ps. Each trial is a new
* plot, so the bracket is carried in variables.
set search_failed = "$&failed"
set late_skew  = 20e-12
set early_skew = -20e-12
set late_lag   = 1e30
set early_lag  = 1e30
repeat 7
  let skew_value = ($late_skew + $early_skew)/2
  set skew_text = "$&skew_value"
  alterparam skew1 = $skew_text
  reset
  tran 1p 45n 0 4p
  let half     = v(vdd)[0]/2
  let missing  = 1e30
  let ref_rise = missing
  let ref_fall = missing
  let fb_rise  = missing
  let read     = missing
  meas tran ref_rise when v(ref)=$&half rise=1 td=27n
  meas tran ref_fall when v(ref)=$&half fall=1 td=27n
  meas tran fb_rise  when v(fb)=$&half  rise=1 td=27n
  let read_time = ref_fall
  meas tran read find v(early) at=$&read_time
  let found = ref_rise
  if ref_fall > found
    let found = ref_fall
  end
  if fb_rise > found
    let found = fb_rise
  end
  if read > found
    let found = read
  end
  if found >= missing
    set search_failed = 1
  end
  let lag = fb_rise - ref_rise
  if read > half
    set early_skew = $skew_text
    set early_lag  = "$&lag"
  else
    set late_skew = $skew_text
    set late_lag  = "$&lag"
  end
end

* both sides must have been seen at the pins
let late_lag  = $late_lag
let early_lag = $early_lag
let failed    = $search_failed
if late_lag >= 1e30
  let failed = 1
end
if early_lag >= 1e30
  let failed = 1
end
if failed = 0
  let offset_ps = -(late_lag + early_lag)/2*1e12
  echo "offset_ps = $&offset_ps"
else
  echo "early_late bench: the threshold search failed, no offset"
end
.endc

.end
