pfd bench: up and down pulse widths over fb lags and leads
* ------------------------------------------------------------------------------
* pfd.sp    pulse widths, minimum pulse and gain of the pfd
* ------------------------------------------------------------------------------

.options method=trap

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------

* fb skew against ref at the pfd pins, positive when fb is late. Cycle 0 settles
* both flops.
.param skew0 = 0
.param skew1 = 0
.param skew2 = 20p
.param skew3 = -20p
.param skew4 = 100p
.param skew5 = -100p
.param skew6 = 1n
.param skew7 = -1n

* driver mismatch, measured by the first run and taken out by the second
.param trim = 0

.param period = 25n
.param start  = 5n
.param edge   = 100p
.param high   = 8n
.param edge0  = {start + 0*period + skew0 + trim}
.param edge1  = {start + 1*period + skew1 + trim}
.param edge2  = {start + 2*period + skew2 + trim}
.param edge3  = {start + 3*period + skew3 + trim}
.param edge4  = {start + 4*period + skew4 + trim}
.param edge5  = {start + 5*period + skew5 + trim}
.param edge6  = {start + 6*period + skew6 + trim}
.param edge7  = {start + 7*period + skew7 + trim}

* ------------------------------------------------------------------------------
* Supply and drivers
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}

vref ref_source 0 pulse(0 {vdd} {start} {edge} {edge} {period/2 - edge} {period})
xref_buffer ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2

* inverted, the kit inverter turns it into fb
vfb fb_source 0 pwl(0 {vdd}
+ {edge0} {vdd} {edge0 + edge} 0 {edge0 + high} 0 {edge0 + high + edge} {vdd}
+ {edge1} {vdd} {edge1 + edge} 0 {edge1 + high} 0 {edge1 + high + edge} {vdd}
+ {edge2} {vdd} {edge2 + edge} 0 {edge2 + high} 0 {edge2 + high + edge} {vdd}
+ {edge3} {vdd} {edge3 + edge} 0 {edge3 + high} 0 {edge3 + high + edge} {vdd}
+ {edge4} {vdd} {edge4 + edge} 0 {edge4 + high} 0 {edge4 + high + edge} {vdd}
+ {edge5} {vdd} {edge5 + edge} 0 {edge5 + high} 0 {edge5 + high + edge} {vdd}
+ {edge6} {vdd} {edge6 + edge} 0 {edge6 + high} 0 {edge6 + high + edge} {vdd}
+ {edge7} {vdd} {edge7 + edge} 0 {edge7 + high} 0 {edge7 + high + edge} {vdd})
xfb_inverter fb_source 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Device under test and pump switch loads
* ------------------------------------------------------------------------------

xdut ref fb up upb dn dnb vdd 0 pfd

* about 20 fF of switch gates and wire on each output
.subckt switch_gates in vdd vss
xn vss in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends switch_gates

xload_up  up  vdd 0 switch_gates
xload_upb upb vdd 0 switch_gates
xload_dn  dn  vdd 0 switch_gates
xload_dnb dnb vdd 0 switch_gates

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1

* driver calibration on the zero-skew case
tran 1p 40n 0 4p
let half     = v(vdd)[0]/2
let missing  = 1e30
let ref_rise = missing
let fb_rise  = missing
meas tran ref_rise when v(ref)=$&half rise=1 td=27n
meas tran fb_rise  when v(fb)=$&half  rise=1 td=27n
let calibrated = 1
if ref_rise >= missing
  let calibrated = 0
end
if fb_rise >= missing
  let calibrated = 0
end
set calibrated = "$&calibrated"
let trim_value = ref_rise - fb_rise
set trim_text = "$&trim_value"
alterparam trim = $trim_text
reset

* all cases
tran 1p 210n 0 4p
let half     = v(vdd)[0]/2
let missing  = 1e30
let failed   = 1 - $calibrated
let applied  = vector(8)*0
let up_width = vector(8)*0
let dn_width = vector(8)*0
let case = 1
while case < 8
  let window   = 5n + case*25n - 3n
  let ref_rise = missing
  let fb_rise  = missing
  let up_rise  = missing
  let up_fall  = missing
  let dn_rise  = missing
  let dn_fall  = missing
  meas tran ref_rise when v(ref)=$&half rise=1 td=$&window
  meas tran fb_rise  when v(fb)=$&half  rise=1 td=$&window
  meas tran up_rise  when v(up)=$&half  rise=1 td=$&window
  meas tran up_fall  when v(up)=$&half  fall=1 td=$&window
  meas tran dn_rise  when v(dn)=$&half  rise=1 td=$&window
  meas tran dn_fall  when v(dn)=$&half  fall=1 td=$&window
  * a failed measure leaves its sentinel
  let found = ref_rise
  if fb_rise > found
    let found = fb_rise
  end
  if up_rise > found
    let found = up_rise
  end
  if up_fall > found
    let found = up_fall
  end
  if dn_rise > found
    let found = dn_rise
  end
  if dn_fall > found
    let found = dn_fall
  end
  if found >= missing
    let failed = 1
  end
  if case = 1
    let upb_fall = missing
    let upb_rise = missing
    let dnb_fall = missing
    let dnb_rise = missing
    meas tran upb_fall when v(upb)=$&half fall=1 td=$&window
    meas tran upb_rise when v(upb)=$&half rise=1 td=$&window
    meas tran dnb_fall when v(dnb)=$&half fall=1 td=$&window
    meas tran dnb_rise when v(dnb)=$&half rise=1 td=$&window
    if upb_fall >= missing
      let failed = 1
    end
    if upb_rise >= missing
      let failed = 1
    end
    if dnb_fall >= missing
      let failed = 1
    end
    if dnb_rise >= missing
      let failed = 1
    end
    let edge_skew = abs(vector(4))
    let edge_skew[0] = abs(upb_fall - up_rise)*1e12
    let edge_skew[1] = abs(upb_rise - up_fall)*1e12
    let edge_skew[2] = abs(dnb_fall - dn_rise)*1e12
    let edge_skew[3] = abs(dnb_rise - dn_fall)*1e12
  end
  let applied[case]  = fb_rise - ref_rise
  let up_width[case] = up_fall - up_rise
  let dn_width[case] = dn_fall - dn_rise
  let case = case + 1
end

* report, or nothing if a measure failed
if failed = 0
  let min_pulse = 1e30
  let case = 1
  while case < 8
    let applied_ps = applied[case]*1e12
    let up_ps      = up_width[case]*1e12
    let dn_ps      = dn_width[case]*1e12
    echo "applied_ps = $&applied_ps"
    echo "up_ps = $&up_ps"
    echo "dn_ps = $&dn_ps"
    if up_ps < min_pulse
      let min_pulse = up_ps
    end
    if dn_ps < min_pulse
      let min_pulse = dn_ps
    end
    let case = case + 1
  end
  let case = 4
  while case < 8
    let gain_error = abs((up_width[case] - dn_width[case] - applied[case])/applied[case])*100
    echo "gain_error_pct = $&gain_error"
    let case = case + 1
  end
  echo "min_pulse_ps = $&min_pulse"
  let index = 0
  while index < 4
    let skew_ps = edge_skew[index]
    echo "complement_skew_ps = $&skew_ps"
    let index = index + 1
  end
else
  echo "pfd bench: a measure failed, no figures"
end
.endc

.end
