* tracking: conveyor current tracking alpha_p = |i(wp)/i(x)| with 10 pF at x
.param vdd=3.3 fmax=1e6 swing=0.1
.param vref={vdd/2}

Vdd vdd 0 {vdd}
Iib 0 ib 10u
Vz z 0 dc {vref} ac 1
Vix x xc 0
C1 xc 0 10p
Vwp wp 0 {vref}
Vwn wn 0 {vref}
Vfmax fmax 0 {fmax}
Rfmax fmax 0 1meg
Vswing swing 0 {swing}
Rswing swing 0 1meg
Xdut z x wp wn ib vdd 0 conveyor

* Gmin stepping can land on a false operating point of the loop (r far above VDD, a below VSS),
* so the operating point is found by source stepping, from x at VREF.
.option gminsteps=0
.nodeset v(x)={vref}

.control
* REST
op
let ioff_na = 1e9 * abs(i(vwp))
let ioffn_na = 1e9 * abs(i(vwn))
let idd_ua = -1e6 * i(vdd)
let wp_low = v(wp) - v(swing)
let wp_high = v(wp) + v(swing)
let wn_low = v(wn) + v(swing)
let wn_high = v(wn) - v(swing)
set fstop = "$&v(fmax)"
print ioff_na ioffn_na idd_ua

* AC AT VREF, THEN WP AT VREF - SWING AND VREF + SWING, WN OPPOSITE
ac lin 1 1meg 1meg
let rx_ohm = real((v(z) - v(x)) / i(vix))
print rx_ohm
ac dec 20 1k 1g
let gamma_peak = vecmax(mag(v(x) / v(z)))
print gamma_peak
ac dec 20 1k $fstop
let ap = mag(i(vwp) / i(vix))
let an = mag(i(vwn) / i(vix))
alter vwp dc = $&op1.wp_low
alter vwn dc = $&op1.wn_low
ac dec 20 1k $fstop
let ap = mag(i(vwp) / i(vix))
let an = mag(i(vwn) / i(vix))
alter vwp dc = $&op1.wp_high
alter vwn dc = $&op1.wn_high
ac dec 20 1k $fstop
let ap = mag(i(vwp) / i(vix))
let an = mag(i(vwn) / i(vix))

* LEAST AND GREATEST
let alpha_p_min = vecmin(ac3.ap)
let alpha_p_max = vecmax(ac3.ap)
let alpha_n_min = vecmin(ac3.an)
let alpha_n_max = vecmax(ac3.an)
if vecmin(ac4.ap) < alpha_p_min
  let alpha_p_min = vecmin(ac4.ap)
end
if vecmax(ac4.ap) > alpha_p_max
  let alpha_p_max = vecmax(ac4.ap)
end
if vecmin(ac4.an) < alpha_n_min
  let alpha_n_min = vecmin(ac4.an)
end
if vecmax(ac4.an) > alpha_n_max
  let alpha_n_max = vecmax(ac4.an)
end
if vecmin(ac5.ap) < alpha_p_min
  let alpha_p_min = vecmin(ac5.ap)
end
if vecmax(ac5.ap) > alpha_p_max
  let alpha_p_max = vecmax(ac5.ap)
end
if vecmin(ac5.an) < alpha_n_min
  let alpha_n_min = vecmin(ac5.an)
end
if vecmax(ac5.an) > alpha_n_max
  let alpha_n_max = vecmax(ac5.an)
end
print alpha_p_min alpha_p_max alpha_n_min alpha_n_max
.endc
.end
