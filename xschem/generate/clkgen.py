# Types out the phase generator clkgen from sky130_fd_sc_hd cells.
from schematic import Sch

SCRIPT = 'xschem/generate/clkgen.py'
WIRE = '20f'

# DELAY CAPACITORS
# side of a square cap_mim_m3_1 in um, about 2 fF/um2
GUARD_SIDE = 20       # non-overlap feedback
P1_LAG_SIDE = 7       # late fall of p1, cm1 and rst
P2_LAG_SIDE = 5       # late fall of p2 and cm2 behind sar

# DRIVERS
# phase, true driver, complement pre-driver and driver
DRIVERS = [
    ('p1e', 'inv_8', 'inv_2', 'inv_2'),
    ('p1', 'inv_4', 'inv_4', 'inv_6'),
    ('p2', 'inv_6', 'inv_2', 'inv_6'),
    ('sar', 'inv_4', 'inv_4', 'inv_6'),
    ('rst', 'inv_2', 'inv_2', 'inv_4'),
    ('cm1', 'inv_2', 'inv_2', 'inv_4'),
    ('cm2', 'inv_2', 'inv_2', 'inv_4'),
]

s = Sch()
ports = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'clk'), ('ipin', 'cal'), ('ipin', 'ota_rst')]
for name in ['p1', 'p1b', 'p1e', 'p1eb', 'p2', 'p2b', 'rst', 'rstb', 'cm1', 'cm1b', 'cm2', 'cm2b', 'sar', 'sarb']:
    ports.append(('opin', name))
for i, (kind, name) in enumerate(ports):
    s.port(kind, name, -600, -1200 + 20 * i)

count = [0]
def cell(kind, x, y, nets):
    count[0] += 1
    s.cell(kind, x, y, 'x%d' % count[0], nets)

def ramp(x, y, source, target, side):
    cell('inv_1', x, y, {'A': source, 'Y': target})
    s.mim(x + 100, y + 60, 'C' + target, side, side, target, 'vss')

def delay(x, y, source, target, side):
    ramp(x, y, source, target + '_ramp', side)
    cell('inv_1', x + 200, y, {'A': target + '_ramp', 'Y': target})

# INPUT CLOCK AND CAL
s.text(-600, -760, 'INPUT CLOCK AND CAL')
cell('inv_1', -400, -700, {'A': 'clk', 'Y': 'clock_n'})
cell('inv_1', -400, -600, {'A': 'cal', 'Y': 'cal_n'})
s.text(-600, -540, 'p1e holds itself high while cal or clk is high, so cal never raises it into p2 and never lets it dip')
cell('o21a_1', -150, -600, {'A1': 'cal', 'A2': 'clk', 'B1': 'p1e', 'X': 'p1e_held'})

# NON-OVERLAP LATCH
s.text(-600, -460, 'NON-OVERLAP LATCH')
cell('nor2_1', -380, -400, {'A': 'clock_n', 'B': 'hold_back', 'Y': 'sample'})
cell('nor2_1', -380, -250, {'A': 'clk', 'B': 'sample_back', 'Y': 'hold'})
s.text(-600, -160, 'feedback from the driven cm1b and cm2b lines sets the non-overlap at the outputs')
s.text(-600, -140, 'an inv_1 discharging a MIM capacitor gives the delay on the falling edge that releases the latch')
ramp(-100, -400, 'cm2b', 'hold_back', GUARD_SIDE)
ramp(-100, -250, 'cm1b', 'sample_back', GUARD_SIDE)

# LATE COPIES
s.text(-600, -60, 'LATE FALLING EDGES')
delay(-100, 0, 'sample', 'sample_lag', P1_LAG_SIDE)
delay(-100, 100, 'hold', 'hold_lag', P2_LAG_SIDE)

# PHASE LOGIC
s.text(-600, 240, 'PHASE LOGIC')
logic = [
    ('nor2_2', {'A': 'sample', 'B': 'p1e_held', 'Y': 'p1e_n'}),
    ('o21ai_1', {'A1': 'sample', 'A2': 'sample_lag', 'B1': 'cal_n', 'Y': 'p1_n'}),
    ('o21ai_1', {'A1': 'hold', 'A2': 'hold_lag', 'B1': 'cal_n', 'Y': 'p2_n'}),
    ('nand2_1', {'A': 'hold', 'B': 'cal_n', 'Y': 'sar_n'}),
    ('a21oi_1', {'A1': 'cal', 'A2': 'ota_rst', 'B1': 'p1_d', 'Y': 'rst_n'}),
    ('nor2_1', {'A': 'sample', 'B': 'sample_lag', 'Y': 'cm1_n'}),
    ('nor2_1', {'A': 'hold', 'B': 'hold_lag', 'Y': 'cm2_n'}),
]
for k, (kind, nets) in enumerate(logic):
    cell(kind, -380, 320 + 160 * k, nets)

# DRIVERS
s.text(-100, 240, 'DRIVERS')
s.text(-100, 260, 'rst takes p1 from the inverter ahead of p1b, so it follows p1 by one gate')
for k, (phase, true_driver, pre_driver, complement_driver) in enumerate(DRIVERS):
    y = 320 + 160 * k
    cell(true_driver, 0, y, {'A': phase + '_n', 'Y': phase})
    cell(pre_driver, 0, y + 60, {'A': phase + '_n', 'Y': phase + '_d'})
    cell(complement_driver, 160, y + 60, {'A': phase + '_d', 'Y': phase + 'b'})
    s.cap(340, y + 30, 'Cwire_' + phase, WIRE, phase, 'vss')
    s.cap(420, y + 90, 'Cwire_' + phase + 'b', WIRE, phase + 'b', 'vss')

s.write('xschem/clkgen.sch', SCRIPT)
