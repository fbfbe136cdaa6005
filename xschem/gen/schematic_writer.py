# ----------------------------------------------------------------------------
# schematic_writer.py  xschem sheet writer for ldo and bias
# ----------------------------------------------------------------------------
import sys

HEAD = 'v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n'

# pin offsets of the kit symbols (unrotated)
PINS = {
    'nmos': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'pmos': {'S': (20, -30), 'D': (20, 30), 'G': (-20, 0), 'B': (20, 0)},
    'res':  {'P': (0, -30), 'M': (0, 30)},
    'cap':  {'c0': (0, -30), 'c1': (0, 30)},
}
SYM = {'nmos': 'sg13g2_pr/sg13_lv_nmos.sym', 'pmos': 'sg13g2_pr/sg13_lv_pmos.sym',
       'res': 'sg13g2_pr/rppd.sym', 'cap': 'sg13g2_pr/cap_cmim.sym'}


class Sheet:
    def __init__(self):
        self.lines = []
        self.nlab = 0

    def text(self, s, x, y, size=0.3, layer=None):
        attr = '{layer=%d}' % layer if layer is not None else '{}'
        self.lines.append('T {%s} %g %g 0 0 %g %g %s' % (s, x, y, size, size, attr))

    def label(self, net, x, y, right):
        self.nlab += 1
        self.lines.append('C {lab_pin.sym} %g %g 0 %d {name=l%d sig_type=std_logic lab=%s}'
                          % (x, y, 1 if right else 0, self.nlab, net))

    def port(self, kind, net, x, y, n):
        flip = 1 if kind == 'opin' else 0
        self.lines.append('C {%s.sym} %g %g 0 %d {name=p%d lab=%s}' % (kind, x, y, flip, n, net))

    def device(self, kind, name, x, y, nets, note=None, **par):
        """nets: dict pin -> net.  note: size reason placed beside the device."""
        if kind in ('nmos', 'pmos'):
            model = 'sg13_lv_' + kind
            attr = 'name=%s l=%s w=%s ng=%d m=1 model=%s spiceprefix=X' % (
                name, par['l'], par['w'], par.get('ng', 1), model)
        elif kind == 'res':
            attr = 'name=%s w=%s l=%s model=rppd body=VSS spiceprefix=X b=%d m=1' % (
                name, par['w'], par['l'], par.get('b', 0))
        else:
            attr = 'name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X' % (name, par['w'], par['l'])
        self.lines.append('C {%s} %g %g 0 0 {%s}' % (SYM[kind], x, y, attr))
        for pin, (dx, dy) in PINS[kind].items():
            px, py = x + dx, y + dy
            if pin == 'G':
                self.label(nets[pin], px, py, right=False)
                continue
            if pin == 'B':
                ex, ey = px + 40, py
            else:
                ex, ey = px, py + (-30 if dy < 0 else 30)
            self.lines.append('N %g %g %g %g {lab=%s}' % (px, py, ex, ey, nets[pin]))
            self.label(nets[pin], ex, ey, right=True)
        if note:
            self.text(note, x + 110, y - 40, 0.25, layer=4)

    def write(self, path):
        open(path, 'w').write(HEAD + '\n'.join(self.lines) + '\n')


def symbol(path, cell, left, right, desc, dirs):
    """left/right: pin names by side; pins are written in subcircuit order."""
    n = max(len(left), len(right))
    h = 20 * n + 20
    fname = path.split('/')[-1]
    out = ['v {xschem version=3.4.7 file_version=1.2',
           '* ' + '-' * 76, '* %s  %s' % (fname, desc), '* ' + '-' * 76, '}',
           'G {}',
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           'V {}', 'S {}', 'E {}',
           'L 4 -100 -20 100 -20 {}', 'L 4 -100 %d 100 %d {}' % (h - 20, h - 20),
           'L 4 -100 -20 -100 %d {}' % (h - 20), 'L 4 100 -20 100 %d {}' % (h - 20)]
    for k, p in enumerate(ORDER[cell]):
        side = -1 if p in left else 1
        y = 20 * (left.index(p) if side < 0 else right.index(p))
        x = side * 120
        out.append('B 5 %g %g %g %g {name=%s dir=%s sim_pinnumber=%d}'
                   % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, p, dirs[p], k + 1))
        out.append('L 7 %d %d %d %d {}' % (x, y, side * 100, y))
        if side < 0:
            out.append('T {%s} -95 %g 0 0 0.2 0.2 {}' % (p, y - 6))
        else:
            out.append('T {%s} 95 %g 0 1 0.2 0.2 {}' % (p, y - 6))
    out.append('T {@symname} -40 %d 0 0 0.3 0.3 {}' % (h - 15))
    out.append('T {@name} -40 -40 0 0 0.2 0.2 {}')
    open(path, 'w').write('\n'.join(out) + '\n')


ORDER = {
    'ldo':  'VDD VCORE VSS VREF EN IOTA'.split(),
    'bias': 'VDD VCORE VSS IREF VREF VCTRL EN IOTA IBUF VTUNE RUN RUNB'.split(),
}


RULE = '-' * 60


class Layout:
    """Places groups of devices in columns with a ruled title over each group."""

    def __init__(self, sheet, x0=0, y0=0, col=620, row=190, rows=7):
        self.s, self.x, self.y0, self.col, self.row, self.rows = sheet, x0, y0, col, row, rows
        self.y = y0

    def group(self, title, newcol=True):
        if newcol and self.y != self.y0:
            self.x += self.col
            self.y = self.y0
        self.s.text('%s\n%s' % (title, '-' * 40), self.x - 60, self.y - 40, 0.3)
        self.y += 40

    def add(self, kind, name, nets, note=None, **par):
        if self.y >= self.y0 + 40 + self.rows * self.row:
            self.x += self.col
            self.y = self.y0 + 40
        self.s.device(kind, name, self.x, self.y + 30, nets, note, **par)
        self.y += self.row


def banner(sheet, fname, desc, x, y):
    generator = 'xschem/gen/%s_cell.py' % fname.split('.')[0]
    sheet.text('%s\n%s  %s\n%s\nTyped out by %s, do not edit by hand.'
               % (RULE, fname, desc, RULE, generator), x, y, 0.4)


DIRS = {'iopin': 'inout', 'ipin': 'in', 'opin': 'out'}


def ports(sheet, cell, x, y, kinds):
    for i, p in enumerate(ORDER[cell]):
        sheet.port(kinds[p], p, x, y + 30 * i, i + 1)
    return {p: DIRS[k] for p, k in kinds.items()}
