import sys
from sch import Sch


def draw(cell, ports, cins, rbs, caps, cnote, rnote, rkind, rl, cw):
    inp, inn, gp, gn, vb, vss = ports
    s = Sch(cell, list(ports))
    YP, YB, YN = -400, -250, -100
    XL, XR = 0, 820
    cp = s.dev('mim', cins[0], 300, YP, rot=1, W=cw, L=cw, note=cnote[0], note_at=(240, YP + 112),
               nets=dict(c1=inp, c0=gp))
    cn = s.dev('mim', cins[1], 300, YN, rot=1, W=cw, L=cw, note=cnote[1], note_at=(240, YN + 112),
               nets=dict(c1=inn, c0=gn))
    rp = s.dev(rkind, rbs[0], 480, YP + 75, L=rl, note=rnote[0], note_at=(495, YP + 107),
               nets=dict(P=gp, M=vb, B=vss))
    rn = s.dev(rkind, rbs[1], 480, YN - 75, rot=2, flip=1, L=rl, note=rnote[1],
               note_at=(495, YN - 43), nets=dict(M=vb, P=gn, B=vss))
    s.port('i', (XL, YP), inp)
    s.port('i', (XL, YN), inn)
    s.port('i', (XL, YB), vb)
    s.port('o', (XR, YP), gp)
    s.port('o', (XR, YN), gn)
    s.port('io', (XL, YN + 80), vss, flip=1)
    def line(net, y, x0, x1, cx):
        xs = sorted({x0, x1, 480} | ({cx} if x0 < cx < x1 else set()))
        xs = [x for x in xs if x0 <= x <= x1]
        s.wire(net, *[(x, y) for x in xs])
    line(inp, YP, XL, cp.c1[0], caps[0][0])
    line(inn, YN, XL, cn.c1[0], caps[1][0])
    line(gp, YP, cp.c0[0], XR, caps[0][0])
    line(gn, YN, cn.c0[0], XR, caps[1][0])
    s.wire(gp, rp.P, (480, YP))
    s.wire(gn, rn.P, (480, YN))
    s.wire(vb, (XL, YB), (480, YB))
    s.wire(vb, rp.M, (480, YB))
    s.wire(vb, rn.M, (480, YB))
    s.stub(rp.B, vss, dx=-20)
    s.stub(rn.B, vss, dx=-20)
    # estimated wire loads: one hangs under the top line, its twin sits over the bottom line
    (xp, np_, vp, wp), (xn, nn, vn, wn) = caps
    ct = s.dev('capa', 'Cwire_' + np_, xp, YP + 30, value=vp, note=wp,
               note_at=(xp + 15, YP + 72), nets=dict(p=np_, m=vss))
    cb = s.dev('capa', 'Cwire_' + nn, xn, YN - 30, rot=2, flip=1, value=vn, note=wn,
               note_at=(xn + 15, YN - 64), nets=dict(p=nn, m=vss))
    s.lab(ct.m, vss, 'l')
    s.lab(cb.m, vss, 'l')
    s.write(f'cells/{cell}.sch')
    return s


if sys.argv[1] == 'rfin':
    draw('rfin', ('rf_p', 'rf_n', 'g_p', 'g_n', 'vb_rf', 'vss'), ('Cin_p', 'Cin_n'),
         ('Rb_p', 'Rb_n'), ((80, 'rf_p', '20f', 'wire from the pin'), (80, 'rf_n', '20f', 'wire from the pin')),
         ('7 pf, alpha near 0.9, top on gate', 'matched to cin_p'),
         ('19 kohm, corner 1.1 mhz', 'matched to rb_p'), 'r0p69', 40, 59)
else:
    draw('loin', ('lo_p', 'lo_n', 'lo_gp', 'lo_gn', 'vb_lo', 'vss'), ('Clo_p', 'Clo_n'),
         ('Rlo_p', 'Rlo_n'), ((700, 'lo_gp', '20f', 'wire to quad gates'), (700, 'lo_gn', '20f', 'wire to quad gates')),
         ('1 pf against 2 quad gates', 'matched to clo_p'),
         ('9 kohm, rc near 10 ns', 'matched to rlo_p'), 'r0p69', 18, 22)
