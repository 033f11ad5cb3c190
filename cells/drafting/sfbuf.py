from sch import Sch
s = Sch('sfbuf', ['vdd', 'vss', 'in', 'out', 'vb_sf'])
mf = s.dev('nfet', 'MF', 200, -160, L=0.15, W=30, nf=6, note='follower, 150 ua',
           nets=dict(D='vdd', G='in', S='out', B='vss'))
ms = s.dev('nfet', 'MS', 200, -40, L=0.5, W=60, nf=15, note='sink, 15x the reference',
           nets=dict(D='out', G='vb_sf', S='vss', B='vss'))
cw = s.dev('capa', 'Cwire_out', 440, -40, value='20f', note='estimated wire to the pad',
           nets=dict(p='out', m='vss'))
# rails
s.port('io', (60, -260), 'vdd', flip=1)
s.wire('vdd', (60, -260), (220, -260), mf.D)
s.port('io', (60, 60), 'vss', flip=1)
s.wire('vss', (60, 60), (220, 60), (440, 60))
s.wire('vss', ms.S, (220, 60))
s.wire('vss', cw.m, (440, 60))
# signal
s.port('i', (60, -160), 'in')
s.wire('in', (60, -160), mf.G)
s.port('i', (60, -40), 'vb_sf')
s.wire('vb_sf', (60, -40), ms.G)
s.wire('out', mf.S, (220, -100), ms.D)
s.wire('out', (220, -100), (440, -100), (560, -100))
s.wire('out', cw.p, (440, -100))
s.port('o', (560, -100), 'out')
s.stub(mf.B, 'vss', dx=20)
s.stub(ms.B, 'vss', dx=20)
s.write('cells/sfbuf.sch')
