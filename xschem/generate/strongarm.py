# Types out the StrongARM comparator with its SR latch.
from schematic import Sch

SCRIPT = 'xschem/generate/strongarm.py'
s = Sch()
for i, (kind, port) in enumerate([('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'inp'), ('ipin', 'inn'),
                                  ('ipin', 'clk'), ('opin', 'q'), ('opin', 'qb')]):
    s.port(kind, port, -800, -700 + 20 * i)

N, P = 'nfet_01v8', 'pfet_01v8'

# PRECHARGE
s.text(-600, -660, 'PRECHARGE')
s.mos(P, -400, -560, 'M7', 1, 0.15, 1, 'out_m', 'clk', 'vdd', 'vdd')
s.mos(P, -200, -560, 'M9', 0.5, 0.15, 1, 'x_m', 'clk', 'vdd', 'vdd')
s.mos(P, 200, -560, 'M10', 0.5, 0.15, 1, 'x_p', 'clk', 'vdd', 'vdd')
s.mos(P, 400, -560, 'M8', 1, 0.15, 1, 'out_p', 'clk', 'vdd', 'vdd')

# LATCH
s.text(-600, -460, 'REGENERATIVE LATCH')
s.mos(P, -200, -400, 'M5', 1, 0.15, 1, 'out_m', 'out_p', 'vdd', 'vdd')
s.mos(P, 200, -400, 'M6', 1, 0.15, 1, 'out_p', 'out_m', 'vdd', 'vdd')
s.mos(N, -200, -250, 'M3', 1, 0.15, 1, 'out_m', 'out_p', 'x_m', 'vss')
s.mos(N, 200, -250, 'M4', 1, 0.15, 1, 'out_p', 'out_m', 'x_p', 'vss')

# INPUT PAIR AND TAIL
s.text(-600, -160, 'INPUT PAIR AND TAIL')
s.mos(N, -200, -100, 'M1', 2, 0.15, 2, 'x_m', 'inp', 'tail', 'vss')
s.mos(N, 200, -100, 'M2', 2, 0.15, 2, 'x_p', 'inn', 'tail', 'vss')
s.mos(N, 0, 50, 'M0', 2, 0.15, 2, 'tail', 'clk', 'vss', 'vss')

s.cap(600, -400, 'Cwire_out_m', '2f', 'out_m', 'vss')
s.cap(700, -400, 'Cwire_out_p', '2f', 'out_p', 'vss')

# SR LATCH
s.text(-600, 160, 'SR LATCH')
s.text(-600, 180, 'inverters keep the state of the latch off out_m and out_p, whose load must not depend on the last decision')
s.cell('inv_1', -400, 260, 'x1', {'A': 'out_m', 'Y': 'set'})
s.cell('inv_1', -400, 360, 'x2', {'A': 'out_p', 'Y': 'reset'})
s.cell('nor2_1', -100, 260, 'x3', {'A': 'reset', 'B': 'qb', 'Y': 'q'})
s.cell('nor2_1', -100, 400, 'x4', {'A': 'set', 'B': 'q', 'Y': 'qb'})
s.write('xschem/strongarm.sch', SCRIPT)
