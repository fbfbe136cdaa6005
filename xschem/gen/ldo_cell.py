# ----------------------------------------------------------------------------
# ldo_cell.py  types out ldo.sch and ldo.sym
# ----------------------------------------------------------------------------
import sys
from schematic_writer import *

P = dict(
    dio_w='20u', dio_ng=4, tail_w='400u', tail_ng=80, otal='1u',
    in_w='16u', in_ng=4,
    ld_w='32u', ld_l='0.5u', ld_ng=16,
    pass_w='200u', pass_ng=40,
    div_l='97u',
    rz_w='4u', rz_l='1.5u', cmain=9, cmain_w='100u', cdir_w='36u', cff_w='20u',
)
for a in sys.argv[2:]:
    k, v = a.split('=')
    P[k] = int(v) if v.isdigit() else v

s = Sheet()
banner(s, 'ldo.sch', 'capless core regulator, VCORE 0.9 V', -560, -420)
dirs = ports(s, 'ldo', -500, -250, {'VDD': 'iopin', 'VCORE': 'iopin', 'VSS': 'iopin',
                             'VREF': 'ipin', 'EN': 'ipin', 'IOTA': 'ipin'})
L = Layout(s, x0=0, y0=-260)
N = lambda d, g, s_, b: {'D': d, 'G': g, 'S': s_, 'B': b}

L.group('OTA tail')
L.add('nmos', 'MN_DIO', N('IOTA', 'IOTA', 'VSS', 'VSS'),
      'takes IOTA, 10 uA', w=P['dio_w'], l=P['otal'], ng=P['dio_ng'])
L.add('nmos', 'MN_TAIL', N('TAIL', 'IOTA', 'VSS', 'VSS'),
      '20 x MN_DIO, 200 uA for loop gain\nat 20 MHz, VDS near 0.12 V at ss -40 C', w=P['tail_w'], l=P['otal'], ng=P['tail_ng'])

L.group('error amplifier')
L.add('nmos', 'MN_FB', N('MIR', 'FB', 'TAIL', 'VSS'),
      'narrow pair, so little drain\nconductance reaches PG', w=P['in_w'], l=P['otal'], ng=P['in_ng'])
L.add('nmos', 'MN_REF', N('PG', 'VREF', 'TAIL', 'VSS'), None, w=P['in_w'], l=P['otal'], ng=P['in_ng'])
L.add('pmos', 'MP_MIR', N('MIR', 'MIR', 'VDD', 'VDD'),
      'short L for a high mirror pole,\nwidth scaled with the tail', w=P['ld_w'], l=P['ld_l'], ng=P['ld_ng'])
L.add('pmos', 'MP_OUT', N('PG', 'MIR', 'VDD', 'VDD'), None, w=P['ld_w'], l=P['ld_l'], ng=P['ld_ng'])

L.group('pass device')
L.add('pmos', 'MP_PASS', N('VCORE', 'PG', 'VDD', 'VDD'),
      '0.7 mA at 0.24 V drop with the\ngate near 0.5 V, ss -40 C', w=P['pass_w'], l='0.5u', ng=P['pass_ng'])
L.add('pmos', 'MP_OFF', N('PG', 'EN', 'VDD', 'VDD'), 'gate to VDD while EN is low', w='2u', l='0.13u')

L.group('feedback divider')
L.add('res', 'R_TOP', {'P': 'VCORE', 'M': 'FB'}, 'units of 50 kohm, 6 uA', w='0.5u', l=P['div_l'])
L.add('res', 'R_BOT1', {'P': 'FB', 'M': 'DIV'}, None, w='0.5u', l=P['div_l'])
L.add('res', 'R_BOT2', {'P': 'DIV', 'M': 'VSS'}, None, w='0.5u', l=P['div_l'])
L.add('cap', 'C_FF', {'c0': 'VCORE', 'c1': 'FB'},
      'cancels the pole of the divider\nwith the MN_FB gate', w=P['cff_w'], l=P['cff_w'])

L.group('decoupling')
L.add('res', 'R_ZERO', {'P': 'VCORE', 'M': 'ZC'}, 'loop zero, about 115 ohm, cut\nfor phase margin at the higher\nOTA gain', w=P['rz_w'], l=P['rz_l'])
L.add('cap', 'C_DIR', {'c0': 'VCORE', 'c1': 'VSS'}, '2 pF', w=P['cdir_w'], l=P['cdir_w'])
for i in range(P['cmain']):
    L.add('cap', 'C_MAIN%d' % (i + 1), {'c0': 'ZC', 'c1': 'VSS'},
          'nine of 15 pF' if i == 0 else None, w=P['cmain_w'], l=P['cmain_w'])

s.write(sys.argv[1] + '/ldo.sch')
symbol(sys.argv[1] + '/ldo.sym', 'ldo', ['VDD', 'VREF', 'EN', 'IOTA'], ['VCORE', 'VSS'],
       'capless core regulator symbol', dirs)
