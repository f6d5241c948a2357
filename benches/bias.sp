bias testbench: output currents, vmid drive, start-up and power
* ------------------------------------------------------------------------------
* bias.sp    output currents, vmid drive, start-up and power
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vsupply  vdd    0      {vdd}
vlogic   vlogic 0      {vdd}
vground  ground 0      0                 $ senses every current the bias returns

* ------------------------------------------------------------------------------
* Enable and pump code through kit buffers
* ------------------------------------------------------------------------------

* Code 8 until 4.8 us, code 4 until 5.8 us, then code 15.
ven       en_in   0  pwl(0 0  100n 0  100.1n {vdd})
vicp0     c0_in   0  pwl(0 0  5800n 0  5800.1n {vdd})
vicp1     c1_in   0  pwl(0 0  5800n 0  5800.1n {vdd})
vicp2     c2_in   0  pwl(0 0  4800n 0  4800.1n {vdd})
vicp3     c3_in   0  pwl(0 {vdd}  4800n {vdd}  4800.1n 0  5800n 0  5800.1n {vdd})

xbuf_en   en_in   0 0 vlogic vlogic  en    sky130_fd_sc_hd__buf_2
xbuf_c0   c0_in   0 0 vlogic vlogic  icp0  sky130_fd_sc_hd__buf_2
xbuf_c1   c1_in   0 0 vlogic vlogic  icp1  sky130_fd_sc_hd__buf_2
xbuf_c2   c2_in   0 0 vlogic vlogic  icp2  sky130_fd_sc_hd__buf_2
xbuf_c3   c3_in   0 0 vlogic vlogic  icp3  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------

xdut en icp0 icp1 icp2 icp3 i_pd i_vco i_buf vmid vdd ground bias

* Diode-connected PMOS loads as the receiving blocks present them, each fed
* through an ammeter at its source. Standard-Vt devices give the lowest port
* voltage.
vmeter_pd   vdd    source_pd   0
vmeter_vco  vdd    source_vco  0
vmeter_buf  vdd    source_buf  0
xload_pd    i_pd   i_pd   source_pd   vdd  sky130_fd_pr__pfet_01v8  w=16  l=0.5   ad=4.64  as=4.64  pd=32.58  ps=32.58
xload_vco   i_vco  i_vco  source_vco  vdd  sky130_fd_pr__pfet_01v8  w=8   l=0.5   ad=2.32  as=2.32  pd=16.58  ps=16.58
xload_buf   i_buf  i_buf  source_buf  vdd  sky130_fd_pr__pfet_01v8  w=8   l=0.5   ad=2.32  as=2.32  pd=16.58  ps=16.58

* ------------------------------------------------------------------------------
* vmid into 50 pF through a hold switch, from each rail
* ------------------------------------------------------------------------------

* A transmission gate of kit devices stands in for the pump_dac hold switch.
* Bank low is precharged to vss and joined at 2.2 us, bank high is precharged
* to vdd and joined at 3.6 us.
vhold_l    hold_l   0  pwl(0 0  2200n 0  2200.1n {vdd}  3400n {vdd}  3400.1n 0)
vhold_lb   hold_lb  0  pwl(0 {vdd}  2200n {vdd}  2200.1n 0  3400n 0  3400.1n {vdd})
vhold_h    hold_h   0  pwl(0 0  3600n 0  3600.1n {vdd}  4600n {vdd}  4600.1n 0)
vhold_hb   hold_hb  0  pwl(0 {vdd}  3600n {vdd}  3600.1n 0  4600n 0  4600.1n {vdd})

xpass_ln   vmid     hold_l   bank_l  0    sky130_fd_pr__nfet_01v8     w=10  l=0.15  ad=2.9   as=2.9   pd=20.58  ps=20.58
xpass_lp   vmid     hold_lb  bank_l  vdd  sky130_fd_pr__pfet_01v8     w=20  l=0.15  ad=5.8   as=5.8   pd=40.58  ps=40.58
xclear_l   bank_l   hold_lb  0       0    sky130_fd_pr__nfet_01v8     w=2   l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
xcap_l     bank_l   0                     sky130_fd_pr__cap_mim_m3_1  w=30  l=30    m=28 mult=28                   $ 50.9 pF

xpass_hn   vmid     hold_h   bank_h  0    sky130_fd_pr__nfet_01v8     w=10  l=0.15  ad=2.9   as=2.9   pd=20.58  ps=20.58
xpass_hp   vmid     hold_hb  bank_h  vdd  sky130_fd_pr__pfet_01v8     w=20  l=0.15  ad=5.8   as=5.8   pd=40.58  ps=40.58
xset_h     bank_h   hold_h   vdd     vdd  sky130_fd_pr__pfet_01v8     w=4   l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58
xcap_h     bank_h   0                     sky130_fd_pr__cap_mim_m3_1  w=30  l=30    m=28 mult=28                   $ 50.9 pF

