from sch import Sch
s = Sch('core', ['vdd', 'vss', 'g_p', 'g_n', 'lo_gp', 'lo_gn', 'out_p', 'out_n'])
VDD, VSS, VSS2 = -860, -170, -20
XL, XR = 0, 1540
QY = -580              # switching quad row
YP, YN = -680, -720    # out_p / out_n lines (the crossings carry no dot)
# loads
cl1 = s.dev('mim', 'CL1', 100, -780, rot=2, flip=1, W=17, L=17, note='0.59 pf, pole near 100 mhz',
            nets=dict(c1='vdd', c0='out_p'))
rl1 = s.dev('r2p85', 'RL1', 320, -780, rot=2, flip=1, L=17.1, note='2.1 kohm, 2.85 um wide',
            nets=dict(M='vdd', P='out_p', B='vss'))
rl2 = s.dev('r2p85', 'RL2', 1100, -780, rot=2, flip=1, L=17.1, note='matched to rl1',
            nets=dict(M='vdd', P='out_n', B='vss'))
cl2 = s.dev('mim', 'CL2', 1360, -780, rot=2, flip=1, W=17, L=17, note='matched to cl1',
            nets=dict(c1='vdd', c0='out_n'))
# switching quad
m3 = s.dev('nfet_lvt', 'M3', 200, QY, L=0.35, W=40, nf=4, note='lvt, headroom at 1.62 v',
           nets=dict(D='out_p', G='lo_gp', S='d1', B='vss'))
m4 = s.dev('nfet_lvt', 'M4', 540, QY, L=0.35, W=40, nf=4, note='quad, same as m3',
           nets=dict(D='out_n', G='lo_gn', S='d1', B='vss'))
m5 = s.dev('nfet_lvt', 'M5', 900, QY, L=0.35, W=40, nf=4, note='quad, same as m3',
           nets=dict(D='out_p', G='lo_gn', S='d2', B='vss'))
m6 = s.dev('nfet_lvt', 'M6', 1240, QY, L=0.35, W=40, nf=4, note='quad, same as m3',
           nets=dict(D='out_n', G='lo_gp', S='d2', B='vss'))
# rf pair with cross-coupling
m1 = s.dev('nfet', 'M1', 370, -400, L=0.15, W=240, nf=20, note='12 um fingers, ic near 0.3',
           nets=dict(D='d1', G='g_p', S='s1', B='vss'))
m2 = s.dev('nfet', 'M2', 1070, -400, L=0.15, W=240, nf=20, note='matched to m1',
           nets=dict(D='d2', G='g_n', S='s2', B='vss'))
cc2 = s.dev('mim', 'Cc2', 660, -360, W=17.2, L=17.2, note='matched to cc1',
            nets=dict(c0='g_n', c1='s1'))
cc1 = s.dev('mim', 'Cc1', 880, -360, W=17.2, L=17.2, note='0.6 pf cross-coupling',
            nets=dict(c0='g_p', c1='s2'))
# degeneration
rd1 = s.dev('r5p73', 'Rdeg1', 250, -240, rot=2, flip=1, L=1.7, note='170 ohm, gm rdeg near 0.7',
            nets=dict(M='s1', P='vss', B='vss'))
cd1 = s.dev('mim', 'Cdeg1', 520, -240, W=22.2, L=22.2, note='1.0 pf, bottom on vss',
            nets=dict(c0='s1', c1='vss'))
rd2 = s.dev('r5p73', 'Rdeg2', 990, -240, rot=2, flip=1, L=1.7, note='matched to rdeg1',
            nets=dict(M='s2', P='vss', B='vss'))
cd2 = s.dev('mim', 'Cdeg2', 1260, -240, W=22.2, L=22.2, note='matched to cdeg1',
            nets=dict(c0='s2', c1='vss'))
# rails
s.port('io', (XL, VDD), 'vdd', flip=1)
tops = [cl1.c1, rl1.M, rl2.M, cl2.c1]
s.wire('vdd', (XL, VDD), *[(p[0], VDD) for p in tops])
for p in tops:
    s.wire('vdd', p, (p[0], VDD))
