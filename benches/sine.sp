* sine: delay of slow and fast sines from rest at a peak, from the reference and from the DC trip level
.include ../spice/echo_comp.spice
.param fine_grid=40p
.param coarse_step=1n
.csparam fine_grid={fine_grid}
.csparam coarse_step={coarse_step}

* SUPPLY, BIAS AND TESTER
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vtest test_en 0 0
vreference ref_source 0 0.55
rref ref_source ref 50
rinp inp_source inp 50
xdut vdd 0 inp ref ibias test_en out vdd 0 0 0 0 0 0 0 0 echo_comp
cload out 0 50f

* SINE FROM A PEAK
* The operating point is taken with the input at the peak, where it rests for a 5 ns pre-roll.
* The sine then leaves the peak, so the first crossing comes a quarter period later.
vinp inp_source 0 sin(0.55 0.03 0.5meg 5n 0 -90)

* TIME GRID
* A maximum step fine enough to time the slow crossing would cost about 200 s a case over the whole
* quarter period, so the transient runs at coarse_step and this unconnected source places a
* breakpoint every fine_grid from 25 ns before the crossings. ngspice starts each interval at a
* tenth of it, and the largest step taken in the window is logged for the convergence check. With
* a pulse width of zero ngspice places no breakpoints, so every edge and the width last one interval.
vgrid grid 0 pulse(0 1 1 40p 40p 40p 160p)
rgrid grid 0 1k

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(out)
let reference = @vreference[dc]
let half = @vsupply[dc] / 2

* COARSE TRIP LEVEL
* Each dc opens a plot of its own, so levels are kept as variables.
let low = reference - 0.04
let high = reference + 0.04
dc vinp $&low $&high 2m
let trip_up = 0
meas dc trip_up when v(out)=$&half rise=1
if trip_up eq 0
  echo Error: the coarse sweep does not trip
  set failed
end
set coarse = $&trip_up

* FINE TRIP LEVELS
* 0.1 mV steps over 4 mV, then 5 uV steps over 0.3 mV either side of each direction's level. At
* 0.094 mV/ns a trip level 0.05 mV off moves the slow sine's delay by half a nanosecond.
let low = $coarse - 4m
let high = $coarse + 4m
dc vinp $&low $&high 0.1m
let trip_up = 0
meas dc trip_up when v(out)=$&half rise=1
if trip_up eq 0
  echo Error: the upward sweep does not trip
  set failed
end
let low = trip_up - 0.3m
let high = trip_up + 0.3m
dc vinp $&low $&high 5u
let first = v(out)[0]
let last = v(out)[length(v(out)) - 1]
let trip_up = 0
meas dc trip_up when v(out)=$&half rise=1
if trip_up eq 0 or first gt half or last lt half
  echo Error: the fine upward sweep does not trip once
  set failed
end
set trip_rise = $&trip_up

let low = $coarse - 4m
let high = $coarse + 4m
dc vinp $&high $&low -0.1m
let trip_down = 0
meas dc trip_down when v(out)=$&half fall=1
if trip_down eq 0
  echo Error: the downward sweep does not trip
  set failed
end
let low = trip_down - 0.3m
let high = trip_down + 0.3m
dc vinp $&high $&low -5u
let first = v(out)[0]
let last = v(out)[length(v(out)) - 1]
let trip_down = 0
meas dc trip_down when v(out)=$&half fall=1
if trip_down eq 0 or first lt half or last gt half
  echo Error: the fine downward sweep does not trip once
  set failed
end
set trip_fall = $&trip_down

let trip_rise_uv = ($trip_rise - reference) * 1e6
let trip_fall_uv = ($trip_fall - reference) * 1e6
print trip_rise_uv trip_fall_uv

* SINES
* 30 mV at 0.5 MHz and 300 mV at 10 MHz, each rising from the lower peak and falling from the
* upper one. Vectors die with their plot, so the levels are kept as variables.
set reference_level = $&reference
let interval = $&fine_grid
set interval = $&interval
let period = 4 * interval
set period = $&period
save v(inp) v(ref) v(out) v(vdd)
foreach amplitude 0.03 0.3
  if $amplitude lt 0.1
    set frequency = 0.5e6
  else
    set frequency = 10e6
  end
  foreach direction 1 -1
    let phase = -90 * $direction
    alter @vinp[sin] = [ $reference_level $amplitude $frequency 5n 0 $&phase ]

    * window around both crossings
    * The trip crossing lies asin(d / A) / (2 pi f) after the reference crossing, for a trip level d
    * beyond ref in the crossing's sense. ngspice has no asin, so it is taken through atan.
    if $direction gt 0
      let beyond = ($trip_rise - $reference_level) / $amplitude
    else
      let beyond = ($reference_level - $trip_fall) / $amplitude
    end
    if abs(beyond) gt 0.9
      echo Error: the trip level lies near a peak
      let beyond = 0
    end
    let crossing = 5n + 0.25 / $frequency
    let shift = atan(beyond / sqrt(1 - beyond * beyond)) / (2 * pi * $frequency)
    let window = crossing - 25n
    let stop = crossing + 10n
    if shift lt 0
      let window = window + shift
    else
      let stop = stop + shift
    end
    if window lt 5n
      let window = 5n
    end
    set window = $&window
    set stop = $&stop
    alter @vgrid[pulse] = [ 0 1 $window $interval $interval $interval $period ]
    tran 0.1n $stop 0 $&coarse_step
    if $direction gt 0
      let trip = v(inp) * 0 + $trip_rise
    else
      let trip = v(inp) * 0 + $trip_fall
    end
    let inp = v(inp)
    let ref = v(ref)
    let out = v(out)
    let vdd = v(vdd)
    wrdata sine_{$amplitude}_{$direction} inp ref out vdd trip

    * largest step in the window
    let count = length(time)
    let steps = time[1,count - 1] - time[0,count - 2]
    let inside = time[0,count - 2] ge $window
    let largest_ps = vecmax(steps * inside) * 1e12
    echo largest step in the window: $&largest_ps ps
    destroy all
  end
end

if $?failed
  echo Error: the trip level was not found
end
rusage time
.endc
.end
