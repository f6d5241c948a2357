buffer testbench: duty cycle of each output phase and power, driven by the vco
* ------------------------------------------------------------------------------
* buffer.sp    vco-driven duty cycle and power into the serializer
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies, bias currents and control
* ------------------------------------------------------------------------------

vring      vdd_ring  0  {vdd}
vlogic     vlogic    0  {vdd}
vbuffer    vdd_buf   0  {vdd}

* One bias cell at pump code 6 for each ring and its buffer, so i_vco and
* i_buf follow the corner as in the loop. i_pd feeds a diode like the pump's
* mirror and vmid its hold load.
vbias_en    bias_en  0  {vdd}
vcode0      icp0     0  0
vcode1      icp1     0  {vdd}
vcode2      icp2     0  {vdd}
vcode3      icp3     0  0
xbias_main   bias_en icp0 icp1 icp2 icp3 i_pd_main  i_vco_main  i_buf        vmid_main  vdd_ring 0 bias
xbias_probe  bias_en icp0 icp1 icp2 icp3 i_pd_probe i_vco_probe i_buf_probe  vmid_probe vdd_ring 0 bias
xpdload_m   i_pd_main   i_pd_main   vdd_ring  vdd_ring  sky130_fd_pr__pfet_01v8  w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpdload_p   i_pd_probe  i_pd_probe  vdd_ring  vdd_ring  sky130_fd_pr__pfet_01v8  w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
cmid_m      vmid_main   0  2p
cmid_p      vmid_probe  0  2p

* The main ring stays off while the probe ring finds the band.
vrun_main   run_main   0  0
vrun_probe  run_probe  0  {vdd}
renable_m   run_main   en_main   1k
renable_p   run_probe  en_probe  1k
vcontrol    vc_in      0  {vdd / 2}
rcontrol    vc_in      vctrl  1k

* ------------------------------------------------------------------------------
* Band code through kit buffers
* ------------------------------------------------------------------------------

vband0  band0  0  0
vband1  band1  0  0
vband2  band2  0  0
vband3  band3  0  0
xcode0  band0  0 0 vlogic vlogic b0  sky130_fd_sc_hd__buf_2
xcode1  band1  0 0 vlogic vlogic b1  sky130_fd_sc_hd__buf_2
xcode2  band2  0 0 vlogic vlogic b2  sky130_fd_sc_hd__buf_2
xcode3  band3  0 0 vlogic vlogic b3  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Oscillators and their loads
* ------------------------------------------------------------------------------

xring_main   vctrl b0 b1 b2 b3 en_main  i_vco_main  rp        rn        tap_main   vdd_ring 0 vco
xring_probe  vctrl b0 b1 b2 b3 en_probe i_vco_probe rp_probe  rn_probe  tap_probe  vdd_ring 0 vco

* Divider and counter clock inputs with 10 um of wire on each tap
xtap_m1  tap_main   0 0 vlogic vlogic tap_m1  sky130_fd_sc_hd__inv_2
xtap_m2  tap_main   0 0 vlogic vlogic tap_m2  sky130_fd_sc_hd__inv_2
xtap_p1  tap_probe  0 0 vlogic vlogic tap_p1  sky130_fd_sc_hd__inv_2
xtap_p2  tap_probe  0 0 vlogic vlogic tap_p2  sky130_fd_sc_hd__inv_2
cwire_tm tap_main   0  10f   $ wire estimate
cwire_tp tap_probe  0  10f   $ wire estimate

* The probe ring drives a copy of the buffer, so both rings see one load.
* The ring's route to the buffer is in the vco cell, as in the core.
xprobe_load  rp_probe  rn_probe  i_buf_probe  probe_p  probe_n  vdd_ring  0  buffer
cwire_pp  probe_p  0  50f   $ wire estimate
cwire_pn  probe_n  0  50f   $ wire estimate

* Start each ring from one side, because the symmetric point is metastable.
.ic v(rp)=0 v(rp_probe)=0

* ------------------------------------------------------------------------------
* Buffer under test and the serializer load
* ------------------------------------------------------------------------------

xdut  rp  rn  i_buf  clk_p  clk_n  vdd_buf  0  buffer

