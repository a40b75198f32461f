* tyrlux_comparator offset, trim search, drift and decision time
.csparam supply = {vdd}

* supply and stimulus
Vdd vdda 0 {vdd}
Vss vssa 0 0
Btemp tsense 0 V = temper
Rtemp tsense 0 1k

* the 0/1 sources below are scaled by vdda so a supply step moves every level
Vclk unit_clk 0 pulse(0 1 0.5n 100p 100p 4.9n 10n)
Bclk clk_src 0 V = v(unit_clk)*v(vdda)
Rclk clk_src clk 50
Ben en_src 0 V = v(vdda)
Ren en_src cmp_en 50
Vpd pd_src 0 0
Rpd pd_src pwr_dn 50

* differential input around vdda/2, where the integrator outputs cross (vocm), set by vdiff,
* plus a +-1 mV square wave when ksquare is 1
Vdiff vdiff 0 dc 0
Vksquare ksquare 0 dc 0
Vsquare square 0 pwl(0 1m 10n 1m 10.1n -1m 20n -1m 20.1n 1m)
Bip ip_src 0 V = v(vdda)/2 + (v(vdiff) + v(ksquare)*v(square))/2
Bin in_src 0 V = v(vdda)/2 - (v(vdiff) + v(ksquare)*v(square))/2
Rip ip_src in_p 50
Rin in_src in_n 50

* trim bits
Vkp4 kp4 0 0
Vkp3 kp3 0 0
Vkp2 kp2 0 0
Vkp1 kp1 0 0
Vkp0 kp0 0 0
Vkn4 kn4 0 0
Vkn3 kn3 0 0
Vkn2 kn2 0 0
Vkn1 kn1 0 0
Vkn0 kn0 0 0
Btp4 trim_p4 0 V = v(kp4)*v(vdda)
Btp3 trim_p3 0 V = v(kp3)*v(vdda)
Btp2 trim_p2 0 V = v(kp2)*v(vdda)
Btp1 trim_p1 0 V = v(kp1)*v(vdda)
Btp0 trim_p0 0 V = v(kp0)*v(vdda)
Btn4 trim_n4 0 V = v(kn4)*v(vdda)
Btn3 trim_n3 0 V = v(kn3)*v(vdda)
Btn2 trim_n2 0 V = v(kn2)*v(vdda)
Btn1 trim_n1 0 V = v(kn1)*v(vdda)
Btn0 trim_n0 0 V = v(kn0)*v(vdda)

Xdut in_p in_n clk cmp_en cmp trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n4 trim_n3 trim_n2 trim_n1
+ trim_n0 pwr_dn vdda vssa tyrlux_comparator

* logic input as load
Cload cmp vssa 5f

.control
set num_threads=1
* keep the log short: no node table for each of the hundred transients
option noinit
save xdut.rp xdut.rn tsense clk cmp vdd#branch

* every vector is made here, in the const plot, so it survives "destroy all"
let vcorner = supply
let tcorner = 0
let vnow = 0
let tnow = 0
let code = 0
let mag = 0
let bit = 0
let lo = 0
let hi = 0
let mid = 0
let decide = 0
let offset = 0
let offset_zero = 0
let offset_pmax = 0
let offset_nmax = 0
let code_hi = 0
let code_lo = 0
let offset_hi = 0
let offset_lo = 0
let best_code = 0
let best_offset = 0
let code_typ = 0
let offset_typ = 0
let drift = 0
let pass = 0
let point = 0
let vpoint = 0
let tpoint = 0
let vhalf = 0
let vin_a = 0
let tdelay = 0
let iavg = 0
let tfall = 0
let trise = 0
let centre = 0
let wide = 0
let tries = 0
let half = 0
let steps = 0
let step = 0
let edge = 0

op
let tcorner = v(tsense)
destroy all

