from sch import Sch
s = Sch('bias', ['vdd', 'vss', 'vb_rf', 'vb_lo', 'vb_sf'])
VDD, VSS, VSS2 = -900, -300, -150
XL, XR = -400, 1640
PY, NY, N2Y = -820, -640, -520     # pmos row, first and second nmos rows
# start-up
ms2 = s.dev('pfet_lvt', 'MS2', -260, PY, L=20, W=0.42, nf=1, note='weak pull-up, under 1 ua',
            nets=dict(D='st', G='vss', S='vdd', B='vdd'))
ms3 = s.dev('nfet', 'MS3', -260, NY, L=1, W=50, nf=5, note='copies mna, pulls st low',
            nets=dict(D='st', G='vn', S='vss', B='vss'))
ms1 = s.dev('nfet', 'MS1', -80, -730, L=1, W=1, nf=1, note='off once running',
            note_at=(-48, -665), nets=dict(D='vp', G='st', S='vn', B='vss'))
# beta multiplier
mpa = s.dev('pfet_lvt', 'MPa', 240, PY, flip=1, L=1, W=20, nf=2, note='mirror, lvt for headroom',
            note_at=(50, -788), nets=dict(D='vn', G='vp', S='vdd', B='vdd'))
mpb = s.dev('pfet_lvt', 'MPb', 500, PY, L=1, W=20, nf=2, note='mirror reference side',
            nets=dict(D='vp', G='vp', S='vdd', B='vdd'))
mna = s.dev('nfet', 'MNa', 240, NY, flip=1, L=1, W=50, nf=5, note='unit device, weak inversion',
            note_at=(30, -608), nets=dict(D='vn', G='vn', S='vss', B='vss'))
mnb = s.dev('nfet', 'MNb', 500, NY, L=1, W=400, nf=40, note='k = 8, body at vss',
            nets=dict(D='vp', G='vn', S='vr', B='vss'))
rb = s.dev('r2p85', 'Rb', 520, -450, rot=2, flip=1, L=68, note='7.9 kohm sets 10 ua',
           nets=dict(M='vr', P='vss', B='vss'))
# replica branches
mprf = s.dev('pfet_lvt', 'MPrf', 800, PY, L=1, W=20, nf=2, note='10 ua to the rf replica',
             nets=dict(D='vb_rf', G='vp', S='vdd', B='vdd'))
mnrf = s.dev('nfet', 'MNrf', 800, NY, L=0.15, W=12, nf=1, note='one finger of m1, n = 20',
             nets=dict(D='vb_rf', G='vb_rf', S='srf', B='vss'))
rrf = s.dev('r5p73', 'Rrf', 820, -450, rot=2, flip=1, L=60, note='20 times rdeg',
            nets=dict(M='srf', P='vss', B='vss'))
mplo = s.dev('pfet_lvt', 'MPlo', 1100, PY, L=1, W=20, nf=2, note='10 ua to the quad replica',
             nets=dict(D='vb_lo', G='vp', S='vdd', B='vdd'))
mnq = s.dev('nfet_lvt', 'MNq', 1100, NY, L=0.35, W=10, nf=1, note='one finger of a quad device',
            nets=dict(D='vb_lo', G='vb_lo', S='dq', B='vss'))
mnr2 = s.dev('nfet', 'MNr2', 1100, N2Y, L=0.15, W=12, nf=1, note='one m1 finger, pair vds',
             nets=dict(D='dq', G='dq', S='sq', B='vss'))
rq = s.dev('r5p73', 'Rq', 1120, -390, rot=2, flip=1, L=60, note='20 times rdeg',
           nets=dict(M='sq', P='vss', B='vss'))
mpsf = s.dev('pfet_lvt', 'MPsf', 1400, PY, L=1, W=20, nf=2, note='10 ua to the sink reference',
             nets=dict(D='vb_sf', G='vp', S='vdd', B='vdd'))
mnsf = s.dev('nfet', 'MNsf', 1400, NY, L=0.5, W=4, nf=1, note='1/15 of a follower sink',
             nets=dict(D='vb_sf', G='vb_sf', S='vss', B='vss'))
