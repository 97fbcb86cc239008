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
set rest = $curplot
let ioff_na = 1e9 * abs(i(vwp))
let ioffn_na = 1e9 * abs(i(vwn))
let idd_ua = -1e6 * i(vdd)
set fstop = "$&v(fmax)"
print ioff_na ioffn_na idd_ua

* R_X AND THE LAG OF X BEHIND Z AT 1 MHZ
* The lag is 2 pi f tau in percent, read from the phase in radians, so that a lead reads negative.
ac lin 1 1meg 1meg
let rx_ohm = real((v(z) - v(x)) / i(vix))
set units = radians
let lag_pct = -100 * ph(v(x) / v(z))
print rx_ohm lag_pct

* PEAKING, REFINED TWICE AROUND THE MAXIMUM
ac dec 20 1k 1g
let gain = mag(v(x) / v(z))
let gamma_peak = vecmax(gain)
foreach pass 1 2
  set last = $curplot
  let index = vector(length(gain))
  let top = vecmax((gain eq vecmax(gain)) * index)
  let below = real(frequency[top - (top gt 0)])
  let above = real(frequency[top + (top lt length(gain) - 1)])
  ac lin 101 $&below $&above
  let gain = mag(v(x) / v(z))
  let gamma_peak = vecmax(gain)
  let previous = {$last}.gamma_peak
  if previous gt gamma_peak
    let gamma_peak = previous
  end
end
print gamma_peak

* TRACKING AT VREF, THEN WP AT VREF - SWING AND VREF + SWING, WN OPPOSITE
* Phases are read in degrees whatever units an init file has set.
set units = degrees
foreach shift 0 -1 1
  alter vwp dc = {$rest}.wp + $shift * {$rest}.swing
  alter vwn dc = {$rest}.wn - $shift * {$rest}.swing

  * alpha_p from 1 Hz
  ac dec 20 1 $fstop
  let ap = mag(i(vwp) / i(vix))
  let index = vector(length(ap))
  let outside = not ((ap ge 0.95) and (ap le 1.05))
  * The 1 kHz point falls a little under 1 kHz, so the points below it are counted against 999 Hz.
  let start = vecmax((real(frequency) lt 999) * (index + 1))
  * Outside at 1 kHz, the figure is the lowest point from which alpha_p stays inside up to fmax.
  if outside[start]
    let lowest = vecmax(outside * (index + 1))
  else
    let lowest = vecmax(outside * (index lt start) * (index + 1))
  end
  * Outside at fmax as well, the figure is the next sweep point beyond fmax, never a frequency in the band.
  if lowest ge length(ap)
    let fmin = real(frequency[length(ap) - 1]) * 10^(1/20)
  else
    let fmin = real(frequency[lowest])
  end
  set low = $curplot

  * band figures
  ac dec 20 1k $fstop
  let ap = mag(i(vwp) / i(vix))
  let an = mag(i(vwn) / i(vix))
  let alpha_p_min = vecmin(ap)
  let alpha_p_max = vecmax(ap)
  let alpha_n_min = vecmin(an)
  let alpha_n_max = vecmax(an)
  let wp_phase_deg = vecmax(abs(phase(i(vwp) / i(vix))))
  let wn_phase_deg = vecmax(abs(phase(-i(vwn) / i(vix))))
  let alpha_p_fmin_hz = {$low}.fmin

  * least and greatest so far
  if $shift ne 0
    let previous = {$last}.alpha_p_min
    if previous lt alpha_p_min
      let alpha_p_min = previous
    end
    let previous = {$last}.alpha_p_max
    if previous gt alpha_p_max
      let alpha_p_max = previous
    end
    let previous = {$last}.alpha_n_min
    if previous lt alpha_n_min
      let alpha_n_min = previous
    end
    let previous = {$last}.alpha_n_max
    if previous gt alpha_n_max
      let alpha_n_max = previous
    end
    let previous = {$last}.wp_phase_deg
    if previous gt wp_phase_deg
      let wp_phase_deg = previous
    end
    let previous = {$last}.wn_phase_deg
    if previous gt wn_phase_deg
      let wn_phase_deg = previous
    end
    let previous = {$last}.alpha_p_fmin_hz
    if previous gt alpha_p_fmin_hz
      let alpha_p_fmin_hz = previous
    end
  end
  set last = $curplot
end
print alpha_p_min alpha_p_max alpha_n_min alpha_n_max
print wp_phase_deg wn_phase_deg alpha_p_fmin_hz
.endc
.end
