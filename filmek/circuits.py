import dataclasses

from .kit import KINDS


@dataclasses.dataclass(frozen=True)
class Device:
    kind: str
    nets: tuple  # in the order of the kind's terminals

    def net(self, terminal):
        return self.nets[KINDS[self.kind].terminals.index(terminal)]


@dataclasses.dataclass(frozen=True)
class Circuit:
    name: str
    ports: tuple
    devices: dict
    fast: tuple = ()  # nets whose wiring the tiler keeps short


def _devices(text):
    found = {}
    for line in text.strip().split("\n"):
        name, kind, *nets = line.split()
        terminals = KINDS[kind].terminals
        if len(nets) != len(terminals):
            raise ValueError(f"{name}: {kind} takes {len(terminals)} nets")
        found[name] = Device(kind, tuple(nets))
    return found


# CONVEYOR
# name  kind  d g s b, or r0 r1 sub
CONVEYOR = Circuit("conveyor", ("z", "x", "wp", "wn", "ib", "VDD", "VSS"), _devices("""
MNB   nfet ib   ib   VSS  VSS
MNP   nfet pb   ib   VSS  VSS
MPB   pfet pb   pb   VDD  VDD
MNR   nfet pcas ib   VSS  VSS
MPR   pfet pcas pcas VDD  VDD
MPQ   pfet ncas pb   VDD  VDD
MNQ   nfet ncas ncas VSS  VSS
MT    nfet tail ib   VSS  VSS
M1    nfet a    z    tail VSS
M2    nfet m    x    tail VSS
MLA   pfet m    m    VDD  VDD
MLB   pfet a    m    VDD  VDD
RZ    res  a    r    VSS
MCC   nfet VSS  r    VSS  VSS
MPX   pfet px   a    VDD  VDD
MPXC  pfet x    pcas px   VDD
MNXC  nfet x    ncas nx   VSS
MNX   nfet nx   ib   VSS  VSS
MPW   pfet pw   a    VDD  VDD
MPWC  pfet wp   pcas pw   VDD
MNWC  nfet wp   ncas nw   VSS
MNW   nfet nw   ib   VSS  VSS
MPC   pfet pn   a    VDD  VDD
MPCC  pfet dn   pcas pn   VDD
MNDC  nfet dn   ncas nd   VSS
MND   nfet nd   dn   VSS  VSS
MNN   nfet nn   dn   VSS  VSS
MNNC  nfet wn   ncas nn   VSS
MPN   pfet pp   pb   VDD  VDD
MPNC  pfet wn   pcas pp   VDD
"""), fast=("a", "x"))

# OTA
# The tail replicas give the state window's gate voltages: vb0 at the middle current, vbl and vbh at its edges.
OTA = Circuit("ota", ("p", "n", "z", "vb", "vb0", "vbl", "vbh", "ib", "VDD", "VSS"), _devices("""
MNI   nfet ib   ib   VSS  VSS
MNS   nfet pd   ib   VSS  VSS
MPD   pfet pd   pd   VDD  VDD
MPL   pfet vbl  pd   VDD  VDD
MPM   pfet vb0  pd   VDD  VDD
MPH   pfet vbh  pd   VDD  VDD
MRL   nfet vbl  vbl  VSS  VSS
MRM   nfet vb0  vb0  VSS  VSS
MRH   nfet vbh  vbh  VSS  VSS
MT    nfet t    vb   VSS  VSS
M1    nfet da   p    t    VSS
M2    nfet db   n    t    VSS
MPA   pfet da   da   VDD  VDD
MPAO  pfet z    da   VDD  VDD
MPB   pfet db   db   VDD  VDD
MPBO  pfet c    db   VDD  VDD
MNC   nfet c    c    VSS  VSS
MNCO  nfet z    c    VSS  VSS
"""), fast=("da", "db", "c", "z"))

CIRCUITS = {circuit.name: circuit for circuit in (CONVEYOR, OTA)}
