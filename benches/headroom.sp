* ota_core and bias device headroom at mid swing and at the swing ends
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

* INPUTS
Vcmin cmi 0 0.9
Vdiff inps cmi dc 0
Rinp inps inp 1k
Rinn cmi inn 1k

* AMPLIFIER
* Reset released, CMFB switches open, trim code 32.
Xbias vdd vss iref vbn vbnc vbp vbpc bias
Xota vdd vss inp inn outp outn vcm vbn vbnc vbp vbpc vss vdd vss vdd vss vdd
+ vss vss vss vss vss vdd ota_core

* SAR LOAD
xsar_p outp heldp vdd vss vdd vss sar_load
xsar_n outn heldn vdd vss vdd vss sar_load

* COMMON-MODE HOLD
* Only DC analyses see this hold, so it is made stiff.
xhold_out outp outn xota.vctl xota.vref2 vcm cm_hold r=1

* The operating point has a second solution with x1 near vdd and the outputs low, so the
* solver is started near the intended one.
.nodeset v(outp)=0.9 v(outn)=0.9 v(xota.x1p)=0.75 v(xota.x1n)=0.75

.save v(outp) v(outn) v(xota.vctl) v(inp) v(inn)

.control
set num_threads=1
set altshow

* SWING POINTS
* The tables only need the three input levels, so the sweeps are coarse.
dc Vdiff -3m 3m 200u
let vod = v(outp)-v(outn)
meas dc vos when vod=0
let lo = vos - 200u
let hi = vos + 200u
dc Vdiff $&lo $&hi 10u
let vod = v(outp)-v(outn)
meas dc vdiff_mid when vod=0
meas dc vdiff_top when vod=1
meas dc vdiff_bottom when vod=-1
set mid_point = $&vdiff_mid
set top_point = $&vdiff_top
set bottom_point = $&vdiff_bottom

* DEVICE TABLES
* They go to files, because their model lines would read as figures in the log.
alter Vdiff dc = $mid_point
op
show m : vds vdsat > devices_mid.txt
alter Vdiff dc = $top_point
op
show m : vds vdsat > devices_top.txt
alter Vdiff dc = $bottom_point
op
show m : vds vdsat > devices_bottom.txt
echo "tables written"
.endc
.end
