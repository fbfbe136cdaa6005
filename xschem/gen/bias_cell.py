# ----------------------------------------------------------------------------
# bias_cell.py  types out bias.sch and bias.sym
# ----------------------------------------------------------------------------
import sys
from schematic_writer import *

P = dict(pu_l='0.5u', conv_w='2u', conv_r='20u', lim_w='9u', lim_ng=9,
         sink_w='40u', sink_l='1u', sink_ng=8, sdio_w='20u', sdio_ng=4,
         div_l='78u', cmp_w='4u', cmp_l='2u', cmpp_w='1u', cmpp_l='1u')
for a in sys.argv[2:]:
    k, v = a.split('=')
    P[k] = int(v) if v.isdigit() else v

s = Sheet()
banner(s, 'bias.sch', 'bias mirrors, VCTRL converter and start release', -560, -420)
dirs = ports(s, 'bias', -500, -250, {'VDD': 'iopin', 'VCORE': 'iopin', 'VSS': 'iopin', 'IREF': 'iopin',
                              'VREF': 'ipin', 'VCTRL': 'ipin', 'EN': 'ipin', 'IOTA': 'opin',
                              'IBUF': 'opin', 'VTUNE': 'opin', 'RUN': 'opin', 'RUNB': 'opin'})
L = Layout(s, x0=0, y0=-260)
N = lambda d, g, s_, b: {'D': d, 'G': g, 'S': s_, 'B': b}

L.group('reference and enable')
L.add('nmos', 'MN_IREF', N('IREF', 'IREF', 'VSS', 'VSS'),
      'five 1u/2u units, stays biased\nwhile EN is low', w='5u', l='2u', ng=5)
L.add('pmos', 'MP_ENB', N('ENB', 'EN', 'VDD', 'VDD'), None, w='1u', l='0.13u')
L.add('nmos', 'MN_ENB', N('ENB', 'EN', 'VSS', 'VSS'), None, w='0.5u', l='0.13u')

L.group('VDD mirror')
L.add('nmos', 'MN_FEED', N('NFEED', 'IREF', 'VSS', 'VSS'), '10 uA', w='5u', l='2u', ng=5)
L.add('nmos', 'MN_FEEDSW', N('PB', 'EN', 'NFEED', 'VSS'), None, w='2u', l='0.13u')
L.add('pmos', 'MP_PB', N('PB', 'PB', 'VDD', 'VDD'),
      'five 1u/0.5u units at 2 uA,\nshort L so PB settles in 5 ns', w='5u', l=P['pu_l'], ng=5)
L.add('pmos', 'MP_PBOFF', N('PB', 'EN', 'VDD', 'VDD'), None, w='0.5u', l='0.13u')
L.add('pmos', 'MP_IBUF', N('NIBUF', 'PB', 'VDD', 'VDD'), '15 units, 30 uA', w='15u', l=P['pu_l'], ng=15)
L.add('pmos', 'MP_IBUFSW', N('IBUF', 'ENB', 'NIBUF', 'VDD'), None, w='4u', l='0.13u')
L.add('pmos', 'MP_IOTA', N('NIOTA', 'PB', 'VDD', 'VDD'), 'five units, 10 uA', w='5u', l=P['pu_l'], ng=5)
L.add('pmos', 'MP_IOTASW', N('IOTA', 'ENB', 'NIOTA', 'VDD'), None, w='2u', l='0.13u')
L.add('pmos', 'MP_OFFSET', N('ND', 'PB', 'VDD', 'VDD'),
      '1.6 uA, half of the tuning offset', w='0.8u', l=P['pu_l'])

L.group('VCTRL converter')
L.add('pmos', 'MP_CONV', N('PC', 'PC', 'VDD', 'VDD'), None, w='4u', l='1u', ng=2)
L.add('pmos', 'MP_PCOFF', N('PC', 'EN', 'VDD', 'VDD'), None, w='0.5u', l='0.13u')
L.add('nmos', 'MN_CONVSW', N('PC', 'EN', 'NCD', 'VSS'), None, w='2u', l='0.13u')
L.add('nmos', 'MN_CONV', N('NCD', 'VCTRL', 'NCS', 'VSS'),
      'half scale, cuts in near 0.3 V', w=P['conv_w'], l='2u')
L.add('res', 'R_CONV', {'P': 'NCS', 'M': 'NCL'}, '10 kohm', w='0.5u', l=P['conv_r'])
L.add('nmos', 'MN_LIMIT', N('NCL', 'IREF', 'VSS', 'VSS'),
      '18 uA limit from IREF', w=P['lim_w'], l='2u', ng=P['lim_ng'])
L.add('pmos', 'MP_CMIR', N('ND', 'PC', 'VDD', 'VDD'), None, w='4u', l='1u', ng=2)