cwire_p  clk_p  0  50f   $ wire estimate
cwire_n  clk_n  0  50f   $ wire estimate
xflop_p0 clk_p 0 0 0 vlogic vlogic q_p0 sky130_fd_sc_hd__dfxtp_1
xflop_p1 clk_p 0 0 0 vlogic vlogic q_p1 sky130_fd_sc_hd__dfxtp_1
xflop_p2 clk_p 0 0 0 vlogic vlogic q_p2 sky130_fd_sc_hd__dfxtp_1
xflop_p3 clk_p 0 0 0 vlogic vlogic q_p3 sky130_fd_sc_hd__dfxtp_1
xflop_n0 clk_n 0 0 0 vlogic vlogic q_n0 sky130_fd_sc_hd__dfxtp_1
xflop_n1 clk_n 0 0 0 vlogic vlogic q_n1 sky130_fd_sc_hd__dfxtp_1
xflop_n2 clk_n 0 0 0 vlogic vlogic q_n2 sky130_fd_sc_hd__dfxtp_1
xflop_n3 clk_n 0 0 0 vlogic vlogic q_n3 sky130_fd_sc_hd__dfxtp_1

.option method=trap

* ------------------------------------------------------------------------------
* Band search on the probe ring
* ------------------------------------------------------------------------------

.control
set num_threads=1
save all @m.xdut.xmtail_p.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xmtail_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
op
setplot const
let supply = op1.v(vdd_ring)
let half = supply / 2
destroy op1

* Frequency of each band at the probe tap, -1 until measured and 0 where it
* fails. Band 8 is measured first, the bands step by about 7%, so the band
* nearest 800 MHz is estimated from it, then it and its neighbour towards
* 800 MHz are measured, and the nearest measured band is kept. One period
* after the first keeps the measure inside 8 ns for the slowest corner, and
* sign-off voids a run on any failed measure.
let freq = vector(16) * 0 - 1
let pass = 0
let band = 8
while pass < 3
  if (band ge 0) & (band le 15)
    if freq[$&band] lt 0
      let level0 = (band % 2) * supply
      let level1 = (floor(band / 2) % 2) * supply
      let level2 = (floor(band / 4) % 2) * supply
      let level3 = (floor(band / 8) % 2) * supply
      alter vband0 dc = $&level0
      alter vband1 dc = $&level1
      alter vband2 dc = $&level2
      alter vband3 dc = $&level3
      tran 25p 8n 0 25p
      let first = -1
      let last = -1
      meas tran first when v(tap_probe)=$&half rise=2
      meas tran last  when v(tap_probe)=$&half rise=3
      let freq[$&band] = 0
      if (first > 0) & (last > first)
        let freq[$&band] = 1 / (last - first) / 1e6
      end
      setplot const
      destroy all
    end
  end
  if pass = 0
    let guess = 15
    if freq[8] > 0
      let guess = 8 + floor(ln(800 / freq[8]) / ln(1.07) + 0.5)
    end
    let band = guess
    if guess < 0
      let band = 0
    end
    if guess > 15
      let band = 15
    end
  end
  if pass = 1
    let band = band - 1
    if freq[$&band + 1] < 800
      let band = band + 2
    end
  end
  let pass = pass + 1
end

let band = -1
let best = 1e9
let index = 0
while index < 16
  if freq[$&index] > 0
    if abs(freq[$&index] - 800) < best
      let best = abs(freq[$&index] - 800)
      let band = index
    end
  end
  let index = index + 1
end
if band lt 0
  echo "buffer: no band oscillates, no figures"
  quit 1
end

* ------------------------------------------------------------------------------
* Duty and power on the main ring
* ------------------------------------------------------------------------------

let level0 = (band % 2) * supply
let level1 = (floor(band / 2) % 2) * supply
let level2 = (floor(band / 4) % 2) * supply
let level3 = (floor(band / 8) % 2) * supply
alter vband0 dc = $&level0
alter vband1 dc = $&level1
alter vband2 dc = $&level2
alter vband3 dc = $&level3
alter vrun_main dc = $&supply
alter vrun_probe dc = 0
tran 1p 10n 0 10p

