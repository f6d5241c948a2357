bias testbench: master current, pump code, start-up, vmid drive and power
* ------------------------------------------------------------------------------
* bias.sp    master current, pump code, start-up, vmid and power
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* The supply ramps from zero in 200 ns with en already high, for the power-up
* start. The compliance copy has its own steady supply.
vsupply  vdd    0      pwl(0 0  200n {vdd})
vlogic   vlogic 0      pwl(0 0  200n {vdd})
vsteady  vddc   0      {vdd}
vground  ground 0      0                 $ senses every current the bias returns

* ------------------------------------------------------------------------------
* Enable and pump code through kit buffers
* ------------------------------------------------------------------------------

* en is high from the ramp, low from 1.3 us to 2.0 us. The code is 6 until
* 5.7 us, then steps 0 to 15 every 300 ns, then falls from 15 to 0 at 10.5 us.
ven       en_in   0  pwl(0 0  200n {vdd}  1300n {vdd}  1300.1n 0  2000n 0  2000.1n {vdd})
vicp0     c0_in   0  pwl(0 0  6000n 0  6000.1n {vdd}  6300n {vdd}  6300.1n 0  6600n 0  6600.1n {vdd}  6900n {vdd}  6900.1n 0  7200n 0  7200.1n {vdd}  7500n {vdd}  7500.1n 0  7800n 0  7800.1n {vdd}  8100n {vdd}  8100.1n 0  8400n 0  8400.1n {vdd}  8700n {vdd}  8700.1n 0  9000n 0  9000.1n {vdd}  9300n {vdd}  9300.1n 0  9600n 0  9600.1n {vdd}  9900n {vdd}  9900.1n 0  10200n 0  10200.1n {vdd}  10500n {vdd}  10500.1n 0)
vicp1     c1_in   0  pwl(0 {vdd}  5700n {vdd}  5700.1n 0  6300n 0  6300.1n {vdd}  6900n {vdd}  6900.1n 0  7500n 0  7500.1n {vdd}  8100n {vdd}  8100.1n 0  8700n 0  8700.1n {vdd}  9300n {vdd}  9300.1n 0  9900n 0  9900.1n {vdd}  10500n {vdd}  10500.1n 0)
vicp2     c2_in   0  pwl(0 {vdd}  5700n {vdd}  5700.1n 0  6900n 0  6900.1n {vdd}  8100n {vdd}  8100.1n 0  9300n 0  9300.1n {vdd}  10500n {vdd}  10500.1n 0)
vicp3     c3_in   0  pwl(0 0  8100n 0  8100.1n {vdd}  10500n {vdd}  10500.1n 0)

xbuf_en   en_in   0 0 vlogic vlogic  en    sky130_fd_sc_hd__buf_2
xbuf_c0   c0_in   0 0 vlogic vlogic  icp0  sky130_fd_sc_hd__buf_2
xbuf_c1   c1_in   0 0 vlogic vlogic  icp1  sky130_fd_sc_hd__buf_2
xbuf_c2   c2_in   0 0 vlogic vlogic  icp2  sky130_fd_sc_hd__buf_2
xbuf_c3   c3_in   0 0 vlogic vlogic  icp3  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device under test and the blocks it feeds
* ------------------------------------------------------------------------------

xdut en icp0 icp1 icp2 icp3 i_pd i_vco i_buf vmid vdd ground bias

* Each port reaches its block through an ammeter. The vco is parked with en
* low, its rails feeding the output buffer.
vmeter_pd   load_pd   i_pd   0
vmeter_vco  load_vco  i_vco  0
vmeter_buf  load_buf  i_buf  0

* The pump_dac runs with up held on, hold low and its DAC idle, into vctrl
* held at vmid by a source that follows vmid and draws nothing from it. The
* ammeter reads the pump's up current, which Icp x R takes.
xpump  vdd 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 vdd 0 vmid load_pd vctrl vdd 0 pump_dac
vmeter_pump vctrl     held   0
ehold       held      0      vmid  0  1