* pass 0 trims at the corner, pass 1 at 27 C and 1.8 V for the drift points
let pass = 0
while pass < 2
  if pass = 0
    let vnow = vcorner
    let tnow = tcorner
  else
    let vnow = 1.8
    let tnow = 27
  end
  alter vdd dc = $&vnow
  option temp = $&tnow

  * binary search on the signed code for the first code whose offset is positive
  let lo = -32
  let hi = 31
  while hi - lo > 1
    let code = floor((lo + hi)/2)
    let mag = abs(code)
    let bit = floor(mag/16) - 2*floor(mag/32)
    let vnow = bit*(code gt 0)
    alter vkp4 dc = $&vnow
    let vnow = bit*(code lt 0)
    alter vkn4 dc = $&vnow
    let bit = floor(mag/8) - 2*floor(mag/16)
    let vnow = bit*(code gt 0)
    alter vkp3 dc = $&vnow
    let vnow = bit*(code lt 0)
    alter vkn3 dc = $&vnow
    let bit = floor(mag/4) - 2*floor(mag/8)
    let vnow = bit*(code gt 0)
    alter vkp2 dc = $&vnow
    let vnow = bit*(code lt 0)
    alter vkn2 dc = $&vnow
    let bit = floor(mag/2) - 2*floor(mag/4)
    let vnow = bit*(code gt 0)
    alter vkp1 dc = $&vnow
    let vnow = bit*(code lt 0)
    alter vkn1 dc = $&vnow
    let bit = mag - 2*floor(mag/2)
    let vnow = bit*(code gt 0)
    alter vkp0 dc = $&vnow
    let vnow = bit*(code lt 0)
    alter vkn0 dc = $&vnow
    alter vdiff dc = 0
    tran 20p 4.5n
    let decide = v(xdut.rn)[length(v(xdut.rn))-1] - v(xdut.rp)[length(v(xdut.rp))-1]
    destroy all
    * decide > 0 means in_p won, so the offset at this code is negative
    if decide > 0
      let lo = code
    else
      let hi = code
    end
  end
  let code_hi = hi
  let code_lo = max(lo, -31)

  * offsets at code 0 and the extremes (corner only), then either side of zero, code_lo last
  let point = 3*pass
  while point < 5
    if point = 0
      let code = 0
    end
    if point = 1
      let code = 31
    end
    if point = 2
      let code = -31
    end
    if point = 3
      let code = code_hi
    end
    if point = 4
      let code = code_lo
    end
    let mag = abs(code)
    let bit = floor(mag/16) - 2*floor(mag/32)
    let vnow = bit*(code gt 0)
    alter vkp4 dc = $&vnow
    let vnow = bit*(code lt 0)
    alter vkn4 dc = $&vnow
    let bit = floor(mag/8) - 2*floor(mag/16)
    let vnow = bit*(code gt 0)
    alter vkp3 dc = $&vnow
    let vnow = bit*(code lt 0)
    alter vkn3 dc = $&vnow
    let bit = floor(mag/4) - 2*floor(mag/8)
    let vnow = bit*(code gt 0)
    alter vkp2 dc = $&vnow
    let vnow = bit*(code lt 0)
    alter vkn2 dc = $&vnow
    let bit = floor(mag/2) - 2*floor(mag/4)
    let vnow = bit*(code gt 0)
    alter vkp1 dc = $&vnow
    let vnow = bit*(code lt 0)
    alter vkn1 dc = $&vnow
    let bit = mag - 2*floor(mag/2)
    let vnow = bit*(code gt 0)
    alter vkp0 dc = $&vnow
    let vnow = bit*(code lt 0)
    alter vkn0 dc = $&vnow

    * Offset search to about 0.06 mV: +-64 mV for code 0 and the extremes, +-8 mV for
    * the codes either side of zero. A trip point at the edge of the narrow window is
    * searched again over the wide one.
    let centre = 0
    let wide = point lt 3
    let tries = 0
    while tries < 2
      let half = 0.008 + 0.056*wide
      let steps = 8 + 3*wide
      let lo = centre - half
      let hi = centre + half
      let step = 0
      while step < steps
        let mid = (lo + hi)/2
        alter vdiff dc = $&mid
        tran 20p 4.5n
        let decide = v(xdut.rn)[length(v(xdut.rn))-1] - v(xdut.rp)[length(v(xdut.rp))-1]
        destroy all
        if decide > 0
          let hi = mid
        else
          let lo = mid
        end
        let step = step + 1
      end
      let edge = (lo eq (centre - half)) | (hi eq (centre + half))
      let tries = tries + 1 + wide + (edge eq 0)
      let wide = 1
      let centre = 0
    end
    let offset = 1000*(lo + hi)/2
    if point = 0
      let offset_zero = offset
    end
    if point = 1
      let offset_pmax = offset
    end
    if point = 2
      let offset_nmax = offset
    end
    if point = 3
      let offset_hi = offset
    end
    if point = 4
      let offset_lo = offset
    end
    let point = point + 1
  end

  if abs(offset_hi) < abs(offset_lo)
    let best_code = code_hi
    let best_offset = offset_hi
  else
    let best_code = code_lo
    let best_offset = offset_lo
  end

  if pass = 0
    let offset = abs(offset_zero)
    echo "offset_untrimmed_mv = $&offset"
    let offset = abs(best_offset)
    echo "offset_trimmed_mv = $&offset"
    echo "offset_trimmed_signed_mv = $&best_offset"
    echo "trim_code = $&best_code"
    let offset = abs(offset_hi - offset_lo)
    echo "trim_step_mv = $&offset"
    let offset = min(abs(offset_pmax - offset_zero), abs(offset_nmax - offset_zero))
    echo "trim_range_mv = $&offset"
    let code_typ = best_code
    let offset_typ = best_offset

    * decision time 1 mV either side of the trip point at code_lo, the code still applied
    let vin_a = offset_lo/1000
    alter vdiff dc = $&vin_a
    alter vksquare dc = 1
    tran 10p 30n
    let vhalf = vcorner/2
    meas tran tfall trig v(clk) val=$&vhalf rise=2 targ v(cmp) val=$&vhalf td=10n fall=1
    meas tran trise trig v(clk) val=$&vhalf rise=3 targ v(cmp) val=$&vhalf td=20n rise=1
    let tdelay = 1e9*max(tfall, trise)
    let iavg = -1e6*mean(i(vdd))
    destroy all
    echo "delay_ns = $&tdelay"
    echo "current_ua = $&iavg"
    alter vksquare dc = 0
    * at the typical corner the code for drift is the one just found
    if abs(vcorner - 1.8) < 1e-6
      if abs(tcorner - 27) < 1e-6
        let pass = 1
      end
    end
  else
    let code_typ = best_code
    let offset_typ = best_offset
  end
  let pass = pass + 1