* Four cycles of each output from 2.5 ns, each cycle a rise, the next fall and
* the next rise. A failed measure leaves the marker value and stops the run.
foreach node clk_p clk_n
  let high_time = 0
  let span = 0
  let start = 2.5n
  let cycle = 0
  while cycle < 4
    let edge_rise = -1
    let edge_fall = -1
    let edge_next = -1
    meas tran edge_rise when v($node)=$&half rise=1 td=$&start
    meas tran edge_fall when v($node)=$&half fall=1 td=$&edge_rise
    meas tran edge_next when v($node)=$&half rise=1 td=$&edge_fall
    if (edge_rise le 0) or (edge_fall le edge_rise) or (edge_next le edge_fall)
      echo "buffer: edge missing on $node, no figures"
      quit 1
    end
    let high_time = high_time + edge_fall - edge_rise
    let span = span + edge_next - edge_rise
    let start = edge_fall
    let cycle = cycle + 1
  end
  let duty = 100 * high_time / span
  echo "duty_pct = $&duty"
end

* Tail headroom at the first four rising and four falling crossings of rp
* and rn from 2.5 ns. A comparator whose output is high has steered its
* whole tail current into a node that is already at vdd, so its tail node
* rises to vdd and the tail enters the next crossing starved whatever its
* size. Each tail is therefore judged at the crossings that it enters
* conducting (tail_p as rp rises, tail_n as rp falls), with its least Vsd
* and least Vsd - Vdsat there, and its least Vsd at the other crossings is
* printed apart. A failed measure keeps its marker and stops the run.
let vsd_p = v(vdd_buf) - v(xdut.tail_p)
let vsd_n = v(vdd_buf) - v(xdut.tail_n)
let margin_p = vsd_p - @m.xdut.xmtail_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin_n = vsd_n - @m.xdut.xmtail_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let level_sum = 0
let side_index = 0
foreach side p n
  let least_vsd = 1e3
  let least_margin = 1e3
  let least_starved = 1e3
  let crossing = 1
  while crossing le 4
    let direction_index = 0
    foreach direction rise fall
      let instant = -1
      let level_found = -1
      let vsd_found = -1e3
      let margin_found = -1e3
      meas tran instant when v(rp)=v(rn) $direction=$&crossing td=2.5n
      if instant le 0
        echo "buffer: crossing missing, no figures"
        quit 1
      end
      meas tran level_found find v(rp) at=$&instant
      meas tran vsd_found find vsd_$side at=$&instant
      meas tran margin_found find margin_$side at=$&instant
      if (level_found le 0) or (vsd_found le -1e3) or (margin_found le -1e3)
        echo "buffer: tail $side not read at a crossing, no figures"
        quit 1
      end
      let level_sum = level_sum + level_found
      if side_index = direction_index
        if vsd_found lt least_vsd
          let least_vsd = vsd_found
        end
        if margin_found lt least_margin
          let least_margin = margin_found
        end
      else
        if vsd_found lt least_starved
          let least_starved = vsd_found
        end
      end
      let direction_index = direction_index + 1
    end
    let crossing = crossing + 1
  end
  let vsd_mv = 1e3 * least_vsd
  let margin_mv = 1e3 * least_margin
  let starved_mv = 1e3 * least_starved
  echo "tail_vsd_mv = $&vsd_mv"
  echo "tail_margin_mv = $&margin_mv"
  echo "tail_starved_vsd_mv = $&starved_mv"
  let side_index = side_index + 1
end
let crossing_level = level_sum / 16
echo "crossing_v = $&crossing_level"

* frequency and buffer power over the same whole cycles of clk_p
let first = -1
let last = -1
meas tran first when v(clk_p)=$&half rise=1 td=2.5n
meas tran last  when v(clk_p)=$&half rise=5 td=2.5n
if (first le 0) or (last le first)
  echo "buffer: no clock for power, no figures"
  quit 1
end
meas tran supply_current avg i(vbuffer) from=$&first to=$&last
let drive_mhz = 4 / (last - first) / 1e6
let power_mw = -1e3 * supply * supply_current
echo "drive_band = $&band"
echo "drive_mhz = $&drive_mhz"
echo "buffer_mw = $&power_mw"
.endc

.end
