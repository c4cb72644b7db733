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

.save v(outp) v(outn) v(xota.vctl) v(inp) v(inn) @m.xota.xm_loada.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xota.xm_loada.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xota.xm_drva.msky130_fd_pr__nfet_01v8[vds] @m.xota.xm_drva.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xm_loadb.msky130_fd_pr__pfet_01v8[vds] @m.xota.xm_loadb.msky130_fd_pr__pfet_01v8[vdsat] @m.xota.xm_drvb.msky130_fd_pr__nfet_01v8[vds] @m.xota.xm_drvb.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1
set altshow

* FIND THE OFFSET
* Each point of a sweep needs gmin stepping under the simulator's hsa mode, because of the
* static loop that sets vref2, so the sweeps keep to about 700 points.
dc Vdiff -3m 3m 60u
let vod = v(outp)-v(outn)
meas dc vos when vod=0
let vos_uv = vos*1e6
echo "vos_uv = $&vos_uv"
let lo = vos - 300u
let hi = vos + 300u

* FINE SWEEP
dc Vdiff $&lo $&hi 1u
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
let gain = deriv(vod)/deriv(vid)
let inside = (vod ge -1) * (vod le 1)
let masked = gain*inside + 1e9*(1-inside)
let gmin = vecmin(masked)
let gain_db = 20*log10(gmin)
meas dc gmid find gain when vod=0
let gain_mid_db = 20*log10(gmid)
echo "gain_db = $&gain_db"
echo "gain_mid_db = $&gain_mid_db"

* SATURATION MARGINS AT THE SWING ENDS
meas dc vdsp_top find @m.xota.xm_loada.msky130_fd_pr__pfet_01v8_lvt[vds] when vod=1
meas dc vdsatp_top find @m.xota.xm_loada.msky130_fd_pr__pfet_01v8_lvt[vdsat] when vod=1
meas dc vdsn_bot find @m.xota.xm_drva.msky130_fd_pr__nfet_01v8[vds] when vod=-1
meas dc vdsatn_bot find @m.xota.xm_drva.msky130_fd_pr__nfet_01v8[vdsat] when vod=-1
let outcm = (v(outp)+v(outn))/2
meas dc outcm_top find outcm when vod=1
meas dc outcm_bot find outcm when vod=-1
let pmos_margin_v = abs(vdsp_top) - abs(vdsatp_top)
let nmos_margin_v = vdsn_bot - vdsatn_bot
echo "pmos_sat_margin_v = $&pmos_margin_v"
echo "nmos_sat_margin_v = $&nmos_margin_v"

* DEVICE TABLES AT MID SWING AND AT THE SWING ENDS
* They go to files, because their model lines would read as figures in the log.
meas dc vdiff_mid when vod=0
meas dc vdiff_top when vod=1
meas dc vdiff_bottom when vod=-1
set mid_point = $&vdiff_mid
set top_point = $&vdiff_top
set bottom_point = $&vdiff_bottom
alter Vdiff dc = $mid_point
op
let outcm = (v(outp) + v(outn))/2
let vctl = v(xota.vctl)
let vod_mid = v(outp) - v(outn)
echo "outcm_v = $&outcm"
echo "vctl_v = $&vctl"
echo "vod_mid_v = $&vod_mid"
show m : vds vdsat > devices_mid.txt
alter Vdiff dc = $top_point
op
show m : vds vdsat > devices_top.txt
alter Vdiff dc = $bottom_point
op
show m : vds vdsat > devices_bottom.txt
.endc
.end