s.port('io', (XL, VSS), 'vss', flip=1)
bots = [rd1.P, cd1.c1, rd2.P, cd2.c1]
s.wire('vss', (XL, VSS), *[(p[0], VSS) for p in bots])
for p in bots:
    s.wire('vss', p, (p[0], VSS))
# outputs
s.wire('out_p', (100, YP), (220, YP), (320, YP), (920, YP), (XR, YP))
for p in (cl1.c0, m3.D, rl1.P, m5.D):
    s.wire('out_p', p, (p[0], YP))
s.wire('out_n', (560, YN), (1100, YN), (1260, YN), (1360, YN), (XR, YN))
for p in (m4.D, rl2.P, m6.D, cl2.c0):
    s.wire('out_n', p, (p[0], YN))
s.port('o', (XR, YN), 'out_n')
s.port('o', (XR, YP), 'out_p')
# tails and sources
s.wire('d1', m3.S, (220, -500), (390, -500), (560, -500), m4.S)
s.wire('d1', m1.D, (390, -500))
s.lab((220, -500), 'd1', 'l')
s.wire('d2', m5.S, (920, -500), (1090, -500), (1260, -500), m6.S)
s.wire('d2', m2.D, (1090, -500))
s.lab((920, -500), 'd2', 'l')
s.wire('s1', rd1.M, (250, -300), (390, -300), (520, -300), (660, -300), cc2.c1)
s.wire('s1', m1.S, (390, -300))
s.wire('s1', cd1.c0, (520, -300))
s.lab((250, -300), 's1', 'l')
s.wire('s2', cc1.c1, (880, -300), (990, -300), (1090, -300), (1260, -300))
s.wire('s2', rd2.M, (990, -300))
s.wire('s2', m2.S, (1090, -300))
s.wire('s2', cd2.c0, (1260, -300))
s.lab((1260, -300), 's2', 'r')
# gates
s.port('i', (XL, -400), 'g_p')
s.wire('g_p', (XL, -400), m1.G)
s.port('i', (XL, QY), 'lo_gp')
s.wire('lo_gp', (XL, QY), m3.G)
s.port('i', (XL, -440), 'g_n')
s.port('i', (XL, -620), 'lo_gn')
s.stub(m4.G, 'lo_gn', dx=-40)
s.stub(m5.G, 'lo_gn', dx=-40)
s.stub(m6.G, 'lo_gp', dx=-40)
s.stub(m2.G, 'g_n', dx=-40)
s.stub(cc2.c0, 'g_n', dy=-20, side='l')
s.stub(cc1.c0, 'g_p', dy=-20, side='l')
# bulks
for m in (m1, m2, m3, m4, m5, m6):
    s.stub(m.B, 'vss', dx=20)
for r in (rl1, rl2, rd1, rd2):
    s.stub(r.B, 'vss', dx=-20)
# estimated wire loads, one row under the vss rail
s.wire('vss', (XL, VSS), (XL, VSS2))
caps = [('d1', '60f', 'quad common source'), ('d2', '60f', 'quad common source'),
        ('s1', '30f', 'pair source'), ('s2', '30f', 'pair source'),
        ('out_p', '30f', 'load node'), ('out_n', '30f', 'load node'),
        ('g_p', '20f', 'pair gate'), ('g_n', '20f', 'pair gate')]
xs = []
for i, (net, val, why) in enumerate(caps):
    x = 160 + 180 * i
    xs.append(x)
    c = s.dev('capa', 'Cwire_' + net, x, -80, value=val, note=why, note_at=(x + 15, -40),
              nets=dict(p=net, m='vss'))
    s.stub(c.p, net, dy=-20, side='l')
    s.wire('vss', c.m, (x, VSS2))
s.wire('vss', (XL, VSS2), *[(x, VSS2) for x in xs])
s.write('cells/core.sch')
