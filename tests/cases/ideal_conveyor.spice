* Ideal conveyor for testing the tracking and start-up benches: gains, r_x, offsets and supply are set by parameters
.param gain_p=1 gain_n=1 slope_p=0 slope_n=0 cross_p=0 rx=100 lx=1e-15 gx=0 tau_p=0 tau_n=0 dip_p=0 tau_dip=0
.param vos=0 tail=0 tau_tail=10u ioff=5n ioffn=2n rdd=33k
.subckt conveyor z x wp wn ib VDD VSS
* follower, with an offset and a decaying tail in series
Ex x0 VSS z VSS 1
Etail x1 x0 t VSS 1
Ctail t VSS 1n ic={tail}
Rtail t VSS {tau_tail/1n}
Vos x2 x1 {vos}
Vsense x2 x3 0
Rx x3 x4 {rx}
Lx x4 x {lx}
Gx x VSS x VSS {gx}

* copies, each through a pole of its own, wp with a low-frequency dip
Hp sp VSS Vsense 1
Rp sp cp 1k
Cp cp VSS {tau_p/1k}
Rdip sp dp 1k
Cdip dp VSS {tau_dip/1k}
Hn sn VSS Vsense 1
Rn sn cn 1k
Cn cn VSS {tau_n/1k}
Bwp VSS wp I = (v(cp) - dip_p * v(dp)) * (gain_p + slope_p * (v(wp) - v(VDD) / 2) + cross_p * (v(wn) - v(VDD) / 2))
Bwn wn VSS I = v(cn) * (gain_n + slope_n * (v(wn) - v(VDD) / 2))

* rest
Ioff wp VSS {ioff}
Ioffn wn VSS {ioffn}
Rdd VDD VSS {rdd}
Rib ib VSS 100k
.ends conveyor
