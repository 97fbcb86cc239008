* powerup: conveyor start-up from a 10 us supply ramp, x settled against VREF
.param vdd=3.3
.param vref={vdd/2}

Vdd vdd 0 pwl(0 0 10u {vdd})
Iib 0 ib pwl(0 0 10u 10u)
Vz z 0 pwl(0 0 10u {vref})
Vix x xc 0
C1 xc 0 10p
Vwp wp 0 {vref}
Vwn wn 0 {vref}
Vref ref 0 {vref}
Rref ref 0 1meg
Xdut z x wp wn ib vdd 0 conveyor

.control
tran 20n 40u uic
meas tran x_end find v(x) at=40u
meas tran ref_end find v(ref) at=40u
meas tran x_early find v(x) at=30u
let startup_mv = 1000 * abs(x_end - ref_end)
let settle_mv = 1000 * abs(x_end - x_early)
print startup_mv settle_mv
.endc
.end
