# ----------------------------------------------------------------------------
# net_caps.py  wiring capacitance per net from the pex netlist
# ----------------------------------------------------------------------------
import collections
import sys

NETS = ["ckp", "ckn", "ip", "in", "qp", "qn",
        "xmaster_sense", "xslave_sense", "xmaster_hold", "xslave_hold",
        "xmaster_tail", "xslave_tail", "clkp", "clkn", "vclk", "vrep", "ibias"]
PAIRS = [("ckp", "ckn"), ("ip", "in"), ("qp", "qn"), ("ip", "qp"), ("in", "qn")]

path = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/div2_iq/netlists/div2_iq.spice"
total = collections.Counter()
between = collections.Counter()
with open(path) as netlist:
    for line in netlist:
        words = line.split()
        if len(words) < 4 or words[0][0] not in "Cc":
            continue
        value = float(words[3]) * 1e15
        total[words[1]] += value
        total[words[2]] += value
        between[frozenset(words[1:3])] += value

if not total:
    sys.exit(f"no capacitors in {path}")
print(f"{'net':16s} {'total fF':>9s}")
for net in NETS:
    print(f"{net:16s} {total[net]:9.2f}")
print()
for first, second in PAIRS:
    print(f"{first}-{second:12s} {between[frozenset((first, second))]:9.2f}")
print(f"{'all wiring':16s} {sum(between.values()):9.2f}")
