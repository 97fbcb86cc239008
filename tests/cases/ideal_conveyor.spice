* Ideal conveyor for testing the tracking bench: gains, r_x, offsets and supply are set by parameters
.param gain_p=1 gain_n=1 slope_p=0 rx=100 lx=1e-15 vos=0 ioff=5n ioffn=2n rdd=33k
.subckt conveyor z x wp wn ib VDD VSS
Ex x0 VSS z VSS 1
Vos x0 x1 {vos}
Vsense x1 x2 0
Rx x2 x3 {rx}
Lx x3 x {lx}
Bwp VSS wp I = i(Vsense) * (gain_p + slope_p * (v(wp) - v(VDD) / 2))
Bwn wn VSS I = i(Vsense) * gain_n
Ioff wp VSS {ioff}
Ioffn wn VSS {ioffn}
Rdd VDD VSS {rdd}
Rib ib VSS 100k
.ends conveyor
