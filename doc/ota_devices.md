<!-- written by filmek devices from designs/memcap/sizes.toml; do not edit, run make doc -->

# OTA devices

| Device | Model | Unit W (um) | L (um) | Units | Row | Nets |
|---|---|---|---|---|---|---|
| MT | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 1 | 50 | tail | d t, g vb, s VSS, b VSS |
| MRL | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 1 | 6 | tail | d vbl, g vbl, s VSS, b VSS |
| MRM | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 1 | 6 | tail | d vb0, g vb0, s VSS, b VSS |
| MRH | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 1 | 3 | tail | d vbh, g vbh, s VSS, b VSS |
| M1 | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 1 | 26 | pair | d da, g p, s t, b VSS |
| M2 | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 1 | 26 | pair | d db, g n, s t, b VSS |
| MPA | sky130_fd_pr__pfet_g5v0d10v5 | 4 | 1.5 | 2 | pmirror | d da, g da, s VDD, b VDD |
| MPAO | sky130_fd_pr__pfet_g5v0d10v5 | 4 | 1.5 | 4 | pmirror | d z, g da, s VDD, b VDD |
| MPB | sky130_fd_pr__pfet_g5v0d10v5 | 4 | 1.5 | 2 | pmirror | d db, g db, s VDD, b VDD |
| MPBO | sky130_fd_pr__pfet_g5v0d10v5 | 4 | 1.5 | 4 | pmirror | d c, g db, s VDD, b VDD |
| MNC | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 2 | 2 | nmirror | d c, g c, s VSS, b VSS |
| MNCO | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 2 | 2 | nmirror | d z, g c, s VSS, b VSS |
| MPD | sky130_fd_pr__pfet_g5v0d10v5 | 4 | 4 | 12 | pbias | d pd, g pd, s VDD, b VDD |
| MPL | sky130_fd_pr__pfet_g5v0d10v5 | 4 | 4 | 3 | pbias | d vbl, g pd, s VDD, b VDD |
| MPM | sky130_fd_pr__pfet_g5v0d10v5 | 4 | 4 | 6 | pbias | d vb0, g pd, s VDD, b VDD |
| MPH | sky130_fd_pr__pfet_g5v0d10v5 | 4 | 4 | 6 | pbias | d vbh, g pd, s VDD, b VDD |
| MNI | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 2 | 2 | nbias | d ib, g ib, s VSS, b VSS |
| MNS | sky130_fd_pr__nfet_g5v0d10v5 | 4 | 2 | 1 | nbias | d pd, g ib, s VSS, b VSS |

Each MOS row also holds one dummy unit at each end, 12 in all, tied to the row's rail.