* ------------------------------------------------------------------------------
* Output compliance copy at code 15
* ------------------------------------------------------------------------------

* A second instance whose ports are forced together from 0.6 V to vdd - 0.4 V.
xcheck      vdd vdd vdd vdd vdd port_pd port_vco port_buf check_mid vdd 0 bias
vport       port  0         0.9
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
tran 0.5n 6800n 0 2n

let supply = v(vdd)[length(v(vdd)) - 1]
let ground_current = i(vground)

* currents sunk by the bias, positive
let sink_pd  = i(vmeter_pd)
let sink_vco = i(vmeter_vco)
let sink_buf = i(vmeter_buf)

* a failed measure leaves its marker of -1, which stops the run below
let pd8 = -1
let pd4 = -1
let pd15 = -1
let vco = -1
let buf = -1
let mid = -1
let port_pd = -1
let port_vco = -1
let total = -1
let off = -1
let en_up = -1
let mid_l = -1
let mid_h = -1

meas tran pd8   avg sink_pd  from=1900n to=2100n
meas tran pd4   avg sink_pd  from=5500n to=5700n
meas tran pd15  avg sink_pd  from=6500n to=6700n
meas tran vco   avg sink_vco from=1900n to=2100n
meas tran buf   avg sink_buf from=1900n to=2100n
meas tran mid   avg v(vmid)  from=1900n to=2100n
meas tran port_pd  avg v(i_pd)   from=6500n to=6700n
meas tran port_vco avg v(i_vco)  from=1900n to=2100n
meas tran total avg ground_current from=1900n to=2100n
meas tran off   avg ground_current from=50n   to=95n
let half = supply / 2
meas tran en_up when v(en)=$&half rise=1

* start-up: last instant any current lies outside 2% of its settled value
let window = (time gt en_up) * (time lt 2100n)
let bad_pd  = abs(sink_pd  / pd8 - 1) gt 0.02
let bad_vco = abs(sink_vco / vco - 1) gt 0.02
let bad_buf = abs(sink_buf / buf - 1) gt 0.02
let outside = window * time * ((bad_pd + bad_vco + bad_buf) gt 0)
let startup = vecmax(outside) - en_up

* vmid settling: last instant the held node lies more than 10 mV from vmid
meas tran mid_l avg v(vmid) from=2100n to=2190n
meas tran mid_h avg v(vmid) from=3500n to=3590n
let low_window  = (time gt 2200n) * (time lt 3390n)
let high_window = (time gt 3600n) * (time lt 4590n)
let settle_l = vecmax(low_window  * time * (abs(v(bank_l) - mid_l) gt 0.01)) - 2200n
let settle_h = vecmax(high_window * time * (abs(v(bank_h) - mid_h) gt 0.01)) - 3600n

if (pd8 le 0) or (pd4 le 0) or (pd15 le 0) or (vco le 0) or (buf le 0) or (mid le 0) or (port_pd le 0) or (port_vco le 0)
  echo "bias: measure missing, no figures"
  quit 1
end
if (total le 0) or (off lt -0.5) or (en_up le 0) or (startup le 0) or (mid_l le 0) or (mid_h le 0)
  echo "bias: measure missing, no figures"
  quit 1
end

let pd4_ua  = pd4 * 1e6
let pd8_ua  = pd8 * 1e6
let pd15_ua = pd15 * 1e6
let vco_ua  = vco * 1e6
let buf_ua  = buf * 1e6
let startup_ns = startup * 1e9
let settle_l_ns = settle_l * 1e9
let settle_h_ns = settle_h * 1e9
let power_mw = supply * total * 1e3
let off_uw = supply * off * 1e6

echo "i_pd_ua = $&pd4_ua"
echo "i_pd_ua = $&pd8_ua"
echo "i_pd_ua = $&pd15_ua"
echo "i_vco_ua = $&vco_ua"
echo "i_buf_ua = $&buf_ua"
echo "vmid_v = $&mid"
echo "port_v = $&port_pd"
echo "port_v = $&port_vco"
echo "startup_ns = $&startup_ns"
echo "vmid_settle_ns = $&settle_l_ns"
echo "vmid_settle_ns = $&settle_h_ns"
echo "bias_mw = $&power_mw"
echo "bias_off_uw = $&off_uw"

* compliance at code 15
let top = supply - 0.4
dc vport 0.6 $&top 0.01
let span_pd  = i(vforce_pd)
let span_vco = i(vforce_vco)
let span_buf = i(vforce_buf)
let middle = floor(length(span_pd) / 2)
let dev_pd  = 100 * vecmax(abs(span_pd  / span_pd[middle]  - 1))
let dev_vco = 100 * vecmax(abs(span_vco / span_vco[middle] - 1))
let dev_buf = 100 * vecmax(abs(span_buf / span_buf[middle] - 1))

echo "compliance_pct = $&dev_pd"
echo "compliance_pct = $&dev_vco"
echo "compliance_pct = $&dev_buf"
.endc

.end
