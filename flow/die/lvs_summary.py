# One line per circuit pair of a KLayout LVS database (klayout -b -r lvs_summary.py -rd path=X.lvsdb):
# CIRCUIT <layout> <reference> <status>, then the unmatched nets, devices and pins of each.
import pya

lvs = pya.LayoutVsSchematic()
lvs.read(path)
xref = lvs.xref()
for cp in xref.each_circuit_pair():
    a, b = cp.first(), cp.second()
    print(f"CIRCUIT {a.name if a else '-'} {b.name if b else '-'} {cp.status()}")
    for what, it in (("net", xref.each_net_pair(cp)), ("device", xref.each_device_pair(cp)),
                     ("pin", xref.each_pin_pair(cp))):
        for p in it:
            if p.status() != pya.NetlistCrossReference.Match:
                x, y = p.first(), p.second()
                print(f"  {what} {x.expanded_name() if x else '-'} {y.expanded_name() if y else '-'} {p.status()}")
