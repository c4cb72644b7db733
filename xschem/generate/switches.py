# Types out the transmission gates tgate_in and tgate_fb and the VCM switch sw_vcm.
from schematic import Sch

SCRIPT = 'xschem/generate/switches.py'

def tgate(name, wn, nfn, wp, nfp, note):
    s = Sch()
    for i, (kind, port) in enumerate([('iopin', 'a'), ('iopin', 'b'), ('ipin', 'en'), ('ipin', 'enb'),
                                      ('iopin', 'vdd'), ('iopin', 'vss')]):
        s.port(kind, port, -200, -200 + 20 * i)
    s.mos('nfet_01v8_lvt', 0, 0, 'M1', wn, 0.15, nfn, 'a', 'en', 'b', 'vss')
    s.mos('pfet_01v8_lvt', 200, 0, 'M2', wp, 0.35, nfp, 'b', 'enb', 'a', 'vdd')
    s.text(-200, 80, note)
    s.write(f'xschem/{name}.sch', SCRIPT)

tgate('tgate_in', 8, 2, 12, 2, 'pfet_01v8_lvt because pfet_01v8 leaves a dead band near 1 V at ss, -40 C, 1.62 V')
tgate('tgate_fb', 12, 2, 20, 4, 'pfet_01v8_lvt because pfet_01v8 leaves a dead band near 1 V at ss, -40 C, 1.62 V')

s = Sch()
for i, (kind, port) in enumerate([('iopin', 'a'), ('iopin', 'b'), ('ipin', 'en'), ('iopin', 'vcm')]):
    s.port(kind, port, -200, -200 + 20 * i)
s.mos('nfet_01v8_lvt', 0, 0, 'M1', 10, 0.5, 2, 'a', 'en', 'b', 'vcm')
s.text(-200, 80, 'isolated p-well in deep n-well tied to vcm, so the threshold carries no body effect at 0.72 V of gate drive')
s.write('xschem/sw_vcm.sch', SCRIPT)