L.group('VTUNE sink')
L.add('nmos', 'MN_SDIO', N('ND', 'ND', 'VSS', 'VSS'), None, w=P['sdio_w'], l=P['sink_l'], ng=P['sdio_ng'])
L.add('nmos', 'MN_SINK', N('VTUNE', 'ND', 'VSS', 'VSS'),
      'x2 of MN_SDIO. VTUNE is near 0.12 V\nat 29 uA, so the sink is wide and\nnear weak inversion', w=P['sink_w'], l=P['sink_l'], ng=P['sink_ng'])
L.add('pmos', 'MP_TUNE', N('VTUNE', 'VTUNE', 'VCORE', 'VCORE'),
      'matches the ring tuning devices', w='2u', l='0.5u', ng=2)

L.group('release divider')
L.add('res', 'R_HYS', {'P': 'VCORE', 'M': 'NH'},
      'shorted once RUN falls, so the\nhold returns only below 0.78 V', w='0.5u', l=P['div_l'])
L.add('pmos', 'MP_HYS', N('NH', 'RUN', 'VCORE', 'VCORE'), None, w='1u', l='0.13u')
L.add('res', 'R_DT1', {'P': 'NH', 'M': 'NT1'}, 'four 40 kohm units over ten,\nrelease at 0.84 V', w='0.5u', l=P['div_l'])
L.add('res', 'R_DT2', {'P': 'NT1', 'M': 'NT2'}, None, w='0.5u', l=P['div_l'])
L.add('res', 'R_DT3', {'P': 'NT2', 'M': 'VDIV'}, None, w='0.5u', l=P['div_l'])
prev = 'VDIV'
for i in range(10):
    nxt = 'VSS' if i == 9 else 'NB%d' % (i + 1)
    L.add('res', 'R_DB%d' % (i + 1), {'P': prev, 'M': nxt}, None, w='0.5u', l=P['div_l'])
    prev = nxt

L.group('release comparator')
L.add('nmos', 'MN_CTAIL', N('NCTS', 'IREF', 'VSS', 'VSS'), '2 uA', w='1u', l='2u')
L.add('nmos', 'MN_CTAILSW', N('CT', 'EN', 'NCTS', 'VSS'), None, w='1u', l='0.13u')
L.add('nmos', 'MN_CDIV', N('CM', 'VDIV', 'CT', 'VSS'),
      'long L for gain, as the trip\npoint is the inverter threshold', w=P['cmp_w'], l=P['cmp_l'])
L.add('nmos', 'MN_CREF', N('CMP', 'VREF', 'CT', 'VSS'),
      'holds CMP low until VDIV passes\nVREF, also during a VDD ramp', w=P['cmp_w'], l=P['cmp_l'])
L.add('pmos', 'MP_CM', N('CM', 'CM', 'VDD', 'VDD'), None, w=P['cmpp_w'], l=P['cmpp_l'])
L.add('pmos', 'MP_CMP', N('CMP', 'CM', 'VDD', 'VDD'), None, w=P['cmpp_w'], l=P['cmpp_l'])
L.add('nmos', 'MN_CMPOFF', N('CMP', 'ENB', 'VSS', 'VSS'), None, w='0.5u', l='0.13u')

L.group('RUN logic')
L.add('pmos', 'MP_INV', N('CMPN', 'CMP', 'VDD', 'VDD'), None, w='1u', l='0.13u')
L.add('nmos', 'MN_INV', N('CMPN', 'CMP', 'VSS', 'VSS'), None, w='0.5u', l='0.13u')
L.add('pmos', 'MP_NOR1', N('NNOR', 'ENB', 'VDD', 'VDD'), 'RUNB is EN and CMP', w='2u', l='0.13u')
L.add('pmos', 'MP_NOR2', N('RUNB', 'CMPN', 'NNOR', 'VDD'), None, w='2u', l='0.13u')
L.add('nmos', 'MN_NOR1', N('RUNB', 'ENB', 'VSS', 'VSS'), None, w='0.5u', l='0.13u')
L.add('nmos', 'MN_NOR2', N('RUNB', 'CMPN', 'VSS', 'VSS'), None, w='0.5u', l='0.13u')
L.add('pmos', 'MP_RUN', N('RUN', 'RUNB', 'VDD', 'VDD'), None, w='2u', l='0.13u')
L.add('nmos', 'MN_RUN', N('RUN', 'RUNB', 'VSS', 'VSS'), None, w='1u', l='0.13u')

s.write(sys.argv[1] + '/bias.sch')
symbol(sys.argv[1] + '/bias.sym', 'bias', ['VDD', 'IREF', 'VREF', 'VCTRL', 'EN'],
       ['VCORE', 'VSS', 'IOTA', 'IBUF', 'VTUNE', 'RUN', 'RUNB'],
       'bias block symbol', dirs)