* vmid carries the loop filter through a copy of the pump_dac hold switch,
* closed, as it does while the loop is held.
xpass_fn   vmid     vdd      filter  0    sky130_fd_pr__nfet_01v8     w=4   l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58
xpass_fp   vmid     0        filter  vdd  sky130_fd_pr__pfet_01v8     w=8   l=0.15  nf=2  ad=2.32  as=2.32  pd=17.16  ps=17.16
xfilter    filter   0        loop_filter
xvco       filter 0 0 0 0 0 load_vco rp rn tap vdd 0 vco
xbuffer rp rn load_buf clk_p clk_n vdd 0 buffer
ctap   tap 0 5f

* ------------------------------------------------------------------------------
* vmid into 50 pF through a hold switch, from each rail
* ------------------------------------------------------------------------------

* A transmission gate of kit devices stands in for the pump_dac hold switch.
* Bank low is precharged to vss and joined at 3.1 us, bank high is precharged
* to vdd and joined at 4.5 us.
vhold_l    hold_l   0  pwl(0 0  3100n 0  3100.1n {vdd}  4300n {vdd}  4300.1n 0)
vhold_lb   hold_lb  0  pwl(0 {vdd}  3100n {vdd}  3100.1n 0  4300n 0  4300.1n {vdd})
vhold_h    hold_h   0  pwl(0 0  4500n 0  4500.1n {vdd}  5500n {vdd}  5500.1n 0)
vhold_hb   hold_hb  0  pwl(0 {vdd}  4500n {vdd}  4500.1n 0  5500n 0  5500.1n {vdd})

xpass_ln   vmid     hold_l   bank_l  0    sky130_fd_pr__nfet_01v8     w=10  l=0.15  ad=2.9   as=2.9   pd=20.58  ps=20.58
xpass_lp   vmid     hold_lb  bank_l  vdd  sky130_fd_pr__pfet_01v8     w=20  l=0.15  ad=5.8   as=5.8   pd=40.58  ps=40.58
xclear_l   bank_l   hold_lb  0       0    sky130_fd_pr__nfet_01v8     w=2   l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
xcap_l     bank_l   0                     sky130_fd_pr__cap_mim_m3_1  w=30  l=30    m=28 mult=28                   $ 50.9 pF

xpass_hn   vmid     hold_h   bank_h  0    sky130_fd_pr__nfet_01v8     w=10  l=0.15  ad=2.9   as=2.9   pd=20.58  ps=20.58
xpass_hp   vmid     hold_hb  bank_h  vdd  sky130_fd_pr__pfet_01v8     w=20  l=0.15  ad=5.8   as=5.8   pd=40.58  ps=40.58
xset_h     bank_h   hold_h   vdd     vdd  sky130_fd_pr__pfet_01v8     w=4   l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58
xcap_h     bank_h   0                     sky130_fd_pr__cap_mim_m3_1  w=30  l=30    m=28 mult=28                   $ 50.9 pF

* ------------------------------------------------------------------------------
* Filter resistor, for Icp x R at this corner
* ------------------------------------------------------------------------------

vrmeter    rmeter   0  1
xrmeter    rmeter   0  0  sky130_fd_pr__res_high_po  w=0.69  l=22.24        $ as the loop filter's R

* ------------------------------------------------------------------------------
* Output compliance copy at code 15
* ------------------------------------------------------------------------------

* A second instance whose ports are ramped together from 0.6 V to vdd - 0.4 V
* over 9 us, slowly enough that the port capacitance draws under 1 nA.
xcheck      vddc vddc vddc vddc vddc port_pd port_vco port_buf check_mid vddc 0 bias
vport       port  0         pwl(0 0.6  1000n 0.6  10000n {vdd - 0.4})
vforce_pd   port  port_pd   0
vforce_vco  port  port_vco  0
vforce_buf  port  port_buf  0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* Gear integration: trap rings from step to step on the diode loads, and this
* bench measures no frequency.
.option method=gear