# rails
pm = (ms2, mpa, mpb, mprf, mplo, mpsf)
s.port('io', (XL, VDD), 'vdd', flip=1)
s.wire('vdd', (XL, VDD), *[(m.S[0], VDD) for m in pm])
for m in pm:
    s.wire('vdd', m.S, (m.S[0], VDD))
gnd = [ms3.S, mna.S, rb.P, rrf.P, rq.P, mnsf.S]
s.port('io', (XL, VSS), 'vss', flip=1)
s.wire('vss', (XL, VSS), *[(p[0], VSS) for p in gnd])
for p in gnd:
    s.wire('vss', p, (p[0], VSS))
# start-up wiring
s.wire('st', ms2.D, (-240, -730), ms3.D)
s.wire('st', (-240, -730), ms1.G)
s.lab((-240, -730), 'st', 'l')
s.stub(ms2.G, 'vss', dx=-40)
s.stub(ms3.G, 'vn', dx=-40)
s.stub(ms1.D, 'vp', dy=-20, side='r')
s.stub(ms1.S, 'vn', dy=20, side='r')
# beta multiplier wiring
s.wire('vp', mpa.G, (460, PY), mpb.G)                # mirror gates
s.wire('vp', (460, PY), (460, -760), (520, -760))    # MPb diode
s.wire('vp', mpb.D, (520, -760), mnb.D)
s.lab((460, -760), 'vp', 'l')
s.wire('vn', mpa.D, (220, -700), mna.D)
s.wire('vn', (220, -700), (280, -700), (280, NY))    # MNa diode
s.wire('vn', mna.G, (280, NY), mnb.G)
s.lab((280, -700), 'vn', 'r')
s.wire('vr', mnb.S, (520, -550), rb.M)
s.lab((520, -550), 'vr', 'r')
# replica wiring
for mp, mn, net, x in ((mprf, mnrf, 'vb_rf', 820), (mplo, mnq, 'vb_lo', 1120),
                       (mpsf, mnsf, 'vb_sf', 1420)):
    s.stub(mp.G, 'vp', dx=-40)
    s.wire(net, mp.D, (x, -730), mn.D)
    s.wire(net, (x, -730), (x - 60, -730), (x - 60, NY), mn.G)   # diode
    s.stub((x, -730), net, dx=40)
s.wire('srf', mnrf.S, (820, -550), rrf.M)
s.lab((820, -550), 'srf', 'r')
s.wire('dq', mnq.S, (1120, -580), mnr2.D)
s.wire('dq', (1120, -580), (1060, -580), (1060, N2Y), mnr2.G)
s.lab((1060, -580), 'dq', 'l')
s.wire('sq', mnr2.S, (1120, -460), rq.M)
s.lab((1120, -460), 'sq', 'r')
# bulks
for m in (ms2, mpb, mprf, mplo, mpsf):
    s.stub(m.B, 'vdd', dx=20)
s.stub(mpa.B, 'vdd', dx=-20)
for m in (ms3, ms1, mnb, mnrf, mnq, mnr2, mnsf):
    s.stub(m.B, 'vss', dx=20)
s.stub(mna.B, 'vss', dx=-20)
for r in (rb, rrf, rq):
    s.stub(r.B, 'vss', dx=-20)
# outputs
for i, net in enumerate(('vb_rf', 'vb_lo', 'vb_sf')):
    s.port('o', (XR, -800 + 40 * i), net)
# estimated wire loads, one row under the vss rail
s.wire('vss', (XL, VSS), (XL, VSS2))
xs = []
for i, (net, val, why) in enumerate((('vb_rf', '20f', 'wire to rfin'), ('vb_lo', '20f', 'wire to loin'),
                                      ('vb_sf', '30f', 'wire to both followers'))):
    x = 1000 + 200 * i
    xs.append(x)
    c = s.dev('capa', 'Cwire_' + net, x, -210, value=val, note=why, note_at=(x + 15, -170),
              nets=dict(p=net, m='vss'))
    s.stub(c.p, net, dy=-20, side='l')
    s.wire('vss', c.m, (x, VSS2))
s.wire('vss', (XL, VSS2), *[(x, VSS2) for x in xs])
s.write('cells/bias.sch')
