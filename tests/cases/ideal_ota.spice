* Ideal OTA for testing the tuning bench: G = g0 exp(s (vb - vb0)), state window and sense set by parameters, a lag
* of tau and a lead of lead in G, and a supply current of isup exp(s (vb - vb0)) from VDD
.param g0=50u s=6 vb_low=0.9 vb_mid=1.0 vb_high=1.1 rib=100k tau=0 lead=0 isup=0
.subckt ota p n z vb vb0 vbl vbh ib VDD VSS
* tail replicas
Vmid vb0 VSS {vb_mid}
Vlow vbl VSS {vb_low}
Vhigh vbh VSS {vb_high}
Rib ib VSS {rib}

* G into a one-ohm node whose capacitance of tau farads gives the lag, copied into z
Bq VSS q I = g0 * exp(s * (v(vb) - v(vb0))) * (v(p) - v(n))
Rq q VSS 1
Cq q VSS {tau + 1e-24}
Bz VSS z I = v(q)

* the lead: v(p) - v(n) on a one-volt-per-volt node, and a capacitor of lead g0 from it into z, which the bench holds
Ed d VSS p n 1
Cd d z {lead * g0 + 1e-24}

* supply from VDD
Bdd VDD VSS I = isup * exp(s * (v(vb) - v(vb0)))
.ends ota
