[ladder]
note = "two resistors in one row, a MOS row of each kind and a MIM array"

[[ladder.group]]
name = "divider"
kind = "res"
w = 0.35
l = 2.5
rail = "VSS"
members = {RA = 3, RB = 2}

[[ladder.group]]
name = "up"
kind = "pfet"
w = 4.5
l = 0.5
rail = "VDD"
members = {MP = 2}

[[ladder.group]]
name = "down"
kind = "nfet"
w = 0.42
l = 1.25
rail = "VSS"
members = {MN = 1}

[[ladder.group]]
name = "load"
kind = "cap"
w = 12.5
l = 4.0
rail = "VSS"
members = {CL = 2}
