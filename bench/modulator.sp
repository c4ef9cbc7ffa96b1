modulator: ctbpsd at this corner's best code, -6 dBFS tone near 4 MHz, 128 clocks
* ==============================================================================
* modulator.sp  Whole modulator at the best code found in the same run
* ==============================================================================

.include spice/ctbpsd.spice
.param code = 64
.include $ROOT/bench/modulator_circuit.inc

* Latches start from one state, so that the operating point of every search
* step converges.
.nodeset v(xdut.outp)=0 v(xdut.outn)={vdd} v(xdut.xclock.hq)=0 v(xdut.xclock.hqn)={vdd}
+        v(xdut.dither_q)=0 v(xdut.dither_en_q)=0 v(tunerq)=0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The best code is searched first on the modulator itself, by AC runs with
* the clock held low (the comparator in reset), as trim does on the resonator.
* The centre falls as the code rises: a binary search on the peak of a log
* sweep brackets 4 MHz, and linear sweeps of the bracketing codes pick the
* nearest one. Each AC point of the extracted modulator costs about 0.2 s, so
* the sweeps are coarse (2.3% and 0.1% a point, each peak interpolated).

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=7

let target = 4e6
let lo = 0
let hi = 127
let pick = 0
let fpeak = 0
save xdut.v1p xdut.v1n
while hi - lo > 1
  let probe = floor((lo + hi) / 2)
  alterparam code=$&probe
  reset
  ac dec 100 2.0meg 8.5meg
  let mag = abs(v(xdut.v1p) - v(xdut.v1n))
  let freq = real(frequency)
  let imax = 1
  let i = 1
  while i < length(mag) - 1
    if mag[i] > mag[imax]
      let imax = i
    end
    let i = i + 1
  end
  let den = ln(mag[imax-1]) - 2 * ln(mag[imax]) + ln(mag[imax+1])
  let fpeak = freq[imax]
  if den < 0
    let fpeak = exp(ln(freq[imax]) + 0.5 * (ln(freq[imax+1]) - ln(freq[imax])) * (ln(mag[imax-1]) - ln(mag[imax+1])) / den)
  end
  echo "info: code $&probe coarse centre $&fpeak Hz"
  if fpeak > target
    let lo = probe
  else
    let hi = probe
  end
  destroy all
end

* The coarse peaks can misplace the bracket by a code, so its neighbours are
* swept too.
let best = lo
let besterr = 1e9
let below = lo - 1
let above = hi + 1
if below < 0
  let below = 0
end
if above > 127
  let above = 127
end
foreach side below lo hi above
  let probe = $side
  alterparam code=$&probe
  reset
  ac lin 61 3.88meg 4.12meg
  let mag = abs(v(xdut.v1p) - v(xdut.v1n))
  let freq = real(frequency)
  let imax = 1
  let i = 1
  while i < length(mag) - 1
    if mag[i] > mag[imax]
      let imax = i
    end
    let i = i + 1
  end
  let fpeak = freq[imax]
  let den = mag[imax-1] - 2 * mag[imax] + mag[imax+1]
  if den < 0
    let fpeak = freq[imax] + 0.5 * (freq[imax+1] - freq[imax]) * (mag[imax-1] - mag[imax+1]) / den
  end
  let err = abs(fpeak / target - 1)
  echo "info: code $&probe centre $&fpeak Hz"
  if err < besterr
    let besterr = err
    let best = probe
  end
  destroy all
end
let best_code = best
print best_code

alterparam code=$&best
reset
save clk dout xdut.v1p xdut.v1n xdut.v2p xdut.v2n vsupply#branch
tran 0.1n $&tstop 0 0.25n
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
let v2p = v(xdut.v2p)
let v2n = v(xdut.v2n)
let supply_current = i(vsupply)
wrdata modulator.txt clk dout v1p v1n v2p v2n supply_current
echo "tone_frequency $&fin" > settings.txt
echo "clock_rate $&fclk" >> settings.txt
echo "clocks $&clocks" >> settings.txt
echo "vdd $&supply" >> settings.txt
.endc

.end
