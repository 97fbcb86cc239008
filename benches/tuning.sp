* tuning: OTA transconductance G = i(z)/(v(p) - v(n)) over five states from vbl to vbh, its delay at 1 MHz at
* both edges, and the supply with the state at the upper edge
.param vdd=3.3
.param vref={vdd/2}

Vdd vdd 0 {vdd}
Iib 0 ib 10u
Vp p 0 dc {vref} ac 0.5
Vn n 0 dc {vref} ac -0.5
Vz z 0 {vref}
Vvb vb mid 0
Evb mid 0 vb0 0 1
Xdut p n z vb vb0 vbl vbh ib vdd 0 ota

.control
* STATE WINDOW
* vb rides on vb0, so the operating point is found mid-window and each step sets vb by its offset.
op
set rest = $curplot
let vbl_v = v(vbl)
let vb0_v = v(vb0)
let vbh_v = v(vbh)
print vbl_v vb0_v vbh_v
let step = vector(5)
let vb_v = step
let vb_v[0] = vbl_v
let vb_v[1] = (vbl_v + vb0_v) / 2
let vb_v[2] = vb0_v
let vb_v[3] = (vb0_v + vbh_v) / 2
let vb_v[4] = vbh_v
let gm_us = 0 * step

* G AT EACH STEP
* The cell drives i(z) into z, which Vz carries to ground, so i(vz) is positive for the intended sense.
foreach index 0 1 2 3 4
  alter vvb dc = {$rest}.vb_v[$index] - {$rest}.vb0_v
  ac lin 1 1k 1k
  let g = 1e6 * real(i(vz))
  set sweep = $curplot
  setplot $rest
  let gm_us[$index] = {$sweep}.g
end
print vb_v gm_us

* RATIO
* Any step of the wrong sense makes the ratio negative, so the min limit fails it even where both ends are
* negative and their quotient is not.
let gm_ratio = gm_us[4] / gm_us[0]
if vecmin(gm_us) le 0
  let gm_ratio = -abs(gm_ratio)
end
print gm_ratio

* SUPPLY WITH THE STATE AT THE UPPER EDGE
* From VDD alone; the bench's Iib supplies IBIAS, which the supply budget counts apart.
alter vvb dc = {$rest}.vb_v[4] - {$rest}.vb0_v
op
let supply_ua = -1e6 * i(vdd)
set supplied = $curplot
setplot $rest
let supply_ua = {$supplied}.supply_ua
print supply_ua

* G AT 1 KHZ AND 1 MHZ AT EACH EDGE, FOR THE POST SCRIPT'S DELAY
* The post script takes the phase at 1 MHz against the phase at 1 kHz, so a lead reads as a negative delay.
let edge = vector(2)
let g_re_1k = 0 * edge
let g_im_1k = 0 * edge
let g_re_1m = 0 * edge
let g_im_1m = 0 * edge
foreach index 0 1
  alter vvb dc = {$rest}.vb_v[4 * $index] - {$rest}.vb0_v
  ac lin 1 1k 1k
  set low = $curplot
  ac lin 1 1meg 1meg
  set high = $curplot
  setplot $rest
  let g_re_1k[$index] = real({$low}.i(vz))
  let g_im_1k[$index] = imag({$low}.i(vz))
  let g_re_1m[$index] = real({$high}.i(vz))
  let g_im_1m[$index] = imag({$high}.i(vz))
end

* STEPS AND EDGES FOR THE POST SCRIPT
setplot new
let step = {$rest}.step
let vb_v = {$rest}.vb_v
let gm_us = {$rest}.gm_us
setscale step
set wr_vecnames
set wr_singlescale
set numdgt = 12
wrdata tuning_steps.txt vb_v gm_us
setplot new
let edge = {$rest}.edge
let g_re_1k = {$rest}.g_re_1k
let g_im_1k = {$rest}.g_im_1k
let g_re_1m = {$rest}.g_re_1m
let g_im_1m = {$rest}.g_im_1m
setscale edge
wrdata tuning_edges.txt g_re_1k g_im_1k g_re_1m g_im_1m
.endc
.end
