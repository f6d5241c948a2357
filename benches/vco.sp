vco bench: band range, band overlap, Kvco and power
* ------------------------------------------------------------------------------
* vco.sp    frequency of all 16 bands across the control window
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

vdd       vdd    0      {vdd}
vddload   vddl   0      {vdd}
vss       vss    0      0

venable   en_src 0      {vdd}
renable   en_src en     1k
vcontrol  vc_src 0      0.9
rcontrol  vc_src vctrl  100
vband0    b0     0      0
vband1    b1     0      0
vband2    b2     0      0
vband3    b3     0      0

* Bias cell at pump code 6, so i_vco and i_buf follow the corner as in the
* loop. i_pd feeds a diode like the pump's mirror and vmid its hold load.
vcode0    icp0   0      0
vcode1    icp1   0      {vdd}
vcode2    icp2   0      {vdd}
vcode3    icp3   0      0
xbias     en icp0 icp1 icp2 icp3 i_pd i_vco i_buf vmid vdd vss bias
xpdload   i_pd   i_pd   vddl   vddl   sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
cmid      vmid   0      2p

* ------------------------------------------------------------------------------
* Oscillator and its loads
* ------------------------------------------------------------------------------

xdut vctrl b0 b1 b2 b3 en i_vco rp rn tap vdd vss vco

* Divider and counter clock inputs with 5 um of wire on tap
xtapload1 tap    vss    vss    vddl   vddl   tapout1  sky130_fd_sc_hd__inv_2
xtapload2 tap    vss    vss    vddl   vddl   tapout2  sky130_fd_sc_hd__inv_2
ctapwire  tap    0      5f

* Output buffer, with wire and the serializer's four clock pins on each
* phase. The pins are their capacitance, 1.33 fF each: the eight dfxtp_1
* flops held more devices than the ring, the bias cell and the buffer
* together, and took over half the run time.
xbuffer   rp     rn     i_buf  clk_p  clk_n  vddl   vss    buffer
cclkpwire clk_p  0      50f
cclknwire clk_n  0      50f
cclkppins clk_p  0      5.32f
cclknpins clk_n  0      5.32f

* Start every run with ring_a1 held low. The symmetric operating point is
* metastable and can take many cycles to leave.
.ic v(xdut.ring_a1)=0

.options method=trap klu

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
setplot const
let supply = op1.v(vdd)
let window = supply - 1
let half = supply / 2
let fmin = vector(16)
let fmax = vector(16)
let kvco = vector(16)
let freq = vector(5)
let power = vector(5)
let failures = 0
let best_error = 1e12
let best_power = 0
let first = -1
let last = -1
destroy op1

* The ring's bias lines settle with a time constant of about 3 ns after it
* starts, so each run skips 7.5 ns and then measures one period. Each run's
* period is taken from the run before it, which is slower, since frequency
* rises with vctrl and with band. The first run of all guesses 400 MHz and
* spans twice as long.
let skip = 7.5e-9
let guess = 1 / 400e6
let band_guess = guess
let stretch = 2

let band = 0
while band < 16
  let bit0 = band % 2
  let bit1 = floor(band / 2) % 2
  let bit2 = floor(band / 4) % 2
  let bit3 = floor(band / 8) % 2
  let level0 = bit0 * supply
  let level1 = bit1 * supply
  let level2 = bit2 * supply
  let level3 = bit3 * supply
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  alter vband3 dc = $&level3
  let guess = band_guess

  let point = 0
  while point < 5
    let control = 0.5 + point * window / 4
    alter vcontrol dc = $&control
    let step = guess / 50
    let stop = stretch * (skip + 2.6 * guess)
    tran $&step $&stop 0 $&step

    * A crossing that straddles td is returned before td, so the period is
    * timed from the falling edge after skip. A failed measure keeps the
    * value it had, so all three start at -1 here.
    let anchor = -1
    let first = -1
    let last = -1
    meas tran anchor when v(tap)=$&half fall=1 td=$&skip
    meas tran first  when v(tap)=$&half rise=1 td=$&anchor
    meas tran last   when v(tap)=$&half rise=2 td=$&anchor
    if (anchor > 0) & (first > anchor) & (last > first)
      meas tran current avg i(vdd) from=$&first to=$&last
      let freq[point] = 1 / (last - first) / 1e6
      let power[point] = -current * supply * 1e3
      let guess = last - first
      let stretch = 1
    else
      let freq[point] = 0
      let power[point] = 0
      let failures = failures + 1
      echo "vco bench: no oscillation in band $&band at $&control V"
    end
    let measured = freq[point]
    echo "vco bench: band $&band, vctrl $&control V, $&measured MHz"
    setplot const
    destroy all
    if point = 0
      let band_guess = guess
    end

    let error = abs(freq[point] - 800)
    if error < best_error
      let best_error = error
      let best_power = power[point]
    end
    let point = point + 1
  end

  let fmin[band] = vecmin(freq)
  let fmax[band] = vecmax(freq)
  let kvco[band] = (freq[3] - freq[1]) / (window / 2)
  let band = band + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* The window runs from 0.5 V to vdd - 0.5 V in five equal steps.
*   low_mhz         lowest frequency of any band inside the window
*   high_mhz        highest frequency of any band inside the window
*   overlap_pct     100 * (fmax of band k - fmin of band k+1) / fmin of band k+1,
*                   one value for each adjacent pair, band 0 first
*   kvco_mhz_per_v  slope of each band between the second and fourth control
*                   points, band 0 first
*   vco_mw          supply power of the cell at the point nearest 800 MHz

if failures = 0
  let low = vecmin(fmin)
  let high = vecmax(fmax)
  echo "low_mhz = $&low"
  echo "high_mhz = $&high"
  let pair = 0
  while pair < 15
    let overlap = 100 * (fmax[pair] - fmin[pair + 1]) / fmin[pair + 1]
    echo "overlap_pct = $&overlap"
    let pair = pair + 1
  end
  let band = 0
  while band < 16
    let slope = kvco[band]
    echo "kvco_mhz_per_v = $&slope"
    let band = band + 1
  end
  echo "vco_mw = $&best_power"
end
.endc

.end
