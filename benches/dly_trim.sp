* dly_trim: delay spread with the trim code at either end, an offset source in the reference path
.include ../spice/echo_comp.spice
.param max_step=20p
.csparam max_step={max_step}

* SUPPLY, BIAS AND TESTER
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vtest test_en 0 0
vreference ref_source 0 0.55
voffset ref_source ref_offset 0
rref ref_offset ref 50
rinp inp_source inp 50
xdut vdd 0 inp ref ibias test_en out t8 t7 t6 t5 t4 t3 t2 t1 t0 echo_comp
cload out 0 50f

* TRIM CODE
vt8 t8 0 0
vt7 t7 0 0
vt6 t6 0 0
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* STEP
* As in dly, at the ends and the middle of the reference range. The offset source stands for the
* input offset that the code at either end cancels, so the steps are taken about the trip level,
* which is the reference source's own level, and the tables carry that level as ref.
vinp inp_source 0 pwl(0 0.45 3n 0.45 3.1n 0.56 13n 0.56)

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
let half = @vsupply[dc] / 2
let logic_high = @vsupply[dc]
foreach code 0 511
  foreach bit 8 7 6 5 4 3 2 1 0
    if $code eq 0
      alter vt$bit dc = 0
    else
      alter vt$bit dc = $&logic_high
    end
  end
  foreach level 0.15 0.55 0.95

    * TRIP AT THIS CODE
    * The code's shift depends on the common mode, which the offset source moves, so the source is
    * set from a coarse sweep at zero and then corrected from two fine sweeps with it in place.
    alter vreference dc = $level
    alter voffset dc = 0
    let low = $level - 0.04
    let high = $level + 0.04
    dc vinp $&low $&high 2m
    let trip = 0
    meas dc trip when v(out)=$&half rise=1
    if trip eq 0
      echo Error: the coarse sweep does not trip at code $code and reference $level
      quit 1
    end
    let shift = trip - $level
    set shift = $&shift
    foreach pass 1 2
      alter voffset dc = $shift
      let low = $level - 3m
      let high = $level + 3m
      dc vinp $&low $&high 0.02m
      let first = v(out)[0]
      let last = v(out)[length(v(out)) - 1]
      let trip = 0
      meas dc trip when v(out)=$&half rise=1
      if trip eq 0 or first gt half or last lt half
        echo Error: fine sweep $pass does not trip once at code $code and reference $level
        quit 1
      end
      let shift = $shift + trip - $level
      set shift = $&shift
    end
    let shift_mv = $shift * 1000
    echo code $code reference $level trip shift $&shift_mv mV
    alter voffset dc = $shift
    destroy all

    foreach size 0.003 0.005 0.01 0.03 0.1
      foreach direction 1 -1
        let rest = $level - $direction * 0.1
        let final = $level + $direction * $size
        alter @vinp[pwl] = [ 0 $&rest 3n $&rest 3.1n $&final 13n $&final ]
        tran 10p 13n 0 $&max_step
        let inp = v(inp)
        let ref = v(ref_source)
        let out = v(out)
        let vdd = v(vdd)
        wrdata dly_{$code}_{$level}_{$size}_{$direction} inp ref out vdd
        destroy all
      end
    end
  end
end
rusage time
.endc
.end
