import sys
lines = []
NOTES = {
    'cmn': '3 fins: sampler clock for every tap sampler',
    'cmbp': '4 fins: sampler clock fan-out',
    'cmbn': '3 fins: sampler clock fan-out',
    'dmn': '3 fins: matches the clock path into the data samplers',
    'rop': '2 fins: run_r drives stage 1 of the line',
    'ron': '2 fins: run_r drives stage 1 of the line',
    'lop': '2 fins: lvl_r drives stage 1 of the line',
    'lon': '2 fins: lvl_r drives stage 1 of the line',
    'qop': '2 fins: output to the logic',
    'qon': '2 fins: output to the logic',
    'sr1': '2 fins: start_r drives the detector reset',
    'sr2': '2 fins: start_r drives the detector reset',
}
def default_note(nfin, l):
    if l > 20:
        return f"{l}n: sets the window delay"
    return "minimum: drives one gate"
nets = []
def dev(name, d, g, s, kind, nfin=1, l=20, note=None):
    b = 'vdd' if kind.startswith('p') else 'vss'
    t = f"N{name} {d} {g} {s} {b} {kind} l={l}n nfin={nfin}"
    note = note or NOTES.get(name) or default_note(nfin, l)
    t += f" $ {note}"
    lines.append(t)
def net(*n):
    for x in n:
        if x not in nets: nets.append(x)
def inv(name, a, y, n=1, p=1, l=20, note=None):
    dev(name + 'p', y, a, 'vdd', 'pmos_lvt', p, l, note)
    dev(name + 'n', y, a, 'vss', 'nmos_lvt', n, l)
    net(y)
def tg(name, a, y, g_n, g_p):
    dev(name + 'n', y, g_n, a, 'nmos_lvt')
    dev(name + 'p', y, g_p, a, 'pmos_lvt')
def tspc(name, ck, d, qb):
    s1, n1, n2, s2, s3 = (f"{name}_{x}" for x in ('s1', 'n1', 'n2', 's2', 's3'))
    dev(name + '1', s1, d, 'vdd', 'pmos_lvt')
    dev(name + '2', n1, ck, s1, 'pmos_lvt')
    dev(name + '3', n1, d, 'vss', 'nmos_lvt')
    dev(name + '4', n2, ck, 'vdd', 'pmos_lvt')
    dev(name + '5', n2, n1, s2, 'nmos_lvt')
    dev(name + '6', s2, ck, 'vss', 'nmos_lvt')
    dev(name + '7', qb, n2, 'vdd', 'pmos_lvt')
    dev(name + '8', qb, n2, s3, 'nmos_lvt')
    dev(name + '9', s3, ck, 'vss', 'nmos_lvt')
    net(s1, n1, n2, s2, s3, qb)
def static(name, ck, ckb, d, q, qb=None):
    m1, m2, s1 = (f"{name}_{x}" for x in ('m1', 'm2', 's1'))
    m3 = f"{name}_m3"
    qb = qb or f"{name}_qb"
    tg(name + 'a', d, m1, ckb, ck)
    inv(name + 'b', m1, m2)
    inv(name + 'c', m2, m3)
    tg(name + 'd', m3, m1, ck, ckb)
    tg(name + 'e', m2, s1, ck, ckb)
    inv(name + 'f', s1, q)
    inv(name + 'g', q, qb)
    tg(name + 'h', qb, s1, ckb, ck)
    net(m1, m2, m3, s1, q, qb)
KIT = {'INVx1': (3, '0.130f', '0.080f'), 'INVx2': (6, '0.230f', '0.146f')}
def kit(name, cell, a, y, note=None):
    nfin, to_ground, to_output = KIT[cell]
    note = note or f"{cell}: sampler timing was set on the kit cell"
    dev(name + 'p', y, a, 'vdd', 'pmos_rvt', nfin, note=note)
    dev(name + 'n', y, a, 'vss', 'nmos_rvt', nfin, note=note)
    lines.append(f"Cpin_{name} {a} vss {to_ground}")
    lines.append(f"Cmiller_{name} {a} {y} {to_output}")
    net(y)
def blank(label):
    lines.append('')
    lines.append('* ' + label)

out = [".subckt retime ph0 ph3 ph8 run lvl start run_r lvl_r start_r sign win_in win_out harm vdd vss"]
blank('first inverter of each buffer pair')
lines.append('* kit-size inverters carry the pin capacitance of the kit extraction, which does not scale with cscale')
PAIR = 'INVx2: ph0, ph3 and ph8 buffered alike'
kit('i0', 'INVx2', 'ph0', 'c0n', PAIR)
kit('i3', 'INVx2', 'ph3', 'd3n', PAIR)
kit('i8', 'INVx2', 'ph8', 'd8n', PAIR)

blank('logic clock and its twin load on d8n')
inv('cm', 'c0n', 'cm', 3, 4, note='4 fins: ten flops and the sync stages')
inv('cmb', 'cm', 'cmb', 3, 4)
inv('dm', 'd8n', 'dm', 3, 4, note='dummy: c0n and d8n loaded alike')

