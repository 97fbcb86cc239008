[conveyor]
note = "pout drawn as 8 um fingers, two table units each, at 16 um for MPX and MPW"

[[conveyor.group]]
name = "ntail"
kind = "nfet"
w = 4.0
l = 2.0
rail = "VSS"
members = {MNB = 2, MT = 16, MNP = 1}

[[conveyor.group]]
name = "nout"
kind = "nfet"
w = 4.0
l = 2.0
rail = "VSS"
members = {MNX = 2, MNW = 2}

[[conveyor.group]]
name = "nwn"
kind = "nfet"
w = 4.0
l = 4.0
rail = "VSS"
members = {MND = 2, MNN = 4}

[[conveyor.group]]
name = "nref"
kind = "nfet"
w = 4.0
l = 2.0
rail = "VSS"
members = {MNR = 1}

[[conveyor.group]]
name = "ncas"
kind = "nfet"
w = 4.0
l = 1.0
rail = "VSS"
members = {MNXC = 2, MNWC = 2, MNDC = 2, MNNC = 2}

[[conveyor.group]]
name = "nweak"
kind = "nfet"
w = 4.0
l = 8.0
rail = "VSS"
members = {MNQ = 1}

[[conveyor.group]]
name = "pair"
kind = "nfet"
w = 4.0
l = 1.0
rail = "VSS"
members = {M1 = 16, M2 = 16}

[[conveyor.group]]
name = "pload"
kind = "pfet"
w = 4.0
l = 2.0
rail = "VDD"
members = {MLA = 2, MLB = 2}

[[conveyor.group]]
name = "ccomp"
kind = "nfet"
w = 10.0
l = 10.0
rail = "VSS"
members = {MCC = 14}

[[conveyor.group]]
name = "rcomp"
kind = "res"
w = 0.35
l = 3.0
rail = "VSS"
members = {RZ = 1}

[[conveyor.group]]
name = "pout"
kind = "pfet"
w = 8.0
l = 3.0
rail = "VDD"
members = {MPX = 2, MPW = 2, MPC = 1}

[[conveyor.group]]
name = "pcas"
kind = "pfet"
w = 4.0
l = 1.0
rail = "VDD"
members = {MPXC = 4, MPWC = 4, MPCC = 2, MPNC = 4}

[[conveyor.group]]
name = "pbias"
kind = "pfet"
w = 4.0
l = 4.0
rail = "VDD"
members = {MPB = 2, MPN = 4, MPQ = 4}

[[conveyor.group]]
name = "pweak"
kind = "pfet"
w = 4.0
l = 8.0
rail = "VDD"
members = {MPR = 1}
