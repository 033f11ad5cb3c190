import os
import sys

FET_T = """ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""

NPIN = {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)}
PPIN = {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)}
RPIN = {'P': (0, -30), 'M': (0, 30), 'B': (-20, 0)}
CPIN = {'c0': (0, -30), 'c1': (0, 30)}
KPIN = {'p': (0, -30), 'm': (0, 30)}

KINDS = {
    'nfet': ('sky130_fd_pr/nfet_01v8.sym', NPIN, 'nfet_01v8'),
    'nfet_lvt': ('sky130_fd_pr/nfet_01v8_lvt.sym', NPIN, 'nfet_01v8_lvt'),
    'pfet_lvt': ('sky130_fd_pr/pfet_01v8_lvt.sym', PPIN, 'pfet_01v8_lvt'),
    'r5p73': ('sky130_fd_pr/res_high_po_5p73.sym', RPIN, 'res_high_po_5p73'),
    'r2p85': ('sky130_fd_pr/res_high_po_2p85.sym', RPIN, 'res_high_po_2p85'),
    'r0p69': ('sky130_fd_pr/res_high_po_0p69.sym', RPIN, 'res_high_po_0p69'),
    'mim': ('sky130_fd_pr/cap_mim_m3_1.sym', CPIN, 'cap_mim_m3_1'),
    'capa': ('devices/capa.sym', KPIN, None),
}


def xf(p, rot, flip):
    x, y = p
    if flip:
        x = -x
    return [(x, y), (-y, x), (-x, -y), (y, -x)][rot]


def fmt(v):
    return str(int(v)) if float(v) == int(v) else str(v)


class Inst:
    def __init__(self, pins, x, y, rot, flip):
        self.x, self.y = x, y
        self._pins = {}
        for k, v in pins.items():
            dx, dy = xf(v, rot, flip)
            self._pins[k] = (x + dx, y + dy)

    def __getattr__(self, k):
        if k.startswith('_') or k in ('x', 'y'):
            raise AttributeError(k)
        return self._pins[k]

    def __getitem__(self, k):
        return self._pins[k]


class Sch:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports            # reference port order
        self.lines = []               # instances, wires, texts in drawing order
        self.pins = []                # port instance lines, written first
        self.nlab = 0
        self.conn = []                # (point, net) expectations for checking

    # devices
    def dev(self, kind, name, x, y, rot=0, flip=0, nets=None, note=None,
            note_at=None, **par):
        sym, pins, model = KINDS[kind]
        inst = Inst(pins, x, y, rot, flip)
        if kind in ('nfet', 'nfet_lvt', 'pfet_lvt'):
            props = (f"name={name}\nL={fmt(par['L'])}\nW={fmt(par['W'])}\n"
                     f"nf={par['nf']}\nmult=1\n{FET_T}\nmodel={model}\n"
                     "spiceprefix=X\n")
        elif kind.startswith('r'):
            props = (f"name={name}\nL={fmt(par['L'])}\nmodel={model}\n"
                     "spiceprefix=X\nmult=1")
        elif kind == 'mim':
            props = (f"name={name} model={model} W={fmt(par['W'])} "
                     f"L={fmt(par['L'])} MF=1 spiceprefix=X")
        else:
            props = f"name={name}\nm=1\nvalue={par['value']}"
        self.lines.append(f"C {{{sym}}} {x} {y} {rot} {flip} {{{props}}}")
        if nets:
            for k, n in nets.items():
                self.conn.append((inst[k], n, f"{name}.{k}"))
        if note:
            if note_at is None:
                note_at = (x + 32, y + 32) if kind in NFETS else (x + 15, y + 32)
            self.text(note, *note_at)
        return inst

    def text(self, s, x, y, size=0.2, layer=None):
        props = f"layer={layer}" if layer is not None else ""
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{{props}}}")

    # connectivity
    def wire(self, net, *pts):
        for a, b in zip(pts, pts[1:]):
            if a == b:
                continue
            assert a[0] == b[0] or a[1] == b[1], (net, a, b)
            self.lines.append(f"N {a[0]} {a[1]} {b[0]} {b[1]} {{lab={net}}}")

    def lab(self, pt, net, side='l'):
        """lab_pin at pt; side: 'l' text to the left, 'r' to the right,
        'u' text upwards, 'd' downwards."""
        rot, flip = {'l': (0, 0), 'r': (0, 1), 'u': (1, 0), 'd': (3, 0)}[side]
        # lab_pin rot1 text goes ... keep simple: u/d use rot 1/3
        self.nlab += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {pt[0]} {pt[1]} {rot} {flip} "
                          f"{{name=l{self.nlab} sig_type=std_logic lab={net}}}")

    def stub(self, pt, net, dx=0, dy=0, side=None):
        """short wire from a pin plus a label at its end"""
        end = (pt[0] + dx, pt[1] + dy)
        self.wire(net, pt, end)
        if side is None:
            side = 'r' if dx > 0 else 'l' if dx < 0 else ('u' if dy < 0 else 'd')
        self.lab(end, net, side)
        return end

    def port(self, kind, pt, net, flip=0):
        num = self.ports.index(net) + 1
        sym = {'io': 'iopin', 'i': 'ipin', 'o': 'opin'}[kind]
        self.pins.append((num, f"C {{devices/{sym}.sym}} {pt[0]} {pt[1]} 0 {flip} "
                               f"{{name=p{num} lab={net} sim_pinnumber={num}}}"))

    def write(self, path):
        assert sorted(n for n, _ in self.pins) == list(range(1, len(self.ports) + 1)), \
            (self.name, self.pins)
        out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}",
               "V {}", "S {}", "E {}"]
        out += [l for _, l in sorted(self.pins)]
        out += self.lines
        points = []
        for line in out:
            if line[0] == "N":
                points.append(tuple(float(v) for v in line.split()[1:3]))
            elif line[0] in "CT":
                points.append(tuple(float(v) for v in line.split("}", 1)[1].split()[:2]))
        left = min(x for x, _ in points)
        top = min(y for _, y in points)
        generator = " ".join(["python3", os.path.relpath(sys.argv[0])] + sys.argv[1:])
        out.append(f"T {{generated by {generator}, run from the project's root; edit the script, not this file}} "
                   f"{left:g} {top - 80:g} 0 0 0.3 0.3 {{}}")
        with open(path, 'w') as f:
            f.write("\n".join(out) + "\n")


NFETS = ('nfet', 'nfet_lvt', 'pfet_lvt')
