* ota_core open-loop DC gain over the output swing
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

* FIND THE OFFSET AND THE SWING ENDS
* Each point of a sweep needs gmin stepping under the simulator's hsa mode, because of the
* static loop that sets vref2, so the sweeps are kept short. The gain falls towards the
* ends of the swing, so it is read in three short windows: at both ends and in the middle.
dc Vdiff -3m 3m 200u
let vod = v(outp)-v(outn)
meas dc vos_coarse when vod=0
let lo = vos_coarse - 200u
let hi = vos_coarse + 200u
dc Vdiff $&lo $&hi 20u
let vod = v(outp)-v(outn)
meas dc vos when vod=0
meas dc vdiff_top when vod=1
meas dc vdiff_bottom when vod=-1
let vos_uv = vos*1e6
echo "vos_uv = $&vos_uv"
* Limits and results go into shell variables, since every dc makes a new plot.
let edge = vdiff_top - 3u
set top_lo = $&edge
let edge = vdiff_top + 3u
set top_hi = $&edge
let edge = vos - 3u
set mid_lo = $&edge
let edge = vos + 3u
set mid_hi = $&edge
let edge = vdiff_bottom - 3u
set bottom_lo = $&edge
let edge = vdiff_bottom + 3u
set bottom_hi = $&edge
let edge = vos
set mid_point = $&edge

* GAIN WINDOWS
dc Vdiff $bottom_lo $bottom_hi 1u
let vod = v(outp)-v(outn)
let gain = deriv(vod)/deriv(v(inp)-v(inn))
let inside = (vod ge -1) * (vod le 1)
let gain_db = 20*log10(vecmin(gain*inside + 1e9*(1-inside)))
set gain_bottom_db = $&gain_db
dc Vdiff $top_lo $top_hi 1u
let vod = v(outp)-v(outn)
let gain = deriv(vod)/deriv(v(inp)-v(inn))
let inside = (vod ge -1) * (vod le 1)
let gain_db = 20*log10(vecmin(gain*inside + 1e9*(1-inside)))
set gain_top_db = $&gain_db
dc Vdiff $mid_lo $mid_hi 1u
let vod = v(outp)-v(outn)
let gain = deriv(vod)/deriv(v(inp)-v(inn))
meas dc gmid find gain when vod=0
let gain_mid_db = 20*log10(gmid)
let gain_db = min(gain_mid_db, min($gain_top_db, $gain_bottom_db))
echo "gain_db = $&gain_db"
echo "gain_mid_db = $&gain_mid_db"
echo "gain_top_db = $gain_top_db"
echo "gain_bottom_db = $gain_bottom_db"

* OPERATING POINT AT MID SWING
alter Vdiff dc = $mid_point
op
let outcm = (v(outp) + v(outn))/2
let vctl = v(xota.vctl)
let vod_mid = v(outp) - v(outn)
echo "outcm_v = $&outcm"
echo "vctl_v = $&vctl"
echo "vod_mid_v = $&vod_mid"
.endc
.end