.control
set num_threads=1
save v(vdd) v(en) v(vmid) v(bank_l) v(bank_h) i(vground) i(vmeter_pd) i(vmeter_vco) i(vmeter_buf) i(vrmeter) v(load_pd) v(load_vco) @m.xdut.xmref_p.msky130_fd_pr__pfet_01v8_lvt[id]
save i(vforce_pd) i(vforce_vco) i(vforce_buf) i(vmeter_pump)
tran 0.5n 10800n 0 4n

let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
let ground_current = i(vground)
let master = abs(@m.xdut.xmref_p.msky130_fd_pr__pfet_01v8_lvt[id])
let resistance = -1 / i(vrmeter)

* currents sunk by the bias, and the pump's into vctrl, positive
let pump = i(vmeter_pump)
let sink_pd  = i(vmeter_pd)
let sink_vco = i(vmeter_vco)
let sink_buf = i(vmeter_buf)

* a failed measure leaves its marker of -1, which stops the run below
let ref = -1
let pd6 = -1
let pump6 = -1
let vco = -1
let buf = -1
let mid = -1
let ohms = -1
let port_pd = -1
let port_vco = -1
let total = -1
let off = -1
let en_up = -1
let ramp_end = -1
let mid_l = -1
let mid_h = -1
let pd_ramp = -1
let vco_ramp = -1
let buf_ramp = -1

meas tran ref      avg master       from=2900n to=3000n
meas tran pd6      avg sink_pd      from=2900n to=3000n
meas tran pump6    avg pump         from=2900n to=3000n
meas tran vco      avg sink_vco     from=2900n to=3000n
meas tran buf      avg sink_buf     from=2900n to=3000n
meas tran mid      avg v(vmid)      from=2900n to=3000n
meas tran ohms     avg resistance   from=2900n to=3000n
meas tran port_pd  avg v(load_pd)   from=10300n to=10400n
meas tran port_vco avg v(load_vco)  from=2900n to=3000n
meas tran total    avg ground_current from=2900n to=3000n
meas tran off      avg ground_current from=1700n to=1900n
meas tran pd_ramp  avg sink_pd      from=1100n to=1200n
meas tran vco_ramp avg sink_vco     from=1100n to=1200n
meas tran buf_ramp avg sink_buf     from=1100n to=1200n
let ninety = 0.95 * supply
meas tran ramp_end when v(vdd)=$&ninety rise=1
meas tran en_up    when v(en)=$&half rise=2

* start-up: last instant any current lies outside 2% of its settled value
let window = (time gt en_up) * (time lt 3000n)
let bad_pd  = abs(sink_pd  / pd6 - 1) gt 0.02
let bad_vco = abs(sink_vco / vco - 1) gt 0.02
let bad_buf = abs(sink_buf / buf - 1) gt 0.02
let startup = vecmax(window * time * ((bad_pd + bad_vco + bad_buf) gt 0)) - en_up

let window_ramp = (time gt ramp_end) * (time lt 1200n)
let bad_pd_r  = abs(sink_pd  / pd_ramp  - 1) gt 0.02
let bad_vco_r = abs(sink_vco / vco_ramp - 1) gt 0.02
let bad_buf_r = abs(sink_buf / buf_ramp - 1) gt 0.02
let powerup = vecmax(window_ramp * time * ((bad_pd_r + bad_vco_r + bad_buf_r) gt 0)) - ramp_end

* vmid settling: last instant the held node lies more than 10 mV from vmid
meas tran mid_l avg v(vmid) from=3000n to=3090n
meas tran mid_h avg v(vmid) from=4400n to=4490n
let low_window  = (time gt 3100n) * (time lt 4290n)
let high_window = (time gt 4500n) * (time lt 5490n)
let settle_l = vecmax(low_window  * time * (abs(v(bank_l) - mid_l) gt 0.01)) - 3100n
let settle_h = vecmax(high_window * time * (abs(v(bank_h) - mid_h) gt 0.01)) - 4500n