blank('narrow window, early edge')
inv('we1', 'd8n', 'we1', note='four more stages than the late edge: the sampler reads late')
inv('we2', 'we1', 'we2')
inv('we3', 'we2', 'we3')
inv('we4', 'we3', 'we4')
inv('we5', 'we4', 'we5')
inv('we6', 'we5', 'we6')
kit('de', 'INVx1', 'we6', 'de')
kit('ce', 'INVx1', 'c0n', 'ce')
tspc('fe', 'ce', 'de', 'fe_n')
static('se', 'cmb', 'cm', 'fe_n', 'early_n', 'early')

blank('narrow window, late edge')
kit('dl', 'INVx1', 'd8n', 'dl')
inv('wl1', 'c0n', 'wl1', l=24)
inv('wl2', 'wl1', 'wl2', l=24)
kit('cl', 'INVx1', 'wl2', 'cl')
tspc('fl', 'cl', 'dl', 'fl_n')
static('sl', 'cmb', 'cm', 'fl_n', 'late_n', 'late')

blank('wide window, early edge')
prev = 'd8n'
for i in range(1, 11):
    inv(f've{i}', prev, f've{i}', l=28); prev = f've{i}'
kit('dve', 'INVx1', prev, 'dve')
kit('cve', 'INVx1', 'c0n', 'cve')
tspc('fve', 'cve', 'dve', 'fve_n')
static('sve', 'cmb', 'cm', 'fve_n', 'wide_early_n', 'wide_early')

blank('wide window, late edge')
kit('dvl', 'INVx1', 'd8n', 'dvl')
prev = 'c0n'
for i in range(1, 11):
    inv(f'vl{i}', prev, f'vl{i}', l=28); prev = f'vl{i}'
kit('cvl', 'INVx1', prev, 'cvl')
tspc('fvl', 'cvl', 'dvl', 'fvl_n')
static('svl', 'cmb', 'cm', 'fvl_n', 'wide_late_n', 'wide_late')

blank('window flags')
dev('wi1', 'wi_s', 'early', 'vdd', 'pmos_lvt')
dev('wi2', 'win_in', 'late_n', 'wi_s', 'pmos_lvt')
dev('wi3', 'win_in', 'early', 'vss', 'nmos_lvt')
dev('wi4', 'win_in', 'late_n', 'vss', 'nmos_lvt')
net('wi_s', 'win_in')
dev('wo1', 'win_out', 'wide_early_n', 'vdd', 'pmos_lvt')
dev('wo2', 'win_out', 'wide_late', 'vdd', 'pmos_lvt')
dev('wo3', 'win_out', 'wide_early_n', 'wo_s', 'nmos_lvt')
dev('wo4', 'wo_s', 'wide_late', 'vss', 'nmos_lvt')
net('wo_s', 'win_out')

blank('harmonic check')
kit('dh', 'INVx1', 'd3n', 'dh')
kit('ch', 'INVx1', 'c0n', 'ch')
tspc('fh', 'ch', 'dh', 'fh_n')
static('sh', 'cmb', 'cm', 'fh_n', 'harm_n', 'harm')

blank('run and lvl to ph0')
tspc('r1', 'cmb', 'run', 'r1_n')
static('r2', 'cm', 'cmb', 'r1_n', 'r2_q')
inv('ro', 'r2_q', 'run_r', 2, 2)
tspc('l1', 'cmb', 'lvl', 'l1_n')
static('l2', 'cm', 'cmb', 'l1_n', 'l2_q')
inv('lo', 'l2_q', 'lvl_r', 2, 2)

blank('search sample')
lines.append('* the replica flop follows the launch flop by one period through the same inverter,')
lines.append('* so the sampler is clocked once for each rise of lvl_r and the launch delay cancels')
static('f2', 'cm', 'cmb', 'l2_q', 'f2_q')
inv('qo', 'f2_q', 'q2', 2, 2)
kit('q2n', 'INVx2', 'q2', 'q2n')
kit('cs', 'INVx1', 'q2n', 'cs')
kit('ds', 'INVx1', 'd8n', 'ds')
inv('csb', 'cs', 'csb')
static('ss', 'cs', 'csb', 'ds', 'ss_q')
static('so', 'cmb', 'cm', 'ss_q', 'sign')

blank('release on the falling edge of ph0')
tspc('t1', 'cm', 'start', 't1_n')
static('t2', 'cmb', 'cm', 't1_n', 't2_q')
inv('stn', 'start', 'start_n')
dev('sr1', 'sr_s', 't2_q', 'vdd', 'pmos_lvt', 2)
dev('sr2', 'start_r', 'start_n', 'sr_s', 'pmos_lvt', 2)
dev('sr3', 'start_r', 't2_q', 'vss', 'nmos_lvt')
dev('sr4', 'start_r', 'start_n', 'vss', 'nmos_lvt')
net('sr_s', 'start_r')

lines.append('')
for n in nets:
    lines.append(f"Cw_{n} {n} vss {{0.15f*wire*cscale}}")
lines.append('.ends')
header = ['* generated by tools/gen_retime.py; edit the generator and run it from the project root']
open(sys.argv[1] if len(sys.argv) > 1 else 'spice/retime.sp', 'w').write('\n'.join(header + out + lines) + '\n')
