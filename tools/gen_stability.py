# ==============================================================================
# gen_stability.py  writes benches/stability.sp from the cell netlists
# ==============================================================================
"""Writes benches/stability.sp. Run after make netlists: the capacitor cells of
zp_sumdelay, zp_adb and zp_acc are copied from build/netlists into the bench."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / 'build' / 'netlists'
CAPS = {}
for cell in ('zp_sumdelay', 'zp_adb', 'zp_acc'):
    text = open(f'{NETLISTS}/{cell}.spice').read()
    for m in re.finditer(r'(?ms)^\.subckt zp_(cap_\S+) a b\n(.*?)^\.ends', text):
        CAPS[m[1]] = m[2]
OUT = ROOT / 'benches' / 'stability.sp'
L = []
w = L.append

def rule(title):
    w('')
    w('* ' + '-' * 78)
    w('* ' + title)
    w('* ' + '-' * 78)

def sw(name, a, b, width, ng):
    w(f'x{name:<10s} {a} boost {b} 0 sg13_lv_nmos w={width}u l=0.13u ng={ng}')

def loop(n, opamp, state, mode, net):
    """net(side) writes one half of the feedback network and its loads."""
    ph1, ph2 = ('boost', '0') if state == 'predict' else ('0', 'boost')
    w(f'x{n:<10s} vdd 0 {n}_ip {n}_in {n}_op {n}_on lcm bn bc bp {ph1} {ph2} {opamp}')
    w(f'l{n}p       {n}_op {n}_fp 1k')
    w(f'l{n}n       {n}_on {n}_fn 1k')
    w(f'c{n}p       {n}_fp {n}_tp 1')
    w(f'c{n}n       {n}_fn {n}_tn 1')
    w(f'v{n}        {n}_tp 0 dc 0 ac 0.5')
    w(f'e{n}        {n}_tn 0 {n}_tp 0 {"-1" if mode == "dm" else "1"}')
    w(f'e{n}cm      {n}_cme 0 vol = v(bn) + (v({n}_op) + v({n}_on))/2 - v(lcm)')
    w(f'l{n}cm      {n}_cme x{n}.cmfb 1meg')
    # p side feeds back to inn, n side to inp
    net(n, 'p', f'{n}_fp', f'{n}_op', f'{n}_in')
    net(n, 'n', f'{n}_fn', f'{n}_on', f'{n}_ip')

def closed(n, opamp, net, kill):
    w(f'x{n:<10s} vdd 0 {n}_ip {n}_in {n}_op {n}_on lcm bn bc bp 0 boost {opamp}')
    w(f'i{n}p       0 {n}_op dc 0 ac 1u')
    w(f'i{n}n       0 {n}_on dc 0 ac 1u')
    w(f'e{n}cm      {n}_cme 0 vol = v(bn) + (v({n}_op) + v({n}_on))/2 - v(lcm)')
    w(f'l{n}cm      {n}_cme x{n}.cmfb 1meg')
    if kill:
        w(f'c{n}kill    x{n}.cmfb 0 1')
    net(n, 'p', f'{n}_op', f'{n}_op', f'{n}_in', False)
    net(n, 'n', f'{n}_on', f'{n}_on', f'{n}_ip', False)

def sumdelay(state, load):
    def net(n, s, fb, out, vg, copy=True):
        sw(f'{n}to{s}', fb, f'{n}_cf{s}', 16, 4)
        w(f'x{n}cf{s}     {n}_cf{s} {n}_y{s} cap_sd_cf')
        for cap in ('cx', 'a1', 'a2', 'a3', 'a4'):
            w(f'x{n}{cap}{s}     {n}_sh{cap} {n}_y{s} cap_sd_{cap}')
        w(f'x{n}ce{s}     {n}_e{s} {vg} cap_sd_ce')
        w(f'c{n}g{s}      {vg} 0 5f')
        w(f'l{n}g{s}      {vg} ic 1meg')
        if state == 'predict':
            sw(f'{n}o1{s}', f'{n}_y{s}', vg, 8, 2)
            sw(f'{n}p1{s}', f'{n}_e{s}', 'ic', 2, 1)
        else:
            sw(f'{n}o2{s}', f'{n}_y{s}', f'{n}_e{s}', 8, 2)
            w(f'l{n}y{s}      {n}_y{s} ic 1meg')
        if s == 'p':
            for cap in ('cx', 'a1', 'a2', 'a3', 'a4'):
                w(f'l{n}sh{cap}    {n}_sh{cap} ic 1meg')
        if copy:
            w(f'x{n}kf{s}     {out} {n}_k{s} cap_sd_cf')
            for cap in ('cx', 'a1', 'a2', 'a3', 'a4'):
                w(f'x{n}k{cap}{s}    {n}_k{s} 0 cap_sd_{cap}')
            w(f'l{n}k{s}      {n}_k{s} ic 1meg')
        w(f'c{n}w{s}      {out} 0 30f')
        if load:
            w(f'x{n}ld{s}     {out} ic cap_adb_cs')
            w(f'x{n}la{s}     {out} ic cap_sd_a1')
            for branch in '012':
                w(f'x{n}lb{branch}{s}    {out} ic cap_acc_b{branch}1')
    return net

def adb(state, load):
    def net(n, s, fb, out, vg, copy=True):
        sw(f'{n}to{s}', fb, f'{n}_a{s}', 8, 2)
        w(f'x{n}cs{s}     {n}_a{s} {n}_y{s} cap_adb_cs')
        w(f'x{n}ce{s}     {n}_e{s} {vg} cap_adb_ce')
        w(f'c{n}g{s}      {vg} 0 3f')
        w(f'l{n}g{s}      {vg} ic 1meg')
        if state == 'predict':
            sw(f'{n}o1{s}', f'{n}_y{s}', vg, 4, 1)
            sw(f'{n}p1{s}', f'{n}_e{s}', 'ic', 2, 1)
        else:
            sw(f'{n}o2{s}', f'{n}_y{s}', f'{n}_e{s}', 4, 1)
            w(f'l{n}y{s}      {n}_y{s} ic 1meg')
        if copy:
            w(f'x{n}ks{s}     {out} {n}_k{s} cap_adb_cs')
            w(f'x{n}ke{s}     {n}_k{s} 0 cap_adb_ce')
            w(f'l{n}k{s}      {n}_k{s} ic 1meg')
        w(f'c{n}w{s}      {out} 0 20f')
        if load:
            w(f'x{n}ld{s}     {out} ic cap_adb_cs')
            w(f'x{n}la{s}     {out} ic cap_sd_a2')
            for branch in '012':
                w(f'x{n}lb{branch}{s}    {out} ic cap_acc_b{branch}2')
    return net

def acc(state):
    def net(n, s, fb, out, vg, copy=True):
        sw(f'{n}d0{s}', fb, f'{n}_cf{s}', 20, 4)
        w(f'x{n}cf{s}     {n}_cf{s} {n}_y{s} cap_acc_cf')
        for tap in range(5):
            w(f'x{n}b{tap}{s}     {n}_sh{tap} {n}_y{s} cap_acc_b0{tap}')
        w(f'x{n}ce{s}     {n}_e{s} {vg} cap_acc_ce')
        w(f'c{n}g{s}      {vg} 0 10f')
        w(f'l{n}g{s}      {vg} ic 1meg')
        if state == 'predict':
            sw(f'{n}k0{s}', f'{n}_y{s}', vg, 12, 3)
            sw(f'{n}kp{s}', f'{n}_e{s}', 'ic', 4, 1)
        else:
            sw(f'{n}k1{s}', f'{n}_y{s}', f'{n}_e{s}', 12, 3)
            w(f'l{n}y{s}      {n}_y{s} ic 1meg')
        if s == 'p':
            for tap in range(5):
                w(f'l{n}sh{tap}     {n}_sh{tap} ic 1meg')
        if copy:
            w(f'x{n}kf{s}     {out} {n}_k{s} cap_acc_cf')
            for tap in range(5):
                w(f'x{n}k{tap}{s}     {n}_k{s} 0 cap_acc_b0{tap}')
            w(f'l{n}k{s}      {n}_k{s} ic 1meg')
        w(f'c{n}w{s}      {out} 0 30f')
        if state == 'correct':
            sw(f'{n}kc{s}', out, f'{n}_o{s}', 24, 5)
            w(f'c{n}o{s}      {n}_o{s} 0 1.02p')
    return net

LOOPS = [
    ('sd_predict', 'zp_ota k=8', 'predict', 'dm', sumdelay('predict', False)),
    ('sd_correct', 'zp_ota k=8', 'correct', 'dm', sumdelay('correct', True)),
    ('adb_predict', 'zp_ota k=4', 'predict', 'dm', adb('predict', False)),
    ('adb_correct', 'zp_ota k=4', 'correct', 'dm', adb('correct', True)),
    ('acc_predict', 'zp_ota_acc', 'predict', 'dm', acc('predict')),
    ('acc_correct', 'zp_ota_acc', 'correct', 'dm', acc('correct')),
    ]
COMMON = [
    ('cm_sd', 'zp_ota k=8', sumdelay('correct', True)),
    ('cm_adb', 'zp_ota k=4', adb('correct', True)),
    ('cm_acc', 'zp_ota_acc', acc('correct')),
]
OPEN = [('sd', 'zp_ota k=8', '5p'), ('adb', 'zp_ota k=4', '2.5p'), ('acc', 'zp_ota_acc', '5p')]

w('* zanli-polyphase stability testbench: opamp loop gains in their feedback networks')
w('* ' + '=' * 78)
w('* stability.sp  differential and common-mode loop gains')
w('* ' + '=' * 78)
w('* Generated by tools/gen_stability.py from build/netlists; edit the generator.')
w('.param vdd=1.2')
rule('Supply and bias')
w('vdd        vdd 0 {vdd}')
w('vpd        pd 0 0')
w('vboost     boost 0 {vdd + 0.45}')
w('xbias      vdd 0 pd vbn vbc vbp vocm vicm bias_ok zp_bias')
w('* Each loop reads the bias through its own ideal buffer, so that one loop\'s')
w('* injection cannot reach another loop through a shared bias line.')
for a, b in (('bn', 'vbn'), ('bc', 'vbc'), ('bp', 'vbp'), ('lcm', 'vocm'), ('ic', 'vicm')):
    w(f'e{a:<9s} {a} 0 {b} 0 1')
rule('Loops broken at the opamp output')
w('* Bench-only: each 1 kH inductor closes the loop at DC and each 1 F capacitor')
w('* carries the test signal. The 1 MH inductors are the DC paths of nodes that')
w('* only capacitors hold. ecm sets the CMFB node at DC as the SC CMFB does in')
w('* steady state (cmfb = vbn + output CM - vocm) and is open at loop frequencies.')
w('* A copy of the feedback network on the opamp side gives the output the load')
w('* that the network presents to it.')
w('* Networks: summer C_F, C_e and set A inputs; delay block C_s and C_e;')
w('* accumulator C_F, C_e and branch 0, the largest branch.')
w('* Loads in phi2: the next delay block C_s, the summer a tap of that line')
w("* and the b' taps of all three accumulator branches. The accumulator")
w('* drives the 1 pF macro load through kc in its correct slot.')
w('* The capacitor subcircuits at the end are copies of the cells drawn in')
w('* zp_sumdelay, zp_adb and zp_acc (5 x 5 um units plus one fractional cell).')
for n, opamp, state, mode, net in LOOPS:
    w('')
    w(f'* {n.replace("_", " ")}')
    loop(n, opamp, state, mode, net)
rule('Common-mode loops, closed')
w('* The SC CMFB closes inside the opamp, so these loops are not broken. Each is')
w('* built twice and driven by the same common-mode current at its outputs; the')
w('* second copy holds the CMFB node at AC ground through 1 F. By Blackman the')
w('* loop gain is Z_held/Z_closed - 1. Holding the node also hangs the CMFB sense')
w('* capacitors on the outputs, a load well under the network that they drive.')
for n, opamp, net in COMMON:
    w('')
    w(f'* {n.replace("_", " ")} in phi2, with its phi2 loads')
    closed(n, opamp, net, False)
    w('')
    closed(n + '_held', opamp, net, True)
rule('Open-loop copies for a0 and the output window')
w('* Bench-only DC servo: each copy is held at a differential output of 0 or')
w('* 0.4 V (0.2 V per side) through 1 MH inductors, and the AC input comes')
w('* through 1 F, so the AC gain at 10 kHz is the open-loop gain at that point.')
w('vol        olac 0 dc 0 ac 0.5')
w('eol        olacn 0 olac 0 -1')
for n, opamp, cl in OPEN:
    for tag, target in (('mid', 0), ('edge', 0.4)):
        m = f'ol{n}{tag}'
        w(f'x{m:<9s} vdd 0 {m}_ip {m}_in {m}_op {m}_on lcm bn bc bp boost 0 {opamp}')
        w(f'c{m}p     {m}_op 0 {cl}')
        w(f'c{m}n     {m}_on 0 {cl}')
        w(f'e{m}cm    {m}_cme 0 vol = v(bn) + (v({m}_op) + v({m}_on))/2 - v(lcm)')
        w(f'l{m}cm    {m}_cme x{m}.cmfb 1meg')
        w(f'e{m}sp    {m}_sp 0 vol = v(ic) - 0.5*(v({m}_op) - v({m}_on) - {target})')
        w(f'e{m}sn    {m}_sn 0 vol = v(ic) + 0.5*(v({m}_op) - v({m}_on) - {target})')
        w(f'l{m}p     {m}_sp {m}_ip 1meg')
        w(f'l{m}n     {m}_sn {m}_in 1meg')
        w(f'c{m}ap    olac {m}_ip 1')
        w(f'c{m}an    olacn {m}_in 1')
rule('Capacitors as drawn')
for name in sorted(CAPS):
    body = CAPS[name]
    units = body.count('w=5.0e-6')
    rest = [re.search(r'w=(\S+)', line)[1] for line in body.splitlines() if 'cap_cmim' in line and 'w=5.0e-6' not in line]
    short = name
    if not any(f' {short}' in line for line in L):
        continue
    parts = [f'{units} unit{"s" if units > 1 else ""}'] if units else []
    parts += [f'one {float(width) * 1e6:.2f} um cell' for width in rest]
    w(f'* {short}: ' + ' and '.join(parts))
    w(f'.subckt {short} a b')
    w(body.rstrip())
    w('.ends')
w('')
w('.option num_threads=1')
w('')
w('.control')
w('set wr_singlescale')
w('set wr_vecnames')
w('op')
w('let cm_limit = 0.02')
w('let cm_worst = 0')
for n in [loop[0] for loop in LOOPS] + [c[0] for c in COMMON] + [c[0] + '_held' for c in COMMON]:
    w(f'let cm_err = abs((v({n}_op) + v({n}_on))/2 - v(vocm))')
    w('if cm_err > cm_worst')
    w('  let cm_worst = cm_err')
    w('end')
w('if cm_worst > cm_limit')
w('  echo Error: an opamp output common mode is $&cm_worst V from vocm, beyond 20 mV')
w('  quit 1')
w('end')
for n, *_ in OPEN:
    w(f'let window_low_{n}_v = v(ol{n}edge_on)')
    w(f'let window_high_{n}_v = v(ol{n}edge_op)')
    w(f'echo window_low_{n}_v = $&window_low_{n}_v')
    w(f'echo window_high_{n}_v = $&window_high_{n}_v')
w('let cm_worst_mv = 1000*cm_worst')
w('echo cm_worst_mv = $&cm_worst_mv')
w('')
w('* loop gains, L = -returned/injected')
w('ac dec 40 10k 20g')
for n, opamp, state, mode, net in LOOPS:
    sign = '-' if mode == 'dm' else '+'
    w(f'let loop = -(v({n}_op) {sign} v({n}_on))/(v({n}_fp) {sign} v({n}_fn))')
    w('let loop_re = real(loop)')
    w('let loop_im = imag(loop)')
    w(f'wrdata loop_{n}.txt loop_re loop_im')
for n, *_ in COMMON:
    w(f'let loop = (v({n}_held_op) + v({n}_held_on))/(v({n}_op) + v({n}_on)) - 1')
    w('let loop_re = real(loop)')
    w('let loop_im = imag(loop)')
    w(f'wrdata loop_{n}.txt loop_re loop_im')
w('')
w('* open-loop gain and window')
for n, *_ in OPEN:
    w(f'let gain = db(v(ol{n}mid_op) - v(ol{n}mid_on))')
    w(f'let a0_{n}_db = gain[0]')
    w(f'let gain = db(v(ol{n}edge_op) - v(ol{n}edge_on))')
    w(f'let edge_{n}_db = gain[0]')
    w(f'echo a0_{n}_db = $&a0_{n}_db')
    w(f'echo window_edge_{n}_db = $&edge_{n}_db')
w('.endc')
w('.end')
import sys
Path(sys.argv[1] if len(sys.argv) > 1 else OUT).write_text('\n'.join(L) + '\n')