if (ref le 0) or (pd6 le 0) or (pump6 le 0) or (vco le 0) or (buf le 0) or (mid le 0) or (ohms le 0) or (port_pd le 0) or (port_vco le 0)
  echo "bias: measure missing, no figures"
  quit 1
end
if (total le 0) or (off lt -0.5) or (en_up le 0) or (ramp_end le 0) or (startup le 0) or (powerup le 0) or (mid_l le 0) or (mid_h le 0)
  echo "bias: measure missing, no figures"
  quit 1
end
if (pd_ramp le 0) or (vco_ramp le 0) or (buf_ramp le 0)
  echo "bias: measure missing, no figures"
  quit 1
end

* pump current at every code, each over the last 100 ns of its 300 ns slot,
* and the settling after each code change, to 1% of that value
let code_ua = vector(17)
let settle_worst = 0
let k = 0
while k < 17
  let slot = 5700n + 300n * k
  let slot_end = slot + 300n
  let slot_late = slot_end - 100n
  let slot_avg = -1
  meas tran slot_avg avg sink_pd from=$&slot_late to=$&slot_end
  if slot_avg le 0
    echo "bias: measure missing, no figures"
    quit 1
  end
  let code_ua[k] = slot_avg * 1e6
  let inside = (time gt slot) * (time lt slot_end)
  let late = vecmax(inside * time * (abs(sink_pd / slot_avg - 1) gt 0.01)) - slot
  if late gt settle_worst
    let settle_worst = late
  end
  let k = k + 1
end

let master_ua = ref * 1e6
let pd6_ua = pd6 * 1e6
let pump6_ua = pump6 * 1e6
let vco_ua = vco * 1e6
let buf_ua = buf * 1e6
let icp_r = pump6 * ohms
let startup_ns = startup * 1e9
let powerup_ns = powerup * 1e9
let settle_l_ns = settle_l * 1e9
let settle_h_ns = settle_h * 1e9
let code_settle_ns = settle_worst * 1e9
let power_mw = supply * total * 1e3
let off_uw = supply * off * 1e6

echo "master_ua = $&master_ua"
let k = 0
while k < 16
  let value = code_ua[k]
  echo "i_pd_ua = $&value"
  let k = k + 1
end
echo "i_pd_code6_ua = $&pd6_ua"
echo "i_pump_code6_ua = $&pump6_ua"
echo "icp_r_v = $&icp_r"
echo "i_vco_ua = $&vco_ua"
echo "i_buf_ua = $&buf_ua"
echo "vmid_v = $&mid"
echo "port_v = $&port_pd"
echo "port_v = $&port_vco"
echo "startup_ns = $&startup_ns"
echo "powerup_ns = $&powerup_ns"
echo "code_settle_ns = $&code_settle_ns"
echo "vmid_settle_ns = $&settle_l_ns"
echo "vmid_settle_ns = $&settle_h_ns"
echo "bias_mw = $&power_mw"
echo "bias_off_uw = $&off_uw"

* compliance at code 15, against each current at the middle of the ramp
let span = (time ge 1000n) * (time le 10000n)
let mid_pd = -1
let mid_vco = -1
let mid_buf = -1
meas tran mid_pd  find i(vforce_pd)  at=5500n
meas tran mid_vco find i(vforce_vco) at=5500n
meas tran mid_buf find i(vforce_buf) at=5500n
if (mid_pd le 0) or (mid_vco le 0) or (mid_buf le 0)
  echo "bias: measure missing, no figures"
  quit 1
end
let dev_pd  = 100 * vecmax(span * abs(i(vforce_pd)  / mid_pd  - 1))
let dev_vco = 100 * vecmax(span * abs(i(vforce_vco) / mid_vco - 1))
let dev_buf = 100 * vecmax(span * abs(i(vforce_buf) / mid_buf - 1))

echo "compliance_pct = $&dev_pd"
echo "compliance_pct = $&dev_vco"
echo "compliance_pct = $&dev_buf"
.endc

.end
