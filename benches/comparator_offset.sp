* tyrlux_comparator systematic offset at trim code 0
.csparam supply = {vdd}

Vdd vdda 0 {vdd}
Vss vssa 0 0

* 0/1 sources scaled by vdda
Vclk unit_clk 0 pulse(0 1 0.5n 100p 100p 4.9n 10n)
Bclk clk_src 0 V = v(unit_clk)*v(vdda)
Rclk clk_src clk 50
Ben en_src 0 V = v(vdda)
Ren en_src cmp_en 50
Vpd pd_src 0 0
Rpd pd_src pwr_dn 50

* inputs around vdda/2, where the integrator outputs cross
Vdiff vdiff 0 dc 0
Bip ip_src 0 V = v(vdda)/2 + v(vdiff)/2
Bin in_src 0 V = v(vdda)/2 - v(vdiff)/2
Rip ip_src in_p 50
Rin in_src in_n 50

* every trim bit off
Vtrim trim 0 0

Xdut in_p in_n clk cmp_en cmp trim trim trim trim trim trim trim trim trim trim pwr_dn vdda vssa
+ tyrlux_comparator
Cload cmp vssa 5f

.control
set num_threads=1
option noinit
save xdut.rp xdut.rn
let lo = -0.016
let hi = 0.016
let mid = 0
let decide = 0
let offset = 0

* 12 halvings of +-16 mV, 8 uV resolution
repeat 12
  let mid = (lo + hi)/2
  alter vdiff dc = $&mid
  tran 20p 4.5n
  let decide = v(xdut.rn)[length(v(xdut.rn))-1] - v(xdut.rp)[length(v(xdut.rp))-1]
  destroy all
  * decide > 0 means in_p won, so the offset is below mid
  if decide > 0
    let hi = mid
  else
    let lo = mid
  end
end
let offset = abs(1000*(lo + hi)/2)
echo "offset_mv = $&offset"
.endc
.end
