* port: admittance and loop gain of the emulator's port, A driven with B at VREF and B driven with A at VREF, at
* both edges of the state window
.param vdd=3.3
.include ../designs/memcap/port.param
.param vref={vdd/2}

Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Iibota 0 ibota 10u
Iibconveyor 0 ibconveyor 10u

* PORT
Va a 0 dc {vref} ac 1
Vb b 0 dc {vref} ac 0
Cp a b {c_p}
Vwn a wn 0
Vwp b wp 0

* OTA, WITH VB ON VB0
Vvb vb mid 0
Evb mid 0 vb0 0 1
Xota a b z vb vb0 vbl vbh ibota vdd 0 ota

* CONVEYOR
Rel z vref {r_el}
C1 x 0 {c1}
Xconveyor z x wp wn ibconveyor vdd 0 conveyor

* Gmin stepping can land on a false operating point of the follower, so the operating point is found by source
* stepping, from x at VREF.
.option gminsteps=0
.nodeset v(x)={vref}

.control
* STATE WINDOW
op
set rest = $curplot
let vbl_v = v(vbl)
let vb0_v = v(vb0)
let vbh_v = v(vbh)
print vbl_v vb0_v vbh_v
let edge_v = vector(2)
let edge_v[0] = vbl_v
let edge_v[1] = vbh_v

* BENCH ELEMENTS
setplot new
let element = vector(1)
let r_el_ohm = @rel[resistance] + 0 * element
let c1_f = @c1[capacitance] + 0 * element
let c_p_f = @cp[capacitance] + 0 * element
setscale element
set wr_vecnames
set wr_singlescale
set numdgt = 12
wrdata port_elements.txt r_el_ohm c1_f c_p_f

* EACH SIDE AT EACH EDGE
* The emulated current is the copy's, from the driven terminal into wn (side 0) or wp (side 1). Both sense sources
* and both port sources stay in every run, and the side picks which of them counts.
foreach side 0 1
  foreach edge 0 1
    alter va acmag = 1 - $side
    alter vb acmag = $side
    alter vvb dc = {$rest}.edge_v[$edge] - {$rest}.vb0_v
    ac dec 50 100k 2g
    set sweep = $curplot
    let drive = (1 - $side) * v(a) + $side * v(b)
    let delivered = -(1 - $side) * i(va) - $side * i(vb)
    let emulated = (1 - $side) * i(vwn) + $side * i(vwp)
    let admittance = delivered / drive
    let copy = emulated / drive

    setplot new
    let frequency_hz = real({$sweep}.frequency)
    let admittance_re = real({$sweep}.admittance)
    let admittance_im = imag({$sweep}.admittance)
    let emulated_re = real({$sweep}.copy)
    let emulated_im = imag({$sweep}.copy)
    setscale frequency_hz
    if $side eq 0
      set driven = a
    else
      set driven = b
    end
    if $edge eq 0
      set state = lower
    else
      set state = upper
    end
    wrdata port_{$driven}_{$state}.txt admittance_re admittance_im emulated_re emulated_im
    setplot $rest
  end
end
.endc
.end
