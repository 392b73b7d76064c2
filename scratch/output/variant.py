#!/usr/bin/env python3
"""Scratch (not product code): copy the op-amp's schematic netlist with some devices' L, W, nf changed.
usage: variant.py BASE OUT DEV:L=..,W=..,nf=.. ...   (an unknown device or key stops it)"""
import re, sys
src = open(sys.argv[1]).read().split('\n')
out = sys.argv[2]
mods = {}
for a in sys.argv[3:]:
    dev, kv = a.split(':')
    mods[dev] = dict(x.split('=') for x in kv.split(','))
res = []
for line in src:
    name = line.split()[0] if line.strip() else ''
    if name in mods:
        for k, v in mods[name].items():
            line, n = re.subn(r'\b%s=\S+' % k, '%s=%s' % (k, v), line, count=1)
            assert n == 1, (name, k)
        mods[name]['_done'] = 1
    res.append(line)
for d, m in mods.items():
    assert '_done' in m, d
open(out, 'w').write('\n'.join(res))