end

* drift: offset at the four supply and temperature extremes with the typical code
let code = code_typ
let mag = abs(code)
let bit = floor(mag/16) - 2*floor(mag/32)
let vnow = bit*(code gt 0)
alter vkp4 dc = $&vnow
let vnow = bit*(code lt 0)
alter vkn4 dc = $&vnow
let bit = floor(mag/8) - 2*floor(mag/16)
let vnow = bit*(code gt 0)
alter vkp3 dc = $&vnow
let vnow = bit*(code lt 0)
alter vkn3 dc = $&vnow
let bit = floor(mag/4) - 2*floor(mag/8)
let vnow = bit*(code gt 0)
alter vkp2 dc = $&vnow
let vnow = bit*(code lt 0)
alter vkn2 dc = $&vnow
let bit = floor(mag/2) - 2*floor(mag/4)
let vnow = bit*(code gt 0)
alter vkp1 dc = $&vnow
let vnow = bit*(code lt 0)
alter vkn1 dc = $&vnow
let bit = mag - 2*floor(mag/2)
let vnow = bit*(code gt 0)
alter vkp0 dc = $&vnow
let vnow = bit*(code lt 0)
alter vkn0 dc = $&vnow

let drift = 0
let point = 0
while point < 4
  let vpoint = 1.62 + 0.36*(point - 2*floor(point/2))
  let tpoint = 70*floor(point/2)
  alter vdd dc = $&vpoint
  option temp = $&tpoint
  * +-8 mV around the typical offset, or +-64 mV around zero if that misses
  let centre = offset_typ/1000
  let wide = 0
  let tries = 0
  while tries < 2
    let half = 0.008 + 0.056*wide
    let steps = 8 + 3*wide
    let lo = centre - half
    let hi = centre + half
    let step = 0
    while step < steps
      let mid = (lo + hi)/2
      alter vdiff dc = $&mid
      tran 20p 4.5n
      let decide = v(xdut.rn)[length(v(xdut.rn))-1] - v(xdut.rp)[length(v(xdut.rp))-1]
      destroy all
      if decide > 0
        let hi = mid
      else
        let lo = mid
      end
      let step = step + 1
    end
    let edge = (lo eq (centre - half)) | (hi eq (centre + half))
    let tries = tries + 1 + wide + (edge eq 0)
    let wide = 1
    let centre = 0
  end
  let offset = 1000*(lo + hi)/2
  let drift = max(drift, abs(offset - offset_typ))
  let point = point + 1
end
echo "drift_mv = $&drift"
.endc
.end
