* ota_core loop stability in the hold phase
.include fixture.sp

* SUPPLY AND REFERENCES
Vsup vdd 0 {vdd}
Vss vss 0 0
Vcmsrc vcms 0 0.9
Rcm vcms vcm 1k
Ccm vcm 0 100p
Iref iref 0 10u
Riref iref 0 10Meg
Ciref iref 0 1p

* AMPLIFIER
* Hold phase: cm2 high and cm1 low, reset released, trim code 32.
Xbias vdd vss iref vbn vbnc vbp vbpc bias
Xota vdd vss fn fp outp outn vcm vbn vbnc vbp vbpc vss vdd vdd vss vss vdd
+ vss vss vss vss vss vdd ota_core

* POSITIVE SIDE
xcs_p1 sump bsp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcs_p2 sump bsp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcs_p3 sump bsp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcf_p1 sump bfp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcf_p2 sump bfp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcf_p3 sump bfp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xin_sp vcm bsp vss vdd vdd vss tgate_in
xin_fp vcm bfp vss vdd vdd vss tgate_in
xtop_p sump vcm vss vcm sw_vcm
xhold_sp bsp vcm vdd vcm sw_vcm
xhold_fp bfp outp vdd vss vdd vss tgate_fb
xsar_p outp heldp vdd vss vdd vss sar_load
cwire_sump sump vss 20f
cwire_bsp bsp vss 15f
cwire_bfp bfp vss 15f
cwire_outp outp vss 30f

* NEGATIVE SIDE
xcs_n1 sumn bsn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcs_n2 sumn bsn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcs_n3 sumn bsn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcf_n1 sumn bfn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcf_n2 sumn bfn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcf_n3 sumn bfn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xin_sn vcm bsn vss vdd vdd vss tgate_in
xin_fn vcm bfn vss vdd vdd vss tgate_in
xtop_n sumn vcm vss vcm sw_vcm
xhold_sn bsn vcm vdd vcm sw_vcm
xhold_fn bfn outn vdd vss vdd vss tgate_fb
xsar_n outn heldn vdd vss vdd vss sar_load
cwire_sumn sumn vss 20f
cwire_bsn bsn vss 15f
cwire_bfn bfn vss 15f
cwire_outn outn vss 30f

* COMPARATOR IN RESET
xcmp vdd vss outp outn vss cmp cmpb strongarm

* DIFFERENTIAL LOOP PROBE
* Middlebrook double injection between each summing node and its OTA input, with opposite
* signs on the two sides. The summing-node holds only give the summing nodes their DC level.
Vbrkp fp sump dc 0 ac 1
Vbrkn fn sumn dc 0 ac 1 180
Ibrkp 0 fp dc 0 ac 0
Ibrkn 0 fn dc 0 ac 0 180
xdcp sump outp outn vcm summing_hold
xdcn sumn outn outp vcm summing_hold

* COMMON-MODE HOLD
xhold_out outp outn xota.vctl xota.vref2 vcm cm_hold

* The operating point has a second solution with x1 near vdd and the outputs low, so the
* solver is started near the intended one.
.nodeset v(outp)=0.9 v(outn)=0.9 v(xota.x1p)=0.75 v(xota.x1n)=0.75

* COMMON-MODE KICKS
* The common-mode loops close on vctl and cmn inside the cell, where no probe can be inserted,
* so their margins come from transient step responses instead. A fast edge through 10 fF puts a
* charge step on vctl at 100 ns and on both first-stage outputs at 600 ns. The node then follows
* the step response of 1/(1+T), so its undershoot below the final value equals the overshoot of
* the closed loop. The first-stage kick also excites the Ahuja local loop in common mode.
Vkicko kicko 0 dc 0 pulse(0 1 100n 0.1n 0.1n 1 2)
Vkickf kickf 0 dc 0 pulse(0 1 600n 0.1n 0.1n 1 2)
Ckicko kicko xota.vctl 10f
Ckickp kickf xota.x1p 10f
Ckickn kickf xota.x1n 10f

.save v(sump) v(sumn) v(fp) v(fn) vbrkp#branch vbrkn#branch v(outp) v(outn) v(vcm)
+ v(xota.vref2) v(xota.vctl) v(xota.x1p) v(xota.x1n)

.control
set num_threads=1

* OPERATING POINT
op
let outcm = (v(outp) + v(outn))/2
let vctl = v(xota.vctl)
echo "outcm_v = $&outcm"
echo "vctl_v = $&vctl"

* VOLTAGE INJECTION
ac dec 50 10k 3g
set voltrun = $curplot

* CURRENT INJECTION
alter @Vbrkp[acmag] = 0
alter @Vbrkn[acmag] = 0
alter @Ibrkp[acmag] = 1
alter @Ibrkn[acmag] = 1
ac dec 50 10k 3g

* DIFFERENTIAL LOOP GAIN
let tv = -({$voltrun}.v(sump) - {$voltrun}.v(sumn))/({$voltrun}.v(fp) - {$voltrun}.v(fn))
let idiff = i(vbrkp) - i(vbrkn)
let ti = idiff/(2 - idiff)
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
let dc_db = gain_db[0]
echo "loop_dc_db = $&dc_db"
meas ac ugf_first when gain_db=0 fall=1
meas ac ugf when gain_db=0 fall=last
meas ac phase_first find phase_deg at=ugf_first
meas ac phase_last find phase_deg at=ugf
* A loop with no -180 degree crossing in the band keeps these defaults.
let f180 = 0
let gain180 = -99
meas ac f180 when phase_deg=-180 cross=1
meas ac gain180 find gain_db at=f180

* A phase above 0 at crossover is a lead past -360 degrees, as a loop with positive feedback gives.
let phase_worst = min(phase_first, phase_last)
let phase_worst = phase_worst - 360*(phase_worst gt 0)
let pm_deg = 180 + phase_worst
let gm_db = -gain180
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"
echo "ugf_mhz = $&ugf_mhz"

* LOOP GAIN DATA
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt gain_db phase_deg

* COMMON-MODE STEP RESPONSES
tran 0.05n 1100n 0 0.1n
let vctl = v(xota.vctl)
let x1cm = (v(xota.x1p) + v(xota.x1n))/2
meas tran out_start max vctl from=100n to=100.3n
meas tran out_low min vctl from=100.3n to=500n
meas tran out_final avg vctl from=480n to=500n
meas tran first_start max x1cm from=600n to=600.3n
meas tran first_low min x1cm from=600.3n to=1000n
meas tran first_final avg x1cm from=980n to=1000n
let out_over = (out_final - out_low)/(out_start - out_final)
let first_over = (first_final - first_low)/(first_start - first_final)
echo "cm_out_overshoot = $&out_over"
echo "cm_first_overshoot = $&first_over"

* PHASE MARGIN FROM OVERSHOOT
let overshoot = vector(2)
let overshoot[0] = out_over
let overshoot[1] = first_over
.include overshoot_margin.inc
let cm_out_pm_deg = margin[0]
let cm_first_pm_deg = margin[1]
let cm_pm_deg = vecmin(margin)
echo "cm_out_pm_deg = $&cm_out_pm_deg"
echo "cm_first_pm_deg = $&cm_first_pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
