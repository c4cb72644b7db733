# First-stage common mode ringing at 250 MHz

With the NMOS cascodes at W = 9 um and L = 0.5 um, a charge step on x1p and x1n rang at about 250 MHz with 32% undershoot, which reads as a 38 degree phase margin (loop testbench, tt). Narrowing the sense pairs of the first-stage CM loop from 10 um to 2.5 um changed nothing, so the ringing does not come from that loop's own gain. It comes from the Ahuja local loop (output, Cc, cascode source, x1, driver) seen in common mode, whose damping is set by the transconductance of the NMOS cascode.

We widened the cascodes to W = 36 um and shortened them to L = 0.35 um at the same current. The undershoot fell to 15% (53 degrees) and the open-loop gain stayed at 99 dB. Raising the second-stage gm by 50% alone gave 38 degrees.

| Cascode | Sense pair | cm_first_pm_deg | pm_deg | gm_db |
|---|---|---|---|---|
| 9 / 0.5 um | 10 um | 37.7 | 108.0 | 12.1 |
| 9 / 0.5 um | 2.5 um | 37.4 | 108.3 | 11.5 |
| 18 / 0.5 um | 10 um | 42.7 | 103.4 | 13.3 |
| 36 / 0.5 um | 10 um | 48.2 | 101.1 | 14.0 |
| 36 / 0.35 um | 10 um | 53.2 | 99.5 | 15.0 |
| 48 / 0.35 um | 10 um | 54.8 | 99.1 | 15.2 |

The rows are plain ngspice runs at tt with the continuous models. The last one was not taken because it adds capacitance for 1.7 degrees.
