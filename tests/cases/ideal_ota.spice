* Ideal OTA for testing the tuning bench: G = g0 exp(s (vb - vb0)), state window and sense set by parameters
.param g0=50u s=6 vb_low=0.9 vb_mid=1.0 vb_high=1.1 rib=100k
.subckt ota p n z vb vb0 vbl vbh ib VDD VSS
* tail replicas
Vmid vb0 VSS {vb_mid}
Vlow vbl VSS {vb_low}
Vhigh vbh VSS {vb_high}
Rib ib VSS {rib}

* output current, into z
Bz VSS z I = g0 * exp(s * (v(vb) - v(vb0))) * (v(p) - v(n))
.ends ota
