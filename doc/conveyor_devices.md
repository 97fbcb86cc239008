<!-- written by filmek devices from designs/memcap/sizes.toml; do not edit, run make doc -->

# Conveyor devices

| Device | Model | Unit W (um) | L (um) | Units | Row | Nets |
|---|---|---|---|---|---|---|
| MNB | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 2 | 2 | ntail | d ib, g ib, s VSS, b VSS |
| MT | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 2 | 16 | ntail | d tail, g ib, s VSS, b VSS |
| MNP | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 2 | 1 | ntail | d pb, g ib, s VSS, b VSS |
| MNX | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 2 | 2 | nout | d nx, g ib, s VSS, b VSS |
| MNW | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 2 | 2 | nout | d nw, g ib, s VSS, b VSS |
| MND | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 4 | 2 | nwn | d nd, g dn, s VSS, b VSS |
| MNN | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 4 | 4 | nwn | d nn, g dn, s VSS, b VSS |
| MNR | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 2 | 1 | nref | d pcas, g ib, s VSS, b VSS |
| MNXC | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 1 | 2 | ncas | d x, g ncas, s nx, b VSS |
| MNWC | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 1 | 2 | ncas | d wp, g ncas, s nw, b VSS |
| MNDC | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 1 | 2 | ncas | d dn, g ncas, s nd, b VSS |
| MNNC | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 1 | 2 | ncas | d wn, g ncas, s nn, b VSS |
| MNQ | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 8 | 1 | nweak | d ncas, g ncas, s VSS, b VSS |
| M1 | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 1 | 8 | pair | d a, g z, s tail, b VSS |
| M2 | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 1 | 8 | pair | d m, g x, s tail, b VSS |
| MLA | sky130_fd_pr__pfet_g5v0d10v5 | 4 | 2 | 2 | pload | d m, g m, s VDD, b VDD |
| MLB | sky130_fd_pr__pfet_g5v0d10v5 | 4 | 2 | 2 | pload | d a, g m, s VDD, b VDD |
| MCC | sky130_fd_pr__nfet_g5v0d10v5 | 10 | 10 | 14 | ccomp | d VSS, g r, s VSS, b VSS |
| RZ | sky130_fd_pr__res_xhigh_po_0p35 | 0.35 | 3 | 1 | rcomp | r0 a, r1 r, sub VSS |
| MPX | sky130_fd_pr__pfet_g5v0d10v5 | 4 | 3 | 4 | pout | d px, g a, s VDD, b VDD |
| MPW | sky130_fd_pr__pfet_g5v0d10v5 | 4 | 3 | 4 | pout | d pw, g a, s VDD, b VDD |
| MPC | sky130_fd_pr__pfet_g5v0d10v5 | 4 | 3 | 2 | pout | d pn, g a, s VDD, b VDD |
| MPXC | sky130_fd_pr__pfet_g5v0d10v5 | 4 | 1 | 4 | pcas | d x, g pcas, s px, b VDD |
| MPWC | sky130_fd_pr__pfet_g5v0d10v5 | 4 | 1 | 4 | pcas | d wp, g pcas, s pw, b VDD |
| MPCC | sky130_fd_pr__pfet_g5v0d10v5 | 4 | 1 | 2 | pcas | d dn, g pcas, s pn, b VDD |
| MPNC | sky130_fd_pr__pfet_g5v0d10v5 | 4 | 1 | 4 | pcas | d wn, g pcas, s pp, b VDD |
| MPB | sky130_fd_pr__pfet_g5v0d10v5 | 4 | 4 | 2 | pbias | d pb, g pb, s VDD, b VDD |
| MPN | sky130_fd_pr__pfet_g5v0d10v5 | 4 | 4 | 4 | pbias | d pp, g pb, s VDD, b VDD |
| MPQ | sky130_fd_pr__pfet_g5v0d10v5 | 4 | 4 | 4 | pbias | d ncas, g pb, s VDD, b VDD |
| MPR | sky130_fd_pr__pfet_g5v0d10v5 | 4 | 8 | 1 | pweak | d pcas, g pcas, s VDD, b VDD |

Each MOS row also holds one dummy unit at each end, 26 in all, tied to the row's rail.
